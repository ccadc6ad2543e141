# ==============================================================================
# catalog.py : every ldo_fvf block the command builds, by name
# ==============================================================================

from ...plan import PlanError
from . import bias, ldo, subblocks

BLOCKS = {
    "bias":        bias.bias,
    "ea":          ldo.ea,
    "gate_driver": ldo.gate_driver,
    "tails":       ldo.tails,
    "pass":        ldo.pass_device,
    "divider":     ldo.divider,
    "comp":        ldo.comp,
    "fvf":         subblocks.fvf,
    "detector":    subblocks.detector,
    "ldo_fvf":     ldo.ldo_fvf,
}


def build(name, cell=None):
    if name not in BLOCKS:
        raise PlanError(f"no block '{name}' (blocks: {', '.join(BLOCKS)})")
    return BLOCKS[name](cell or name)
