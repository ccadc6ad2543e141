# ==============================================================================
# test_blocks.py : fvf and detector blocks, block plans and rings
# ==============================================================================

import re
import tomllib

import pytest

from adaptivetiles import block, pdk
from adaptivetiles.blocks.ldo_fvf import catalog
from conftest import ROOT, all_files, run_cli

IDEAL = re.compile(r"^[RCLVIEGFHB]", re.I)


def subckts(spice):
    return re.findall(r"^\.subckt (\S+)", spice, re.M)


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("name, cells", [("fvf", ["fvf_mos", "fvf_ccap", "fvf"]),
                                         ("detector", ["detector_mos", "detector_vbp",
                                                       "detector"])])
def test_block_netlist_defines_every_cell(name, cells):
    spice = catalog.build(name).spice()
    assert subckts(spice) == cells
    used = {[t for t in line.split() if "=" not in t][-1]
            for line in spice.splitlines() if line.startswith("X")}
    kit = {m for m in used if m.startswith("sky130_fd_pr__")}
    assert used - kit <= set(cells)
    assert not [line for line in spice.splitlines() if IDEAL.match(line)]


def test_fvf_devices_and_nets():
    spice = catalog.build("fvf").spice()
    assert "XA_0 C VBN B VSS sky130_fd_pr__nfet_01v8 w=4 l=1" in spice      # MN1
    assert "XB_0 B C VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1" in spice      # MN2
    assert spice.count("C VBP VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4") == 2  # MP1
    assert spice.count("TOP BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=5") == 94
    assert "Xccap B SENSE fvf_ccap" in spice


# ------------------------------------------------------------------------------
# Command line and plan files
# ------------------------------------------------------------------------------


def test_user_ring_around_the_fvf_block(workdir):
    built = run_cli(["block", "fvf", "-o", "build/fvf"], workdir)
    assert built.returncode == 0, built.stderr
    ringed = run_cli(["ring", "--kind", "psub+dnw", "--around", "build/fvf"], workdir)
    assert ringed.returncode == 0, ringed.stderr
    spice = run_cli(["netlist", "build/fvf_dnw_psub.plan"], workdir).stdout
    assert ".subckt fvf_dnw_psub SENSE C VBN VBP VIN VSS VPW VSUB" in spice
    bodies = re.findall(r"^X\S+ \S+ \S+ \S+ (\S+) sky130_fd_pr__(\w+?)_01v8", spice, re.M)
    assert bodies and all((body == "VPW") == (kind == "nfet") for body, kind in bodies)
    assert all("VPW" not in line.split()[1:4] for line in spice.splitlines()
               if line.startswith("XA_") or line.startswith("XB_"))


def test_block_plan_redraws_identically(workdir):
    assert run_cli(["block", "detector", "-o", "build/detector"], workdir).returncode == 0
    again = run_cli(["gds", "build/detector.plan", "-o", "again.gds"], workdir)
    assert again.returncode == 0, again.stderr
    assert (workdir / "again.gds").read_bytes() == (workdir / "build/detector.gds").read_bytes()
    listed = run_cli(["netlist", "build/detector.plan"], workdir)
    assert listed.stdout == (workdir / "build/detector.spice").read_text()


def one_line(result):
    assert result.returncode == 2, result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("adaptivetiles: error:"), result.stderr


def test_unknown_block_fails(workdir):
    one_line(run_cli(["block", "nokit", "-o", "build/x"], workdir))
    assert all_files(workdir) == set()


@pytest.mark.parametrize("damage", ["missing", "garbled", "port count"])
def test_damaged_block_plan_fails(workdir, damage):
    assert run_cli(["block", "fvf", "-o", "build/fvf"], workdir).returncode == 0
    sub = workdir / "build" / "fvf_ccap.plan"
    top = workdir / "build" / "fvf.plan"
    if damage == "missing":
        sub.unlink()
    elif damage == "garbled":
        sub.write_text("[tile]\nformat = 1\nname = [\n")
    else:
        top.write_text(top.read_text().replace('nets = ["B", "SENSE"]', 'nets = ["B"]'))
    one_line(run_cli(["netlist", "build/fvf.plan"], workdir))


def test_block_port_must_exist():
    made = catalog.build("fvf")
    made.ports.append("NOWHERE")
    with pytest.raises(block.PlanError, match="NOWHERE"):
        made.spice()


def test_second_deep_well_around_a_block_is_refused():
    inner = block.ring(catalog.build("fvf"), "dnw")
    with pytest.raises(block.PlanError, match="deep n-well"):
        block.ring(inner, "dnw")


# ------------------------------------------------------------------------------
# Sub-block sign-off configuration
# ------------------------------------------------------------------------------


def test_sub_block_corners_equal_the_locked_corners():
    with open(f"{ROOT}/signoff/ldo_parts.toml", "rb") as stream:
        parts = tomllib.load(stream)
    with open(f"{ROOT}/signoff/ldo_fvf.limits.toml", "rb") as stream:
        locked = tomllib.load(stream)
    assert parts["corner"] == locked["corner"]


# Each sub-block signed off alone must be the one that ldo_fvf places.
def test_every_sub_block_alone_is_the_one_in_the_block():
    top = catalog.build("ldo_fvf")
    inner = {inst.name: inst.tile for inst in top.instances}
    ea = {inst.name: inst.tile for inst in inner["ea"].instances}
    inner["gate_driver"] = ea["driver"]
    for name, tile in sorted(inner.items()):
        assert catalog.build(name, tile.name).spice() == tile.spice(), name
