# ==============================================================================
# devices.py : MOS finger rows, taps, contacts and vias
# ==============================================================================

from dataclasses import dataclass

import klayout.db as kdb

from . import pdk

R = pdk.RULES

# ------------------------------------------------------------------------------
# Derived dimensions, nm
# ------------------------------------------------------------------------------

STRIP = R["licon"] + 2 * 45            # met1 strip over a contact column, fits a via too
VIA_STRIP = R["via"] + 2 * R["met1_via_enc"]
assert STRIP >= VIA_STRIP
TRACK_WIDTH = 300
TRACK_PITCH = 500
STRIP_MIN_LENGTH = 330                 # keeps a lone pad above m1.6
PAD_RISE = 170                         # diffusion top to the gate pad
TAP_GAP = 400                          # diffusion bottom to tap top
TAP_HEIGHT = R["licon"] + 2 * R["tap_licon_enc_end"]
TAP_COLUMN = TAP_HEIGHT                # width of a vertical tap column
END_STRAP_GAP = 125                    # island edge to the body strap
CHANNEL_RISE = 600                     # diffusion top to the channel
SIDE_MARGIN = 600                      # tile edge to the first island


class DrawError(ValueError):
    pass


def box(cell, layer, x1, y1, x2, y2):
    if x2 <= x1 or y2 <= y1:
        raise DrawError(f"empty box on {layer}: {x1},{y1} {x2},{y2}")
    for value in (x1, y1, x2, y2):
        if value % pdk.GRID:
            raise DrawError(f"off-grid coordinate {value} nm on {layer}")
    cell.shapes(cell.layout().layer(*pdk.LAYERS[layer])).insert(kdb.Box(x1, y1, x2, y2))


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*pdk.LAYERS[layer])).insert(kdb.Text(text, kdb.Trans(x, y)))


def column(start, stop, size, space):
    """Centred run of squares of `size` at `space` that fits in [start, stop]."""
    length = stop - start
    if length < size:
        return []
    count = (length - size) // (size + space) + 1
    span = count * size + (count - 1) * space
    first = pdk.snap_down(start + (length - span) // 2)
    return [first + k * (size + space) for k in range(count)]


# ------------------------------------------------------------------------------
# Row geometry
# ------------------------------------------------------------------------------


@dataclass
class RowGeometry:
    width: int           # finger width
    length: int          # gate length
    sd: int              # source/drain region between gates
    end: int             # island edge to the first gate

    @classmethod
    def make(cls, width, length):
        if width < R["gate_width_min"]:
            raise DrawError(f"finger width {width} nm is below {R['gate_width_min']} nm")
        gate_pad = max(length, R["licon"] + 2 * R["poly_licon_enc"])
        sd = max(R["licon"] + 2 * R["licon_gate_space"], 2 * (STRIP + R["met1_space"]) - length)
        sd = max(sd, gate_pad - length + R["poly_space"])
        if (sd - R["licon"]) % (2 * pdk.GRID):
            sd += pdk.GRID
        end = R["diff_licon_enc_end"] + R["licon"] + (sd - R["licon"]) // 2
        if end < R["sd_extension"]:
            raise DrawError("end region shorter than poly.7")
        return cls(width, length, sd, end)


def island_length(geometry, fingers):
    return 2 * geometry.end + fingers * geometry.length + (fingers - 1) * geometry.sd


# ------------------------------------------------------------------------------
# Contacts and vias
# ------------------------------------------------------------------------------


def sd_contacts(cell, x_center, width):
    """Licon column, li1 strip and mcon column of one source/drain node.

    Returns the y span of the mcons, which the met1 strip must cover.
    """
    half = R["licon"] // 2
    enc = R["diff_licon_enc_end"]
    licons = column(enc, width - enc, R["licon"], R["licon_space"])
    if not licons:
        raise DrawError(f"finger width {width} nm holds no contact")
    for y in licons:
        box(cell, "licon", x_center - half, y, x_center + half, y + R["licon"])
    li_bottom = licons[0] - 85
    li_top = licons[-1] + R["licon"] + 85
    box(cell, "li1", x_center - half, li_bottom, x_center + half, li_top)
    mcons = column(li_bottom, li_top, R["mcon"], R["mcon_space"])
    for y in mcons:
        box(cell, "mcon", x_center - half, y, x_center + half, y + R["mcon"])
    return mcons[0], mcons[-1] + R["mcon"]


def via(cell, x_center, y_center):
    half = R["via"] // 2
    box(cell, "via", x_center - half, y_center - half, x_center + half, y_center + half)


def strip(cell, x_center, bottom, top):
    """Vertical met1 strip, at least STRIP_MIN_LENGTH long."""
    if top - bottom < STRIP_MIN_LENGTH:
        top = bottom + STRIP_MIN_LENGTH
    half = STRIP // 2
    box(cell, "met1", x_center - half, bottom, x_center + half, top)


# ------------------------------------------------------------------------------
# Substrate tap strip
# ------------------------------------------------------------------------------


def tap_strip(cell, x1, x2, top, kind="p"):
    """Tap diffusion with contacts, li1 and met1 along [x1, x2] below `top`.

    Returns the met1 box (x1, y1, x2, y2).
    """
    bottom = top - TAP_HEIGHT
    implant = "psdm" if kind == "p" else "nsdm"
    enc = R["implant_diff_enc"]
    box(cell, "tap", x1, bottom, x2, top)
    box(cell, implant, x1 - enc, bottom - enc, x2 + enc, top + enc)
    y = bottom + R["tap_licon_enc_end"]
    licons = column(x1 + R["tap_licon_enc_end"], x2 - R["tap_licon_enc_end"], R["licon"], R["licon_space"])
    for x in licons:
        box(cell, "licon", x, y, x + R["licon"], y + R["licon"])
    li_x1, li_x2 = licons[0], licons[-1] + R["licon"]
    box(cell, "li1", li_x1, y - 85, li_x2, y + R["licon"] + 85)
    mcons = column(li_x1, li_x2, R["mcon"], R["mcon_space"])
    for x in mcons:
        box(cell, "mcon", x, y, x + R["mcon"], y + R["mcon"])
    met = (x1, y - R["met1_mcon_enc_end"], x2, y + R["mcon"] + R["met1_mcon_enc_end"])
    box(cell, "met1", *met)
    return met


def tap_column(cell, x_center, strip_top, top, kind="p"):
    """Vertical tap from a tap strip's top edge up to `top`, joined to the strip.

    The column's contacts start above the strip's own, so the cuts of the two
    keep their spacing wherever the column meets the strip.
    """
    half = TAP_COLUMN // 2
    x1, x2 = x_center - half, x_center + half
    bottom = strip_top - TAP_HEIGHT
    implant = "psdm" if kind == "p" else "nsdm"
    enc = R["implant_diff_enc"]
    box(cell, "tap", x1, bottom, x2, top)
    box(cell, implant, x1 - enc, bottom - enc, x2 + enc, top + enc)

    # contacts clear of the strip's row of cuts
    cut = R["licon"] // 2
    licons = column(strip_top + R["licon_space"] - R["tap_licon_enc_end"],
                    top - R["tap_licon_enc_end"], R["licon"], R["licon_space"])
    if not licons:
        raise DrawError(f"tap column of {top - strip_top} nm holds no contact")
    for y in licons:
        box(cell, "licon", x_center - cut, y, x_center + cut, y + R["licon"])
    li_top = licons[-1] + R["licon"] + 85
    box(cell, "li1", x_center - cut, bottom + R["tap_licon_enc_end"] - 85, x_center + cut, li_top)
    mcons = column(strip_top + R["mcon_space"] - R["tap_licon_enc_end"], li_top,
                   R["mcon"], R["mcon_space"])
    for y in mcons:
        box(cell, "mcon", x_center - cut, y, x_center + cut, y + R["mcon"])
    met = (x_center - STRIP // 2, bottom + R["tap_licon_enc_end"] - R["met1_mcon_enc_end"],
           x_center + STRIP // 2, mcons[-1] + R["mcon"] + R["met1_mcon_enc_end"])
    box(cell, "met1", *met)
    return met


# ------------------------------------------------------------------------------
# Gate with its contact pad
# ------------------------------------------------------------------------------


def gate(cell, x1, geometry):
    """Poly gate from x1 with its pad above the diffusion; returns the mcon box."""
    length, width = geometry.length, geometry.width
    center = x1 + length // 2
    pad = max(length, R["licon"] + 2 * R["poly_licon_enc"])
    pad_x1 = pdk.snap_down(center - pad // 2)
    pad_x2 = pad_x1 + pdk.snap_up(pad)
    pad_x1 = min(pad_x1, x1)
    pad_x2 = max(pad_x2, x1 + length)
    pad_bottom = width + PAD_RISE
    pad_top = pad_bottom + R["licon"] + 2 * 85
    box(cell, "poly", x1, -R["poly_endcap"], x1 + length, pad_bottom)
    box(cell, "poly", pad_x1, pad_bottom, pad_x2, pad_top)
    half = R["licon"] // 2
    cx = pdk.snap_down(center)
    contact = (cx - half, pad_bottom + 85, cx + half, pad_bottom + 85 + R["licon"])
    box(cell, "licon", *contact)
    box(cell, "li1", contact[0], pad_bottom, contact[2], pad_top)
    box(cell, "mcon", *contact)
    return contact


def npc_band(cell, x1, x2, geometry):
    pad_bottom = geometry.width + PAD_RISE
    enc = R["npc_licon_enc"]
    box(cell, "npc", x1, pad_bottom + 85 - enc, x2, pad_bottom + 85 + R["licon"] + enc)
