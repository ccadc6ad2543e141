# ==============================================================================
# test_bias.py : bias block netlist, operating point and study runner
# ==============================================================================

import importlib.util
import os
import re

import pytest

from adaptivetiles.blocks.ldo_fvf.bias import bias
from adaptivetiles.plan import PlanError
from conftest import ROOT

PATH = os.path.join(ROOT, "studies", "bias", "study.py")
SPEC = importlib.util.spec_from_file_location("bias_study", PATH)
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

IDEAL = re.compile(r"^[RCLVIEGFHB]", re.I)
PORTS = ["VBP", "VBN", "VTP", "READY", "VIN", "VSS"]
CELLS = ["bias_mos", "bias_res", "bias_start", "bias_timer", "bias"]


def corner(name):
    return next(found for found in study.corners() if found.name == name)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------


@pytest.fixture(scope="module")
def spice():
    return bias().spice()


def test_block_has_the_six_ports_in_order(spice):
    assert bias().ports == PORTS
    assert f".subckt bias {' '.join(PORTS)}" in spice


def test_netlist_holds_kit_devices_and_its_own_cells_only(spice):
    assert re.findall(r"^\.subckt (\S+)", spice, re.M) == CELLS
    used = {[t for t in line.split() if "=" not in t][-1]
            for line in spice.splitlines() if line.startswith("X")}
    kit = {model for model in used if model.startswith("sky130_fd_pr__")}
    assert used - kit <= set(CELLS)
    assert not [line for line in spice.splitlines() if IDEAL.match(line)]


def test_output_diodes_have_the_sizes_the_other_blocks_mirror(spice):
    assert spice.count("VBP VBP VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4") == 10
    assert spice.count("VTP VTP VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1") == 1
    assert spice.count("VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16") == 1
    assert len(re.findall(r"^XR\d+_0 \S+ \S+ VSS sky130_fd_pr__res_high_po_0p35 ",
                          spice, re.M)) == 72


@pytest.mark.parametrize("name", ["", "2bias", "bias x", None])
def test_bad_block_name_is_refused(name):
    with pytest.raises(PlanError):
        bias(name).spice()


# ------------------------------------------------------------------------------
# Operating point at tt, fresh run
# ------------------------------------------------------------------------------


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    found = corner("tt")
    text = study.simulate("op", found, str(tmp_path_factory.mktemp("op_tt")))
    return found, study.parse(text)


def test_vbp_finger_carries_1_na(typical):
    _, figures = typical
    assert 0.9 <= figures["ivbp_na"] <= 1.1
    assert 9.0 <= figures["iref_na"] <= 11.0


def test_vtp_finger_carries_10_na(typical):
    _, figures = typical
    assert 8.0 <= figures["ivtp_na"] <= 12.0


def test_vbn_matches_the_bench_diode(typical):
    _, figures = typical
    assert figures["vbn_v"] == pytest.approx(figures["vbn_bench_v"], abs=0.01)


def test_supply_current_and_ready_at_dc(typical):
    found, figures = typical
    assert figures["supply_na"] <= study.SUPPLY_MAX_NA["tt"]
    assert figures["ready_v"] >= study.READY_HIGH * found.vdd
    assert figures["x_v"] <= study.START_OFF
    assert study.judge_op(found, figures) == []


# ------------------------------------------------------------------------------
# Operating-point limits
# ------------------------------------------------------------------------------


def point(found, **changes):
    target = found.target_na
    figures = {name: 0.0 for name in study.OP_FIGURES}
    figures.update(ivbp_na=target, ivtp_na=study.VTP_RATIO * target, ready_v=found.vdd,
                   supply_na=30.0, x_v=0.0)
    figures.update(changes)
    return figures


@pytest.mark.parametrize("side", [-1, 1])
def test_vbp_finger_just_past_its_tolerance_fails(side):
    found = corner("ss_cold")
    inside = found.target_na * (1 + side * (study.VBP_TOLERANCE - 1e-3))
    outside = found.target_na * (1 + side * (study.VBP_TOLERANCE + 1e-3))
    assert study.judge_op(found, point(found, ivbp_na=inside)) == []
    assert study.judge_op(found, point(found, ivbp_na=outside))


@pytest.mark.parametrize("side", [-1, 1])
def test_vtp_finger_just_past_its_tolerance_fails(side):
    found = corner("ff_hot")
    target = study.VTP_RATIO * found.target_na
    inside = target * (1 + side * (study.VTP_TOLERANCE - 1e-3))
    outside = target * (1 + side * (study.VTP_TOLERANCE + 1e-3))
    assert study.judge_op(found, point(found, ivtp_na=inside)) == []
    assert study.judge_op(found, point(found, ivtp_na=outside))


@pytest.mark.parametrize("name", ["tt", "ff_hot"])
def test_supply_just_past_its_limit_fails(name):
    found = corner(name)
    limit = study.SUPPLY_MAX_NA[name]
    assert study.judge_op(found, point(found, supply_na=limit)) == []
    assert study.judge_op(found, point(found, supply_na=limit + 0.01))


def test_ready_or_kick_just_past_its_limit_fails():
    found = corner("tt")
    assert study.judge_op(found, point(found, ready_v=study.READY_HIGH * found.vdd)) == []
    assert study.judge_op(found, point(found, ready_v=study.READY_HIGH * found.vdd - 1e-3))
    assert study.judge_op(found, point(found, x_v=study.START_OFF)) == []
    assert study.judge_op(found, point(found, x_v=study.START_OFF + 1e-3))


# ------------------------------------------------------------------------------
# Start-up limits, on synthetic waveforms
# ------------------------------------------------------------------------------


def wave(found, start=40e-6, outputs=250e-6, node_c=500e-6, ready=750e-6, drop=None,
         boost=0.0, final=10.0, stop=None, step=1e-6):
    """A start-up run: the reference steps up at start and to its final value at
    outputs, node C settles at node_c and READY rises at ready (and falls at drop)."""
    stop = study.RAMP + study.HOLD if stop is None else stop
    vdd = found.vdd
    columns = {name: [] for name in study.STARTUP_COLUMNS}
    for k in range(int(round(stop / step)) + 1):
        t = k * step
        vin = vdd * min(1.0, t / study.RAMP)
        running = t >= start
        iref = 0.0 if not running else (0.95 * final if t < outputs else final)
        high = ready is not None and t >= ready and (drop is None or t < drop)
        row = {"time": t, "v(vin)": vin, "iref": iref,
               "v(vbp)": vin - (0.76 if running else 0.0),
               "v(vbn)": 0.43 if running else 0.0,
               "v(vtp)": vin - (0.8 if running else 0.0),
               "v(c)": 0.4 if t >= node_c else 0.1,
               "v(ready)": vin if high else 0.0,
               "v(boost)": boost * vin, "isupply": 32.0}
        for name in study.STARTUP_COLUMNS:
            columns[name].append(row[name])
    return columns


def judged(**shape):
    found = corner("tt")
    return study.judge_startup(found, wave(found, **shape), iref_op=10.0)


def test_normal_start_passes():
    found = judged()
    assert found.passed, found.note
    assert found.ready == pytest.approx(750e-6, abs=1e-6)
    assert found.node_c == pytest.approx(500e-6)
    assert found.outputs == pytest.approx(250e-6)


def test_ready_just_past_1_ms_fails():
    assert judged(ready=study.READY_LIMIT - 2e-6).passed
    late = judged(ready=study.READY_LIMIT + 2e-6)
    assert not late.passed and "after" in late.note


def test_ready_before_node_c_or_the_outputs_settle_fails():
    assert "node C" in judged(node_c=760e-6).note
    assert "outputs" in judged(outputs=760e-6).note
    assert judged(node_c=740e-6, outputs=740e-6).passed


def test_ready_that_falls_again_or_never_rises_fails():
    assert "stay high" in judged(drop=1.2e-3).note
    assert "never rises" in judged(ready=None).note


def test_boost_just_past_half_of_vin_fails():
    assert judged(boost=0.49).passed
    assert "BOOST" in judged(boost=0.51).note


def test_reference_that_stays_off_or_ends_off_its_dc_value_fails():
    assert "does not start" in judged(final=0.001).note
    assert judged(final=10.0 * (1 + study.BAND_IREF - 1e-3)).passed
    assert "ends at" in judged(final=10.0 * (1 + study.BAND_IREF + 1e-3)).note


def test_start_up_run_that_ends_early_is_an_error():
    found = corner("tt")
    with pytest.raises(study.StudyError, match="before"):
        study.judge_startup(found, wave(found, stop=1e-3), iref_op=10.0)


def sweep(found, final, stop=None):
    stop = found.vdd if stop is None else stop
    vin = [k * 0.01 for k in range(int(round(stop / 0.01)) + 1)]
    return {"v-sweep": vin, "iref": [final if v > 0.8 else 0.0 for v in vin],
            "v(ready)": vin}


def test_sweep_limits():
    found = corner("tt")
    start, final, failures = study.judge_sweep(found, sweep(found, 10.0), 10.0)
    assert failures == [] and start == pytest.approx(0.81, abs=0.01)
    assert study.judge_sweep(found, sweep(found, 10.0 * (1 + study.BAND_IREF + 1e-3)), 10.0)[2]
    assert "does not start" in study.judge_sweep(found, sweep(found, 0.01), 0.01)[2][0]
    with pytest.raises(study.StudyError, match="ends at"):
        study.judge_sweep(found, sweep(found, 10.0, stop=1.5), 10.0)


# ------------------------------------------------------------------------------
# Missing or garbled ngspice output
# ------------------------------------------------------------------------------


GOOD_OP = "".join(f"{name} = {k + 1}.5\n" for k, name in enumerate(study.OP_FIGURES))
GARBLED_OP = {
    "missing": GOOD_OP.replace("vbn_v = ", "vbn = "),
    "number": GOOD_OP.replace("ready_v = 7.5", "ready_v = 7.5.1"),
    "nan": GOOD_OP.replace("iref_na = 1.5", "iref_na = nan"),
    "twice": GOOD_OP + "supply_na = 3.0\n",
    "error": "Error: no such vector vbn\n" + GOOD_OP,
    "empty": "",
}


def test_good_op_output_parses():
    figures = study.parse(GOOD_OP)
    assert figures["iref_na"] == 1.5 and len(figures) == len(study.OP_FIGURES)


@pytest.mark.parametrize("name", sorted(GARBLED_OP))
def test_garbled_op_output_fails(name):
    with pytest.raises(study.StudyError):
        study.parse(GARBLED_OP[name])


def table_text(rows=30):
    lines = [" ".join(study.STARTUP_COLUMNS)]
    for k in range(rows):
        lines.append(" ".join(f"{k * 1e-6 + j * 0.01:.6e}"
                              for j in range(len(study.STARTUP_COLUMNS))))
    return "\n".join(lines) + "\n"


GOOD_TABLE = table_text()
GARBLED_TABLE = {
    "empty": "",
    "header": GOOD_TABLE.replace("v(ready)", "v(rdy)", 1),
    "number": GOOD_TABLE.replace("e-02", "e-0x", 1),
    "columns": "\n".join(GOOD_TABLE.splitlines()[:3] + [GOOD_TABLE.splitlines()[3][:-14]]
                         + GOOD_TABLE.splitlines()[4:]) + "\n",
    "infinite": GOOD_TABLE.replace("1.000000e-02", "inf", 1),
    "time": "\n".join(GOOD_TABLE.splitlines()[:4] + GOOD_TABLE.splitlines()[2:]) + "\n",
    "short": "\n".join(GOOD_TABLE.splitlines()[:10]) + "\n",
}


def test_good_table_reads(tmp_path):
    path = tmp_path / "startup.dat"
    path.write_text(GOOD_TABLE)
    table = study.read_table(str(path), study.STARTUP_COLUMNS)
    assert len(table["time"]) == 30


def test_missing_table_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no waveform"):
        study.read_table(str(tmp_path / "startup.dat"), study.STARTUP_COLUMNS)


@pytest.mark.parametrize("name", sorted(GARBLED_TABLE))
def test_garbled_table_fails(name, tmp_path):
    path = tmp_path / "startup.dat"
    path.write_text(GARBLED_TABLE[name])
    with pytest.raises(study.StudyError):
        study.read_table(str(path), study.STARTUP_COLUMNS)


def test_netlist_without_the_mirror_diode_is_refused(tmp_path, spice):
    broken = tmp_path / "bias.spice"
    broken.write_text(spice.replace("XL_", "XZ_"))
    with pytest.raises(study.StudyError, match="XL_0"):
        study.netlists(str(tmp_path), str(broken))


def test_failed_ngspice_run_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text("* no bias cell\nXL_0 VBP VBP VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4\n")
    with pytest.raises(study.StudyError):
        study.parse(study.simulate("op", corner("tt"), str(tmp_path / "run"), str(broken)))


def test_line_sensitivity_of_a_running_reference_only():
    found = corner("tt")
    table = sweep(found, 10.0)
    table["iref"] = [0.0 if v <= 0.8 else 10.0 * (1 + 0.1 * (v - 1.8)) for v in table["v-sweep"]]
    assert study.line_sensitivity(table, 0.81) == pytest.approx(10.0 / 0.97, rel=1e-3)
    assert study.line_sensitivity(table, 1.7) is None
    assert study.line_sensitivity(table, None) is None
