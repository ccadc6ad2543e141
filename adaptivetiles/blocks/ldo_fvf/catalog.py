# ==============================================================================
# catalog.py : every ldo_fvf block the command builds, by name
# ==============================================================================

from ...plan import PlanError
from . import bias, ldo, subblocks

# Sub-blocks are built as the default scheme places them in ldo_fvf, so that
# each one signed off alone is the one inside the block.
CHOSEN = ldo.SCHEMES[ldo.SCHEME]


def _ea(cell):
    if CHOSEN.get("folded"):
        return ldo.ea_folded(cell, CHOSEN["tail_share"], CHOSEN["pullup_share"])
    return ldo.ea(cell, driver=CHOSEN["driver"])


BLOCKS = {
    "bias":        bias.bias,
    "ea":          _ea,
    "gate_driver": lambda cell: ldo.gate_driver(cell, CHOSEN.get("tail_share"),
                                                CHOSEN.get("pullup_share")),
    "tails":       lambda cell: ldo.tails(cell, CHOSEN["threshold_fingers"],
                                          CHOSEN["load_fingers"]),
    "pass":        lambda cell: ldo.pass_device(cell, CHOSEN.get("pass_fingers")),
    "divider":     ldo.divider,
    "comp":        lambda cell: ldo.comp(cell, CHOSEN["comp"], CHOSEN.get("rc_segments")),
    "fvf":         subblocks.fvf,
    "detector":    subblocks.detector,
    "ldo_fvf":     ldo.ldo_fvf,
}


def build(name, cell=None):
    if name not in BLOCKS:
        raise PlanError(f"no block '{name}' (blocks: {', '.join(BLOCKS)})")
    return BLOCKS[name](cell or name)
