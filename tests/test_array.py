# ==============================================================================
# test_array.py : unit array, pfet and lvt rows, pair preset
# ==============================================================================

import re

import klayout.db as kdb
import pytest

from adaptivetiles import PlanError, Tile, Unit, array, mirror, pair, pdk, plan as planfile
from conftest import all_files, assert_round_trip, run_cli

USER_PAIR = ["tile", "pair", "--dev", "pfet_01v8", "--w", "4", "--l", "0.5",
             "--centroid", "ABBA/BAAB", "-o", "build/eapair"]


def inverters(name="inverter_pair"):
    units = {
        "A": Unit("nfet_01v8", 1.0, 0.15, "Y1", "A1", "VSS", "VSS"),
        "B": Unit("nfet_01v8", 1.0, 0.15, "Y2", "A2", "VSS", "VSS"),
        "C": Unit("pfet_01v8", 2.0, 0.15, "Y1", "A1", "VDD", "VDD"),
        "D": Unit("pfet_01v8", 2.0, 0.15, "Y2", "A2", "VDD", "VDD"),
    }
    return array(units, "AB/CD", name=name)


def devices_of(spice):
    """{instance: (d, g, s, b, model, w, l)} of a reference netlist."""
    found = {}
    for line in spice.splitlines():
        match = re.match(r"^X(\w+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)$", line)
        if match:
            found[match.group(1)] = match.groups()[1:5] + (
                match.group(6), float(match.group(7)), float(match.group(8)))
    return found


def region(top, name):
    layer = top.layout().find_layer(*pdk.LAYERS[name])
    if layer is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(layer))


# ------------------------------------------------------------------------------
# The user's pair command
# ------------------------------------------------------------------------------


def test_user_pair_command(workdir):
    built = run_cli(USER_PAIR, workdir)
    assert built.returncode == 0, built.stderr
    listed = run_cli(["netlist", "build/eapair.plan"], workdir)
    assert listed.returncode == 0, listed.stderr
    assert ".subckt eapair DA DB GA GB S VDD" in listed.stdout
    found = devices_of(listed.stdout)
    for letter, drain, gate in (("A", "DA", "GA"), ("B", "DB", "GB")):
        units = [v for k, v in found.items() if re.fullmatch(f"{letter}_\\d+", k)]
        assert len(units) == 4
        for unit in units:
            assert unit == (drain, gate, "S", "VDD", "sky130_fd_pr__pfet_01v8", 4.0, 0.5)


def test_pair_centroids_coincide_in_the_drawing(workdir):
    assert run_cli(USER_PAIR, workdir).returncode == 0
    tile = Tile(planfile.read(str(workdir / "build" / "eapair.plan")))
    placed = tile.placement()
    means = {}
    for letter in ("A", "B"):
        points = placed[letter]
        assert len(points) == 4
        means[letter] = (sum(x for x, _ in points) / 4, sum(y for _, y in points) / 4)
    assert means["A"] == means["B"]


def test_centroid_check_picks_either_letter():
    # A off centre to the left, then to the right: both must be refused
    for pattern in ("AABB/AABB", "BBAA/BBAA"):
        with pytest.raises(PlanError, match="common centroid"):
            pair(centroid=pattern)


# ------------------------------------------------------------------------------
# Bad input: exit 2, one line, no file
# ------------------------------------------------------------------------------

BAD = {
    "centroid rows of unequal length": ["tile", "pair", "--centroid", "ABBA/BAA"],
    "pair with nokit": ["tile", "pair", "--dev", "nokit"],
    "pair with a third letter": ["tile", "pair", "--centroid", "ABCA/BAAB"],
    "letter with no device": ["tile", "array", "--device", "A", "nfet_01v8", "1", "0.15",
                              "Y", "A", "VSS", "VSS", "--pattern", "AB"],
    "device with no letter": ["tile", "array", "--device", "A", "nfet_01v8", "1", "0.15",
                              "Y", "A", "VSS", "VSS", "--device", "B", "nfet_01v8", "1", "0.15",
                              "Y", "A", "VSS", "VSS", "--pattern", "AA"],
    "nfet and pfet in one row": ["tile", "array",
                                 "--device", "A", "nfet_01v8", "1", "0.15", "Y", "A", "VSS", "VSS",
                                 "--device", "B", "pfet_01v8", "1", "0.15", "Y", "A", "VDD", "VDD",
                                 "--pattern", "AB"],
    "array with nokit": ["tile", "array", "--device", "A", "nokit", "1", "0.15",
                         "Y", "A", "VSS", "VSS", "--pattern", "A"],
    "two substrate nets": ["tile", "array",
                           "--device", "A", "nfet_01v8", "1", "0.15", "Y", "A", "VSS", "VSS",
                           "--device", "B", "nfet_01v8", "1", "0.15", "Y", "A", "GND", "GND",
                           "--pattern", "A/B"],
    "two sizes in one row": ["tile", "array",
                             "--device", "A", "nfet_01v8", "1", "0.15", "Y", "A", "VSS", "VSS",
                             "--device", "B", "nfet_01v8", "2", "0.15", "Y", "A", "VSS", "VSS",
                             "--pattern", "AB"],
    "lvt pfet below its minimum length": ["tile", "pair", "--dev", "pfet_01v8_lvt", "--l", "0.345"],
    "width not a number": ["tile", "array", "--device", "A", "nfet_01v8", "x", "0.15",
                           "Y", "A", "VSS", "VSS", "--pattern", "A"],
    "bad net name": ["tile", "array", "--device", "A", "nfet_01v8", "1", "0.15",
                     "Y-1", "A", "VSS", "VSS", "--pattern", "A"],
    "empty row": ["tile", "array", "--device", "A", "nfet_01v8", "1", "0.15",
                  "Y", "A", "VSS", "VSS", "--pattern", "A//A"],
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_array_input(workdir, case):
    result = run_cli(BAD[case] + ["-o", "build/bad"], workdir)
    assert result.returncode == 2, result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("adaptivetiles: error:"), result.stderr
    assert all_files(workdir) == set()


# ------------------------------------------------------------------------------
# Mixed arrays
# ------------------------------------------------------------------------------


def test_mixed_array_names_each_device_nets():
    found = devices_of(inverters().spice())
    expected = {
        "A": ("Y1", "A1", "VSS", "VSS", "sky130_fd_pr__nfet_01v8", 1.0, 0.15),
        "B": ("Y2", "A2", "VSS", "VSS", "sky130_fd_pr__nfet_01v8", 1.0, 0.15),
        "C": ("Y1", "A1", "VDD", "VDD", "sky130_fd_pr__pfet_01v8", 2.0, 0.15),
        "D": ("Y2", "A2", "VDD", "VDD", "sky130_fd_pr__pfet_01v8", 2.0, 0.15),
    }
    for letter, nets in expected.items():
        assert found[f"{letter}_0"] == nets
    # one dummy device for each row kind, shorted to its own body
    assert found["DUMMY_0"][:4] == ("VSS",) * 4
    assert found["DUMMY2_0"][:4] == ("VDD",) * 4


def test_mixed_array_joins_shared_nets_between_rows():
    tile = inverters()
    assert tile.plan.risers == ["Y1", "A1", "Y2", "A2"]
    top = tile.drawing().top
    assert region(top, "via2").count() == 8


def test_mixed_array_round_trip_and_identical_gds(tmp_path):
    tile = inverters()
    assert_round_trip(tile, tmp_path)


def test_pfet_rows_sit_in_their_well_with_n_taps():
    tile = inverters()
    top = tile.drawing().top
    well = region(top, "nwell")
    pdiff = region(top, "diff") & region(top, "psdm")
    ndiff = region(top, "diff") & region(top, "nsdm")
    ntap = region(top, "tap") & region(top, "nsdm")
    ptap = region(top, "tap") & region(top, "psdm")
    assert not pdiff.is_empty() and not ntap.is_empty() and not ptap.is_empty()
    assert (pdiff.sized(pdk.RULES["nwell_pdiff_enc"]) - well).is_empty()
    assert (ntap.sized(pdk.RULES["nwell_ntap_enc"]) - well).is_empty()
    assert (ndiff.sized(pdk.RULES["nwell_ndiff_space"]) & well).is_empty()
    assert (ptap.sized(pdk.RULES["nwell_ptap_space"]) & well).is_empty()


def test_lvt_implant_covers_every_gate():
    tile = pair(dev="pfet_01v8_lvt", name="eapair_lvt")
    top = tile.drawing().top
    gates = region(top, "diff") & region(top, "poly")
    lvtn = region(top, "lvtn")
    assert gates.count() == 12
    assert (gates.sized(pdk.RULES["lvtn_gate_enc"]) - lvtn).is_empty()
    plain = pair(dev="pfet_01v8")
    assert region(plain.drawing().top, "lvtn").is_empty()


def test_stacked_pfet_wells_keep_their_spacing():
    units = {"A": Unit("pfet_01v8", 1.0, 0.15, "Y", "A", "VDD", "VDD"),
             "B": Unit("pfet_01v8", 1.0, 0.15, "Z", "B", "VDD", "VDD")}
    tile = array(units, "A/B", dummy_rows=1)
    top = tile.drawing().top
    wells = region(top, "nwell").merged()
    assert wells.count() == 4
    assert wells.space_check(pdk.RULES["nwell_space"]).is_empty()


def test_dummy_rows_add_whole_rows_of_dummies():
    units = {"A": Unit("nfet_01v8_lvt", 1.0, 0.15, "Y", "A", "VSS", "VSS")}
    plain = array(units, "AA", dummies=1)
    padded = array(units, "AA", dummies=1, dummy_rows=1)
    assert len(padded.plan.rows) == 3
    count = lambda tile: tile.plan.device("DUMMY").fingers
    assert count(plain) == 2 and count(padded) == 2 + 2 * 4


def test_mirror_is_an_array_preset():
    tile = mirror(dev="nfet_01v8", w=2, l=1, ratio=(1, 4), pattern="ABBBBA", dummies=1,
                  name="tailmirror")
    assert tile.plan.generator == "mirror"
    assert [dev.name for dev in tile.plan.devices] == ["A", "B", "DUMMY"]
    pfet = mirror(dev="pfet_01v8", ratio=(1, 2))
    assert pfet.plan.ports == ["IN", "OUT", "VDD"]
