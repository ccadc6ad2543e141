# ==============================================================================
# ldo.py : ldo_fvf and its amplifier, tail, pass, divider and compensation
# ==============================================================================

from ...block import Block, Instance
from ...plan import PlanError
from ...primitives import Unit, array, cap_array, pair
from ...resistors import res_string
from . import subblocks
from .bias import bias

PORTS = ["VIN", "VSS", "VREF", "VOUT", "SENSE", "FAST"]

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# The pass device is 750 um of L 0.5 um, 150 fingers of 5 um. The sizing of
# doc/ldo_sizing.rst asks 523 um with the gate at 0.15 V at ss_cold, but the
# amplifier's sink leaves the gate at 0.17 V there with 4.5 mA, so the drawn
# width adds the margin. The sense device of the same L carries 1/1500 of the
# pass current. The amplifier runs on a 60 nA tail of
# six 10 nA fingers at VTP; its loads are long nfets that stay in weak
# inversion. The divider is 80 res_high_po segments of 50 kOhm tapped at 40.

PASS = {"finger": 5.0, "length": 0.5, "fingers": 150, "rows": 5, "sense_w": 0.5}
# The pair's offset is VOUT's error one to one, so its units are four times
# eapair_lvt's area (sigma of 2.7 mV against 5.4 mV, doc/eapair.rst); the
# loads are wide enough to stay in weak inversion with the load tail at 5 mA.
EA = {"pair": (8.0, 1.0), "load": ("nfet_01v8", 16.0, 0.5), "mirror": ("pfet_01v8", 16.0, 0.5)}
TAILS = {"fixed_fingers": 6, "unit": ("pfet_01v8", 1.0, 1.0),
         "sense_mirror": ("nfet_01v8", 1.0, 1.0), "sense_pmirror": ("pfet_01v8", 1.0, 1.0),
         "threshold_fingers": 1,                  # 10 nA of sense, about 15 uA of load
         "load_fingers": 2,                       # load tail over the sense excess
         "boost_ref": ("pfet_01v8", 1.0, 0.5), "boost_fingers": 10,
         "switch": ("nfet_01v8", 0.42, 0.5), "boost_r_segments": 12}
# The trim segment above the string raises VOUT by 0.82%, which centres the
# error between no load (+0.1%) and 5 mA (-1.6%) at the seven corners.
DIVIDER = {"dev": "res_high_po", "w": 0.35, "l": 49.3, "segments": 80, "tap": 40, "trim_l": 32.3}
# Gate driver of scheme C. The fixed part runs from VTP, 10 nA a finger; the
# load part copies the sense current above the tails' threshold through one
# nfet and a pfet diode of six fingers.
DRIVER = {"pair": (2.0, 1.0), "mirror": ("nfet_01v8", 2.0, 2.0), "output": ("nfet_01v8", 2.0, 0.5),
          "output_fingers": 4, "unit": ("pfet_01v8", 1.0, 1.0), "tail_fingers": 2,
          "pullup_fingers": 5, "copy": ("nfet_01v8", 1.0, 1.0), "diode_fingers": 6,
          "tail_share": 1, "pullup_share": 2, "miller_units": 38}
COMP = {"units": 38, "r_segments": 20}        # about 2 pF and 1 MOhm until the loop study
CONNECTIONS = ("miller", "vin", "ff")

# Compensation schemes of the loop study (studies/loop/README.rst). A keeps the
# paper's fixed tail with a threshold and Miller Rc and Cc, B a tail of about
# 0.5% of the load with Rc and Cc across the upper divider half, and C adds the
# gate driver to B's network with a tail of about 0.13% of the load.
SCHEMES = {
    "A": {"driver": False, "comp": "miller", "threshold_fingers": 10, "load_fingers": 1},
    "B": {"driver": False, "comp": "ff", "threshold_fingers": 1, "load_fingers": 8},
    "C": {"driver": True, "comp": "ff", "threshold_fingers": 1, "load_fingers": 2},
}
SCHEME = "C"


# ------------------------------------------------------------------------------
# Sub-blocks
# ------------------------------------------------------------------------------


def ea(name="ea", driver=True):
    """Current-mirror OTA: eapair_lvt pair with VREF on A and FB on B.

    A rising FB moves A's current up, which the pfet mirror sources into OUT,
    and B's current down, which the nfet mirror sinks, so OUT rises and the
    pass device closes. With the driver, the OTA output is AMP and the
    driver's unity-gain loop copies it onto OUT.
    """
    inputs = pair(dev="pfet_01v8_lvt", w=EA["pair"][0], l=EA["pair"][1], centroid="ABBA/BAAB",
                  name=f"{name}_pair")
    lk, lw, ll = EA["load"]
    mk, mw, ml = EA["mirror"]
    units = {
        "A": Unit(lk, lw, ll, "DA", "DA", "VSS", "VSS"),     # diode of A
        "B": Unit(lk, lw, ll, "DB", "DB", "VSS", "VSS"),     # diode of B
        "C": Unit(lk, lw, ll, "X", "DA", "VSS", "VSS"),      # A into the pfet mirror
        "D": Unit(lk, lw, ll, "OUT", "DB", "VSS", "VSS"),    # B sinks from OUT
        "E": Unit(mk, mw, ml, "X", "X", "VIN", "VIN"),       # pfet mirror diode
        "F": Unit(mk, mw, ml, "OUT", "X", "VIN", "VIN"),     # A sources into OUT
    }
    loads = array(units, "CABDDBACCABDDBAC/EFFEEFFE", dummies=1, ports=["DA", "DB", "OUT", "VIN", "VSS"],
                  name=f"{name}_loads")
    instances = [Instance("pair", inputs, ["DA", "DB", "INP", "INN", "TAIL", "VIN"])]
    if not driver:
        return Block(name=name, ports=["INP", "INN", "TAIL", "OUT", "VIN", "VSS"],
                     instances=instances + [Instance("loads", loads, ["DA", "DB", "OUT", "VIN", "VSS"])])
    return Block(name=name, ports=["INP", "INN", "TAIL", "OUT", "VTP", "ISNS", "VIN", "VSS"],
                 instances=instances + [
                     Instance("loads", loads, ["DA", "DB", "AMP", "VIN", "VSS"]),
                     Instance("driver", gate_driver(f"{name}_driver"),
                              ["AMP", "OUT", "VTP", "ISNS", "VIN", "VSS"])])


def gate_driver(name="driver"):
    """Unity-gain buffer from IN to GATE with common-source output devices.

    The pfet_01v8_lvt pair compares IN with GATE; its nfet mirror takes the
    GATE side as the diode, so Y rises when IN falls below GATE and the nfet
    output device pulls GATE down. A pfet source pulls it up. Cm from GATE to
    Y sets the local loop's crossover below the pole of the gate capacitance.
    """
    inputs = pair(dev="pfet_01v8_lvt", w=DRIVER["pair"][0], l=DRIVER["pair"][1], centroid="ABBA",
                  name=f"{name}_pair")
    mk, mw, ml = DRIVER["mirror"]
    ok, ow, ol = DRIVER["output"]
    uk, uw, ul = DRIVER["unit"]
    ck, cw, cl = DRIVER["copy"]
    units = {
        "A": Unit(mk, mw, ml, "DG", "DG", "VSS", "VSS"),        # mirror diode, GATE side
        "B": Unit(mk, mw, ml, "Y", "DG", "VSS", "VSS"),         # mirror output, IN side
        "C": Unit(ok, ow, ol, "GATE", "Y", "VSS", "VSS"),       # pull-down
        "D": Unit(ck, cw, cl, "PD", "ISNS", "VSS", "VSS"),      # copy of the sense excess
        "E": Unit(uk, uw, ul, "DT", "VTP", "VIN", "VIN"),       # fixed tail
        "F": Unit(uk, uw, ul, "DT", "PD", "VIN", "VIN"),        # load tail
        "G": Unit(uk, uw, ul, "PD", "PD", "VIN", "VIN"),        # load diode
        "H": Unit(uk, uw, ul, "GATE", "VTP", "VIN", "VIN"),     # fixed pull-up
        "I": Unit(uk, uw, ul, "GATE", "PD", "VIN", "VIN"),      # load pull-up
    }
    pattern = ("AB/" + "C" * DRIVER["output_fingers"] + "/D/"
               + "E" * DRIVER["tail_fingers"] + "F" * DRIVER["tail_share"]
               + "G" * DRIVER["diode_fingers"] + "I" * DRIVER["pullup_share"]
               + "H" * DRIVER["pullup_fingers"])
    devices = array(units, pattern, dummies=1,
                    ports=["DG", "Y", "GATE", "PD", "DT", "ISNS", "VTP", "VIN", "VSS"],
                    name=f"{name}_mos")
    miller = cap_array(w=5.0, l=5.0, units=DRIVER["miller_units"], name=f"{name}_cm")
    return Block(name=name, ports=["IN", "GATE", "VTP", "ISNS", "VIN", "VSS"], instances=[
        Instance("pair", inputs, ["Y", "DG", "IN", "GATE", "DT", "VIN"]),
        Instance("mos", devices, ["DG", "Y", "GATE", "PD", "DT", "ISNS", "VTP", "VIN", "VSS"]),
        Instance("cm", miller, ["Y", "GATE"])])


def tails(name="tails", threshold_fingers=None, load_fingers=None):
    """Fixed tail, tail added above a load threshold, and the switched boost tail."""
    threshold = TAILS["threshold_fingers"] if threshold_fingers is None else threshold_fingers
    load = TAILS["load_fingers"] if load_fingers is None else load_fingers
    uk, uw, ul = TAILS["unit"]
    nk, nw, nl = TAILS["sense_mirror"]
    pk, pw, pl = TAILS["sense_pmirror"]
    bk, bw, bl = TAILS["boost_ref"]
    sk, sw, sl = TAILS["switch"]
    units = {
        # fixed tail and the threshold source, 10 nA a finger at VTP
        "A": Unit(uk, uw, ul, "TAIL", "VTP", "VIN", "VIN"),
        "B": Unit(uk, uw, ul, "TH", "VTP", "VIN", "VIN"),
        # threshold mirror: the sense current above the sink D reaches diode E
        "C": Unit(nk, nw, nl, "TH", "TH", "VSS", "VSS"),
        "D": Unit(nk, nw, nl, "ISNS", "TH", "VSS", "VSS"),
        "E": Unit(nk, nw, nl, "ISNS", "ISNS", "VSS", "VSS"),
        "F": Unit(nk, nw, nl, "LP", "ISNS", "VSS", "VSS"),
        # load tail into the amplifier
        "G": Unit(pk, pw, pl, "LP", "LP", "VIN", "VIN"),
        "H": Unit(pk, pw, pl, "TAIL", "LP", "VIN", "VIN"),
        # boost mirror, its reference switched by BOOST
        "I": Unit(bk, bw, bl, "BG", "BG", "VIN", "VIN"),
        "J": Unit(bk, bw, bl, "TAIL", "BG", "VIN", "VIN"),
        "K": Unit(sk, sw, sl, "BR", "BOOST", "VSS", "VSS"),
        # With the reference off, BG would float and leave the mirror output
        # on; this device holds it at VIN until BOOST rises.
        "L": Unit(bk, bw, bl, "BG", "BOOST", "VIN", "VIN"),
    }
    fixed = TAILS["fixed_fingers"]
    pattern = ("A" * fixed + "B" + "/" + "C" + "D" * threshold + "EF" + "/" + "G" + "H" * load
               + "/" + "LI" + "J" * TAILS["boost_fingers"] + "/" + "K")
    devices = array(units, pattern, dummies=1,
                    ports=["TAIL", "VTP", "ISNS", "BOOST", "BG", "BR", "VIN", "VSS"],
                    name=f"{name}_mos")
    # about 1 uA of boost reference from VIN through the diode, R and switch
    # res_high_po: ngspice runs res_xhigh_po as a behavioural source, which let
    # this high-impedance node settle at -65 V in one mismatch sample
    resistor = res_string(dev="res_high_po", w=0.35, l=49.3, segments=TAILS["boost_r_segments"],
                          dummies=1, name=f"{name}_rboost")
    ports = ["TAIL", "VTP", "ISNS", "BOOST", "VIN", "VSS"]
    return Block(name=name, ports=ports, instances=[
        Instance("mos", devices, ["TAIL", "VTP", "ISNS", "BOOST", "BG", "BR", "VIN", "VSS"]),
        Instance("rboost", resistor, ["BG", "BR", "VSS"])])


def pass_device(name="pass"):
    finger, length = PASS["finger"], PASS["length"]
    per_row = PASS["fingers"] // PASS["rows"]
    if per_row * PASS["rows"] != PASS["fingers"]:
        raise PlanError("the pass fingers must split evenly into rows")
    units = {
        "A": Unit("pfet_01v8", finger, length, "VOUT", "GATE", "VIN", "VIN"),
        "B": Unit("pfet_01v8", PASS["sense_w"], length, "ISNS", "GATE", "VIN", "VIN"),
    }
    rows = "/".join(["A" * per_row] * PASS["rows"] + ["B"])
    return array(units, rows, dummies=1, ports=["GATE", "VOUT", "ISNS", "VIN"], name=name)


def divider(name="divider"):
    string = res_string(dev=DIVIDER["dev"], w=DIVIDER["w"], l=DIVIDER["l"],
                        segments=DIVIDER["segments"], taps=(DIVIDER["tap"],), pattern="ABBA",
                        dummies=1, name=f"{name}_string")
    trim = res_string(dev=DIVIDER["dev"], w=DIVIDER["w"], l=DIVIDER["trim_l"], segments=1,
                      dummies=1, name=f"{name}_trim")
    return Block(name=name, ports=["HI", "T1", "LO", "VSS"], instances=[
        Instance("trim", trim, ["HI", "TOP", "VSS"]),
        Instance("string", string, ["TOP", "T1", "LO", "VSS"])])


def comp(name="comp", scheme="miller"):
    """Rc in series with Cc; miller from the gate to VOUT, vin to VIN, ff across the upper divider half."""
    if scheme not in CONNECTIONS:
        raise PlanError(f"compensation '{scheme}' is not one of {', '.join(CONNECTIONS)}")
    cap = cap_array(w=5.0, l=5.0, units=COMP["units"], name=f"{name}_cc")
    resistor = res_string(dev="res_high_po", w=0.35, l=49.3, segments=COMP["r_segments"],
                          dummies=1, name=f"{name}_rc")
    return Block(name=name, ports=["A", "B", "VSS"], instances=[
        Instance("rc", resistor, ["A", "M", "VSS"]),
        Instance("cc", cap, ["M", "B"])])


# ------------------------------------------------------------------------------
# The regulator
# ------------------------------------------------------------------------------


def ldo_fvf(name="ldo_fvf", scheme=SCHEME):
    if scheme not in SCHEMES:
        raise PlanError(f"compensation scheme '{scheme}' is not one of {', '.join(SCHEMES)}")
    chosen = SCHEMES[scheme]
    ends = {"miller": ("GATE", "VOUT"), "vin": ("GATE", "VIN"), "ff": ("SENSE", "FB")}
    first, second = ends[chosen["comp"]]
    if chosen["driver"]:
        amplifier = Instance("ea", ea(f"{name}_ea", driver=True),
                             ["VREF", "FB", "TAIL", "GATE", "VTP", "ISNS", "VIN", "VSS"])
    else:
        amplifier = Instance("ea", ea(f"{name}_ea", driver=False),
                             ["VREF", "FB", "TAIL", "GATE", "VIN", "VSS"])
    return Block(name=name, ports=list(PORTS), instances=[
        Instance("bias", bias(f"{name}_bias"), ["VBP", "VBN", "VTP", "READY", "VIN", "VSS"]),
        amplifier,
        Instance("tails", tails(f"{name}_tails", chosen["threshold_fingers"],
                                chosen["load_fingers"]),
                 ["TAIL", "VTP", "ISNS", "BOOST", "VIN", "VSS"]),
        Instance("pass", pass_device(f"{name}_pass"), ["GATE", "VOUT", "ISNS", "VIN"]),
        Instance("divider", divider(f"{name}_divider"), ["SENSE", "FB", "VSS", "VSS"]),
        Instance("comp", comp(f"{name}_comp", chosen["comp"]), [first, second, "VSS"]),
        Instance("fvf", subblocks.fvf(f"{name}_fvf"), ["SENSE", "C", "VBN", "VBP", "VIN", "VSS"]),
        Instance("detector", subblocks.detector(f"{name}_detector"),
                 ["C", "VBP", "CMP", "CMP", "READY", "FAST", "BOOST", "VIN", "VSS"]),
    ])


# ------------------------------------------------------------------------------
# Branch currents
# ------------------------------------------------------------------------------


def branch_deck(block, library, corner="tt", vdd=1.8, temp=27):
    """An operating-point deck of the block's sub-blocks, each fed from VIN
    through its own 0 V source, printing every sub-block's supply current."""
    lines = [f"* {block.name} branch currents at {corner}", f".lib {library} {corner}",
             f".temp {temp:g}", f".include {block.name}.spice",
             f"vin vin 0 {vdd:g}", "vss vss 0 0", "vref vref 0 0.6", "vfast fast 0 0",
             "cout vout esr 1u", "resr esr vss 15m"]
    outside = {"VIN": "vin", "VSS": "vss", "VREF": "vref", "VOUT": "vout", "SENSE": "vout",
               "FAST": "fast"}
    names = []
    for inst in block.instances:
        nets = []
        for net in inst.nets:
            if net == "VIN":
                nets.append(f"vin_{inst.name}")
            else:
                nets.append(outside.get(net, f"n_{net.lower()}"))
        if "VIN" in inst.nets:
            lines.append(f"vamp_{inst.name} vin vin_{inst.name} 0")
            names.append(inst.name)
        lines.append(f"x{inst.name} {' '.join(nets)} {inst.tile.name}")
    lines += [".control", "op"]
    for name in names:
        lines += [f"let branch = 1e9 * i(vamp_{name})", f'echo "{name}_na = $&branch"']
    lines += ["let total = -1e9 * i(vin)", 'echo "total_na = $&total"',
              'echo "vout_v = $&v(vout)"', ".endc", ".end"]
    return "\n".join(lines) + "\n"
