# ==============================================================================
# bias.py : nA PTAT reference of ldo_fvf with start-up and READY
# ==============================================================================

from ...block import Block, Instance
from ...primitives import Unit, array, cap_array
from ...resistors import res_string

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# Both branches of the beta multiplier carry 10 nA. The pfet mirror is built
# of W 1 L 4 fingers at 1 nA each, so its gate is VBP itself. M2 is eight
# times M1. With both bodies on VSS the drop across R follows VT rather than
# the slope factor, so the current is close to PTAT over R.

DEVICES = {
    "nfet":     ("nfet_01v8", 1.0, 4.0),     # kind, W, L (um), per finger
    "pfet":     ("pfet_01v8", 1.0, 4.0),
    "vtp":      ("pfet_01v8", 1.0, 1.0),
    "vbn":      ("nfet_01v8", 1.0, 16.0),
}

# R is res_high_po. ngspice drops the body temperature coefficient of
# res_xhigh_po, so a reference on that resistor would look PTAT in simulation
# and run about 14% high at 85 C in silicon.
RES = {
    "dev":      "res_high_po",
    "w":        0.35,
    "l":        97.0,
    "segments": 72,
}

MIM_SIDE    = 5.0      # um
START_UNITS = 3        # VIN to the kick gate X
TIMER_UNITS = 14       # READY delay, about 0.75 pF

# A M1 diode, B M2, C VTP sink, D kick sense, E kick, F timer reset,
# G and H first inverter and its starve, I second inverter, J VBN diode,
# K and L pfet mirror, M VBN source, N timer charge, O first inverter,
# P second inverter, Q VTP diode, R second inverter's starve
PATTERN = "BBBBABBBBBBBBABBBB/CDEFGHIC/J/KLLKKLLKKLLKKLLKKLLK/MNOP/QR"
PORTS = ["VBP", "VBN", "VTP", "READY", "RS", "X", "T", "VIN", "VSS"]


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------


def units():
    n, p, t, b = DEVICES["nfet"], DEVICES["pfet"], DEVICES["vtp"], DEVICES["vbn"]
    return {
        # beta multiplier
        "A": Unit(*n, "VGN", "VGN", "VSS", "VSS"),
        "B": Unit(*n, "VBP", "VGN", "RS", "VSS"),
        "K": Unit(*p, "VGN", "VBP", "VIN", "VIN"),
        "L": Unit(*p, "VBP", "VBP", "VIN", "VIN"),

        # outputs
        "C": Unit(*n, "VTP", "VGN", "VSS", "VSS"),
        "Q": Unit(*t, "VTP", "VTP", "VIN", "VIN"),
        "M": Unit(*p, "VBN", "VBP", "VIN", "VIN"),
        "J": Unit(*b, "VBN", "VBN", "VSS", "VSS"),

        # start-up kick. X follows the VIN ramp through the start capacitor,
        # so E pulls VBP down until the multiplier runs and D pulls X low.
        "D": Unit(*n, "X", "VGN", "VSS", "VSS"),
        "E": Unit(*n, "VBP", "X", "VSS", "VSS"),

        # READY delay. T charges at 1 nA once the kick is released. H and R
        # starve the inverters, because T and Y pass their thresholds slowly.
        "N": Unit(*p, "T", "VBP", "VIN", "VIN"),
        "F": Unit(*n, "T", "X", "VSS", "VSS"),
        "O": Unit(*p, "Y", "T", "VIN", "VIN"),
        "G": Unit(*n, "Y", "T", "NS", "VSS"),
        "H": Unit(*n, "NS", "VGN", "VSS", "VSS"),
        "R": Unit(*t, "NR", "VTP", "VIN", "VIN"),
        "P": Unit(*p, "READY", "Y", "NR", "VIN"),
        "I": Unit(*n, "READY", "Y", "VSS", "VSS"),
    }


def bias(name="bias"):
    """Beta multiplier with its start-up, the VBN and VTP branches and READY."""
    mos = array(units(), PATTERN, dummies=1, ports=PORTS, name=f"{name}_mos")
    res = res_string(dev=RES["dev"], w=RES["w"], l=RES["l"], segments=RES["segments"],
                     body="VSS", name=f"{name}_res")
    start = cap_array(w=MIM_SIDE, l=MIM_SIDE, units=START_UNITS, name=f"{name}_start")
    timer = cap_array(w=MIM_SIDE, l=MIM_SIDE, units=TIMER_UNITS, name=f"{name}_timer")
    return Block(name=name, ports=["VBP", "VBN", "VTP", "READY", "VIN", "VSS"],
                 instances=[Instance("mos", mos, list(PORTS)),
                            Instance("res", res, ["RS", "VSS", "VSS"]),
                            Instance("start", start, ["X", "VIN"]),
                            Instance("timer", timer, ["T", "VSS"])])
