# ==============================================================================
# netlist.py : reference SPICE subcircuit from a plan
# ==============================================================================

from . import pdk


def _number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text or "0"


def spice(plan):
    """Subcircuit text of the circuit part; the drawing part is never read."""
    lines = [
        f"* {plan.name} : written by adaptivetiles.netlist from its plan",
        f".subckt {plan.name} {' '.join(plan.ports)}",
    ]
    for dev in plan.devices:
        kind = pdk.DEVICES[dev.kind]
        for finger in range(dev.fingers):
            lines.append(
                f"X{dev.name}_{finger} {dev.d} {dev.g} {dev.s} {dev.b} {kind.model} "
                f"w={_number(dev.w)} l={_number(dev.l)}")
    lines.append(f".ends {plan.name}")
    return "\n".join(lines) + "\n"
