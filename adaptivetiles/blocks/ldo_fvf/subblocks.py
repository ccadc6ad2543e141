# ==============================================================================
# subblocks.py : fvf filter and detector of ldo_fvf as blocks
# ==============================================================================

from ...block import Block, Instance
from ...primitives import Unit, array, cap_array

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# MP1 carries 2 nA at tt from the bias mirror (gate VBP). MN1 and MN2 run in
# weak inversion at that current. MN1 is four times wider than MN2 so that
# node B rests 74 to 121 mV above VSS (studies/fvf, run C): with MN1 as wide
# as MN2, B sat at 2 VT and could not fall far enough to pull C down. Ccap of 94 units (4.99 pF nominal,
# 4.27 pF at the low corner) drives 5.98 nA at 1.4 mV/us at ff_hot, above twice
# MP1 with the bias spread of 1.40 (5.62 nA), from doc/ldo_sizing.rst.

FVF = {
    "mn1":      ("nfet_01v8", 4.0, 1.0),     # MN1: kind, W, L (um)
    "mn2":      ("nfet_01v8", 1.0, 1.0),     # MN2
    "mp1":      ("pfet_01v8", 1.0, 4.0),     # MP1, per finger
    "mp1_fingers": 2,
    "ccap_units": 94,
    "ccap_side": 5.0,
}

# The comparator copies MN2 (one finger) twenty times and MP1 (two fingers)
# ten times, so it sinks twice what it sources at rest (ln 2 of margin) and
# its output moves with 20 nA. Every finger keeps the W and L of the device it
# copies, because the kit's models are binned in width and a wider finger does
# not track. The trip at 4.9 mV/us still takes 11.7 us at ss_cold and 1.95 V
# against 5 us (studies/detector/README.rst).
DETECTOR = {
    "sink":     ("nfet_01v8", 1.0, 1.0, 20),   # MN2 copy: kind, W, L, fingers
    "source":   ("pfet_01v8", 1.0, 4.0, 20),   # MP1 copy
    "logic_n":  ("nfet_01v8", 0.42, 0.5),
    "logic_p":  ("pfet_01v8", 0.42, 0.5),
    "vbp_cap_units": 19,                       # 1.0 pF from VIN to VBP
}


# ------------------------------------------------------------------------------
# FVF filter
# ------------------------------------------------------------------------------


def fvf(name="fvf"):
    """MN1 (C to B, gate VBN), MN2 (B to VSS, gate C), MP1 (VIN to C, gate VBP), Ccap (SENSE to B).

    Ccap's bottom plate, with its substrate capacitance, is on SENSE, which
    VOUT holds; its top plate is on B.
    """
    units = {
        "A": Unit(*FVF["mn1"], "C", "VBN", "B", "VSS"),        # MN1
        "B": Unit(*FVF["mn2"], "B", "C", "VSS", "VSS"),        # MN2
        "C": Unit(*FVF["mp1"], "C", "VBP", "VIN", "VIN"),      # MP1
    }
    mos = array(units, "A/B/" + "C" * FVF["mp1_fingers"], dummies=1,
                ports=["C", "B", "VBN", "VBP", "VIN", "VSS"], name=f"{name}_mos")
    cap = cap_array(w=FVF["ccap_side"], l=FVF["ccap_side"], units=FVF["ccap_units"],
                    name=f"{name}_ccap")
    return Block(name=name, ports=["SENSE", "C", "VBN", "VBP", "VIN", "VSS"],
                 instances=[Instance("mos", mos, ["C", "B", "VBN", "VBP", "VIN", "VSS"]),
                            Instance("ccap", cap, ["B", "SENSE"])])


# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------


def detector(name="detector"):
    """Current comparator on node C with the boost logic.

    SNK (the MN2 copy's drain) and SRC (the source's drain) are separate
    ports so that a bench can hold each and read its current; the LDO joins
    them. BOOST = (SNK high and READY) or FAST.
    """
    skind, sw, sl, sn = DETECTOR["sink"]
    pkind, pw, pl, pn = DETECTOR["source"]
    nkind, nw, nl = DETECTOR["logic_n"]
    lkind, lw, ll = DETECTOR["logic_p"]
    units = {
        "A": Unit(skind, sw, sl, "SNK", "C", "VSS", "VSS"),     # MN2 copy
        "B": Unit(pkind, pw, pl, "SRC", "VBP", "VIN", "VIN"),   # source
        # X = nand(SNK, READY)
        "C": Unit(nkind, nw, nl, "X", "SNK", "N1", "VSS"),
        "D": Unit(nkind, nw, nl, "N1", "READY", "VSS", "VSS"),
        "E": Unit(lkind, lw, ll, "X", "SNK", "VIN", "VIN"),
        "F": Unit(lkind, lw, ll, "X", "READY", "VIN", "VIN"),
        # FB = not FAST
        "G": Unit(nkind, nw, nl, "FB", "FAST", "VSS", "VSS"),
        "H": Unit(lkind, lw, ll, "FB", "FAST", "VIN", "VIN"),
        # BOOST = nand(X, FB)
        "I": Unit(nkind, nw, nl, "BOOST", "X", "N2", "VSS"),
        "J": Unit(nkind, nw, nl, "N2", "FB", "VSS", "VSS"),
        "K": Unit(lkind, lw, ll, "BOOST", "X", "VIN", "VIN"),
        "L": Unit(lkind, lw, ll, "BOOST", "FB", "VIN", "VIN"),
    }
    # sink and source fold into rows of ten to keep the tracks, and so the
    # comparator node's wiring capacitance, short
    fold = 10
    sink_rows = "/".join("A" * min(fold, sn - k) for k in range(0, sn, fold))
    source_rows = "/".join("B" * min(fold, pn - k) for k in range(0, pn, fold))
    pattern = f"{sink_rows}/CDGIJ/EFHKL/{source_rows}"
    ports = ["C", "VBP", "SNK", "SRC", "READY", "FAST", "BOOST", "VIN", "VSS"]
    mos = array(units, pattern, dummies=1, ports=ports, name=f"{name}_mos")
    # VBP rides on VIN through this capacitor, so a VIN step leaves the
    # source's VSG alone instead of kicking the comparator.
    hold = cap_array(w=5.0, l=5.0, units=DETECTOR["vbp_cap_units"], name=f"{name}_vbp")
    return Block(name=name, ports=ports, instances=[Instance("mos", mos, list(ports)),
                                                    Instance("vbp", hold, ["VBP", "VIN"])])
