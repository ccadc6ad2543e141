# ==============================================================================
# spicedeck.py : kit model lines and strict figure parsing
# ==============================================================================

import math
import os
import re

from . import pdk

KINDS = {"nominal": "nom", "high": "high", "low": "low"}
RESCAP = {"nominal": "typical", "high": "high", "low": "low"}
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(.*?)\s*$")


class DeckError(ValueError):
    pass


def model_lines(process, res="nominal", cap="nominal", error=DeckError):
    """The kit's model files of one corner by explicit includes, with its res and cap files.

    Included one by one they load several times faster than through the
    library's .lib section, as signoff loads them."""
    if res not in KINDS or cap not in KINDS:
        raise error(f"res '{res}' or cap '{cap}' is not nominal, high or low")
    kit = os.path.dirname(pdk.model_library())
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{KINDS[res]}.spice",
             f"continuous/parameters_cap_{KINDS[cap]}.spice",
             "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    for name in files:
        path = os.path.join(kit, name)
        if not os.path.isfile(path):
            raise error(f"the kit has no {name} for process '{process}'")
        lines.append(f".include {path}")
    return lines


def figures(text, names, source="ngspice output", error=DeckError):
    """Every named figure of a run, each printed exactly once as a finite number.

    ngspice exits 0 after an error inside .control, so any error line voids the run."""
    found = {}
    for line in text.splitlines():
        if line.lstrip().lower().startswith("error"):
            raise error(f"{source}: {line.strip()}")
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise error(f"{source}: {name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise error(f"{source}: {name} = '{value}' is not a number") from None
        if not math.isfinite(number):
            raise error(f"{source}: {name} is {value}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"{source}: no {', '.join(missing)}")
    return found


def columns(path, names, min_rows=2, rising=True, error=DeckError):
    """wrdata output with a header line of `names`, as {name: [values]}."""
    try:
        with open(path) as stream:
            lines = [line for line in stream.read().splitlines() if line.strip()]
    except OSError as reason:
        raise error(f"{path}: no waveform ({reason.strerror})") from None
    if not lines or tuple(lines[0].split()) != tuple(names):
        raise error(f"{path}: the first line is not {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise error(f"{path}:{number}: not a number") from None
        if len(values) != len(names) or not all(math.isfinite(v) for v in values):
            raise error(f"{path}:{number}: expected {len(names)} finite values")
        rows.append(values)
    if len(rows) < min_rows:
        raise error(f"{path}: {len(rows)} rows, fewer than {min_rows}")
    if rising and any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise error(f"{path}: the first column does not rise")
    return {name: [row[k] for row in rows] for k, name in enumerate(names)}


def choose(corners, names, error=DeckError):
    """The corners named (all where `names` is empty), refusing a name that is not one."""
    if not names:
        return list(corners)
    unknown = set(names) - {corner.name for corner in corners}
    if unknown:
        raise error(f"no corner {', '.join(sorted(unknown))}")
    return [corner for corner in corners if corner.name in names]
