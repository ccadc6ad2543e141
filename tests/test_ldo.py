# ==============================================================================
# test_ldo.py : ldo_fvf netlist, branch currents and the dcreg bench
# ==============================================================================

import re
from pathlib import Path

import pytest

from adaptivetiles import pdk
from adaptivetiles.blocks.ldo_fvf import ldo
from conftest import bench_deck, figures, run_cli, run_ngspice

CASES = Path(__file__).parent / "cases"
IDEAL = re.compile(r"^[RCLVIEGFHB]", re.I)
CELLS = ["bias", "ea", "tails", "pass", "divider", "comp", "fvf", "detector"]


@pytest.fixture(scope="module")
def block():
    return ldo.ldo_fvf()


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------


def test_netlist_defines_every_cell_and_no_ideal_element(block):
    spice = block.spice()
    defined = re.findall(r"^\.subckt (\S+)", spice, re.M)
    assert ".subckt ldo_fvf VIN VSS VREF VOUT SENSE FAST" in spice
    for inst in block.instances:
        assert inst.tile.name in defined
    used = {[t for t in line.split() if "=" not in t][-1]
            for line in spice.splitlines() if line.startswith("X")}
    assert {u for u in used if not u.startswith("sky130_fd_pr__")} <= set(defined)
    assert not [line for line in spice.splitlines() if IDEAL.match(line)]
    assert [inst.name for inst in block.instances] == CELLS


@pytest.mark.parametrize("damage", ["missing", "garbled", "port count"])
def test_damaged_sub_block_plan_fails(workdir, damage):
    built = run_cli(["block", "ldo_fvf", "-o", "build/ldo_fvf"], workdir)
    assert built.returncode == 0, built.stderr
    top = workdir / "build" / "ldo_fvf.plan"
    sub = workdir / "build" / "ldo_fvf_bias.plan"
    if damage == "missing":
        sub.unlink()
    elif damage == "garbled":
        sub.write_text("[tile]\nformat = 1\ngenerator = \"block\"\nname = [\n")
    else:
        text = top.read_text()
        top.write_text(text.replace('nets = ["VBP", "VBN", "VTP", "READY", "VIN", "VSS"]',
                                    'nets = ["VBP", "VBN", "VTP", "READY", "VIN"]'))
    result = run_cli(["netlist", "build/ldo_fvf.plan"], workdir)
    assert result.returncode == 2, result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("adaptivetiles: error:"), result.stderr


# ------------------------------------------------------------------------------
# Gate driver
# ------------------------------------------------------------------------------


def test_driver_is_a_parameter_of_ea():
    bare = ldo.ea("ea", driver=False)
    driven = ldo.ea("ea", driver=True)
    assert bare.ports == ["INP", "INN", "TAIL", "OUT", "VIN", "VSS"]
    assert driven.ports == ["INP", "INN", "TAIL", "OUT", "VTP", "ISNS", "BG", "BGD", "VIN", "VSS"]
    assert ".subckt ea_driver IN GATE VTP ISNS BG BGD VIN VSS" in driven.spice()
    assert "ea_driver" not in bare.spice()
    assert "ldo_fvf_ea_driver" in ldo.ldo_fvf().spice()


# The gate range of the block runs from 0.21 V (ss_cold, 5 mA) to 0.49 V
# below VIN (ff_hot, no load); review C1 asks 0.1 V from either rail.
@pytest.mark.parametrize("corner, vdd, temp", [("tt", 1.8, 27), ("ss", 1.6, -40), ("ff", 1.95, 85),
                                               ("sf", 1.6, 27), ("fs", 1.95, 27)])
def test_driver_follows_and_swings_to_the_rails(tmp_path, corner, vdd, temp):
    netlist = tmp_path / "driver.spice"
    netlist.write_text(ldo.gate_driver("ldo_fvf_ea_driver").spice())
    deck = bench_deck(CASES / "driver_dc.sp", str(netlist), corner=corner, vdd=vdd, temp=temp)
    result = run_ngspice(deck, str(tmp_path))
    found = figures(result.stdout)
    assert found["follow_mv"] < 5
    assert found["gate_to_vss_mv"] < 100
    assert found["gate_to_vin_mv"] < 100


# ------------------------------------------------------------------------------
# Quiescent current against the branch currents
# ------------------------------------------------------------------------------


# The branches are each sub-block's current from VIN at the tt operating point,
# summed by hand: a missed branch of 10% of the total fails the 5% tolerance.
def test_iq_against_sum_of_branches(block, tmp_path):
    (tmp_path / "ldo_fvf.spice").write_text(block.spice())
    deck = ldo.branch_deck(block, pdk.model_library())
    result = run_ngspice(deck, str(tmp_path))
    assert result.returncode == 0, result.stdout[-2000:]
    found = figures(result.stdout)
    branches = [found[f"{name}_na"] for name in CELLS if f"{name}_na" in found]
    assert len(branches) == 6
    hand = sum(branches)
    bench = run_ngspice(bench_deck("iq.sp", str(tmp_path / "ldo_fvf.spice")), str(tmp_path))
    iq = figures(bench.stdout)["iq_ua"] * 1000
    assert iq == pytest.approx(hand, rel=0.05)
    assert found["total_na"] == pytest.approx(iq, rel=0.01)


# ------------------------------------------------------------------------------
# dcreg bench on a stand-in regulator
# ------------------------------------------------------------------------------

# VOUT = 1.2 V (1 + line (VIN - 1.6) - load ILOAD), written with ideal
# elements only for this test of the bench's worst-case picking.
STAND_IN = """* stand-in regulator for the dcreg bench
.subckt ldo_fvf vin vss vref vout sense fast
bout vout vss v = 1.2 * (1 + {line} * (v(vin) - 1.6) - {load} * i(vsense))
vsense vout vdummy 0
rdummy vdummy vss 1e12
.ends ldo_fvf
"""


def stand_in(folder, line, load):
    path = folder / f"stand_in_{line}_{load}.spice"
    path.write_text(STAND_IN.replace("{line}", repr(line)).replace("{load}", repr(load)))
    return str(path)


def dcreg(folder, line, load):
    result = run_ngspice(bench_deck("dcreg.sp", stand_in(folder, line, load), models=False),
                         str(folder))
    return figures(result.stdout)


# Over VIN 1.6 to 1.95 V the line term reaches 0.35 line, the highest error
# at 1.95 V for a rising line and at 1.6 V for a falling one.
@pytest.mark.parametrize("line, high, low", [(0.08, 2.8, 0.0), (-0.08, 0.0, -2.8)])
def test_dcreg_picks_the_worst_in_both_orders(tmp_path, line, high, low):
    found = dcreg(tmp_path, line, 0.0)
    assert found["err_hi_pct"] == pytest.approx(high, abs=0.01)
    assert found["err_lo_pct"] == pytest.approx(low, abs=0.01)


# 0.0869 per volt over 0.35 V is 3.04%, just past the specification's 3%.
def test_dcreg_just_past_the_limit(tmp_path):
    found = dcreg(tmp_path, 0.0869, 0.0)
    assert found["err_hi_pct"] > 3.0
    found = dcreg(tmp_path, -0.0869, 0.0)
    assert found["err_lo_pct"] < -3.0


def test_dcreg_without_its_cell_gives_no_figure(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing here\n")
    result = run_ngspice(bench_deck("dcreg.sp", str(empty)), str(tmp_path))
    assert "err_hi_pct" not in figures(result.stdout)


def test_dcreg_with_garbled_cell_gives_no_figure(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt ldo_fvf vin vss\nx1 vin\n.ends\n")
    result = run_ngspice(bench_deck("dcreg.sp", str(garbled)), str(tmp_path))
    assert "err_hi_pct" not in figures(result.stdout)
