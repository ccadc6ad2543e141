# ==============================================================================
# test_spicedeck.py : kit model lines and figure parsing
# ==============================================================================

import pytest

from adaptivetiles import spicedeck


def test_model_lines_name_every_file_of_the_corner():
    lines = spicedeck.model_lines("ss", "high", "high")
    assert any(line.endswith("parameters_fet_ss.spice") for line in lines)
    assert any(line.endswith("res_high__cap_high.spice") for line in lines)
    assert lines[0] == ".param MC_MM_SWITCH=0"


@pytest.mark.parametrize("args", [("nokit",), ("tt", "middle"), ("tt", "nominal", "huge")])
def test_model_lines_refuse_what_the_kit_lacks(args):
    with pytest.raises(spicedeck.DeckError):
        spicedeck.model_lines(*args)


def test_figures_read_each_name_once():
    found = spicedeck.figures("a = 1\nnoise\nb = -2.5e-3\n", ("a", "b"))
    assert found == {"a": 1.0, "b": -2.5e-3}


@pytest.mark.parametrize("text", [
    "a = 1\n",                       # b missing
    "a = 1\nb = 2\na = 3\n",         # printed twice
    "a = 1\nb = nan\n",              # not finite
    "a = 1\nb = two\n",              # not a number
    "a = 1\nb = 2\nError: no such vector\n",
    "",
])
def test_figures_fail_on_missing_or_garbled_output(text):
    with pytest.raises(spicedeck.DeckError):
        spicedeck.figures(text, ("a", "b"))


def test_figures_raise_the_callers_error():
    class Own(ValueError):
        pass
    with pytest.raises(Own):
        spicedeck.figures("", ("a",), error=Own)


def test_columns_read_a_waveform(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("time v(a)\n0 1\n1e-6 2\n2e-6 3\n")
    assert spicedeck.columns(str(path), ("time", "v(a)")) == {"time": [0, 1e-6, 2e-6],
                                                              "v(a)": [1, 2, 3]}


@pytest.mark.parametrize("text", ["", "time v(b)\n0 1\n1 2\n", "time v(a)\n0 1\n0 2\n",
                                  "time v(a)\n0 1\n1 x\n", "time v(a)\n0 1\n"])
def test_columns_fail_on_garbled_waveforms(tmp_path, text):
    path = tmp_path / "wave.dat"
    path.write_text(text)
    with pytest.raises(spicedeck.DeckError):
        spicedeck.columns(str(path), ("time", "v(a)"))


def test_columns_fail_on_a_missing_file(tmp_path):
    with pytest.raises(spicedeck.DeckError):
        spicedeck.columns(str(tmp_path / "none.dat"), ("time",))


class Named:
    def __init__(self, name):
        self.name = name


def test_choose_keeps_the_named_corners_in_order():
    corners = [Named("tt"), Named("ss_cold"), Named("ff_hot")]
    assert [c.name for c in spicedeck.choose(corners, ["ff_hot", "tt"])] == ["tt", "ff_hot"]
    assert [c.name for c in spicedeck.choose(corners, None)] == ["tt", "ss_cold", "ff_hot"]


def test_choose_refuses_an_unknown_corner():
    with pytest.raises(spicedeck.DeckError, match="nocorner"):
        spicedeck.choose([Named("tt")], ["nocorner"])
