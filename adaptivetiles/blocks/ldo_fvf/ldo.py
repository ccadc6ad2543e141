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
# pass current. Scheme D draws 200 fingers (1,000 um), which leaves its sense
# device 1/2000. The amplifier runs on a 60 nA tail of
# six 10 nA fingers at VTP; its loads are long nfets that stay in weak
# inversion. The divider is 80 res_high_po segments of 50 kOhm tapped at 40.

PASS = {"finger": 5.0, "length": 0.5, "fingers": 150, "rows": 5, "sense_w": 0.5}
# The pair's offset is VOUT's error one to one, so its units are four times
# eapair_lvt's area (sigma of 2.7 mV against 5.4 mV, doc/eapair.rst); the
# loads are wide enough to stay in weak inversion with the load tail at 5 mA.
EA = {"pair": (8.0, 1.0), "load": ("nfet_01v8", 16.0, 0.5), "mirror": ("pfet_01v8", 16.0, 0.5)}
# Every boost output is drawn as 100 fingers, so that a fault that keeps one
# finger of each hundred still builds. The OTA's boost output keeps ten times
# its reference of ten fingers.
TAILS = {"fixed_fingers": 6, "unit": ("pfet_01v8", 1.0, 1.0),
         "sense_mirror": ("nfet_01v8", 1.0, 1.0), "sense_pmirror": ("pfet_01v8", 1.0, 1.0),
         "threshold_fingers": 1,                  # 10 nA of sense, about 15 uA of load
         "load_fingers": 2,                       # load tail over the sense excess
         "boost_ref": ("pfet_01v8", 1.0, 0.5), "boost_ref_fingers": 10, "boost_fingers": 100,
         "boost_row": 20, "switch": ("nfet_01v8", 0.42, 0.5), "boost_r_segments": 12,
         "delay_r_segments": 10}
# The trim segment above the string raises VOUT by 0.82%, which centres the
# error between no load (+0.1%) and 5 mA (-1.6%) at the seven corners.
DIVIDER = {"dev": "res_high_po", "w": 0.35, "l": 49.3, "segments": 80, "tap": 40, "trim_l": 32.3}
# Gate driver of scheme C. The fixed part runs from VTP, 10 nA a finger; the
# load part copies the sense current above the tails' threshold through one
# nfet and a pfet diode of six fingers. The boost shares are long narrow
# fingers on the boost mirror's gate, about 1 uA into the tail and 2 uA of
# pull-up at every corner (studies/loop/README.rst, section 6).
DRIVER = {"pair": (2.0, 1.0), "mirror": ("nfet_01v8", 2.0, 2.0), "output": ("nfet_01v8", 2.0, 0.5),
          "output_fingers": 4, "unit": ("pfet_01v8", 1.0, 1.0), "tail_fingers": 2,
          "pullup_fingers": 5, "copy": ("nfet_01v8", 1.0, 1.0), "diode_fingers": 6,
          "tail_share": 1, "pullup_share": 2, "miller_units": 38,
          "boost_unit": ("pfet_01v8", 0.42, 4.0), "boost_tail_fingers": 100,
          "boost_pullup_fingers": 200, "boost_row": 13}
# Folded OTA of scheme D. The sinks copy a replica of the tail (fixed, load and
# boost parts), so they carry the whole tail whatever the pair takes. The
# cascode gate sits a fixed current times the string above the sinks' gate.
FOLDED = {"sink": ("nfet_01v8", 16.0, 0.5), "sink_fingers": 4,
          "cascode": ("nfet_01v8", 16.0, 0.5),
          "mirror": ("pfet_01v8", 8.0, 0.25), "mirror_fingers": 2,
          "unit": ("pfet_01v8", 1.0, 1.0), "replica_fingers": 4, "cascode_bias_fingers": 2,
          "copy": ("nfet_01v8", 1.0, 1.0), "load_fingers": 2,
          "boost_unit": ("pfet_01v8", 1.0, 0.5), "boost_fingers": 100, "boost_row": 20,
          "r_segments": 100}
COMP = {"units": 38, "r_segments": 20}        # about 2 pF and 1 MOhm until the loop study
CONNECTIONS = ("miller", "vin", "ff")

# Compensation schemes of the loop study (studies/loop/README.rst). A keeps the
# paper's fixed tail with a threshold and Miller Rc and Cc, B a tail of about
# 0.5% of the load with Rc and Cc across the upper divider half, and C adds the
# gate driver to B's network with a tail of about 0.13% of the load. D is C with
# the folded OTA, twice the driver's load shares, a 1,000 um pass device and
# Rc of 8 segments (studies/loop/README.rst, section 9).
SCHEMES = {
    "A": {"driver": False, "comp": "miller", "threshold_fingers": 10, "load_fingers": 1},
    "B": {"driver": False, "comp": "ff", "threshold_fingers": 1, "load_fingers": 8},
    "C": {"driver": True, "comp": "ff", "threshold_fingers": 1, "load_fingers": 2},
    "D": {"driver": True, "comp": "ff", "threshold_fingers": 1, "load_fingers": 2,
          "folded": True, "tail_share": 2, "pullup_share": 4, "pass_fingers": 200,
          "rc_segments": 8},
}
SCHEME = "D"


# ------------------------------------------------------------------------------
# Sub-blocks
# ------------------------------------------------------------------------------


def ea(name="ea", driver=True):
    """Current-mirror OTA: eapair_lvt pair with VREF on A and FB on B.

    A rising FB moves A's current up, which the pfet mirror sources into OUT,
    and B's current down, which the nfet mirror sinks, so OUT rises and the
    pass device closes. With the driver, the OTA output is AMP and the
    driver's unity-gain loop copies it onto OUT. BG and BGD carry the boost
    mirror's gates to the driver.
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
    return Block(name=name, ports=["INP", "INN", "TAIL", "OUT", "VTP", "ISNS", "BG", "BGD", "VIN",
                                   "VSS"],
                 instances=instances + [
                     Instance("loads", loads, ["DA", "DB", "AMP", "VIN", "VSS"]),
                     Instance("driver", gate_driver(f"{name}_driver"),
                              ["AMP", "OUT", "VTP", "ISNS", "BG", "BGD", "VIN", "VSS"])])


def ea_folded(name="ea", tail_share=None, pullup_share=None):
    """Folded-cascode OTA of scheme D: the pair's n-well on its common source,
    the output referred to VIN by a pfet mirror, then the gate driver.

    A rising FB moves A's current up, which leaves the A-side cascode less
    to draw from OUT, and B's current down, so the B-side cascode draws more
    from the mirror diode and the mirror sources more into OUT. OUT rises as
    in ea().
    """
    inputs = pair(dev="pfet_01v8_lvt", w=EA["pair"][0], l=EA["pair"][1], centroid="ABBA/BAAB",
                  body="S", name=f"{name}_pair")
    sk, sw, sl = FOLDED["sink"]
    kk, kw, kl = FOLDED["cascode"]
    mk, mw, ml = FOLDED["mirror"]
    uk, uw, ul = FOLDED["unit"]
    ck, cw, cl = FOLDED["copy"]
    bk, bw, bl = FOLDED["boost_unit"]
    units = {
        "A": Unit(sk, sw, sl, "DA", "NB", "VSS", "VSS"),       # sink, A side
        "B": Unit(sk, sw, sl, "DB", "NB", "VSS", "VSS"),       # sink, B side
        "C": Unit(sk, sw, sl, "NB", "NB", "VSS", "VSS"),       # sink diode
        "D": Unit(kk, kw, kl, "AMP", "NC", "DA", "VSS"),       # cascode, A side
        "E": Unit(kk, kw, kl, "MX", "NC", "DB", "VSS"),        # cascode, B side
        "F": Unit(mk, mw, ml, "MX", "MX", "VIN", "VIN"),       # mirror diode
        "G": Unit(mk, mw, ml, "AMP", "MX", "VIN", "VIN"),      # mirror output
        "H": Unit(uk, uw, ul, "NB", "VTP", "VIN", "VIN"),      # fixed replica
        "I": Unit(uk, uw, ul, "NC", "VTP", "VIN", "VIN"),      # cascode bias
        "J": Unit(uk, uw, ul, "LQ", "LQ", "VIN", "VIN"),       # load replica diode
        "K": Unit(uk, uw, ul, "NB", "LQ", "VIN", "VIN"),       # load replica
        "L": Unit(ck, cw, cl, "LQ", "ISNS", "VSS", "VSS"),     # copy of the sense excess
    }
    sinks = FOLDED["sink_fingers"]
    half = sinks // 2
    mirror = FOLDED["mirror_fingers"]
    replica = FOLDED["replica_fingers"]
    pattern = ("C" * half + ("AB" * sinks)[:sinks] + ("BA" * sinks)[:sinks] + "C" * (sinks - half)
               + "/" + ("DE" * sinks)[:sinks] + ("ED" * sinks)[:sinks]
               + "/" + ("FG" * mirror)[:mirror] + ("GF" * mirror)[:mirror]
               + "/" + "H" * (replica // 2) + "I" * FOLDED["cascode_bias_fingers"] + "J"
               + "K" * FOLDED["load_fingers"] + "H" * (replica - replica // 2)
               + "/L")
    ports = ["DA", "DB", "AMP", "NB", "NC", "VTP", "ISNS", "VIN", "VSS"]
    devices = array(units, pattern, dummies=1, ports=ports, name=f"{name}_loads")

    # boost replica into the sink diode, off while BG sits at VIN
    boost = array({"M": Unit(bk, bw, bl, "NB", "BG", "VIN", "VIN")},
                  rows("M", FOLDED["boost_fingers"], FOLDED["boost_row"]), dummies=0,
                  ports=["NB", "BG", "VIN"], name=f"{name}_boost")
    string = res_string(dev="res_high_po", w=0.35, l=49.3, segments=FOLDED["r_segments"],
                        dummies=1, name=f"{name}_rcas")
    instances = [Instance("pair", inputs, ["DA", "DB", "INP", "INN", "TAIL"]),
                 Instance("loads", devices, list(ports)),
                 Instance("boost", boost, ["NB", "BG", "VIN"]),
                 Instance("rcas", string, ["NC", "NB", "VSS"]),
                 Instance("driver", gate_driver(f"{name}_driver", tail_share, pullup_share),
                          ["AMP", "OUT", "VTP", "ISNS", "BG", "BGD", "VIN", "VSS"])]
    return Block(name=name, ports=["INP", "INN", "TAIL", "OUT", "VTP", "ISNS", "BG", "BGD", "VIN",
                                   "VSS"], instances=instances)


def rows(letter, fingers, longest):
    """A pattern of `fingers` slots of one letter in rows of at most `longest`, evenly filled."""
    count = -(-fingers // longest)
    return "/".join(letter * (fingers * (k + 1) // count - fingers * k // count)
                    for k in range(count))


def gate_driver(name="driver", tail_share=None, pullup_share=None):
    """Unity-gain buffer from IN to GATE with common-source output devices.

    The pfet_01v8_lvt pair compares IN with GATE; its nfet mirror takes the
    GATE side as the diode, so Y rises when IN falls below GATE and the nfet
    output device pulls GATE down. A pfet source pulls it up. Cm from GATE to
    Y sets the local loop's crossover below the pole of the gate capacitance.
    While the boost is on, BG adds a share to the tail, which slews Cm, and BGD
    about twice that as a pull-up, which the pull-down then carries.
    """
    inputs = pair(dev="pfet_01v8_lvt", w=DRIVER["pair"][0], l=DRIVER["pair"][1], centroid="ABBA",
                  name=f"{name}_pair")
    mk, mw, ml = DRIVER["mirror"]
    ok, ow, ol = DRIVER["output"]
    uk, uw, ul = DRIVER["unit"]
    ck, cw, cl = DRIVER["copy"]
    bk, bw, bl = DRIVER["boost_unit"]
    tail_share = DRIVER["tail_share"] if tail_share is None else tail_share
    pullup_share = DRIVER["pullup_share"] if pullup_share is None else pullup_share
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
               + "E" * DRIVER["tail_fingers"] + "F" * tail_share
               + "G" * DRIVER["diode_fingers"] + "I" * pullup_share
               + "H" * DRIVER["pullup_fingers"])
    ports = ["DG", "Y", "GATE", "PD", "DT", "ISNS", "VTP", "VIN", "VSS"]
    devices = array(units, pattern, dummies=1, ports=ports, name=f"{name}_mos")

    # Boost shares, one unit for both so that the pull-up is twice the tail
    # share at every corner; their ratio needs no dummies.
    share = array({"J": Unit(bk, bw, bl, "DT", "BG", "VIN", "VIN")},
                  rows("J", DRIVER["boost_tail_fingers"], DRIVER["boost_row"]), dummies=0,
                  ports=["DT", "BG", "VIN"], name=f"{name}_share")
    pullup = array({"K": Unit(bk, bw, bl, "GATE", "BGD", "VIN", "VIN")},
                   rows("K", DRIVER["boost_pullup_fingers"], DRIVER["boost_row"]), dummies=0,
                   ports=["GATE", "BGD", "VIN"], name=f"{name}_pullup")
    miller = cap_array(w=5.0, l=5.0, units=DRIVER["miller_units"], name=f"{name}_cm")
    return Block(name=name, ports=["IN", "GATE", "VTP", "ISNS", "BG", "BGD", "VIN", "VSS"],
                 instances=[Instance("pair", inputs, ["Y", "DG", "IN", "GATE", "DT", "VIN"]),
                            Instance("mos", devices, list(ports)),
                            Instance("share", share, ["DT", "BG", "VIN"]),
                            Instance("pullup", pullup, ["GATE", "BGD", "VIN"]),
                            Instance("cm", miller, ["Y", "GATE"])])


def tails(name="tails", threshold_fingers=None, load_fingers=None):
    """Fixed tail, tail added above a load threshold, the switched boost tail, and
    the boost mirror's gates BG and BGD for the gate driver's shares."""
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

    # boost rows, the reference fingers spread over them in the middle of each
    references, outputs, row = (TAILS["boost_ref_fingers"], TAILS["boost_fingers"],
                                TAILS["boost_row"])
    boost = []
    for k in range(0, outputs, row):
        count = min(row, outputs - k)
        share = references * (k + count) // outputs - references * k // outputs
        boost.append("J" * (count // 2) + "I" * share + "J" * (count - count // 2))
    boost[0] = "L" + boost[0]
    pattern = ("A" * fixed + "B" + "/" + "C" + "D" * threshold + "EF" + "/" + "G" + "H" * load
               + "/" + "/".join(boost) + "/" + "K")
    ports = ["TAIL", "VTP", "ISNS", "BOOST", "BG", "BR", "VIN", "VSS"]
    devices = array(units, pattern, dummies=1, ports=ports, name=f"{name}_mos")

    # about 1.5 uA of boost reference from VIN through the diode, R and switch
    # res_high_po: ngspice runs res_xhigh_po as a behavioural source, which let
    # this high-impedance node settle at -65 V in one mismatch sample
    resistor = res_string(dev="res_high_po", w=0.35, l=49.3, segments=TAILS["boost_r_segments"],
                          dummies=1, name=f"{name}_rboost")

    # BGD follows BG through this string and the pull-up's gates, so the
    # driver's tail share arrives first. A pull-up that arrived with it kicked
    # the gate up 94 to 127 mV before the pull-down took it over.
    delay = res_string(dev="res_high_po", w=0.35, l=49.3, segments=TAILS["delay_r_segments"],
                       dummies=1, name=f"{name}_rdelay")
    return Block(name=name, ports=["TAIL", "VTP", "ISNS", "BOOST", "BG", "BGD", "VIN", "VSS"],
                 instances=[Instance("mos", devices, list(ports)),
                            Instance("rboost", resistor, ["BG", "BR", "VSS"]),
                            Instance("rdelay", delay, ["BG", "BGD", "VSS"])])


def pass_device(name="pass", fingers=None):
    finger, length = PASS["finger"], PASS["length"]
    fingers = PASS["fingers"] if fingers is None else fingers
    per_row = fingers // PASS["rows"]
    if per_row * PASS["rows"] != fingers:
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


def comp(name="comp", scheme="miller", r_segments=None):
    """Rc in series with Cc; miller from the gate to VOUT, vin to VIN, ff across the upper divider half."""
    if scheme not in CONNECTIONS:
        raise PlanError(f"compensation '{scheme}' is not one of {', '.join(CONNECTIONS)}")
    cap = cap_array(w=5.0, l=5.0, units=COMP["units"], name=f"{name}_cc")
    segments = COMP["r_segments"] if r_segments is None else r_segments
    resistor = res_string(dev="res_high_po", w=0.35, l=49.3, segments=segments,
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
    if chosen.get("folded"):
        amplifier = Instance("ea", ea_folded(f"{name}_ea", chosen["tail_share"],
                                             chosen["pullup_share"]),
                             ["VREF", "FB", "TAIL", "GATE", "VTP", "ISNS", "BG", "BGD", "VIN",
                              "VSS"])
    elif chosen["driver"]:
        amplifier = Instance("ea", ea(f"{name}_ea", driver=True),
                             ["VREF", "FB", "TAIL", "GATE", "VTP", "ISNS", "BG", "BGD", "VIN",
                              "VSS"])
    else:
        amplifier = Instance("ea", ea(f"{name}_ea", driver=False),
                             ["VREF", "FB", "TAIL", "GATE", "VIN", "VSS"])
    return Block(name=name, ports=list(PORTS), instances=[
        Instance("bias", bias(f"{name}_bias"), ["VBP", "VBN", "VTP", "READY", "VIN", "VSS"]),
        amplifier,
        Instance("tails", tails(f"{name}_tails", chosen["threshold_fingers"],
                                chosen["load_fingers"]),
                 ["TAIL", "VTP", "ISNS", "BOOST", "BG", "BGD", "VIN", "VSS"]),
        Instance("pass", pass_device(f"{name}_pass", chosen.get("pass_fingers")),
                 ["GATE", "VOUT", "ISNS", "VIN"]),
        Instance("divider", divider(f"{name}_divider"), ["SENSE", "FB", "VSS", "VSS"]),
        Instance("comp", comp(f"{name}_comp", chosen["comp"], chosen.get("rc_segments")),
                 [first, second, "VSS"]),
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
