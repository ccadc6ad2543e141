# ==============================================================================
# study.py : loop gain, PSRR and load steps of ldo_fvf schemes A, B and C
# ==============================================================================

import argparse
import csv
import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from adaptivetiles import spicedeck
from adaptivetiles.blocks.ldo_fvf import ldo

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
LIMITS = os.path.join(ROOT, "signoff", "ldo_fvf.limits.toml")
RESULTS = os.path.join(HERE, "results.csv")
RUNS = os.path.join(ROOT, "build", "studies", "loop")
WORKERS = 2

LOADS = ("1u", "10u", "100u", "300u", "1m", "2m", "5m")
STEP_CORNERS = ("tt", "ss_cold", "ff_hot")                    # schemes A and B, further steps
# Load before and after the edge; idle and locked run at every corner on scheme C
STEPS = {"idle": ("1u", "5m"), "locked": ("100u", "5m"), "heavy": ("1u", "10m"),
         "release": ("5m", "1u")}
EDGE = 10e-6                                                  # s, start of step.sp's edge
BAND = 0.03                                                   # of the final VOUT
KICK_WINDOW = 3e-6                                            # s after an assertion
FLAT_WINDOW = 5e-6                                            # s before a late assertion
IDLE_LIMITS = {"undershoot_mv": 100.0, "settling_us": 50.0}
PAPER = {"undershoot_mv": 89.0, "settling_us": 94.0}          # % less with the boost, Table 3
PAPER_STEP = (630, 70, 430, 25)             # mV and us, LDO A and the proposed LDO, 1 uA to 10 mA
WAVE = ("time", "v(vout)", "v(xdut.gate)", "v(xdut.boost)")
TEXT = ("scheme", "bench", "corner", "iload", "load", "before", "after", "error")
IDLE_CORNERS = ("tt", "ff_hot")                               # gate swing at no load
# Load and sense current above the tails' threshold (1/1500 of the load less 10 nA)
DRIVER_LOADS = {"1u": 0.0, "10u": 0.0, "100u": 56.7e-9, "300u": 190e-9, "1m": 657e-9,
                "2m": 1.32e-6, "5m": 3.32e-6}
DRIVER_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf", "fs")
DRIVER_PM_MIN = 45.0                                          # deg, with the boost on or off
PM_MIN = {0: 40.0, 1: 15.0}                                   # deg, boost off and on

BENCHES = {
    "loop": (os.path.join(ROOT, "benches", "loop.sp"),
             ("vout_err_pct", "gate_v", "pm_deg", "ugf_khz", "gm_db", "t100k_db")),
    "psrr": (os.path.join(ROOT, "benches", "psrr.sp"),
             ("vout_err_pct", "psrr_100k_db", "psrr_1m_db", "gate_vin_100k")),
    "step": (os.path.join(HERE, "step.sp"), ("final_v", "undershoot_mv", "overshoot_mv")),
    "driver": (os.path.join(HERE, "driver.sp"), ("gate_v", "tail_headroom_v")),
    "fast": (os.path.join(HERE, "fast.sp"), ("kick_mv", "dip_mv", "vout_rise_mv")),
}


class StudyError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Corners and decks
# ------------------------------------------------------------------------------


def corners(path=LIMITS):
    try:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: {error}") from None
    found = {}
    for corner in table.get("corner", []):
        found[corner["name"]] = {"process": corner["process"], "vdd": corner["vdd"],
                                 "temp": corner["temp"], "res": corner.get("res", "nominal"),
                                 "cap": corner.get("cap", "nominal")}
    if not found:
        raise StudyError(f"{path}: no corner")
    return found


def deck(bench, corner, params, netlist):
    """The bench with the models, parameters and netlist that signoff would add."""
    with open(bench) as stream:
        title, _, body = stream.read().partition("\n")
    lines = [title] + spicedeck.model_lines(corner["process"], corner["res"], corner["cap"],
                                            StudyError)
    lines += [f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines.append(f".include {netlist}")
    kept = [line for line in body.splitlines()
            if not (line.startswith(".param ") and line.split()[1] in params)]
    return "\n".join(lines + kept) + "\n"


def run(bench, corner_name, corner, params, netlist, folder):
    path, names = BENCHES[bench]
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "deck.sp"), "w") as stream:
        stream.write(deck(path, corner, params, netlist))
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write("set ngbehavior=hsa\nset num_threads=1\n")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=1800)
    except subprocess.TimeoutExpired:
        raise StudyError(f"{folder}: ngspice ran past 30 minutes") from None
    with open(os.path.join(folder, "run.log"), "w") as stream:
        stream.write(result.stdout + result.stderr)
    found = spicedeck.figures(result.stdout, names, folder, StudyError)
    if bench == "driver":
        found.update(margins_file(os.path.join(folder, "loop.txt")))
    if bench == "step":
        found.update(step_file(os.path.join(folder, "wave.txt"), corner["vdd"], found["final_v"]))
    return found


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------


def margins(frequency, loop):
    """(phase margin deg, crossover Hz, gain margin dB) of a complex loop gain.

    The crossover is the first fall through 0 dB, interpolated on log frequency.
    The gain margin is taken where the phase first reaches -180 deg above it, or
    at the end of the sweep where it never does."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or len(frequency) < 3:
        raise StudyError("the loop gain needs at least three points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise StudyError("the loop gain holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(loop == 0):
        raise StudyError("the loop gain needs rising positive frequencies and no zero")
    gain = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 45:
        raise StudyError(f"the loop gain starts at {phase[0]:.1f} deg, not near 0 deg")
    falls = np.nonzero((gain[:-1] >= 0) & (gain[1:] < 0))[0]
    if len(falls) == 0:
        raise StudyError("the loop gain never falls through 0 dB")
    k = int(falls[0])
    share = gain[k] / (gain[k] - gain[k + 1])
    crossover = frequency[k] * (frequency[k + 1] / frequency[k]) ** share
    pm = 180 + phase[k] + share * (phase[k + 1] - phase[k])
    turns = np.nonzero(phase[k + 1:] <= -180)[0]
    gm = -gain[k + 1 + turns[0]] if len(turns) else -gain[-1]
    return float(pm), float(crossover), float(gm)


def margins_file(path):
    """Margins of a wrdata file of frequency, real and imaginary loop gain."""
    try:
        with open(path) as stream:
            text = stream.read()
        if not text.strip():
            raise ValueError("no data")
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise StudyError(f"{path}: unreadable loop gain ({error})") from None
    if data.shape[1] < 3:
        raise StudyError(f"{path}: expected frequency, real and imaginary columns")
    pm, crossover, gm = margins(data[:, 0], data[:, 1] + 1j * data[:, 2])
    return {"pm_deg": pm, "ugf_khz": crossover / 1e3, "gm_db": gm}


def worst(rows, key="pm_deg"):
    """The row with the least `key`; a row without a finite value is an error."""
    if not rows:
        raise StudyError("no run to choose from")
    for row in rows:
        value = row.get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"run {row.get('where', '?')} has no {key}")
    return min(rows, key=lambda row: row[key])


def settling(times, vout, final, edge=EDGE, band=BAND):
    """Seconds from the edge to the last sample outside `band` of `final`, 0 if none.

    A wave that ends outside the band has no settling time."""
    outside = np.nonzero(np.abs(np.asarray(vout) - final) > band * final)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(vout) - 1:
        raise StudyError(f"VOUT ends {1e3 * (vout[-1] - final):.1f} mV from its final value")
    return max(0.0, float(times[outside[-1]]) - edge)


def crossings(times, wave, level):
    """Times of the samples where `wave` first lies above and below `level` again."""
    above = np.asarray(wave) > level
    times = np.asarray(times)
    return (list(times[1:][above[1:] & ~above[:-1]]),
            list(times[1:][~above[1:] & above[:-1]]))


def kick(times, gate, at, window=KICK_WINDOW):
    """Highest rise of the gate within `window` after `at`, over its value at `at`."""
    times, gate = np.asarray(times), np.asarray(gate)
    inside = (times >= at) & (times <= at + window)
    if not inside.any():
        raise StudyError(f"no sample within {window * 1e6:g} us after {at * 1e6:.2f} us")
    return float(gate[inside].max() - np.interp(at, times, gate))


def span(times, vout, at, window=FLAT_WINDOW):
    """VOUT's range over `window` before `at`."""
    times, vout = np.asarray(times), np.asarray(vout)
    inside = (times >= at - window) & (times <= at)
    if not inside.any():
        raise StudyError(f"no sample within {window * 1e6:g} us before {at * 1e6:.2f} us")
    return float(vout[inside].max() - vout[inside].min())


def step_figures(times, vout, gate, boost, vdd, final):
    """Settling and the detector's assertions of one step, BOOST judged at half of VIN.

    A late assertion is one after the boost has first dropped. A run that ends
    outside the band gives how far from the final VOUT it ends in place of a
    settling time."""
    try:
        found = {"settling_us": 1e6 * settling(times, vout, final)}
    except StudyError:
        found = {"end_mv": 1e3 * (vout[-1] - final)}
    rises, falls = crossings(times, boost, vdd / 2)
    found["assertions"] = len(rises)
    if rises:
        found["assert_us"] = 1e6 * (rises[0] - EDGE)
        found["kick_mv"] = 1e3 * kick(times, gate, rises[0])
    late = [time for time in rises if falls and time > falls[0]]
    if late:
        found["late_us"] = 1e6 * (late[0] - EDGE)
        found["late_span_mv"] = 1e3 * max(span(times, vout, time) for time in late)
        found["late_kick_mv"] = 1e3 * max(kick(times, gate, time) for time in late)
    return found


def step_file(path, vdd, final):
    data = spicedeck.columns(path, WAVE, 100, True, StudyError)
    return step_figures(*(np.array(data[name]) for name in WAVE), vdd, final)


def step_value(row, key):
    """A step's figure; a run that ended outside the band has settled past any limit."""
    value = row.get(key)
    if isinstance(value, (int, float)) and math.isfinite(value):
        return value
    if key == "settling_us" and isinstance(row.get("end_mv"), (int, float)):
        return math.inf
    raise StudyError(f"{row.get('corner', '?')}: the step has no {key}")


def design_figure(rows):
    """Corners where the idle step holds both rows with the boost and misses one without it."""
    found = []
    for corner in dict.fromkeys(row["corner"] for row in rows):
        runs = {row.get("ready"): row for row in rows if row["corner"] == corner}
        if set(runs) != {0, 1} or any(row.get("error") for row in runs.values()):
            raise StudyError(f"{corner}: the idle step needs a run with the boost held off "
                             f"and one with it enabled")
        held = all(step_value(runs[1], key) <= limit for key, limit in IDLE_LIMITS.items())
        missed = any(step_value(runs[0], key) > limit for key, limit in IDLE_LIMITS.items())
        if held and missed:
            found.append(corner)
    return found


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------


def netlists(runs):
    found = {}
    for scheme in ldo.SCHEMES:
        folder = os.path.join(runs, scheme)
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, "ldo_fvf.spice")
        with open(path, "w") as stream:
            stream.write(ldo.ldo_fvf(scheme=scheme).spice())
        found[scheme] = path
    driver = os.path.join(runs, "driver.spice")
    with open(driver, "w") as stream:
        stream.write(ldo.gate_driver("ldo_fvf_ea_driver").spice())
        stream.write(ldo.pass_device("ldo_fvf_pass").spice())
        stream.write(ldo.tails("ldo_fvf_tails").spice())
    found["driver"] = driver
    return found


def step_params(case, ready):
    before, after = STEPS[case]
    return {"before": before, "after": after, "ready": ready}


def jobs(table, paths, runs, schemes):
    found = []
    for scheme in schemes:
        for name in table:
            for boost in (0, 1):
                for load in LOADS:
                    found.append((scheme, "loop", name, {"iload": load, "boost": boost}))
            found.append((scheme, "psrr", name, {"iload": "5m"}))
        for name in IDLE_CORNERS:
            found.append((scheme, "loop", name, {"iload": "0", "boost": 0}))
        cases, where = (("idle", "locked"), list(table)) if scheme == "C" else (("locked",),
                                                                               STEP_CORNERS)
        for case in cases:
            for name in where:
                for ready in (0, 1):
                    found.append((scheme, "step", name, step_params(case, ready)))
    if "C" in schemes:
        found.append(("C", "loop", "ff_hot", {"iload": "0", "boost": 1}))
        for name in STEP_CORNERS:
            for case in ("heavy", "release"):
                for ready in (0, 1):
                    found.append(("C", "step", name, step_params(case, ready)))
            found.append(("C", "fast", name, {"iload": "0"}))
    for name in DRIVER_CORNERS:
        for load, excess in DRIVER_LOADS.items():
            for boost in (0, 1):
                found.append(("C", "driver", name, {"load": load, "excess": f"{excess:g}",
                                                     "boost": boost}))
    return found


def execute(job, table, paths, runs):
    scheme, bench, corner, params = job
    where = "_".join(f"{key}{value}" for key, value in params.items())
    folder = os.path.join(runs, scheme, bench, f"{corner}_{where}")
    netlist = paths["driver"] if bench == "driver" else paths[scheme]
    row = {"scheme": scheme, "bench": bench, "corner": corner, **params,
           "where": f"{scheme} {bench} {corner} {where}"}
    try:
        row.update(run(bench, corner, table[corner], params, netlist, folder))
    except StudyError as error:
        row["error"] = str(error).splitlines()[0]
    return row


def write(rows, path):
    keys = []
    for row in rows:
        keys += [key for key in row if key not in keys and key != "where"]
    with open(path, "w", newline="") as stream:
        stream.write("# written by studies/loop/study.py\n")
        writer = csv.DictWriter(stream, fieldnames=keys, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)


def summary(rows):
    lines = []
    for scheme in sorted({row["scheme"] for row in rows}):
        for boost in (0, 1):
            loops = [row for row in rows if row["scheme"] == scheme and row["bench"] == "loop"
                     and row["boost"] == boost and row["iload"] != "0"]
            failed = [row for row in loops if "error" in row]
            measured = [row for row in loops if "error" not in row]
            if measured:
                low = worst(measured)
                lines.append(f"{scheme} boost {boost}: least pm {low['pm_deg']:.1f} deg at "
                             f"{low['corner']} {low['iload']}, {len(failed)} runs without a "
                             f"margin, {sum(row['pm_deg'] < PM_MIN[boost] for row in measured)} "
                             f"below {PM_MIN[boost]:g} deg")
            else:
                lines.append(f"{scheme} boost {boost}: no margin measured")
    return lines


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------


def read(path):
    try:
        with open(path) as stream:
            lines = [line for line in stream if not line.startswith("#")]
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}") from None
    rows = list(csv.DictReader(lines))
    if not rows:
        raise StudyError(f"{path}: no run")
    for row in rows:
        for key, value in row.items():
            try:
                row[key] = float(value) if key not in TEXT and value else value
            except ValueError:
                raise StudyError(f"{path}: {key} = '{value}' is not a number") from None
        for key in ("boost", "ready"):
            if isinstance(row.get(key), float):
                row[key] = int(row[key])
    return rows


def table(header, body):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width)
                             for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in body]
    return "\n".join(lines + [rule])


def pick(rows, **match):
    return [row for row in rows if all(row.get(key) == value for key, value in match.items())]


def figure(rows, key, digits=1, **match):
    found = pick(rows, **match)
    if len(found) != 1:
        return "-"
    if found[0].get("error"):
        return "failed"
    value = found[0].get(key)
    return "-" if value in (None, "") else f"{value:.{digits}f}"


def report(rows):
    names = list(dict.fromkeys(row["corner"] for row in rows if row["bench"] == "loop"))
    schemes = sorted({row["scheme"] for row in rows if row["bench"] == "loop"})
    out = []
    for scheme in schemes:
        body = [[name] + [figure(rows, "pm_deg", scheme=scheme, bench="loop", corner=name,
                                 iload=load, boost=0) for load in LOADS] for name in names]
        out.append(f"Phase margin in degrees, scheme {scheme}, boost held off\n\n"
                   + table(["Corner"] + list(LOADS), body))
    body = []
    for scheme in schemes:
        for boost in (0, 1):
            measured = [row for row in pick(rows, scheme=scheme, bench="loop", boost=boost)
                        if not row.get("error") and row["iload"] != "0"]
            low = worst(measured)
            body.append([scheme, boost, f"{low['pm_deg']:.1f}", f"{low['corner']} {low['iload']}",
                         sum(row["pm_deg"] < PM_MIN[boost] for row in measured), len(measured)])
    out.append("Least phase margin\n\n" + table(
        ["Scheme", "Boost", "Least, deg", "Where", "Below the row", "Runs"], body))
    body = []
    for scheme in schemes:
        for name in names:
            body.append([scheme, name,
                         figure(rows, "ugf_khz", 0, scheme=scheme, bench="loop", corner=name,
                                iload="5m", boost=0),
                         figure(rows, "t100k_db", 1, scheme=scheme, bench="loop", corner=name,
                                iload="5m", boost=0),
                         figure(rows, "gate_vin_100k", 2, scheme=scheme, bench="psrr", corner=name),
                         figure(rows, "psrr_100k_db", 1, scheme=scheme, bench="psrr", corner=name),
                         figure(rows, "psrr_1m_db", 1, scheme=scheme, bench="psrr", corner=name)])
    out.append("Supply rejection at 5 mA\n\n" + table(
        ["Scheme", "Corner", "Crossover, kHz", "T(100 kHz), dB", "Gate/VIN", "PSRR 100 kHz, dB",
         "PSRR 1 MHz, dB"], body))
    body = []
    for scheme in schemes:
        for name in STEP_CORNERS:
            body.append([scheme, name] + [
                figure(rows, "undershoot_mv", 1, scheme=scheme, bench="step", corner=name,
                       before="100u", after="5m", ready=ready) for ready in (0, 1)])
    out.append("Undershoot in mV, 100 uA to 5 mA in 1 us\n\n" + table(
        ["Scheme", "Corner", "Boost held off", "Boost enabled"], body))
    out.append(steps_report(rows, names))
    body = []
    for scheme in schemes:
        body.append([scheme,
                     figure(rows, "gate_v", 3, scheme=scheme, bench="loop", corner="ss_cold",
                            iload="5m", boost=0),
                     figure(rows, "gate_v", 3, scheme=scheme, bench="loop", corner="tt",
                            iload="0", boost=0),
                     figure(rows, "gate_v", 3, scheme=scheme, bench="loop", corner="ff_hot",
                            iload="0", boost=0)])
    out.append("Gate voltage in V\n\n" + table(
        ["Scheme", "ss_cold, 5 mA", "tt, no load", "ff_hot, no load"], body))
    drivers = [row for row in rows if row["bench"] == "driver"]
    if drivers:
        out.append(driver_report(drivers))
    body = [[boost] + [figure(rows, key, 3, scheme="C", bench="loop", corner="ff_hot", iload="0",
                              boost=boost) for key in ("vout_err_pct", "gate_v")]
            for boost in (0, 1)]
    out.append("Scheme C at ff_hot without load\n\n" + table(
        ["FAST", "VOUT error, %", "Gate, V"], body))
    return "\n\n".join(out)


def driver_report(rows):
    out = []
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    for boost in (0, 1):
        body = [[name] + [figure(rows, "pm_deg", 1, corner=name, load=load, boost=boost)
                          for load in DRIVER_LOADS] for name in corners]
        out.append(f"Gate driver's own margin in degrees, boost {('held off', 'on')[boost]}\n\n"
                   + table(["Corner"] + list(DRIVER_LOADS), body))
    body = []
    for boost in (0, 1):
        measured = [row for row in rows if row.get("boost") == boost and not row.get("error")]
        low = worst(measured)
        high = max(measured, key=lambda row: row["ugf_khz"])
        body.append([boost, f"{low['pm_deg']:.1f}", f"{low['corner']} {low['load']}",
                     sum(row["pm_deg"] < DRIVER_PM_MIN for row in measured), len(measured),
                     f"{high['ugf_khz']:.0f}"])
    out.append("Least driver margin\n\n" + table(
        ["Boost", "Least, deg", "Where", f"Below {DRIVER_PM_MIN:g} deg", "Runs",
         "Highest crossover, kHz"], body))
    body = [[name] + [figure(rows, "tail_headroom_v", 3, corner=name, load="1u", boost=boost)
                      for boost in (0, 1)] for name in corners]
    out.append("Driver tail headroom at 1 uA, VIN less the pair's common source, V\n\n"
               + table(["Corner", "Boost off", "Boost on"], body))
    return "\n\n".join(out)


def settled(rows, **match):
    found = pick(rows, **match)
    if len(found) != 1 or found[0].get("error"):
        return figure(rows, "settling_us", 1, **match)
    if isinstance(found[0].get("end_mv"), float):
        return f"over {(250e-6 - EDGE) * 1e6:.0f}"
    return figure(rows, "settling_us", 1, **match)


def percent_less(rows, key, **match):
    """How much less `key` is with the boost enabled than held off, in percent."""
    off = pick(rows, ready=0, **match)
    on = pick(rows, ready=1, **match)
    if len(off) != 1 or len(on) != 1 or off[0].get("error") or on[0].get("error"):
        return "-"
    if not off[0][key]:
        return "-"
    return f"{100 * (1 - on[0][key] / off[0][key]):.0f}"


def steps_report(rows, names):
    out = []
    steps = [row for row in rows if row["scheme"] == "C" and row["bench"] == "step"]
    body = []
    for name in names:
        line = [name]
        for case in ("idle", "locked"):
            before, after = STEPS[case]
            line += [figure(steps, "undershoot_mv", 1, corner=name, before=before, after=after,
                            ready=ready) for ready in (0, 1)]
            line += [settled(steps, corner=name, before=before, after=after, ready=ready)
                     for ready in (0, 1)]
        body.append(line)
    out.append("Load steps of scheme C, boost held off and enabled\n\n" + table(
        ["Corner", "Idle, mV, off", "on", "Idle, us, off", "on", "Locked, mV, off", "on",
         "Locked, us, off", "on"], body))
    body = [[name, percent_less(steps, "undershoot_mv", corner=name, before="1u", after="5m"),
             percent_less(steps, "settling_us", corner=name, before="1u", after="5m")]
            for name in names]
    body.append(["paper, Table 3", f"{PAPER['undershoot_mv']:.0f}", f"{PAPER['settling_us']:.0f}"])
    out.append("Idle step, less with the boost, percent\n\n" + table(
        ["Corner", "Undershoot", "Settling"], body))
    body = []
    for name in STEP_CORNERS:
        body.append([name] + [figure(steps, "undershoot_mv", 1, corner=name, before="1u",
                                     after="10m", ready=ready) for ready in (0, 1)]
                    + [settled(steps, corner=name, before="1u", after="10m", ready=ready)
                       for ready in (0, 1)])
    body.append(["paper, Table 3"] + [f"{value:g}" for value in PAPER_STEP])
    out.append("Step from 1 uA to 10 mA, the paper's condition\n\n" + table(
        ["Corner", "Undershoot, mV, off", "on", "Settling, us, off", "on"], body))
    idle = [row for row in steps if row["before"] == "1u" and row["after"] == "5m"]
    out.append("Idle row held with the boost and missed without it at: "
               + (", ".join(design_figure(idle)) or "no corner"))
    body = []
    for row in steps:
        if row.get("ready") != 1 or row.get("error"):
            continue
        case = next(name for name, ends in STEPS.items() if ends == (row["before"], row["after"]))
        body.append([case, row["corner"], f"{row['assertions']:.0f}"]
                    + [f"{row[key]:.1f}" if isinstance(row.get(key), float) else "-"
                       for key in ("assert_us", "kick_mv", "late_us", "late_span_mv",
                                   "late_kick_mv")])
    out.append("Boost assertions, scheme C\n\n" + table(
        ["Step", "Corner", "Count", "First, us", "Kick, mV", "Late, us", "VOUT span, mV",
         "Late kick, mV"], body))
    body = [[name] + [figure(rows, key, 1, bench="fast", corner=name)
                      for key in ("kick_mv", "dip_mv", "vout_rise_mv")]
            for name in STEP_CORNERS]
    out.append("FAST forced for 30 us without load\n\n" + table(
        ["Corner", "Gate kick, mV", "Gate dip, mV", "VOUT rise, mV"], body))
    return "\n\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schemes", default=",".join(ldo.SCHEMES))
    parser.add_argument("--runs", default=RUNS)
    parser.add_argument("--csv", default=RESULTS)
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--report", action="store_true", help="print the tables of the csv file")
    args = parser.parse_args(argv)
    if args.report:
        try:
            print(report(read(args.csv)))
        except StudyError as error:
            print(f"study.py: error: {error}", file=sys.stderr)
            return 2
        return 0
    schemes = [name for name in args.schemes.split(",") if name]
    unknown = [name for name in schemes if name not in ldo.SCHEMES]
    if unknown or not schemes:
        print(f"study.py: error: no scheme {', '.join(unknown) or 'given'}", file=sys.stderr)
        return 2
    try:
        table = corners()
    except StudyError as error:
        print(f"study.py: error: {error}", file=sys.stderr)
        return 2
    paths = netlists(args.runs)
    todo = jobs(table, paths, args.runs, schemes)
    with ThreadPoolExecutor(args.workers) as pool:
        rows = list(pool.map(lambda job: execute(job, table, paths, args.runs), todo))
    write(rows, args.csv)
    for line in summary(rows):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
