# ==============================================================================
# pdk.py : SKY130 layers, drawing rules and device table
# ==============================================================================

import os
from dataclasses import dataclass

NAME = "sky130A"
GRID = 5          # manufacturing grid, nm
DBU = 0.001       # database unit, um

# ------------------------------------------------------------------------------
# GDS layers (layer, datatype)
# ------------------------------------------------------------------------------

LAYERS = {
    "dnwell":     (64, 18),
    "nwell":      (64, 20),
    "diff":       (65, 20),
    "tap":        (65, 44),
    "poly":       (66, 20),
    "licon":      (66, 44),
    "npc":        (95, 20),
    "nsdm":       (93, 44),
    "psdm":       (94, 20),
    "lvtn":       (125, 44),
    "hvtp":       (78, 44),
    "li1":        (67, 20),
    "li1.label":  (67, 5),
    "mcon":       (67, 44),
    "met1":       (68, 20),
    "met1.label": (68, 5),
    "met1.pin":   (68, 16),
    "via":        (68, 44),
    "met2":       (69, 20),
    "met2.label": (69, 5),
    "met2.pin":   (69, 16),
    "via2":       (69, 44),
    "met3":       (70, 20),
    "met3.label": (70, 5),
    "met3.pin":   (70, 16),
    "via3":       (70, 44),
    "capm":       (89, 44),
    "met4":       (71, 20),
    "met4.label": (71, 5),
    "met4.pin":   (71, 16),
    "via4":       (71, 44),
    "met5":       (72, 20),
    "met5.label": (72, 5),
    "met5.pin":   (72, 16),
    "boundary":   (235, 4),
}

# ------------------------------------------------------------------------------
# Rule values, nm, each with the kit rule it comes from
# ------------------------------------------------------------------------------

RULES = {
    "diff_width":          150,   # difftap.1
    "gate_width_min":      420,   # difftap.2, narrowest channel
    "diff_space":          270,   # difftap.3
    "poly_width":          150,   # poly.1a
    "poly_space":          210,   # poly.2
    "poly_diff_space":      75,   # poly.4
    "sd_extension":        250,   # poly.7, diffusion beyond gate
    "poly_endcap":         130,   # poly.8, gate beyond diffusion
    "licon":               170,   # licon.1
    "licon_space":         170,   # licon.2
    "diff_licon_enc":       40,   # licon.5a
    "diff_licon_enc_end":   60,   # licon.5c, two opposite sides
    "tap_licon_enc_end":   120,   # licon.7
    "poly_licon_enc":       50,   # licon.8
    "poly_licon_enc_end":   80,   # licon.8a, two opposite sides
    "licon_gate_space":     55,   # licon.11
    "poly_licon_diff":     190,   # licon.14
    "npc_licon_enc":       100,   # npc.5
    "npc_width":           270,   # npc.1
    "li_width":            170,   # li.1
    "li_space":            170,   # li.3
    "li_licon_enc_end":     80,   # li.5, two opposite sides
    "li_area":           56100,   # li.6, nm2 / 1000
    "mcon":                170,   # ct.1
    "mcon_space":          190,   # ct.2
    "met1_width":          140,   # m1.1
    "met1_space":          140,   # m1.2
    "met1_mcon_enc":        30,   # m1.4
    "met1_mcon_enc_end":    60,   # m1.5, two opposite sides
    "met1_area":         83000,   # m1.6, nm2 / 1000
    "via":                 150,   # via.1a
    "via_space":           170,   # via.2
    "met1_via_enc":         55,   # via.4a
    "met1_via_enc_end":     85,   # via.5a, two opposite sides
    "met2_width":          140,   # m2.1
    "met2_space":          140,   # m2.2
    "met2_via_enc":         55,   # m2.4
    "met2_via_enc_end":     85,   # m2.5, two opposite sides
    "via2":                200,   # via2.1a
    "via2_space":          200,   # via2.2
    "met2_via2_enc":        40,   # via2.4
    "met2_via2_enc_end":    85,   # via2.4a, two adjacent sides
    "met3_width":          300,   # m3.1
    "met3_space":          300,   # m3.2
    "met3_via2_enc":        65,   # m3.4
    "met3_via2_enc_end":    85,   # via2.5, two adjacent sides
    "met3_area":        240000,   # m3.6, nm2
    "via3":                200,   # via3.1
    "via3_space":          200,   # via3.2
    "met3_via3_enc":        90,   # via3.4 and via3.5
    "met4_width":          300,   # m4.1
    "met4_space":          300,   # m4.2
    "met4_via3_enc":        65,   # m4.3
    "via4":                800,   # via4.1
    "met4_via4_enc":       190,   # via4.4
    "met5_width":         1600,   # m5.1
    "met5_space":         1600,   # m5.2
    "met5_via4_enc":       310,   # m5.3
    "capm_width":         1000,   # capm.1
    "capm_space":          840,   # capm.2a
    "met3_capm_enc":       140,   # capm.3
    "capm_via3_enc":       140,   # capm.4
    "capm_via3_space":     140,   # capm.5
    "implant_diff_enc":    125,   # nsd.5a, psd.5a
    "nwell_width":         840,   # nwell.1
    "nwell_space":        1270,   # nwell.2a
    "nwell_pdiff_enc":     180,   # difftap.8
    "nwell_ndiff_space":   340,   # difftap.9
    "nwell_ntap_enc":      180,   # difftap.10
    "nwell_ptap_space":    130,   # difftap.11
    "dnwell_width":       3000,   # dnwell.2
    "dnwell_nwell_inside": 1030,  # nwell.5a and nwell.6, n-well ring inside the dnwell edge
    "dnwell_nwell_outside": 400,  # nwell.5a, n-well ring outside the dnwell edge
    "dnwell_nwell_space": 4500,   # nwell.7, n-well apart from a deep n-well
    "lvtn_width":          380,   # lvtn.1a
    "lvtn_gate_enc":       180,   # lvtn.4b
    "lvtn_fet_space":      360,   # lvtn.3a, to a gate without lvtn
    "implant_width":       380,   # nsd.1 and nsd.2, psd.1 and psd.2
    "latchup_distance":  15000,   # LU.2, p-tap to any nfet diffusion
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class DeviceKind:
    name: str          # kit device name without prefix
    polarity: str      # "n" or "p"
    implant: str       # source/drain implant layer
    threshold: str     # extra threshold implant layer, or ""
    l_min: float       # um
    w_min: float       # um, per finger

    @property
    def model(self):
        return "sky130_fd_pr__" + self.name


DEVICES = {
    "nfet_01v8":     DeviceKind("nfet_01v8",     "n", "nsdm", "",     0.15, 0.42),
    "pfet_01v8":     DeviceKind("pfet_01v8",     "p", "psdm", "",     0.15, 0.42),
    "nfet_01v8_lvt": DeviceKind("nfet_01v8_lvt", "n", "nsdm", "lvtn", 0.15, 0.42),
    "pfet_01v8_lvt": DeviceKind("pfet_01v8_lvt", "p", "psdm", "lvtn", 0.35, 0.42),
}

# Size bounds of the command line: the kit's model bins end at 100 um in W and
# L, and a row longer than MAX_FINGERS is no tile but a block.
W_MAX = 100.0      # um, per finger and per unit
L_MAX = 100.0      # um
MAX_FINGERS = 256  # per row, dummies included
MAX_DUMMIES = 8    # per row end


@dataclass(frozen=True)
class PassiveKind:
    name: str          # kit device name without prefix
    pins: tuple        # plan terminals in the model's pin order
    widths: tuple      # um; the kit's fixed widths, or () for any width

    def model(self, w):
        if not self.widths:
            return "sky130_fd_pr__" + self.name
        return "sky130_fd_pr__" + self.name + "_" + f"{w:.2f}".replace(".", "p")

    def params(self, w, l):
        return f"l={spice_number(l)}" if self.widths else f"w={spice_number(w)} l={spice_number(l)}"


def spice_number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text or "0"


# A MIM's top plate (capm, c0) comes first; a resistor's body is the substrate.
POLY_RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
PASSIVES = {
    "cap_mim_m3_1": PassiveKind("cap_mim_m3_1", ("d", "s"), ()),
    "res_high_po":  PassiveKind("res_high_po", ("d", "s", "b"), POLY_RES_WIDTHS),
    "res_xhigh_po": PassiveKind("res_xhigh_po", ("d", "s", "b"), POLY_RES_WIDTHS),
}


class PdkError(ValueError):
    pass


def device(name):
    if not isinstance(name, str) or name not in DEVICES:
        raise PdkError(f"unknown device '{name}' (known: {', '.join(sorted(DEVICES))})")
    return DEVICES[name]


def passive(name):
    if not isinstance(name, str) or name not in PASSIVES:
        raise PdkError(f"unknown device '{name}' (known: {', '.join(sorted(PASSIVES))})")
    return PASSIVES[name]


def is_passive(name):
    return name in PASSIVES


def to_nm(um):
    return int(round(um * 1000))


def on_grid(um):
    nm = um * 1000
    return abs(nm - round(nm)) < 1e-6 and to_nm(um) % GRID == 0


def snap_up(nm):
    return -(-nm // GRID) * GRID


def snap_down(nm):
    return (nm // GRID) * GRID


def model_library():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, NAME, "libs.tech", "combined", "sky130.lib.spice")
