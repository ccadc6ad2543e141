#!/usr/bin/env python3
# ==============================================================================
# trip.py : detector trip cases at every corner and VIN end
# ==============================================================================

import argparse
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from adaptivetiles import gmid, spicedeck

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
DECK = os.path.join(HERE, "trip.sp")
CONFIG = os.path.join(ROOT, "signoff", "ldo_parts.toml")
SCHEMATIC = [os.path.join(ROOT, "build", f"{cell}.spice") for cell in ("fvf", "detector")]
EXTRACTED = os.path.join(ROOT, "build", "signoff", "ldo_parts", "netlists")

# ------------------------------------------------------------------------------
# Cases and limits
# ------------------------------------------------------------------------------

VIN_ENDS = (1.6, 1.95)                           # V
SLOPES = {"ramp_1": 1e3, "ramp_4p9": 4.9e3}      # V/s of SENSE fall
START = 2e-6                                     # s, ramp or VIN edge
FALL = 0.1                                       # V of SENSE fall that ends a ramp run
HOLD = 300e-6                                    # s, flat and line-step runs

# Each limit allows 24.5 mV of SENSE fall before BOOST asserts, a quarter of
# the specification's 100 mV undershoot.
DELAY_LIMIT = {"ramp_1": 24.5e-6, "ramp_4p9": 5.0e-6}    # s

# Block-level routes on met3, 0.4 um wide with a neighbour at 0.4 um on each
# side, from the area, fringe and sidewall coefficients of the kit's Magic
# technology file (12.37 aF/um2, 40.99 aF/um and 74 aF/um).
FF_PER_UM = 0.235
ROUTE_UM = {"out": 50.0, "c": 100.0}

CASES = ("ramp_1", "ramp_4p9", "flat", "line")
COLUMNS = ("time", "v(sense)", "v(vin)", "v(out)", "v(boost)", "v(c)")
MIN_ROWS = 20


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    res: str = "nominal"
    cap: str = "nominal"


@dataclass(frozen=True)
class Case:
    kind: str
    vin: float

    @property
    def slope(self):
        return SLOPES.get(self.kind, 0.0)

    @property
    def vin_after(self):
        if self.kind != "line":
            return self.vin
        return VIN_ENDS[1] if self.vin == VIN_ENDS[0] else VIN_ENDS[0]

    @property
    def stop(self):
        return START + (FALL / self.slope if self.slope else HOLD)


@dataclass
class Outcome:
    corner: str
    case: Case
    asserted_at: float | None
    delay: float | None
    boost_peak: float
    out_peak: float
    passed: bool
    note: str


# ------------------------------------------------------------------------------
# Corners and model header
# ------------------------------------------------------------------------------


def corners(path=CONFIG):
    try:
        table = gmid.corner_table(path)
    except gmid.GmidError as error:
        raise StudyError(str(error)) from None
    return [Corner(c["name"], c["process"], c["temp"], c["res"], c["cap"]) for c in table]


def model_header(corner):
    """The kit's models at the corner's process, with its resistor and capacitor files."""
    return spicedeck.model_lines(corner.process, corner.res, corner.cap, StudyError)


# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------


def net_wiring(path, nets):
    """Sum (F) of the extracted wiring capacitors that touch any of the nets."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise StudyError(f"{path}: no extracted netlist ({error.strerror})") from None

    total, count = 0.0, 0
    for number, line in enumerate(lines, 1):
        if not line.startswith("Cw"):
            continue
        fields = line.split()
        try:
            value = float(fields[3])
        except (IndexError, ValueError):
            raise StudyError(f"{path}:{number}: unreadable wiring capacitor") from None
        if len(fields) != 4 or not math.isfinite(value) or not 0 <= value < 1e-12:
            raise StudyError(f"{path}:{number}: unreadable wiring capacitor")
        if fields[1] in nets or fields[2] in nets:
            total += value
            count += 1
    if count == 0:
        raise StudyError(f"{path}: no wiring capacitor on {', '.join(nets)}")
    return total


def wiring(folder=EXTRACTED, routes_only=False):
    """Lumped loads (F) of the comparator output and node C."""
    route = {net: length * FF_PER_UM * 1e-15 for net, length in ROUTE_UM.items()}
    if routes_only:
        return route
    detector = os.path.join(folder, "detector.spice")
    fvf = os.path.join(folder, "fvf.spice")
    return {"out": net_wiring(detector, {"SNK", "SRC"}) + route["out"],
            "c": net_wiring(detector, {"C"}) + net_wiring(fvf, {"C"}) + route["c"]}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------


def deck(case, corner, netlists, loads):
    with open(DECK) as stream:
        title, _, body = stream.read().partition("\n")
    head = [title, *model_header(corner), f".temp {corner.temp:g}",
            *(f".include {path}" for path in netlists),
            f".param vin0={case.vin:g} vin1={case.vin_after:g} slope={case.slope:g}",
            f".param tstart={START:g} tstop={case.stop:g}",
            f".param cout={loads['out']:.4g} cnode={loads['c']:.4g}"]
    return "\n".join(head) + "\n" + body


def read_wave(path):
    return spicedeck.columns(path, COLUMNS, MIN_ROWS, True, StudyError)


def first_assertion(wave):
    """Time (s) at which BOOST first reaches half of VIN, or None."""
    time, boost, vin = wave["time"], wave["v(boost)"], wave["v(vin)"]
    above = [b - v / 2 for b, v in zip(boost, vin)]
    if above[0] >= 0:
        return time[0]
    for k in range(1, len(time)):
        if above[k] >= 0:
            share = -above[k - 1] / (above[k] - above[k - 1])
            return time[k - 1] + share * (time[k] - time[k - 1])
    return None


def judge(corner, case, wave):
    at = first_assertion(wave)
    boost_peak, out_peak = max(wave["v(boost)"]), max(wave["v(out)"])
    if wave["time"][-1] < case.stop * (1 - 1e-6):
        raise StudyError(f"{corner} {case.kind} at {case.vin:g} V: the run ends at "
                         f"{wave['time'][-1]:.4g} s, before {case.stop:.4g} s")

    if case.kind not in SLOPES:
        passed = at is None
        note = "stays off" if passed else f"asserted at {at * 1e6:.2f} us"
        return Outcome(corner, case, at, None, boost_peak, out_peak, passed, note)
    if at is None:
        return Outcome(corner, case, None, None, boost_peak, out_peak, False,
                       f"not asserted within {FALL * 1e3:g} mV of fall")
    if at < START:
        return Outcome(corner, case, at, None, boost_peak, out_peak, False,
                       "asserted before the ramp")
    delay = at - START
    passed = delay <= DELAY_LIMIT[case.kind]
    note = "within the limit" if passed else "past the limit"
    return Outcome(corner, case, at, delay, boost_peak, out_peak, passed, note)


def worst(outcomes):
    """The ramp outcome with the longest delay, counting one that never asserted as longest."""
    ramps = [outcome for outcome in outcomes if outcome.case.kind in SLOPES]
    if not ramps:
        raise StudyError("no ramp case to rank")
    return max(ramps, key=lambda o: math.inf if o.delay is None else o.delay)


def simulate(corner, case, netlists, loads, folder):
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write("set num_threads=1\n")
    path = os.path.join(folder, "trip_run.sp")
    with open(path, "w") as stream:
        stream.write(deck(case, corner, netlists, loads))
    wave = os.path.join(folder, "trip.dat")
    if os.path.exists(wave):
        os.remove(wave)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as stream:
        stream.write(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise StudyError(f"{corner.name} {case.kind} at {case.vin:g} V: ngspice failed, "
                         f"see {folder}/run.log")
    return judge(corner.name, case, read_wave(wave))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------


def microseconds(value):
    return "-" if value is None else f"{value * 1e6:.2f}"


def table(outcomes):
    rows = {}
    for outcome in outcomes:
        rows.setdefault((outcome.corner, outcome.case.vin), {})[outcome.case.kind] = outcome
    lines = [f"{'corner':8} {'VIN, V':>6} {'1 mV/us, us':>12} {'4.9 mV/us, us':>14} "
             f"{'flat OUT, V':>12} {'line OUT, V':>12}  result"]
    for (corner, vin), found in rows.items():
        cells = []
        for kind in CASES:
            outcome = found.get(kind)
            if outcome is None:
                cells.append("-")
            elif kind in SLOPES:
                cells.append(microseconds(outcome.delay) if outcome.delay is not None
                             else outcome.note)
            else:
                cells.append(f"{outcome.out_peak:.3f}" if outcome.passed else outcome.note)
        verdict = "pass" if all(o.passed for o in found.values()) else "FAIL"
        lines.append(f"{corner:8} {vin:6.2f} {cells[0]:>12} {cells[1]:>14} {cells[2]:>12} "
                     f"{cells[3]:>12}  {verdict}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trip.py")
    parser.add_argument("--corner", action="append", help="one corner (repeatable)")
    parser.add_argument("--case", action="append", choices=CASES, help="one case (repeatable)")
    parser.add_argument("--netlists", choices=("schematic", "extracted"), default="schematic")
    parser.add_argument("--extracted", default=EXTRACTED, help="folder of the extracted netlists")
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "studies", "detector"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    args.extracted = os.path.abspath(args.extracted)

    try:
        chosen = spicedeck.choose(corners(), args.corner, StudyError)
        if args.netlists == "schematic":
            netlists, loads = SCHEMATIC, wiring(args.extracted)
        else:
            netlists = [os.path.join(args.extracted, f"{cell}.spice")
                        for cell in ("fvf", "detector")]
            loads = wiring(routes_only=True)
        for path in netlists:
            if not os.path.isfile(path):
                raise StudyError(f"{path}: missing")
        kinds = args.case or list(CASES)
        jobs = [(corner, Case(kind, vin))
                for corner in chosen for vin in VIN_ENDS for kind in kinds]
        work = os.path.join(args.work, args.netlists)

        def one(job):
            corner, case = job
            folder = os.path.join(work, f"{corner.name}_{case.vin:g}_{case.kind}")
            return simulate(corner, case, netlists, loads, folder)

        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            outcomes = list(pool.map(one, jobs))
    except StudyError as error:
        print(f"trip.py: {error}", file=sys.stderr)
        return 2

    print(f"netlists {args.netlists}, load of OUT {loads['out'] * 1e15:.1f} fF, "
          f"of C {loads['c'] * 1e15:.1f} fF")
    for line in table(outcomes):
        print(line)
    for kind in SLOPES:
        ranked = [o for o in outcomes if o.case.kind == kind]
        if ranked:
            last = worst(ranked)
            figure = microseconds(last.delay) if last.delay is not None else last.note
            print(f"worst_delay_{kind}_us = {figure} ({last.corner}, {last.case.vin:g} V)")
    cold = [o for o in outcomes if o.corner == "ss_cold" and o.case.kind == "ramp_4p9"]
    if cold:
        last = worst(cold)
        figure = microseconds(last.delay) if last.delay is not None else last.note
        print(f"ss_cold_delay_4p9_us = {figure} at {last.case.vin:g} V, "
              f"limit {DELAY_LIMIT['ramp_4p9'] * 1e6:g} us")
    failed = [o for o in outcomes if not o.passed]
    for outcome in failed:
        print(f"fail: {outcome.corner} {outcome.case.kind} at {outcome.case.vin:g} V, "
              f"{outcome.note}")
    print(f"TRIP {'FAIL' if failed else 'PASS'}: {len(outcomes) - len(failed)} of "
          f"{len(outcomes)} cases")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
