# ==============================================================================
# study.py : fvf peak-gain frequency against Eq. (1) at every corner
# ==============================================================================

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from adaptivetiles import gmid, spicedeck
from adaptivetiles.blocks.ldo_fvf import sizing, subblocks

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
DECK = os.path.join(HERE, "fvf_ac.sp")
NETLIST = os.path.join(ROOT, "build", "fvf.spice")
LIMITS = os.path.join(ROOT, gmid.LIMITS)
RESULTS = os.path.join(HERE, "results.csv")
RUNS = os.path.join(ROOT, "build", "studies", "fvf")
WORKERS = 2

# Gate of the detector's MN2 copy on node C, from the gm/ID tables at tt with
# VGS at V(C) of this study and VDS at half of VIN (detector_load below).
CLOAD = 64e-15               # F
DETECTOR_VGS = 0.393         # V
DETECTOR_VDS = 0.9           # V

# The loop form leaves out the drain capacitance of MN1 and MP1 and the direct
# admittance of MN1's source. These move the peak by 1% as drawn and by 5% with
# MN1 at 4 um, and 10% keeps twice that while still failing a dropped gmbs (19%).
TOLERANCE = 0.10             # relative, model frequency against the simulated peak
FALL = 1 / math.sqrt(2)      # the response must fall 3 dB on each side of its peak
STEP = math.log(10) / 50     # ln of one frequency step of the deck's sweep

FIGURES = ("mn1_gm", "mn1_gds", "mn1_gmbs", "mn1_id", "mn1_vds", "mn1_vdsat",
           "mn2_gm", "mn2_gds", "mn2_id", "mn2_vds", "mn2_vdsat", "mn2_cgg",
           "mp1_gds", "mp1_id", "v_b", "v_c", "cload", "ccap", "gain_peak", "f_peak")



class StudyError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------


def corners(path=LIMITS):
    """Every corner of the limits file with its VIN, kinds and MP1 current."""
    try:
        processes = {name: process for name, process, _ in gmid.corners(path)}
        conditions = sizing.conditions(path)
    except gmid.GmidError as error:
        raise StudyError(str(error)) from None
    found = []
    for name, condition in conditions.items():
        if (condition["res"] == "nominal") != (condition["cap"] == "nominal"):
            raise StudyError(f"{path}: corner '{name}' mixes a nominal and a "
                             f"{condition['res']} {condition['cap']} kind")
        spread = sizing.bias_spread(condition)
        found.append({"name": name, "process": processes[name], "vin": condition["vin"],
                      "temp": condition["temp"], "res": condition["res"],
                      "cap": condition["cap"], "spread": spread,
                      "ibias": sizing.MP1 * spread})
    return found


def header(corner, netlist=NETLIST, cload=CLOAD):
    """corner.spice: the kit's models at one corner, the bench parameters and fvf."""
    lines = [f"* corner {corner['name']}: {corner['process']}, VIN {corner['vin']:g} V, "
             f"{corner['temp']:g} C, res {corner['res']}, cap {corner['cap']}, "
             f"bias spread {corner['spread']:.3f}"]
    lines += spicedeck.model_lines(corner["process"], corner["res"], corner["cap"], StudyError)
    lines += [f".temp {corner['temp']:g}",
              f".param vin={corner['vin']:g} ibias={corner['ibias']:.6g} cload={cload:.6g}",
              f".include {os.path.abspath(netlist)}"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------


def parse(text, source="ngspice output"):
    return spicedeck.figures(text, FIGURES, source, StudyError)


def read_curve(path):
    """Frequency and gain columns of the deck's wrdata output."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise StudyError(f"{path}: unreadable response ({error})") from None
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 3:
        raise StudyError(f"{path}: response has shape {data.shape}, not N by 2")
    return data[:, 0], data[:, 1]


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------


def peak(frequency, gain):
    """(frequency, gain) of the highest interior peak, refined on a log-log parabola."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.shape != gain.shape or frequency.ndim != 1 or len(frequency) < 3:
        raise StudyError("the response needs at least three points of frequency and gain")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise StudyError("the response holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(gain <= 0) or np.any(np.diff(frequency) <= 0):
        raise StudyError("the response needs rising, positive frequencies and positive gains")
    k = int(np.argmax(gain))
    if k == 0 or k == len(gain) - 1:
        raise StudyError(f"the gain is highest at the end of the sweep ({frequency[k]:.4g} Hz)")
    top = gain[k]
    if gain[:k].min() > FALL * top or gain[k + 1:].min() > FALL * top:
        raise StudyError(f"the gain does not fall 3 dB on both sides of {frequency[k]:.4g} Hz")

    x = np.log(frequency[k - 1:k + 2])
    y = np.log(gain[k - 1:k + 2])
    a, b, c = np.polyfit(x, y, 2)
    if a >= 0:
        return float(frequency[k]), float(top)
    vertex = min(max(-b / (2 * a), x[0]), x[2])
    return float(math.exp(vertex)), float(math.exp(a * vertex ** 2 + b * vertex + c))


def _positive(figures, names):
    values = []
    for name in names:
        value = figures.get(name)
        if value is None or not math.isfinite(value) or value <= 0:
            raise StudyError(f"{name} must be a positive number, not {value}")
        values.append(value)
    return values


def node_c(figures):
    """Capacitance (F) on node C: the bench's C_load and the gate of MN2."""
    cload, cgg = _positive(figures, ("cload", "mn2_cgg"))
    return cload + cgg


def eq1(figures, frequency):
    """(Z_Y, f_g): Eq. (2) at `frequency`, then Eq. (1).

    Z_Y is the resistance of Eq. (2) in parallel with the capacitance of node C."""
    gm1, gm2, gds1, ccap, frequency = _positive(
        dict(figures, frequency=frequency),
        ("mn1_gm", "mn2_gm", "mn1_gds", "ccap", "frequency"))
    omega = 2 * math.pi * frequency
    z_y = 1 / abs(gm1 * gm2 / gds1 + 1j * omega * node_c(figures))
    return z_y, 1 / (2 * math.pi * z_y * ccap)


def loop(figures, frequency):
    """(Z_B, f): Eq. (1) with the node-B impedance that the FVF loop sets.

    The admittance of node C divided by the loop transconductance, with MN1
    driven from its source (gm plus gmbs)."""
    gm1, gmbs1, gm2, gds1, gdsp, ccap, frequency = _positive(
        dict(figures, frequency=frequency),
        ("mn1_gm", "mn1_gmbs", "mn2_gm", "mn1_gds", "mp1_gds", "ccap", "frequency"))
    omega = 2 * math.pi * frequency
    z_b = abs(gds1 + gdsp + 1j * omega * node_c(figures)) / ((gm1 + gmbs1) * gm2)
    return z_b, 1 / (2 * math.pi * z_b * ccap)


def holds(model, simulated, tolerance=TOLERANCE):
    """True where a model frequency is within the tolerance of the simulated peak."""
    if not (math.isfinite(model) and math.isfinite(simulated)) or model <= 0 or simulated <= 0:
        raise StudyError(f"frequencies must be positive, not {model} and {simulated}")
    if not 0 < tolerance < 1:
        raise StudyError(f"tolerance {tolerance} is not between 0 and 1")
    return abs(model / simulated - 1) <= tolerance


def worst(rows, key):
    """The row whose ratio `key` lies furthest from 1, on a log scale."""
    if not rows:
        raise StudyError("no corner to choose from")
    for row in rows:
        if not row[key] > 0:
            raise StudyError(f"corner '{row['corner']}' has {key} {row[key]}")
    return max(rows, key=lambda row: abs(math.log(row[key])))


def evaluate(corner, figures, frequency, gain):
    f_peak, gain_peak = peak(frequency, gain)
    if abs(math.log(f_peak / figures["f_peak"])) > STEP:
        raise StudyError(f"corner '{corner['name']}': the response peaks at {f_peak:.4g} Hz "
                         f"but the deck printed {figures['f_peak']:.4g} Hz")
    z_y, f_g = eq1(figures, f_peak)
    z_b, f_loop = loop(figures, f_peak)
    return {"corner": corner["name"], "process": corner["process"], "vin_v": corner["vin"],
            "temp_c": corner["temp"], "mp1_na": figures["mp1_id"] * 1e9,
            "v_b_mv": figures["v_b"] * 1e3, "v_c_mv": figures["v_c"] * 1e3,
            "f_peak_khz": f_peak / 1e3, "gain_peak": gain_peak,
            "mn1_gm_ns": figures["mn1_gm"] * 1e9, "mn1_ro_gohm": 1e-9 / figures["mn1_gds"],
            "mn1_gmbs_ns": figures["mn1_gmbs"] * 1e9,
            "mn2_gm_ns": figures["mn2_gm"] * 1e9, "mn2_ro_gohm": 1e-9 / figures["mn2_gds"],
            "mp1_ro_gohm": 1e-9 / figures["mp1_gds"],
            "ccap_pf": figures["ccap"] * 1e12, "cload_ff": figures["cload"] * 1e15,
            "node_c_ff": node_c(figures) * 1e15,
            "z_y_kohm": z_y / 1e3, "f_g_khz": f_g / 1e3, "f_g_ratio": f_g / f_peak,
            "z_b_kohm": z_b / 1e3, "f_loop_khz": f_loop / 1e3, "f_loop_ratio": f_loop / f_peak}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------


def run(corner, folder, netlist=NETLIST):
    """One ngspice run of the deck at one corner, in its own emptied folder."""
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    with open(os.path.join(folder, "corner.spice"), "w") as stream:
        stream.write(header(corner, netlist))
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write("set num_threads=1\n")
    shutil.copy(DECK, os.path.join(folder, "fvf_ac.sp"))
    try:
        result = subprocess.run(["ngspice", "-b", "fvf_ac.sp"], cwd=folder,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise StudyError("ngspice is not on PATH") from None
    log = os.path.join(folder, "ngspice.out")
    with open(log, "w") as stream:
        stream.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StudyError(f"ngspice failed at corner '{corner['name']}' (see {log})")
    figures = parse(result.stdout, log)
    frequency, gain = read_curve(os.path.join(folder, "ac.txt"))
    return evaluate(corner, figures, frequency, gain)


def study(names=None, runs=RUNS, netlist=NETLIST, workers=WORKERS, limits=LIMITS):
    """Rows of every corner (or of `names`), in the order of the limits file."""
    if not os.path.isfile(netlist):
        raise StudyError(f"{netlist} is missing (run 'make parts')")
    if not 1 <= workers <= WORKERS:
        raise StudyError(f"workers must be 1 or 2, not {workers}")
    chosen = corners(limits)
    if names:
        known = [corner["name"] for corner in chosen]
        unknown = [name for name in names if name not in known]
        if unknown:
            raise StudyError(f"no corner {', '.join(unknown)} (corners: {', '.join(known)})")
        chosen = [corner for corner in chosen if corner["name"] in names]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(run, corner, os.path.join(runs, corner["name"]), netlist)
                for corner in chosen]
        return [job.result() for job in jobs]


def detector_load(tables, corner="tt", vgs=DETECTOR_VGS, vds=DETECTOR_VDS):
    """Gate capacitance (F) of the detector's MN2 copy from the gm/ID tables."""
    kind, width, length, fingers = subblocks.DETECTOR["sink"]
    return fingers * width * tables.point(kind, corner, length, vds, vgs=vgs)["cgg_w"]


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

COLUMNS = ("corner", "process", "vin_v", "temp_c", "mp1_na", "v_b_mv", "v_c_mv",
           "f_peak_khz", "gain_peak", "mn1_gm_ns", "mn1_ro_gohm", "mn1_gmbs_ns",
           "mn2_gm_ns", "mn2_ro_gohm", "mp1_ro_gohm", "ccap_pf", "cload_ff", "node_c_ff",
           "z_y_kohm", "f_g_khz", "f_g_ratio", "z_b_kohm", "f_loop_khz", "f_loop_ratio")


def _cell(value):
    return value if isinstance(value, str) else f"{value:.4g}"


def write_csv(rows, path=RESULTS):
    with open(path, "w", newline="") as stream:
        stream.write("# generated by studies/fvf/study.py; rerun it rather than edit\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([_cell(row[name]) for name in COLUMNS])


def table(rows):
    shown = ("corner", "f_peak_khz", "gain_peak", "z_y_kohm", "f_g_khz", "f_g_ratio",
             "f_loop_khz", "f_loop_ratio")
    lines = ["  ".join(f"{name:>12}" for name in shown)]
    for row in rows:
        lines.append("  ".join(f"{_cell(row[name]):>12}" for name in shown))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study.py",
                                     description="fvf peak-gain frequency against Eq. (1)")
    parser.add_argument("--corners", nargs="+", metavar="NAME")
    parser.add_argument("--runs", default=RUNS)
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--csv", default=RESULTS, help="'' writes no table")
    parser.add_argument("--load", nargs="?", const="tt", metavar="CORNER",
                        help="print the detector's gate load from the gm/ID tables and stop")
    parser.add_argument("--vgs", type=float, default=DETECTOR_VGS,
                        help="V(C) for --load, V")
    args = parser.parse_args(argv)
    try:
        if args.load:
            # gmid finds its cache and the limits file from the project root
            os.chdir(ROOT)
            load = detector_load(gmid.load(), args.load, args.vgs)
            print(f"cload_ff = {load * 1e15:.2f}")
            return 0
        rows = study(args.corners, args.runs, args.netlist, args.workers)
    except (StudyError, gmid.GmidError) as error:
        print(f"study.py: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    for key in ("f_g_ratio", "f_loop_ratio"):
        row = worst(rows, key)
        verdict = "holds" if holds(row[key], 1.0) else "does not hold"
        print(f"worst {key} = {row[key]:.4g} at {row['corner']} ({verdict} within "
              f"{TOLERANCE:.0%})")
    if args.csv:
        write_csv(rows, args.csv)
    return 0


if __name__ == "__main__":
    sys.exit(main())
