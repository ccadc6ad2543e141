# ==============================================================================
# test_badinput.py : malformed input over every command
# ==============================================================================

import copy
import os
import shutil
import stat

import numpy as np
import pytest

from adaptivetiles import gmid, plan as planfile, tiler
from adaptivetiles.cli import main
from adaptivetiles.primitives import mirror
from conftest import ROOT

CASES = os.path.join(ROOT, "tests", "cases")
LOOKUP = ["--dev", "nfet_01v8", "--corner", "tt", "--l", "1", "--vds", "0.4",
          "--table", "table.npz"]
WIDTH = ["gmid", "width", *LOOKUP, "--gmid", "15"]
POINT = ["gmid", "point", *LOOKUP]
DEVICE = ["nfet_01v8", "1", "0.15", "Y", "A", "VSS", "VSS"]


# ------------------------------------------------------------------------------
# Good inputs, built once
# ------------------------------------------------------------------------------


def tiny_table(path):
    """A gm/ID table of the right form with made-up curves, so no sweep runs."""
    vgs = np.round(np.arange(0.0, 1.951, 0.05), 6)
    vds = np.array([0.1, 1.3])
    drain = 2e-6 * np.log1p(np.exp((vgs - 0.4) / (2 * 1.3 * 0.0259))) ** 2
    curves = {"id": drain, "gm": np.gradient(drain, vgs), "gds": 0.05 * drain,
              "cgg": np.full_like(vgs, 1e-14)}
    arrays = {"corners": np.array(["tt"]), "vgs": vgs, "vds": vds, "width": np.array(gmid.WIDTH),
              "format": np.array(gmid.FORMAT)}
    for device in gmid.DEVICES:
        lengths = np.array(gmid.LENGTHS[device])
        arrays[f"{device}.lengths"] = lengths
        for field, curve in curves.items():
            arrays[f"{device}.{field}"] = np.broadcast_to(
                curve, (1, len(lengths), len(vds), len(vgs))).copy()
    np.savez(path, **arrays)


def variant(source, target, change):
    plan = copy.deepcopy(planfile.read(source))
    change(plan)
    with open(target, "w") as stream:
        stream.write(planfile.dumps(plan))


def set_size(field, value, names=None):
    def change(plan):
        for dev in plan.devices:
            if names is None or dev.name in names:
                setattr(dev, field, value)
    return change


def set_attribute(target, field, value):
    def change(plan):
        setattr(plan.device(target) if target else plan, field, value)
    return change


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    folder = tmp_path_factory.mktemp("badinput")
    here = os.getcwd()
    os.chdir(folder)
    try:
        for args in (["tile", "mirror", "-o", "good/m"],
                     ["tile", "cap", "--units", "4", "-o", "good/c"],
                     ["tile", "res", "--dev", "res_high_po", "--w", "1.41", "--l", "5",
                      "--segments", "4", "-o", "good/r"],
                     ["block", "fvf", "-o", "good/fvf"]):
            assert main(args) == 0, args

        # paths that cannot take a file: a parent that is a file, a .gds that is a folder
        (folder / "F").write_text("a file where a folder is expected\n")
        os.makedirs(folder / "O" / "gdsdir.gds")
        (folder / "O" / "gdsdir.plan").write_text("an older plan\n")
        (folder / "O" / "gdsdir.spice").write_text("* an older netlist\n")
        os.makedirs(folder / "O2" / "fvf_mos.plan")
        os.makedirs(folder / "side" / "good_psub.gds")
        shutil.copy(folder / "good" / "m.plan", folder / "side" / "good.plan")

        # plans that pass TOML and fail the checks
        plans = folder / "plans"
        os.makedirs(plans / "folder.plan")
        good = str(folder / "good" / "m.plan")
        for name, change in PLAN_CHANGES.items():
            variant(good, plans / f"{name}.plan", change)
        variant(str(folder / "good" / "c.plan"), plans / "cap_w_inf.plan",
                set_size("w", float("inf"), {"A"}))
        variant(str(folder / "good" / "r.plan"), plans / "res_l_short.plan",
                set_size("l", 0.5))
        variant(str(folder / "good" / "r.plan"), plans / "res_w_off.plan",
                set_size("w", 0.7))
        for name in ("block_self", "block_outside", "block_ring_kind", "block_good"):
            shutil.copy(os.path.join(CASES, f"{name}.plan"), plans)
        shutil.copy(good, plans / "m.plan")

        tiny_table(folder / "table.npz")
        os.makedirs(folder / "signoff")
        shutil.copy(os.path.join(ROOT, gmid.LIMITS), folder / "signoff")
    finally:
        os.chdir(here)
    return folder


PLAN_CHANGES = {
    "w_nan":         set_size("w", float("nan"), {"A"}),
    "w_negative":    set_size("w", -0.425, {"A"}),
    "w_narrow":      set_size("w", 0.1, {"A"}),
    "l_long":        set_size("l", 1000.0, {"A"}),
    "l_off_grid":    set_size("l", 0.1501, {"A"}),
    "dummy_w_nan":   set_size("w", float("nan"), {"DUMMY"}),
    "b_l_long":      set_size("l", 1000.0, {"B"}),
    "all_l_long":    set_size("l", 1000.0),
    "all_l_off":     set_size("l", 0.1501),
    "w_wide":        set_size("w", 100.005),
    "nokit":         set_attribute("A", "kind", "nokit"),
    "no_fingers":    set_attribute("A", "fingers", 0),
    "bad_name":      set_attribute(None, "name", "1m"),
    "bad_net":       set_attribute("A", "d", "IN OUT"),
}


def snapshot(folder):
    """Every file and folder under `folder`, with its mode and, for files, its bytes."""
    found = {}
    for base, folders, files in os.walk(folder):
        for name in folders + files:
            path = os.path.join(base, name)
            info = os.lstat(path)
            body = None
            if stat.S_ISREG(info.st_mode):
                with open(path, "rb") as stream:
                    body = stream.read()
            found[os.path.relpath(path, folder)] = (stat.S_IMODE(info.st_mode),
                                                    stat.S_IFMT(info.st_mode), body)
    return found


# ------------------------------------------------------------------------------
# The fixed list: arguments and a fragment of the one line each must give
# ------------------------------------------------------------------------------

MALFORMED = [
    # tile mirror
    (["tile", "mirror", "-o", "F/m20"], "F is a file"),
    (["tile", "mirror", "-o", "O/gdsdir"], "gdsdir.gds is a folder"),
    (["tile", "mirror", "--w", "-1e-6", "-o", "x/m"], "W -1e-06 um is outside"),
    (["tile", "mirror", "--l", "-inf", "-o", "x/m"], "L -inf is not a finite"),
    (["tile", "mirror", "--w", "100.005", "-o", "x/m"], "outside the range"),
    (["tile", "mirror", "--l", "0.145", "-o", "x/m"], "below the nfet_01v8 minimum"),
    (["tile", "mirror", "--w", "1e3", "-o", "x/m"], "outside the range"),
    (["tile", "mirror", "-o", "x/1m"], "output name"),
    (["tile", "mirror", "-o", ""], "output name"),
    (["tile", "mirror", "--dev", "nokit", "-o", "x/m"], "unknown device 'nokit'"),
    # tile pair
    (["tile", "pair", "-o", "F/p"], "F is a file"),
    (["tile", "pair", "--centroid", "ABBA/BAA", "-o", "x/p"], "differ in length"),
    (["tile", "pair", "--body", "1x", "-o", "x/p"], "net name"),
    (["tile", "pair", "--w", "0.415", "--centroid", "AB/BA", "-o", "x/p"],
     "below the pfet_01v8 minimum"),
    (["tile", "pair", "--dummies", "9", "-o", "x/p"], "from 0 to 8"),
    # tile array
    (["tile", "array", "--pattern", "A", "--device", "A", "nfet_01v8", "nan", "0.15",
      "Y", "A", "VSS", "VSS", "-o", "x/a"], "W of A nan is not a finite"),
    (["tile", "array", "--pattern", "A", "--device", "A", "nfet_01v8", "-1e-3", "0.15",
      "Y", "A", "VSS", "VSS", "-o", "x/a"], "outside the range"),
    (["tile", "array", "--pattern", "AA", "--device", "A", *DEVICE, "--device", "A", *DEVICE,
      "-o", "x/a"], "given twice"),
    (["tile", "array", "--pattern", "AB", "--device", "A", *DEVICE, "-o", "x/a"],
     "has no device"),
    (["tile", "array", "--pattern", "/".join("A" * 17), "--device", "A", *DEVICE, "-o", "x/a"],
     "more than 16 rows"),
    (["tile", "array", "--pattern", "A", "--dummy-rows", "3", "--device", "A", *DEVICE,
      "-o", "x/a"], "dummy rows"),
    (["tile", "array", "--pattern", "A", "--device", "A", *DEVICE, "-o", "O/gdsdir"],
     "gdsdir.gds is a folder"),
    # tile cap
    (["tile", "cap", "-o", "x/c"], "give one of"),
    (["tile", "cap", "--units", "257", "-o", "x/c"], "from 1 to 256"),
    (["tile", "cap", "--units", "0", "-o", "x/c"], "from 1 to 256"),
    (["tile", "cap", "--units", "4", "--w", "2.995", "-o", "x/c"], "below the 3 um"),
    (["tile", "cap", "--units", "4", "--w", "30.005", "-o", "x/c"], "outside the range"),
    (["tile", "cap", "--units", "3", "--ratio", "1:4", "-o", "x/c"], "give one of"),
    (["tile", "cap", "--ratio", "1:2", "--scale", "17", "-o", "x/c"], "from 1 to 16"),
    (["tile", "cap", "--units", "4", "--dummies", "3", "-o", "x/c"], "from 0 to 2"),
    (["tile", "cap", "--units", "4", "-o", "F/c"], "F is a file"),
    # tile res
    (["tile", "res", "--w", "0.7", "-o", "x/r"], "kit's widths"),
    (["tile", "res", "--l", "0.505", "-o", "x/r"], "below the kit's minimum"),
    (["tile", "res", "--l", "100.005", "-o", "x/r"], "outside the range"),
    (["tile", "res", "--segments", "257", "-o", "x/r"], "from 1 to 256"),
    (["tile", "res", "--taps", "32", "-o", "x/r"], "not a boundary"),
    (["tile", "res", "--dev", "nokit", "-o", "x/r"], "poly resistors"),
    (["tile", "res", "-o", "O/gdsdir"], "gdsdir.gds is a folder"),
    # ring
    (["ring", "--kind", "psub", "--around", "good/m", "-o", "F/g10"], "F is a file"),
    (["ring", "--kind", "psub", "--around", "good/m", "-o", "O/gdsdir"],
     "gdsdir.gds is a folder"),
    (["ring", "--kind", "psub", "--around", "side/good"], "good_psub.gds is a folder"),
    (["ring", "--kind", "pwell", "--around", "good/m"], "ring kind 'pwell'"),
    (["ring", "--kind", "psub+psub", "--around", "good/m"], "names a ring twice"),
    (["ring", "--kind", "", "--around", "good/m"], "ring kind"),
    (["ring", "--kind", "psub", "--around", "missing/none"], "no such plan file"),
    (["ring", "--kind", "psub", "--around", "plans/folder.plan"], "is a folder"),
    (["ring", "--kind", "dnw", "--around", "plans/w_nan"], "w nan is not a finite"),
    (["ring", "--kind", "psub", "--around", "good/fvf", "-o", "O/gdsdir"],
     "gdsdir.gds is a folder"),
    # block
    (["block", "tails", "-o", "O/gdsdir"], "gdsdir.gds is a folder"),
    (["block", "fvf", "-o", "F/b4"], "F is a file"),
    (["block", "fvf", "-o", "O2/fvf"], "fvf_mos.plan is a folder"),
    (["block", "nokit", "-o", "x/b"], "no block 'nokit'"),
    (["block", "fvf", "-o", "x/1b"], "output name"),
    # netlist
    (["netlist", "plans/w_nan.plan"], "w nan is not a finite number of um"),
    (["netlist", "plans/w_negative.plan"], "w -0.425 um is outside"),
    (["netlist", "plans/w_narrow.plan"], "below the nfet_01v8 minimum"),
    (["netlist", "plans/l_long.plan"], "l 1000 um is outside"),
    (["netlist", "plans/l_off_grid.plan"], "l 0.1501 um is not a multiple"),
    (["netlist", "plans/dummy_w_nan.plan"], "device 'DUMMY': w nan"),
    (["netlist", "plans/b_l_long.plan"], "device 'B': l 1000 um"),
    (["netlist", "plans/w_wide.plan"], "outside the range"),
    (["netlist", "plans/nokit.plan"], "unknown device 'nokit'"),
    (["netlist", "plans/no_fingers.plan"], "no finger"),
    (["netlist", "plans/bad_name.plan"], "net name '1m'"),
    (["netlist", "plans/bad_net.plan"], "net name 'IN OUT'"),
    (["netlist", "plans/cap_w_inf.plan"], "w inf is not a finite"),
    (["netlist", "plans/res_l_short.plan"], "below the kit's minimum"),
    (["netlist", "plans/res_w_off.plan"], "kit's widths"),
    (["netlist", "plans/folder.plan"], "is a folder, not a plan file"),
    (["netlist", "plans/none.plan"], "no such plan file"),
    (["netlist", "plans/block_self.plan"], "holds itself"),
    (["netlist", "plans/block_outside.plan"], "beside the block plan"),
    (["netlist", "plans/block_ring_kind.plan"], "ring kind 'pwell'"),
    # gds
    (["gds", "good/m.plan", "-o", "O"], "O is a folder"),
    (["gds", "good/m.plan", "-o", "F/d3.gds"], "F is a file"),
    (["gds", "good/m.plan", "-o", "O/gdsdir.gds"], "is a folder"),
    (["gds", "plans/all_l_long.plan", "-o", "x/d.gds"], "l 1000 um is outside"),
    (["gds", "plans/all_l_off.plan", "-o", "x/d.gds"], "not a multiple of the 5 nm grid"),
    (["gds", "plans/w_nan.plan", "-o", "x/d.gds"], "w nan is not a finite"),
    (["gds", "good/fvf.plan", "-o", "F/fvf.gds"], "F is a file"),
    # gmid
    ([*WIDTH, "--id", "inf"], "finite and above zero"),
    ([*WIDTH, "--id", "1e9"], "outside the"),
    ([*WIDTH, "--id", "-1e-6"], "finite and above zero"),
    ([*WIDTH, "--id", "nan"], "finite and above zero"),
    ([*WIDTH, "--id", "0"], "finite and above zero"),
    ([*WIDTH, "--id", "1e-15"], "outside the"),
    (["gmid", "width", *LOOKUP, "--id", "2e-5"], "needs --gmid"),
    ([*POINT, "--vgs", "nan"], "outside the swept"),
    ([*POINT, "--vgs", "1.951"], "outside the swept"),
    ([*POINT, "--vgs", "0.5", "--gmid", "15"], "give one of"),
    ([*POINT, "--l", "-1e-3", "--vgs", "0.5"], "was not swept"),
    (["gmid", "point", "--dev", "nokit", "--corner", "tt", "--l", "1", "--vds", "0.4",
      "--vgs", "0.5", "--table", "table.npz"], "unknown device 'nokit'"),
    (["gmid", "point", "--dev", "nfet_01v8", "--corner", "tt", "--l", "1", "--vds", "0.4",
      "--vgs", "0.5", "--table", "none.npz"], "no gm/ID table"),
    (["gmid", "build", "--workers", "0"], "workers"),
    (["gmid", "build", "--workers", "-1"], "workers"),
    (["gmid", "build", "--workers", "8"], "more than the 7 corners"),
    (["gmid", "build", "--workers", "1.5"], "invalid int"),
    (["gmid", "build", "--workers", "1", "--folder", "F"], "F is a file"),
]


def case_id(case):
    return " ".join(case[0]).replace(" ".join(LOOKUP), "...")[:70]


def test_the_list_covers_every_command():
    assert len(MALFORMED) >= 60
    commands = {tuple(args[:2]) if args[0] in ("tile", "gmid") else args[0]
                for args, _ in MALFORMED}
    for command in (("tile", "mirror"), ("tile", "pair"), ("tile", "array"), ("tile", "cap"),
                    ("tile", "res"), "ring", "block", "netlist", "gds", ("gmid", "point"),
                    ("gmid", "width"), ("gmid", "build")):
        assert command in commands, command


@pytest.mark.parametrize("case", MALFORMED, ids=case_id)
def test_malformed_input_is_one_line_and_changes_nothing(work, monkeypatch, capsys, case):
    args, fragment = case
    monkeypatch.chdir(work)
    before = snapshot(work)
    status = main(list(args))
    error = capsys.readouterr().err
    assert status == 2, error
    lines = error.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("adaptivetiles: error:"), error
    assert "Traceback" not in error
    assert fragment in lines[0], lines[0]
    assert snapshot(work) == before


# The controls: the good inputs of the list above pass, so every case fails for
# its own fault and not for a broken input.
@pytest.mark.parametrize("args", [
    ["netlist", "good/m.plan"],
    ["netlist", "good/c.plan"],
    ["netlist", "good/r.plan"],
    ["netlist", "good/fvf.plan"],
    ["netlist", "plans/block_good.plan"],
    [*WIDTH, "--id", "2e-5"],
    [*POINT, "--vgs", "0.5"],
])
def test_good_inputs_of_the_list_pass(work, monkeypatch, capsys, args):
    monkeypatch.chdir(work)
    assert main(args) == 0, capsys.readouterr().err


# ------------------------------------------------------------------------------
# Writing all views or none
# ------------------------------------------------------------------------------


def test_failed_layout_write_leaves_no_file_and_no_folder(tmp_path, monkeypatch):
    tile = mirror(name="m")

    def failing(lay):
        def write(path):
            raise OSError(28, "No space left on device", path)
        return write

    monkeypatch.setattr(tiler, "gds_writer", failing)
    with pytest.raises(planfile.PlanError, match="No space left"):
        tile.write(str(tmp_path / "new" / "deeper" / "m"))
    assert os.listdir(tmp_path) == []


def test_failed_write_keeps_the_old_views(tmp_path, monkeypatch):
    for suffix in (".plan", ".spice", ".gds"):
        (tmp_path / f"m{suffix}").write_text(f"older {suffix}\n")
    before = snapshot(tmp_path)

    def failing(lay):
        def write(path):
            raise OSError(5, "Input/output error", path)
        return write

    monkeypatch.setattr(tiler, "gds_writer", failing)
    with pytest.raises(planfile.PlanError, match="Input/output error"):
        mirror(name="m").write(str(tmp_path / "m"))
    assert snapshot(tmp_path) == before


# ------------------------------------------------------------------------------
# Modes of written files
# ------------------------------------------------------------------------------


def test_written_files_get_the_usual_mode(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    old = os.umask(0o022)
    try:
        assert main(["tile", "mirror", "-o", "out/m"]) == 0
        assert main(["block", "fvf", "-o", "out/fvf"]) == 0
        assert main(["ring", "--kind", "psub", "--around", "out/m"]) == 0
        assert main(["gds", "out/m.plan", "-o", "out/again.gds"]) == 0
    finally:
        os.umask(old)
    capsys.readouterr()
    modes = {name: stat.S_IMODE(os.stat(tmp_path / "out" / name).st_mode)
             for name in os.listdir(tmp_path / "out")}
    assert len(modes) >= 10
    assert modes == {name: 0o644 for name in modes}
