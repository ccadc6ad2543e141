# ==============================================================================
# study.py : loop gain, PSRR and undershoot of ldo_fvf schemes A, B and C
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
STEP_CORNERS = ("tt", "ss_cold", "ff_hot")
IDLE_CORNERS = ("tt", "ff_hot")                               # gate swing at no load
# Load and sense current above the tails' threshold (1/1500 of the load less 10 nA)
DRIVER_LOADS = {"1u": 0.0, "300u": 190e-9, "5m": 3.3e-6}
DRIVER_CORNERS = ("tt", "ss_cold", "ff_hot")
PM_MIN = {0: 40.0, 1: 15.0}                                   # deg, boost off and on

BENCHES = {
    "loop": (os.path.join(ROOT, "benches", "loop.sp"),
             ("vout_err_pct", "gate_v", "pm_deg", "ugf_khz", "gm_db", "t100k_db")),
    "psrr": (os.path.join(ROOT, "benches", "psrr.sp"),
             ("vout_err_pct", "psrr_100k_db", "psrr_1m_db", "gate_vin_100k")),
    "step": (os.path.join(HERE, "step.sp"), ("undershoot_mv", "boost_peak_v")),
    "driver": (os.path.join(HERE, "driver.sp"), ("gate_v",)),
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
    found["driver"] = driver
    return found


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
        for name in STEP_CORNERS:
            for ready in (0, 1):
                found.append((scheme, "step", name, {"ready": ready}))
    for name in DRIVER_CORNERS:
        for load, excess in DRIVER_LOADS.items():
            found.append(("C", "driver", name, {"load": load, "excess": f"{excess:g}"}))
    return found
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
                row[key] = float(value) if key not in ("scheme", "bench", "corner", "iload",
                                                       "load", "error") and value else value
            except ValueError:
                raise StudyError(f"{path}: {key} = '{value}' is not a number") from None
        if row.get("boost") != "":
            row["boost"] = int(row["boost"]) if row.get("boost") is not None else None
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
            body.append([scheme, name,
                         figure(rows, "undershoot_mv", 1, scheme=scheme, bench="step", corner=name,
                                ready=0.0),
                         figure(rows, "undershoot_mv", 1, scheme=scheme, bench="step", corner=name,
                                ready=1.0)])
    out.append("Undershoot in mV, 100 uA to 5 mA in 1 us\n\n" + table(
        ["Scheme", "Corner", "Boost held off", "Boost enabled"], body))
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
    body = []
    for name in DRIVER_CORNERS:
        for load in DRIVER_LOADS:
            body.append([name, load,
                         figure(rows, "pm_deg", 1, bench="driver", corner=name, load=load),
                         figure(rows, "ugf_khz", 1, bench="driver", corner=name, load=load),
                         figure(rows, "gm_db", 1, bench="driver", corner=name, load=load)])
    out.append("Gate driver's own loop into the pass device\n\n" + table(
        ["Corner", "Load", "Margin, deg", "Crossover, kHz", "Gain margin, dB"], body))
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
