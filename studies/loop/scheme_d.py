# ==============================================================================
# scheme_d.py : supply-rejection attempts on the folded OTA of scheme D
# ==============================================================================

import argparse
import contextlib
import copy
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import study                                                   # noqa: E402
from adaptivetiles.blocks.ldo_fvf import ldo                   # noqa: E402

ROOT = study.ROOT
RESULTS = os.path.join(HERE, "scheme_d.csv")
RUNS = os.path.join(ROOT, "build", "studies", "scheme_d")
WORKERS = 4

PSRR_MIN = 40.0                                               # dB at 100 kHz and 5 mA
PM_MIN = study.PM_MIN                                         # deg, boost off and on
BOLTZMANN_Q = 8.617333e-5                                     # V per K
HEADROOM_VT = 4
COUPLING_CORNERS = ("ss_cold", "sf")
HEADROOM = ("ota_tail_v", "sink_a_v", "sink_b_v", "cascode_a_v", "cascode_b_v",
            "driver_tail_v", "pullup_v")
COUPLING = ("vout_err_pct", "fb_re", "fb_im", "amp_re", "amp_im", "gate_re", "gate_im",
            "vout_re", "vout_im")

study.TEXT = study.TEXT + ("attempt",)
study.BENCHES["coupling"] = (os.path.join(HERE, "coupling.sp"), COUPLING)
study.BENCHES["headroom"] = (os.path.join(HERE, "headroom.sp"),
                             ("vout_err_pct",) + HEADROOM + ("gate_v", "boost_v"))

# Each attempt sets these entries of scheme D in ldo.SCHEMES; "D" is the
# folded OTA with scheme C's driver, pass device and compensation.
BUILT = {"tail_share": 1, "pullup_share": 2, "pass_fingers": 150, "rc_segments": 20}
ATTEMPTS = {
    "D": dict(BUILT),
    "1": dict(BUILT, tail_share=2, pullup_share=4),
    "2": dict(BUILT, tail_share=2, pullup_share=4, pass_fingers=200),
    "3": dict(BUILT, tail_share=2, pullup_share=4, pass_fingers=200, rc_segments=8),
    "4": dict(BUILT, tail_share=2, pullup_share=4, pass_fingers=200, rc_segments=8,
              mirror=("pfet_01v8", 16.0, 0.5), mirror_fingers=4),
}
WHAT = {
    "D": "folded OTA, pair n-well on its common source, 750 um pass device",
    "1": "driver's load share doubled (2 tail and 4 pull-up fingers)",
    "2": "and a 1,000 um pass device",
    "3": "and Rc of 8 segments in place of 20",
    "4": "and the mirror from VIN of W 16 L 0.5 um, four fingers a side",
}


class AttemptError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------


def number(row, key):
    value = row.get(key)
    if row.get("error") or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise AttemptError(f"run {row.get('where', '?')} has no {key}")
    return float(value)


def least(rows, key):
    """The row with the least `key`; an empty list or a run without it is an error."""
    if not rows:
        raise AttemptError(f"no run with {key}")
    return min(rows, key=lambda row: number(row, key))


def attempt_figures(rows, corners, loads=study.LOADS):
    """Least margin with the boost off and on, worst PSRR and the verdicts of one attempt.

    PSRR must be there at every one of `corners`, and a margin at every load
    of each corner that has any."""
    found = {}
    for boost in (0, 1):
        loops = [row for row in rows if row["bench"] == "loop" and row.get("boost") == boost]
        for name in dict.fromkeys(row["corner"] for row in loops):
            have = {row["iload"] for row in loops if row["corner"] == name}
            if set(loads) - have:
                raise AttemptError(f"{name} has no margin with boost {boost} at "
                                   f"{', '.join(sorted(set(loads) - have))}")
        low = least(loops, "pm_deg")
        found[f"pm{boost}_deg"] = number(low, "pm_deg")
        found[f"pm{boost}_at"] = f"{low['corner']} {low['iload']}"
    rejections = [row for row in rows if row["bench"] == "psrr"]
    missing = set(corners) - {row["corner"] for row in rejections}
    if missing:
        raise AttemptError(f"no PSRR at {', '.join(sorted(missing))}")
    low = least(rejections, "psrr_100k_db")
    found["psrr_db"] = number(low, "psrr_100k_db")
    found["psrr_at"] = low["corner"]
    found["psrr_1m_db"] = number(least(rejections, "psrr_1m_db"), "psrr_1m_db")
    found["meets"] = (found["psrr_db"] >= PSRR_MIN and found["pm0_deg"] >= PM_MIN[0]
                      and found["pm1_deg"] >= PM_MIN[1])
    return found


def headroom_limit(temp):
    return HEADROOM_VT * BOLTZMANN_Q * (temp + 273.15)


def headroom(row, temp):
    """Names of the tails, sinks and cascodes below 4 VT at `temp` deg C."""
    limit = headroom_limit(temp)
    return [name for name in HEADROOM if number(row, name) < limit]


def paths(open_row, held_row):
    """Share of VIN lost on each path to the gate, from the open loop with FB free and held.

    With FB held, what the OTA output misses of VIN is its own; FB's part is
    what the free FB adds to that, and the driver's what the gate misses of
    the OTA output."""
    amp = complex(number(open_row, "amp_re"), number(open_row, "amp_im"))
    held = complex(number(held_row, "amp_re"), number(held_row, "amp_im"))
    gate = complex(number(open_row, "gate_re"), number(open_row, "gate_im"))
    found = {"ota_output": abs(1 - held), "fb": abs(amp - held), "driver": abs(amp - gate),
             "gate": abs(1 - gate),
             "vout_db": 20 * math.log10(abs(complex(number(open_row, "vout_re"),
                                                    number(open_row, "vout_im"))))}
    found["dominant"] = max(("ota_output", "fb", "driver"), key=lambda name: found[name])
    return found


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------


@contextlib.contextmanager
def sized(entries):
    """Scheme D with `entries` set, in ldo.FOLDED where it has the key and in
    ldo.SCHEMES["D"] otherwise, restored afterwards."""
    tables = (ldo.FOLDED, ldo.SCHEMES["D"])
    for key in entries:
        if (key in ldo.FOLDED) == (key in ldo.SCHEMES["D"]):
            raise AttemptError(f"'{key}' must name an entry of exactly one of ldo.FOLDED and "
                               f"scheme D")
    saved = [copy.deepcopy(table) for table in tables]
    try:
        for key, value in entries.items():
            (ldo.FOLDED if key in ldo.FOLDED else ldo.SCHEMES["D"])[key] = value
        yield
    finally:
        for table, values in zip(tables, saved):
            table.clear()
            table.update(values)


def netlist(attempt, runs):
    folder = os.path.join(runs, attempt)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "ldo_fvf.spice")
    with sized(ATTEMPTS[attempt]):
        text = ldo.ldo_fvf(scheme="D").spice()
    with open(path, "w") as stream:
        stream.write(text)
    return path


def jobs(attempt, table, margin_corners, loads=study.LOADS):
    found = [(attempt, "psrr", name, {"iload": "5m"}) for name in table]
    for name in margin_corners:
        for boost in (0, 1):
            for load in loads:
                found.append((attempt, "loop", name, {"iload": load, "boost": boost}))
    for name in COUPLING_CORNERS:
        for hold in (0, 1):
            found.append((attempt, "coupling", name, {"iload": "5m", "hold": hold}))
        found.append((attempt, "headroom", name, {"iload": "5m", "boost": 1}))
    return found


def execute(job, table, nets, runs):
    attempt, bench, corner, params = job
    where = "_".join(f"{key}{value}" for key, value in params.items())
    row = {"attempt": attempt, "bench": bench, "corner": corner, **params,
           "where": f"{attempt} {bench} {corner} {where}"}
    try:
        row.update(study.run(bench, corner, table[corner], params, nets[attempt],
                             os.path.join(runs, attempt, bench, f"{corner}_{where}")))
    except study.StudyError as error:
        row["error"] = str(error).splitlines()[0]
    return row


def read(path):
    rows = study.read(path)
    for row in rows:
        for key in ("hold",):
            if isinstance(row.get(key), float):
                row[key] = int(row[key])
    return rows


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------


def report(rows, table):
    """Tables of every attempt in `rows`; an attempt's margin runs must cover
    the loads that its first corner has."""
    out = []
    attempts = list(dict.fromkeys(row["attempt"] for row in rows))
    names = list(table)
    body = []
    for attempt in attempts:
        mine = [row for row in rows if row["attempt"] == attempt]
        line = [attempt] + [study.figure(mine, "psrr_100k_db", 1, bench="psrr", corner=name)
                            for name in names]
        line.append(study.figure(mine, "psrr_1m_db", 1, bench="psrr", corner="ss_cold"))
        body.append(line)
    out.append("PSRR at 100 kHz and 5 mA in dB, and at 1 MHz at ss_cold\n\n"
               + study.table(["Attempt"] + names + ["1 MHz"], body))
    body = []
    for attempt in attempts:
        mine = [row for row in rows if row["attempt"] == attempt]
        try:
            loops = [row for row in mine if row["bench"] == "loop"]
            loads = [row["iload"] for row in loops if row["corner"] == loops[0]["corner"]
                     and row["boost"] == 0] if loops else study.LOADS
            found = attempt_figures(mine, names, loads)
            margins = [f"{found['pm0_deg']:.1f} ({found['pm0_at']})",
                       f"{found['pm1_deg']:.1f} ({found['pm1_at']})",
                       f"{found['psrr_db']:.1f} ({found['psrr_at']})", f"{found['psrr_1m_db']:.1f}",
                       "yes" if found["meets"] else "no"]
        except AttemptError as error:
            margins = ["failed: " + str(error)] + [""] * 4
        corners = sorted({row["corner"] for row in mine if row["bench"] == "loop"})
        gates = [study.figure(mine, "gate_vin_100k", 2, bench="psrr", corner=name)
                 for name in ("ss_cold", "sf")]
        body.append([attempt, WHAT[attempt]] + margins + [" ".join(gates),
                                                           ", ".join(corners)])
    out.append("Attempts\n\n" + study.table(
        ["Attempt", "Change", "Least pm off, deg", "Least pm on, deg", "Worst PSRR, dB",
         "1 MHz, dB", "Meets", "Gate/VIN ss_cold sf", "Margin corners"], body))
    body = []
    for attempt in attempts:
        for name in COUPLING_CORNERS:
            mine = [row for row in rows if row["attempt"] == attempt and row["corner"] == name]
            free = study.pick(mine, bench="coupling", hold=0)
            held = study.pick(mine, bench="coupling", hold=1)
            room = study.pick(mine, bench="headroom")
            if len(free) != 1 or len(held) != 1 or len(room) != 1:
                body.append([attempt, name, "not run"])
                continue
            try:
                lost = paths(free[0], held[0])
                low = min(HEADROOM, key=lambda key: number(room[0], key))
                failing = headroom(room[0], table[name]["temp"])
            except AttemptError as error:
                body.append([attempt, name, "failed: " + str(error)])
                continue
            body.append([attempt, name, f"{lost['vout_db']:.1f}", f"{lost['gate']:.2f}",
                         f"{lost['ota_output']:.2f}", f"{lost['fb']:.2f}", f"{lost['driver']:.2f}",
                         lost["dominant"],
                         f"{1e3 * number(room[0], low):.0f} ({low.removesuffix('_v')})",
                         ", ".join(failing) or "none"])
    out.append("Open loop at 5 mA and 100 kHz, and headroom at 5 mA with the boost on\n\n"
               + study.table(["Attempt", "Corner", "VOUT/VIN, dB", "1 - gate/VIN", "OTA output",
                              "FB", "Driver", "Dominant", "Least VDS, mV", "Below 4 VT"], body))
    return "\n\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="scheme D supply-rejection attempts")
    parser.add_argument("--attempts", default=",".join(ATTEMPTS))
    parser.add_argument("--margin-corners", default="",
                        help="corners of the margin sweep, every corner when empty")
    parser.add_argument("--loads", default=",".join(study.LOADS),
                        help="loads of the margin sweep")
    parser.add_argument("--runs", default=RUNS)
    parser.add_argument("--csv", default=RESULTS)
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--report", action="store_true", help="print the tables of the csv file")
    args = parser.parse_args(argv)
    try:
        table = study.corners()
        if args.report:
            print(report(read(args.csv), table))
            return 0
    except (study.StudyError, AttemptError) as error:
        print(f"scheme_d.py: error: {error}", file=sys.stderr)
        return 2
    attempts = [name for name in args.attempts.split(",") if name]
    unknown = [name for name in attempts if name not in ATTEMPTS]
    margin_corners = [name for name in args.margin_corners.split(",") if name] or list(table)
    unknown += [name for name in margin_corners if name not in table]
    if unknown or not attempts:
        print(f"scheme_d.py: error: no attempt or corner {', '.join(unknown)}", file=sys.stderr)
        return 2
    args.runs = os.path.abspath(args.runs)
    nets = {attempt: netlist(attempt, args.runs) for attempt in attempts}
    loads = [load for load in args.loads.split(",") if load]
    todo = [job for attempt in attempts for job in jobs(attempt, table, margin_corners, loads)]
    with ThreadPoolExecutor(args.workers) as pool:
        rows = list(pool.map(lambda job: execute(job, table, nets, args.runs), todo))
    kept = []
    if os.path.exists(args.csv):
        kept = [row for row in read(args.csv) if row["attempt"] not in attempts]
    study.write(kept + rows, args.csv)
    with open(args.csv) as stream:
        text = stream.read()
    with open(args.csv, "w") as stream:
        stream.write(text.replace("study.py", "scheme_d.py", 1))
    print(report(kept + rows, table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
