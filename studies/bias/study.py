#!/usr/bin/env python3
# ==============================================================================
# study.py : bias block operating point and start-up at every corner
# ==============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from adaptivetiles import gmid, spicedeck
from adaptivetiles.blocks.ldo_fvf import sizing, subblocks
from adaptivetiles.blocks.ldo_fvf.bias import bias

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
LIMITS = os.path.join(ROOT, gmid.LIMITS)
RUNS = os.path.join(ROOT, "build", "studies", "bias")
DECKS = {kind: os.path.join(HERE, f"{kind}.sp") for kind in ("op", "sweep", "startup")}
WORKERS = 2
RUN_LIMIT = 1800                 # s, one ngspice run; a hung run fails


# ------------------------------------------------------------------------------
# Figures and limits
# ------------------------------------------------------------------------------

OP_FIGURES = ("iref_na", "ivbp_na", "ivtp_na", "vsg_vbp_v", "vsg_vtp_v", "vbn_v", "ready_v",
              "supply_na", "vsg_bench_v", "vbn_bench_v", "vtp_diode_na", "m1_finger_na",
              "m3_finger_na", "sink_finger_na", "segment_kohm", "x_v", "vgn_v")
SWEEP_COLUMNS = ("v-sweep", "iref", "v(ready)")
STARTUP_COLUMNS = ("time", "v(vin)", "iref", "v(vbp)", "v(vbn)", "v(vtp)", "v(c)",
                   "v(ready)", "v(boost)", "isupply")
MIN_ROWS = 20

# Operating point. The probe fingers are compared with the bench's PTAT
# current, which is 1 nA at tt for VBP and 10 nA for VTP.
VBP_TOLERANCE = 0.10             # relative
VTP_TOLERANCE = 0.20             # relative
VTP_RATIO = 10
REFERENCE_NA = 10.0              # reference at tt; it counts as started at half of it
LINE_SPAN = 0.3                  # V, below each corner's vdd
SUPPLY_MAX_NA = {"tt": 60.0, "ff_hot": 90.0}
READY_HIGH = 0.95                # of VIN
START_OFF = 0.1                  # V, kick gate X once released

# Start-up. 1 mV on a weak-inversion gate is about 2.5% of the current it sets.
BAND_V = 1e-3                    # V, VSG of VBP and VTP, and VBN
BAND_C = 10e-3                   # V, node C, about half the comparator's rest margin
BAND_IREF = 0.02                 # relative, the reference and its DC value
RAMP = 100e-6                    # s, VIN from 0 V to the corner's vdd
READY_LIMIT = 1e-3               # s from the start of a ramp of RAMP
HOLD = 1.4e-3                    # s, run time after the end of the ramp
LOGIC_VIN = 1.0                  # V, below which READY and BOOST are not judged
SENSE = 1.2                      # V, VOUT at the end of its own ramp

# Lumped wiring of node C and the comparator output, the totals of
# studies/detector/README.rst, section 4
LOAD_C = 64.1e-15                # F
LOAD_OUT = 89.5e-15              # F


class StudyError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    spread: float

    @property
    def target_na(self):
        """The bench's PTAT current of one VBP finger, in nA."""
        return self.spread


# ------------------------------------------------------------------------------
# Corners and decks
# ------------------------------------------------------------------------------


def corners(path=LIMITS):
    try:
        table = gmid.corner_table(path)
        conditions = sizing.conditions(path)
    except (gmid.GmidError, sizing.SizingError) as error:
        raise StudyError(str(error)) from None
    found = []
    for entry in table:
        if entry["res"] not in spicedeck.KINDS or entry["cap"] not in spicedeck.KINDS:
            raise StudyError(f"{path}: corner '{entry['name']}' has res '{entry['res']}' "
                             f"or cap '{entry['cap']}', not nominal, high or low")
        spread = sizing.bias_spread(conditions[entry["name"]])
        found.append(Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"],
                            entry["res"], entry["cap"], spread))
    return found


def models(corner):
    """The kit's model files of one corner, with its own res and cap files."""
    return spicedeck.model_lines(corner.process, corner.res, corner.cap, StudyError)


def mirror_fingers(text):
    """Fingers of the diode side of the pfet mirror, whose current is the reference."""
    count = len(re.findall(r"^XL_\d+ VBP VBP VIN VIN ", text, re.M))
    if count == 0:
        raise StudyError("the bias netlist has no diode finger XL_0 of the pfet mirror")
    return count


def netlists(folder, netlist=None):
    """Write the cells of the bench into the run folder; their paths and the mirror fingers."""
    if netlist is None:
        text = bias().spice()
    else:
        try:
            with open(netlist) as stream:
                text = stream.read()
        except OSError as error:
            raise StudyError(f"{netlist}: cannot read the netlist ({error.strerror})") from None
    texts = {"bias": text, "fvf": subblocks.fvf().spice(),
             "detector": subblocks.detector().spice()}
    paths = []
    for cell, body in texts.items():
        path = os.path.join(folder, f"{cell}.spice")
        with open(path, "w") as stream:
            stream.write(body)
        paths.append(path)
    return paths, mirror_fingers(text)


def deck(kind, corner, paths, fingers, ramp=RAMP):
    with open(DECKS[kind]) as stream:
        title, _, body = stream.read().partition("\n")
    head = [title, f"* corner {corner.name}: {corner.process}, VIN {corner.vdd:g} V, "
                   f"{corner.temp:g} C, res {corner.res}, cap {corner.cap}",
            *models(corner), f".temp {corner.temp:g}",
            f".param vdd={corner.vdd:g} fingers={fingers}",
            f".param ramp={ramp:g} tstop={ramp + HOLD:g} sense={SENSE:g}",
            f".param cnode={LOAD_C:g} cout={LOAD_OUT:g}",
            *(f".include {path}" for path in paths)]
    return "\n".join(head) + "\n" + body


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------


def parse(text, names=OP_FIGURES, source="ngspice output"):
    return spicedeck.figures(text, names, source, StudyError)


def read_table(path, columns, rising=True):
    """wrdata output with a header line, as {column: [values]}."""
    return spicedeck.columns(path, columns, MIN_ROWS, rising, StudyError)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------


OUTPUTS = {"sweep": "sweep.dat", "startup": "startup.dat"}


def simulate(kind, corner, folder, netlist=None, ramp=RAMP):
    """One deck at one corner in its own folder; the ngspice output text."""
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write("set num_threads=1\n")
    if kind in OUTPUTS and os.path.exists(os.path.join(folder, OUTPUTS[kind])):
        os.remove(os.path.join(folder, OUTPUTS[kind]))
    paths, fingers = netlists(folder, netlist)
    path = os.path.join(folder, f"{kind}_run.sp")
    with open(path, "w") as stream:
        stream.write(deck(kind, corner, paths, fingers, ramp))
    try:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True,
                                text=True, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise StudyError(f"{corner.name} {kind}: ngspice ran past {RUN_LIMIT} s") from None
    text = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as stream:
        stream.write(text)
    if result.returncode != 0:
        raise StudyError(f"{corner.name} {kind}: ngspice failed, see {folder}/run.log")
    return text


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------


def judge_op(corner, figures):
    """Failures of one operating point against the limits, as text."""
    failures = []
    target = corner.target_na
    if abs(figures["ivbp_na"] / target - 1) > VBP_TOLERANCE:
        failures.append(f"VBP finger {figures['ivbp_na']:.3f} nA against {target:.3f} nA")
    if abs(figures["ivtp_na"] / (VTP_RATIO * target) - 1) > VTP_TOLERANCE:
        failures.append(f"VTP finger {figures['ivtp_na']:.2f} nA against "
                        f"{VTP_RATIO * target:.2f} nA")
    if figures["ready_v"] < READY_HIGH * corner.vdd:
        failures.append(f"READY at {figures['ready_v']:.3f} V")
    if figures["x_v"] > START_OFF:
        failures.append(f"kick gate X at {figures['x_v']:.3f} V")
    limit = SUPPLY_MAX_NA.get(corner.name)
    if limit is not None and figures["supply_na"] > limit:
        failures.append(f"supply {figures['supply_na']:.1f} nA above {limit:g} nA")
    return failures


def line_sensitivity(table, start, span=LINE_SPAN):
    """Relative change of the reference per volt over the last span of a DC
    sweep, in %/V, or None when the reference was not running over all of it."""
    vin, iref = table["v-sweep"], table["iref"]
    k = min(range(len(vin)), key=lambda j: abs(vin[j] - (vin[-1] - span)))
    if start is None or start > vin[k] or iref[k] <= 0 or vin[-1] <= vin[k]:
        return None
    return 100 * (iref[-1] / iref[k] - 1) / (vin[-1] - vin[k])


def judge_sweep(corner, table, iref_op):
    """(VIN at which the reference starts, its end value, failures) of a DC sweep."""
    vin, iref = table["v-sweep"], table["iref"]
    if abs(vin[-1] - corner.vdd) > 1e-6:
        raise StudyError(f"{corner.name}: the sweep ends at {vin[-1]:g} V, "
                         f"not at {corner.vdd:g} V")
    final = iref[-1]
    start = rising(vin, iref, [REFERENCE_NA * corner.spread / 2] * len(vin))
    failures = []
    if start is None:
        failures.append("the reference does not start")
    if abs(final / iref_op - 1) > BAND_IREF:
        failures.append(f"the reference ends at {final:.3g} nA, not at its {iref_op:.3g} nA")
    if table["v(ready)"][-1] < READY_HIGH * corner.vdd:
        failures.append(f"READY ends at {table['v(ready)'][-1]:.3f} V")
    return start, final, failures


def settled(time, values, band):
    """Time (s) after which values stay within band of their last value."""
    final = values[-1]
    last = None
    for k, value in enumerate(values):
        if abs(value - final) > band:
            last = k
    if last is None:
        return time[0]
    if last == len(values) - 1:
        return None
    return time[last + 1]


def rising(time, values, levels):
    """First time (s) that values reach levels, interpolated, or None."""
    above = [v - level for v, level in zip(values, levels)]
    if above[0] >= 0:
        return time[0]
    for k in range(1, len(time)):
        if above[k] >= 0:
            if not math.isfinite(above[k - 1]):
                return time[k]
            share = -above[k - 1] / (above[k] - above[k - 1])
            return time[k - 1] + share * (time[k] - time[k - 1])
    return None


@dataclass
class Startup:
    corner: str
    start: float | None          # reference at half its design value
    outputs: float | None        # VSG of VBP and VTP, VBN and the reference settled
    node_c: float | None
    ready: float | None
    iref_na: float
    supply_na: float
    peak_na: float
    boost_peak: float
    ready_end: float
    drops: bool
    passed: bool
    note: str


def judge_startup(corner, wave, iref_op=None, ramp=RAMP):
    """Start-up times and checks of one run.

    On a slower ramp READY gets as long after the end of the ramp as on RAMP,
    and its order against the settling of the outputs and node C is not
    judged, because those follow VIN and SENSE until the ramp ends."""
    time = wave["time"]
    stop, limit = ramp + HOLD, ramp + READY_LIMIT - RAMP
    if time[-1] < stop * (1 - 1e-6):
        raise StudyError(f"{corner.name}: the start-up run ends at {time[-1]:.4g} s, "
                         f"before {stop:.4g} s")
    vin = wave["v(vin)"]
    iref = wave["iref"]
    final = iref[-1]
    start = rising(time, iref, [REFERENCE_NA * corner.spread / 2] * len(time))
    vsg_vbp = [v - g for v, g in zip(vin, wave["v(vbp)"])]
    vsg_vtp = [v - g for v, g in zip(vin, wave["v(vtp)"])]
    times = [settled(time, iref, BAND_IREF * final)]
    times += [settled(time, values, BAND_V) for values in (vsg_vbp, wave["v(vbn)"], vsg_vtp)]
    outputs = None if None in times else max(times)
    node_c = settled(time, wave["v(c)"], BAND_C)
    # logic levels mean nothing until VIN lifts the logic above threshold
    half = [v / 2 if v >= LOGIC_VIN else math.inf for v in vin]
    ready = rising(time, wave["v(ready)"], half)
    drops = ready is not None and any(
        r < h for t, r, h in zip(time, wave["v(ready)"], half) if t > ready)
    ready_end = wave["v(ready)"][-1] / vin[-1]
    boost_peak = max(b / v for b, v in zip(wave["v(boost)"], vin) if v >= LOGIC_VIN)

    notes = []
    if start is None:
        notes.append("the reference does not start")
    if iref_op is not None and abs(final / iref_op - 1) > BAND_IREF:
        notes.append(f"the reference ends at {final:.3g} nA, not at its {iref_op:.3g} nA")
    if ready is None:
        notes.append("READY never rises")
    elif ready > limit:
        notes.append(f"READY rises at {ready * 1e6:.0f} us, after {limit * 1e6:.0f} us")
    if ramp == RAMP and ready is not None and (outputs is None or ready < outputs):
        notes.append("READY rises before the outputs settle")
    if ramp == RAMP and ready is not None and (node_c is None or ready < node_c):
        notes.append("READY rises before node C settles")
    if drops or ready_end < READY_HIGH:
        notes.append("READY does not stay high")
    if boost_peak >= 0.5:
        notes.append("BOOST asserts during start-up")
    return Startup(corner.name, start, outputs, node_c, ready, final, wave["isupply"][-1],
                   max(wave["isupply"]), boost_peak, ready_end, drops, not notes,
                   "; ".join(notes) or "pass")


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------


def microseconds(value):
    return "-" if value is None else f"{value * 1e6:.0f}"


def op_table(results):
    lines = [f"{'corner':8} {'bench':>6} {'iref':>6} {'VBP fg':>7} {'VTP fg':>7} {'VSG VBP':>8} "
             f"{'VSG ref':>8} {'VBN':>6} {'VBN ref':>8} {'READY':>6} {'supply':>7} "
             f"{'VTP dio':>7}  result",
             f"{'':8} {'nA':>6} {'nA':>6} {'nA':>7} {'nA':>7} {'V':>8} {'V':>8} {'V':>6} "
             f"{'V':>8} {'V':>6} {'nA':>7} {'nA':>7}"]
    for corner, figures, failures in results:
        lines.append(f"{corner.name:8} {corner.target_na:6.3f} {figures['iref_na']:6.2f} "
                     f"{figures['ivbp_na']:7.3f} {figures['ivtp_na']:7.2f} "
                     f"{figures['vsg_vbp_v']:8.3f} {figures['vsg_bench_v']:8.3f} "
                     f"{figures['vbn_v']:6.3f} {figures['vbn_bench_v']:8.3f} "
                     f"{figures['ready_v']:6.3f} {figures['supply_na']:7.1f} "
                     f"{figures['vtp_diode_na']:7.2f}  {'; '.join(failures) or 'pass'}")
    return lines


def sweep_table(results):
    lines = [f"{'corner':8} {'start at, V':>11} {'iref at vdd, nA':>16} {'line, %/V':>10}  result"]
    for corner, start, final, line, failures in results:
        at = "-" if start is None else f"{start:.2f}"
        slope = "-" if line is None else f"{line:.1f}"
        lines.append(f"{corner.name:8} {at:>11} {final:16.2f} {slope:>10}  "
                     f"{'; '.join(failures) or 'pass'}")
    return lines


def startup_table(results):
    lines = [f"{'corner':8} {'start':>6} {'outputs':>8} {'node C':>7} {'READY':>6} "
             f"{'iref':>6} {'supply':>7} {'peak':>6} {'BOOST':>6}  result",
             f"{'':8} {'us':>6} {'us':>8} {'us':>7} {'us':>6} {'nA':>6} {'nA':>7} {'nA':>6} "
             f"{'/VIN':>6}"]
    for found in results:
        lines.append(f"{found.corner:8} {microseconds(found.start):>6} "
                     f"{microseconds(found.outputs):>8} {microseconds(found.node_c):>7} "
                     f"{microseconds(found.ready):>6} {found.iref_na:6.2f} "
                     f"{found.supply_na:7.1f} {found.peak_na:6.0f} {found.boost_peak:6.3f}  "
                     f"{found.note}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study.py")
    parser.add_argument("--corner", action="append", help="one corner (repeatable)")
    parser.add_argument("--kind", action="append", choices=("sweep", "startup"),
                        help="sweep or start-up runs besides the operating point (repeatable)")
    parser.add_argument("--netlist", help="a bias netlist to run in place of the drawn block")
    parser.add_argument("--runs", default=RUNS, help="folder of the run folders")
    parser.add_argument("--ramp", type=float, default=RAMP * 1e6, help="VIN ramp time, us")
    parser.add_argument("--jobs", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    ramp = args.ramp * 1e-6
    netlist = os.path.abspath(args.netlist) if args.netlist else None
    kinds = args.kind or ["sweep", "startup"]

    try:
        chosen = spicedeck.choose(corners(), args.corner, StudyError)

        def run(job):
            kind, corner = job
            folder = os.path.join(args.runs, corner.name, kind)
            text = simulate(kind, corner, folder, netlist, ramp)
            if kind == "op":
                return parse(text, source=f"{folder}/run.log")
            columns = SWEEP_COLUMNS if kind == "sweep" else STARTUP_COLUMNS
            return read_table(os.path.join(folder, OUTPUTS[kind]), columns)

        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            points = list(pool.map(run, [("op", corner) for corner in chosen]))
            jobs = [(kind, corner) for kind in kinds for corner in chosen]
            tables = dict(zip(((kind, corner.name) for kind, corner in jobs),
                              pool.map(run, jobs)))

        ops = [(corner, figures, judge_op(corner, figures))
               for corner, figures in zip(chosen, points)]
        sweeps, starts = [], []
        for corner, figures in zip(chosen, points):
            if "sweep" in kinds:
                table = tables["sweep", corner.name]
                start, final, failures = judge_sweep(corner, table, figures["iref_na"])
                sweeps.append((corner, start, final, line_sensitivity(table, start), failures))
            if "startup" in kinds:
                starts.append(judge_startup(corner, tables["startup", corner.name],
                                            figures["iref_na"], ramp))
    except StudyError as error:
        print(f"study.py: {error}", file=sys.stderr)
        return 2

    print("operating point")
    print("\n".join(op_table(ops)))
    if sweeps:
        print("\nDC sweep of VIN from 0 V")
        print("\n".join(sweep_table(sweeps)))
    if starts:
        print(f"\nstart-up, VIN from 0 V in {ramp * 1e6:g} us")
        print("\n".join(startup_table(starts)))
    failed = sum(bool(failures) for _, _, failures in ops)
    failed += sum(bool(entry[4]) for entry in sweeps)
    failed += sum(not found.passed for found in starts)
    total = len(ops) + len(sweeps) + len(starts)
    print(f"\nBIAS {'FAIL' if failed else 'PASS'}: {total - failed} of {total} runs")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
