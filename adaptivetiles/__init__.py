# ==============================================================================
# __init__.py : adaptivetiles, SKY130 analog tiles from plans
# ==============================================================================

from .plan import PlanError, read as read_plan
from .primitives import Tile, mirror

__all__ = ["PlanError", "Tile", "mirror", "read_plan"]
