# ==============================================================================
# __init__.py : adaptivetiles, SKY130 analog tiles from plans
# ==============================================================================

from . import pdk
from .plan import PlanError, read as read_plan
from .primitives import Tile, Unit, array, cap_array, mirror, pair, ring
from .resistors import res_string

__all__ = ["PlanError", "Tile", "Unit", "array", "cap_array", "mirror", "pair", "pdk",
           "read_plan", "res_string", "ring"]
