# ==============================================================================
# sizing.py : worst-corner budgets of ldo_fvf from the gm/ID tables
# ==============================================================================

import argparse
import math
import sys

from ... import gmid
from . import subblocks

VOUT = 1.2                   # V
VREF = 0.6                   # V
LOAD = 5e-3                  # A
ROOM = 27.0                  # C, where the bias is nominal

# pass device
PASS_DEVICE = "pfet_01v8"
PASS_LENGTH = 0.5            # um
SHORT_LENGTH = 0.15          # um
DROPOUT = 0.4                # V, VSD at full load
SWING = (0.1, 0.15)          # V, gate to rail at the amplifier's swing limit
FINGER = 5.0                 # um, the swept finger width
PASS_WIDTH_MAX = 1000.0      # um

# input pair
PAIR_DEVICES = ("pfet_01v8_lvt", "pfet_01v8")
PAIR_LENGTH = 0.5            # um
PAIR_WIDTH = 16.0            # um per device, four fingers of 4 um
PAIR_CURRENT = 30e-9         # A per side
PAIR_DRAIN = 0.4             # V, VGS of the nfet mirror load
TAIL_HEADROOM = 0.2          # V

# divider and Ccap by corner kind
DIVIDER = {"nominal": 4.00e6, "high": 4.60e6, "low": 3.40e6}                   # Ohm
MIM = {"nominal": (2.0, 0.15), "high": (2.23, 0.245), "low": (1.78, 0.055)}    # fF/um2, um
CCAP_UNITS = subblocks.FVF["ccap_units"]
CCAP_SIDE = 5.0              # um

# detector
MP1 = 2e-9                   # A at tt
TRIP_SLOPES = {"slope_1p4": 1.4e3, "slope_4p9": 4.9e3}                         # V/s

# supply rejection
PSRR_FREQUENCY = 100e3       # Hz
OUTPUT_CAP = 1e-6            # F
PSRR_MIN = 40.0              # dB
GATE_TRACKING = {"half_vin": 0.5, "vin_095": 0.95}
LOOP_GAIN = 2.3              # abs(T) at 100 kHz and 5 mA, lagging by 90 deg

# quiescent branches at the nominal bias
BRANCHES = {"tail_output": 240e-9, "bias": 60e-9, "fvf_comparator": 20e-9,
            "gate_driver": 50e-9}                                              # A
IQ_MAX = 1.5e-6              # A


class SizingError(gmid.GmidError):
    pass


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------


def conditions(path=gmid.LIMITS):
    """{corner: {vin, temp, res, cap}} of the block's locked limits."""
    try:
        table = gmid.corner_table(path)
    except gmid.GmidError as error:
        raise SizingError(str(error)) from None
    found = {}
    for entry in table:
        name, vin, temp = entry["name"], entry["vdd"], entry["temp"]
        res, cap = entry["res"], entry["cap"]
        if res not in DIVIDER or cap not in MIM:
            raise SizingError(f"{path}: corner '{name}' has res '{res}' or cap '{cap}', "
                              f"not one of {', '.join(DIVIDER)}")
        if not 0 < vin < 5 or not -60 <= temp <= 160:
            raise SizingError(f"{path}: corner '{name}' has vdd {vin:g} V or temp {temp:g} C "
                              f"out of range")
        found[name] = {"vin": vin, "temp": temp, "res": res, "cap": cap}
    return found


def divider_current(condition):
    return VOUT / DIVIDER[condition["res"]]


def bias_spread(condition):
    """PTAT bias over a resistor of the divider's kind, 1 at tt."""
    kelvin = (condition["temp"] + 273.15) / (ROOM + 273.15)
    return kelvin * DIVIDER["nominal"] / DIVIDER[condition["res"]]


def ccap(condition):
    """Ccap (F) of the cap_ccap tile, wiring left out."""
    density, growth = MIM[condition["cap"]]
    return CCAP_UNITS * density * 1e-15 * (CCAP_SIDE + growth) ** 2


# ------------------------------------------------------------------------------
# Look-ups
# ------------------------------------------------------------------------------


def _current(tables, device, corner, l, vds, vgs):
    # Deep in cut-off a table can hold no current at all, which reads as zero here.
    try:
        return tables.point(device, corner, l, vds, vgs=vgs)["id_w"]
    except gmid.GmidError:
        return 0.0


def drive(tables, device, corner, l, vds, id_w):
    """VGS (V) at which one um of the device carries id_w (A/um)."""
    low, high = float(tables.vgs[0]), float(tables.vgs[-1])
    if id_w > tables.point(device, corner, l, vds, vgs=high)["id_w"]:
        raise SizingError(f"{device} L {l:g} at {corner} carries less than {id_w:.3g} A/um "
                          f"at the swept VGS of {high:g} V")
    if id_w <= _current(tables, device, corner, l, vds, low):
        raise SizingError(f"{device} L {l:g} at {corner} carries more than {id_w:.3g} A/um "
                          f"already at VGS {low:g} V")

    for _ in range(40):
        middle = 0.5 * (low + high)
        if _current(tables, device, corner, l, vds, middle) < id_w:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# ------------------------------------------------------------------------------
# Budgets
# ------------------------------------------------------------------------------


def pass_width(tables, corners, l=PASS_LENGTH):
    """Pass width for the full load at dropout, gate at each swing limit."""
    needed = {swing: {} for swing in SWING}
    for name, condition in corners.items():
        for swing in SWING:
            point = tables.point(PASS_DEVICE, name, l, DROPOUT, vgs=condition["vin"] - swing)
            needed[swing][name] = LOAD / point["id_w"]

    corner, width = gmid.worst(needed[max(SWING)])
    near, width_near = gmid.worst(needed[min(SWING)])
    drawn = FINGER * math.ceil(width / FINGER - 1e-9)
    return {"corner": corner, "length_um": l, "width_um": width, "corner_near": near,
            "width_near_um": width_near, "drawn_um": drawn, "fingers": round(drawn / FINGER),
            "limit_um": PASS_WIDTH_MAX, "pass": drawn <= PASS_WIDTH_MAX,
            "per_corner_um": needed[max(SWING)]}


def pass_leakage(tables, corners, width, l=PASS_LENGTH, swing=min(SWING)):
    """Pass current at the upper swing limit against half the divider current (R7)."""
    leak, ratio = {}, {}
    for name, condition in corners.items():
        point = tables.point(PASS_DEVICE, name, l, condition["vin"] - VOUT, vgs=swing)
        leak[name] = width * point["id_w"]
        ratio[name] = leak[name] / (0.5 * divider_current(condition))

    corner, worst = gmid.worst(ratio)
    return {"corner": corner, "length_um": l, "width_um": width, "vsg_v": swing,
            "leak_na": leak[corner] * 1e9,
            "limit_na": 0.5 * divider_current(corners[corner]) * 1e9,
            "ratio": worst, "pass": worst < 1}


def pair_headroom(tables, corners, devices=PAIR_DEVICES):
    """Room left for the tail above the input pair at the lowest VIN."""
    lowest = min(condition["vin"] for condition in corners.values())
    chosen = [name for name, condition in corners.items() if condition["vin"] == lowest]
    id_w = PAIR_CURRENT / PAIR_WIDTH

    found = {}
    for device in devices:
        found[device] = {}
        for name in chosen:
            # the source sits at VREF + VSG and the drain at the load's VGS
            vsd = VREF + 0.5 - PAIR_DRAIN
            for _ in range(6):
                vsg = drive(tables, device, name, PAIR_LENGTH, vsd, id_w)
                vsd = VREF + vsg - PAIR_DRAIN
            headroom = corners[name]["vin"] - VREF - vsg
            found[device][name] = {"vsg_v": vsg, "vsd_v": vsd, "headroom_v": headroom}

    figures = {}
    for device in devices:
        corner, headroom = gmid.worst({name: found[device][name]["headroom_v"]
                                       for name in chosen}, highest=False)
        figures[device] = {"corner": corner, "vsg_v": found[device][corner]["vsg_v"],
                           "headroom_v": headroom, "pass": headroom >= TAIL_HEADROOM,
                           "per_corner": found[device]}
    first = figures[devices[0]]
    return {"device": devices[0], "corner": first["corner"], "vsg_v": first["vsg_v"],
            "headroom_v": first["headroom_v"], "limit_v": TAIL_HEADROOM,
            "pass": first["pass"], "devices": figures}


def detector_trip(corners, mp1=MP1, slopes=TRIP_SLOPES):
    """Ccap current at each trip slope against twice the MP1 current (R1)."""
    figures = {"mp1_na": mp1 * 1e9,
               "per_corner": {name: {"ccap_pf": ccap(condition) * 1e12,
                                     "mp1_na": mp1 * bias_spread(condition) * 1e9}
                              for name, condition in corners.items()}}
    for label, slope in slopes.items():
        margin = {name: ccap(condition) * slope / (2 * mp1 * bias_spread(condition))
                  for name, condition in corners.items()}
        corner, worst = gmid.worst(margin, highest=False)
        condition = corners[corner]
        figures[label] = {"slope_mv_us": slope * 1e-3, "corner": corner,
                          "ccap_pf": ccap(condition) * 1e12,
                          "drive_na": ccap(condition) * slope * 1e9,
                          "need_na": 2 * mp1 * bias_spread(condition) * 1e9,
                          "margin": worst, "pass": worst >= 1, "per_corner": margin}

    # what the slowest slope would need
    slope = min(slopes.values())
    figures["mp1_max_na"] = min(ccap(condition) * slope / (2 * bias_spread(condition))
                                for condition in corners.values()) * 1e9
    figures["units_needed"] = max(
        math.ceil(CCAP_UNITS * 2 * mp1 * bias_spread(condition) / (ccap(condition) * slope)
                  - 1e-9) for condition in corners.values())
    figures["pass"] = all(figures[label]["pass"] for label in slopes)
    return figures


def psrr_bound(tables, corners, width):
    """abs(1 + T) that 40 dB at 100 kHz needs at full load (R6)."""
    impedance = 1 / (2 * math.pi * PSRR_FREQUENCY * OUTPUT_CAP)
    factor = 10 ** (PSRR_MIN / 20) * impedance
    available = math.hypot(1, LOOP_GAIN)

    operating = {}
    for name, condition in corners.items():
        vsd = condition["vin"] - VOUT
        vsg = drive(tables, PASS_DEVICE, name, PASS_LENGTH, vsd, LOAD / width)
        point = tables.point(PASS_DEVICE, name, PASS_LENGTH, vsd, vgs=vsg)
        gm = point["gm_id"] * LOAD
        operating[name] = {"vsg_v": vsg, "gm_ms": gm * 1e3, "gds_ms": gm / point["gm_gds"] * 1e3}

    figures = {"width_um": width, "impedance_ohm": impedance, "available": available}
    for label, tracking in GATE_TRACKING.items():
        need = {name: factor * 1e-3 * (point["gm_ms"] * (1 - tracking) + point["gds_ms"])
                for name, point in operating.items()}
        for name in operating:
            operating[name][f"need_{label}"] = need[name]
        corner, worst = gmid.worst(need)
        figures[label] = {"tracking": tracking, "corner": corner, "need": worst,
                          "psrr_db": PSRR_MIN + 20 * math.log10(available / worst),
                          "pass": worst <= available}
    figures["pass"] = any(figures[label]["pass"] for label in GATE_TRACKING)
    figures["per_corner"] = operating
    return figures


def quiescent(tables, corners, width, swing=min(SWING)):
    """Current from VIN at zero load, every corner."""
    parts = {}
    for name, condition in corners.items():
        point = tables.point(PASS_DEVICE, name, PASS_LENGTH, condition["vin"] - VOUT, vgs=swing)
        parts[name] = {"spread": bias_spread(condition),
                       "branches_ua": bias_spread(condition) * sum(BRANCHES.values()) * 1e6,
                       "divider_ua": divider_current(condition) * 1e6,
                       "leak_ua": width * point["id_w"] * 1e6}

    for part in parts.values():
        part["total_ua"] = part["branches_ua"] + part["divider_ua"] + part["leak_ua"]
    corner, worst = gmid.worst({name: part["total_ua"] for name, part in parts.items()})
    return {"corner": corner, "iq_ua": worst, "limit_ua": IQ_MAX * 1e6,
            "pass": worst <= IQ_MAX * 1e6, "per_corner": parts}


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------


def report(tables, corners=None, width=None):
    """Every budget with its pass flag; width overrides the drawn pass width."""
    corners = conditions() if corners is None else corners
    sized = pass_width(tables, corners)
    width = sized["drawn_um"] if width is None else width

    leakage = pass_leakage(tables, corners, width)
    short = pass_width(tables, corners, l=SHORT_LENGTH)
    leakage["short"] = pass_leakage(tables, corners, short["drawn_um"], l=SHORT_LENGTH)

    return {"pass_width": sized,
            "pass_leakage": leakage,
            "pair_headroom": pair_headroom(tables, corners),
            "detector_trip": detector_trip(corners),
            "psrr_bound": psrr_bound(tables, corners, width),
            "quiescent": quiescent(tables, corners, width)}


def lines(figures, prefix=""):
    for key, value in figures.items():
        name = f"{prefix}.{key}" if prefix else str(key)
        if isinstance(value, dict):
            yield from lines(value, name)
        elif isinstance(value, bool):
            yield f"{name} = {'yes' if value else 'no'}"
        elif isinstance(value, float):
            yield f"{name} = {value:.4g}"
        else:
            yield f"{name} = {value}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adaptivetiles.blocks.ldo_fvf.sizing",
                                     description="worst-corner budgets of ldo_fvf")
    parser.add_argument("--tables", help="a table file (default: build/gmid, swept if missing)")
    parser.add_argument("--width", type=float, help="pass width in um instead of the drawn one")
    args = parser.parse_args(argv)
    if args.width is not None and not 0 < args.width <= 10000:
        print(f"error: pass width {args.width:g} um is out of range", file=sys.stderr)
        return 2

    try:
        tables = gmid.Tables(args.tables) if args.tables else gmid.load()
        figures = report(tables, width=args.width)
    except gmid.GmidError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"tables = {tables.path}")
    for line in lines(figures):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
