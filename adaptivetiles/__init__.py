# ==============================================================================
# __init__.py : adaptivetiles, SKY130 analog tiles from plans
# ==============================================================================

from .plan import PlanError, read as read_plan
from . import pdk
from .primitives import Tile, Unit, array, mirror, pair, ring

__all__ = ["PlanError", "Tile", "Unit", "array", "mirror", "pair", "pdk", "read_plan", "ring"]
