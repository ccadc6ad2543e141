# ==============================================================================
# test_gmid.py : gm/ID tables, look-ups and their hand checks
# ==============================================================================

import math
import os
import re

import numpy as np
import pytest

from adaptivetiles import gmid
from conftest import ROOT, run_cli, run_ngspice

Q = 1.602176634e-19
K = 1.380649e-23
EPS_SI = 11.7 * 8.8541878128e-12
EPS_OX = 3.9 * 8.8541878128e-12
NI = 1.45e16                 # 1/m3, intrinsic carriers of silicon at 300 K


@pytest.fixture(scope="module")
def tables():
    os.chdir(ROOT)
    return gmid.load()


# ------------------------------------------------------------------------------
# Hand checks
# ------------------------------------------------------------------------------


def model_parameters(folder):
    """BSIM4 parameters of the bin that an nfet_01v8 of 5 um by 1 um takes at tt."""
    deck = "\n".join([
        "* bin parameters",
        f".lib {gmid.pdk.model_library()} tt",
        "x1 0 0 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1",
        ".control", "op",
        "showmod m.x1.msky130_fd_pr__nfet_01v8 : nfactor ndep toxe cdsc cit",
        ".endc", ".end"])
    result = run_ngspice(deck, str(folder))
    assert result.returncode == 0, result.stdout[-2000:]
    found = {}
    for name in ("nfactor", "ndep", "toxe", "cdsc", "cit"):
        match = re.search(rf"^\s*{name}\s+(\S+)\s*$", result.stdout, re.M)
        assert match, name
        found[name] = float(match.group(1))
    return found


# BSIM4 in weak inversion: gm/ID = 1/(n VT), n = 1 + (NFACTOR Cdep + CIT + CDSC)/Coxe,
# with Cdep from NDEP at the surface potential phi = 0.4 + VT ln(NDEP/ni).
def test_weak_inversion_against_slope_factor(tables, tmp_path):
    model = model_parameters(tmp_path)
    vt = K * 300.15 / Q
    ndep = model["ndep"] * 1e6
    phi = 0.4 + vt * math.log(ndep / NI)
    cdep = EPS_SI / math.sqrt(2 * EPS_SI * phi / (Q * ndep))
    coxe = EPS_OX / model["toxe"]
    n = 1 + (model["nfactor"] * cdep + model["cit"] + model["cdsc"]) / coxe
    hand = 1 / (n * vt)
    found = tables.point("nfet_01v8", "tt", 1.0, 0.4, vgs=0.1)["gm_id"]
    assert 1.1 < n < 1.8
    assert found == pytest.approx(hand, rel=0.15)


CASES = [
    ("nfet_01v8", "tt", 1.0, 20e-6, 15.0),
    ("pfet_01v8_lvt", "ss_cold", 0.5, 2e-6, 18.0),
]


def fresh_current(tables, folder, device, corner, length, current, ratio, fingers):
    """Drain current of a fresh run at the looked-up VGS; `fingers` gives (w, nf, m)."""
    width = tables.width_for(device, corner, length, 0.4, current, ratio)
    vgs = tables.point(device, corner, length, 0.4, gm_id=ratio)["vgs"]
    w, nf, m = fingers(width)
    name, process, temp = [c for c in gmid.corners() if c[0] == corner][0]
    sign = 1 if gmid.pdk.device(device).polarity == "n" else -1
    deck = "\n".join([
        "* fresh run",
        f".lib {gmid.pdk.model_library()} {process}", f".temp {temp:g}",
        f"vg g 0 {sign * vgs}", f"vd d 0 {sign * 0.4}",
        f"x1 d g 0 0 sky130_fd_pr__{device} w={w:.4f} l={length} nf={nf} m={m:.6f}",
        ".control", "op", "let i = abs(i(vd))", 'echo "drain = $&i"', ".endc", ".end"])
    result = run_ngspice(deck, str(folder))
    assert result.returncode == 0, result.stdout[-2000:]
    return float(re.search(r"drain = (\S+)", result.stdout).group(1))


# The width is a total of fingers of the swept width, as the tables state.
@pytest.mark.parametrize("device, corner, length, current, ratio", CASES)
def test_width_reproduces_its_current(tables, tmp_path, device, corner, length, current, ratio):
    drain = fresh_current(tables, tmp_path, device, corner, length, current, ratio,
                          lambda width: (gmid.WIDTH, 1, width / gmid.WIDTH))
    assert drain == pytest.approx(current, rel=0.05)


# Fingers of another width fall in other bins of the kit's models, so the
# lvt case misses by 15%; listed in signoff/pending as tests:gmid_finger_bins.
@pytest.mark.parametrize("device, corner, length, current, ratio", [
    CASES[0],
    pytest.param(*CASES[1], marks=pytest.mark.xfail(strict=True, reason="kit bins at 5 um")),
])
def test_width_with_whole_fingers(tables, tmp_path, device, corner, length, current, ratio):
    drain = fresh_current(tables, tmp_path, device, corner, length, current, ratio,
                          lambda width: (width, max(1, round(width / gmid.WIDTH)), 1))
    assert drain == pytest.approx(current, rel=0.05)


# ------------------------------------------------------------------------------
# Look-ups
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("values, highest, expected", [
    ({"tt": 1.0, "ss_cold": 2.0}, True, "ss_cold"),
    ({"tt": 2.0, "ss_cold": 1.0}, True, "tt"),
    ({"tt": 1.0, "ss_cold": 2.0}, False, "tt"),
    ({"tt": 2.0, "ss_cold": 1.0}, False, "ss_cold"),
])
def test_worst_corner_in_both_orders(values, highest, expected):
    assert gmid.worst(values, highest=highest)[0] == expected


def test_worst_of_nothing_fails():
    with pytest.raises(gmid.GmidError):
        gmid.worst({})


def test_vds_between_sweeps_interpolates(tables):
    low = tables.point("nfet_01v8", "tt", 1.0, 0.4, vgs=0.8)["id_w"]
    high = tables.point("nfet_01v8", "tt", 1.0, 0.7, vgs=0.8)["id_w"]
    middle = tables.point("nfet_01v8", "tt", 1.0, 0.55, vgs=0.8)["id_w"]
    assert middle == pytest.approx((low + high) / 2)


@pytest.mark.parametrize("call", [
    lambda t: t.point("nfet_01v8", "tt", 0.7, 0.4, vgs=0.5),       # L not swept
    lambda t: t.point("nfet_01v8", "tt", 1.0, 1.31, vgs=0.5),      # VDS just past the sweep
    lambda t: t.point("nfet_01v8", "tt", 1.0, 0.4, vgs=1.951),     # VGS just past the sweep
    lambda t: t.point("nfet_01v8", "nocorner", 1.0, 0.4, vgs=0.5),
    lambda t: t.point("nfet_01v8", "tt", 1.0, 0.4, gm_id=40.0),    # above weak inversion
    lambda t: t.point("nfet_01v8", "tt", 1.0, 0.4, gm_id=0.5),     # below the strongest point
    lambda t: t.width_for("nfet_01v8", "tt", 1.0, 0.4, 0.0, 15.0),
])
def test_lookups_outside_the_sweep_fail(tables, call):
    with pytest.raises(gmid.GmidError):
        call(tables)


def test_nokit_fails(tables):
    with pytest.raises(gmid.pdk.PdkError):
        tables.point("nokit", "tt", 1.0, 0.4, vgs=0.5)


# ------------------------------------------------------------------------------
# Bad tables and sweep output
# ------------------------------------------------------------------------------

LOOKUP = ["gmid", "point", "--dev", "nfet_01v8", "--corner", "tt", "--l", "1", "--vds", "0.4",
          "--vgs", "0.5"]


def one_line(result):
    assert result.returncode == 2, result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("adaptivetiles: error:"), result.stderr


def test_missing_table_fails(workdir):
    one_line(run_cli(LOOKUP + ["--table", "none.npz"], workdir))


def test_garbled_table_fails(workdir):
    (workdir / "bad.npz").write_bytes(b"PK\x03\x04 not a table")
    one_line(run_cli(LOOKUP + ["--table", "bad.npz"], workdir))


def test_table_with_a_missing_field_fails(tables, workdir):
    data = dict(tables.data)
    del data["pfet_01v8.gm"]
    np.savez(workdir / "cut.npz", **data)
    one_line(run_cli(LOOKUP + ["--table", "cut.npz"], workdir))


def test_nokit_on_the_command_line_fails(tables, workdir):
    args = list(LOOKUP)
    args[args.index("nfet_01v8")] = "nokit"
    one_line(run_cli(args + ["--table", tables.path if os.path.isabs(tables.path)
                             else os.path.join(ROOT, tables.path)], workdir))


def test_short_sweep_output_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0 1\n0 2\n")
    with pytest.raises(gmid.GmidError):
        gmid.parse(str(path), 20)


def test_garbled_sweep_output_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("zero one\n")
    with pytest.raises(gmid.GmidError):
        gmid.parse(str(path), 20)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(gmid.GmidError):
        gmid.corners(str(tmp_path / "none.toml"))
