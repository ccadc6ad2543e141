# ==============================================================================
# netlist.py : reference SPICE subcircuit from a plan
# ==============================================================================

from . import pdk

# A device of this many fingers or more is written as one instance. Its
# fingers are drawn for current or for a fault patch rather than for
# matching, and one instance per finger made every run of ldo_fvf several
# times slower. The kit scales mismatch by 1/sqrt(l*w*mult), so mult keeps the
# spread of the whole device that of its fingers; LVS multiplies by m.
MERGED_FINGERS = 100


def spice(plan):
    """Subcircuit text of the circuit part; the drawing part is never read."""
    lines = [
        f"* {plan.name} : written by adaptivetiles.netlist from its plan",
        f".subckt {plan.name} {' '.join(plan.ports)}",
    ]
    for dev in plan.devices:
        if pdk.is_passive(dev.kind):
            kind = pdk.PASSIVES[dev.kind]
            nets = " ".join(dev.net(pin) for pin in kind.pins)
            for unit in range(dev.fingers):
                lines.append(f"X{dev.name}_{unit} {nets} {kind.model(dev.w)} "
                             f"{kind.params(dev.w, dev.l)}")
            continue
        kind = pdk.DEVICES[dev.kind]
        if dev.fingers >= MERGED_FINGERS:
            lines.append(
                f"X{dev.name} {dev.d} {dev.g} {dev.s} {dev.b} {kind.model} "
                f"w={pdk.spice_number(dev.w)} l={pdk.spice_number(dev.l)} "
                f"m={dev.fingers} mult={dev.fingers}")
            continue
        for finger in range(dev.fingers):
            lines.append(
                f"X{dev.name}_{finger} {dev.d} {dev.g} {dev.s} {dev.b} {kind.model} "
                f"w={pdk.spice_number(dev.w)} l={pdk.spice_number(dev.l)}")
    lines.append(f".ends {plan.name}")
    return "\n".join(lines) + "\n"
