# ==============================================================================
# gmid.py : gm/ID tables from ngspice sweeps of the kit devices
# ==============================================================================

import hashlib
import json
import math
import numbers
import os
import shutil
import subprocess
import tempfile
import tomllib
import zipfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import pdk

DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
LENGTHS = {
    "nfet_01v8":     (0.15, 0.5, 1.0, 2.0, 4.0),
    "pfet_01v8":     (0.15, 0.5, 1.0, 2.0, 4.0),
    "nfet_01v8_lvt": (0.15, 0.5, 1.0, 2.0, 4.0),
    "pfet_01v8_lvt": (0.35, 0.5, 1.0, 2.0, 4.0),
}
WIDTH = 5.0                      # um, one finger of every swept device
VGS = (0.0, 1.95, 0.01)          # start, stop, step, V (magnitudes for pfets)
VDS = (0.1, 1.3, 0.3)
FIELDS = ("id", "gm", "gds", "cgg")
LIMITS = "signoff/ldo_fvf.limits.toml"
RUN_LIMIT = 600                  # s, one ngspice run; a hung run fails
FORMAT = 1
MAX_WIDTH = pdk.W_MAX * pdk.MAX_FINGERS   # um, a full row of the widest fingers


class GmidError(ValueError):
    pass


def grid(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------


def corner_table(path=LIMITS):
    """Every corner of the block's locked limits, as dicts of name, process, vdd, temp, res, cap."""
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except OSError as error:
        raise GmidError(f"{path}: cannot read the corners ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise GmidError(f"{path}: not a limits file ({error})") from None
    found = []
    for entry in data.get("corner", []):
        try:
            found.append({"name": str(entry["name"]), "process": str(entry["process"]),
                          "vdd": float(entry["vdd"]), "temp": float(entry["temp"]),
                          "res": str(entry.get("res", "nominal")),
                          "cap": str(entry.get("cap", "nominal"))})
        except (KeyError, TypeError, ValueError):
            raise GmidError(f"{path}: a corner lacks its name, process, vdd or temp") from None
    if not found:
        raise GmidError(f"{path}: no corner")
    return found


def corners(path=LIMITS):
    """(name, process, temp) of every corner of the block's locked limits."""
    return [(c["name"], c["process"], c["temp"]) for c in corner_table(path)]


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------


def _instance(device):
    return f"msky130_fd_pr__{device}"


def deck(process, temp):
    """One deck sweeping every device and length at one corner."""
    lines = [f"* gmid sweep, {process} at {temp:g} C",
             f".lib {pdk.model_library()} {process}", f".temp {temp:g}",
             "vg g 0 0", "vd d 0 0",
             "egn gp 0 g 0 -1", "edn dp 0 d 0 -1"]
    saves = []
    order = []
    for device in DEVICES:
        kind = pdk.device(device)
        gate, drain = ("g", "d") if kind.polarity == "n" else ("gp", "dp")
        for k, length in enumerate(LENGTHS[device]):
            name = f"x{device.replace('_', '')}{k}"
            lines.append(f"{name} {drain} {gate} 0 0 sky130_fd_pr__{device} "
                         f"w={WIDTH:g} l={length:g}")
            for field in FIELDS:
                saves.append(f"@m.{name}.{_instance(device)}[{field}]")
            order.append((device, length))
    lines.append(".save " + " ".join(saves))
    start, stop, step = VGS
    dstart, dstop, dstep = VDS
    lines += [".control", f"dc vg {start} {stop} {step} vd {dstart} {dstop} {dstep}",
              "wrdata sweep.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n", order


def _run(process, temp, folder):
    text, order = deck(process, temp)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "sweep.sp"), "w") as stream:
        stream.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write("set num_threads=1\n")
    try:
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=RUN_LIMIT)
    except FileNotFoundError:
        raise GmidError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise GmidError(f"the {process} sweep at {temp:g} C ran past {RUN_LIMIT} s") from None
    with open(os.path.join(folder, "ngspice.out"), "w") as stream:
        stream.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise GmidError(f"ngspice failed on the {process} sweep at {temp:g} C "
                        f"(see {folder}/ngspice.out)")
    return parse(os.path.join(folder, "sweep.txt"), len(order)), order


def parse(path, instances):
    """Sweep output as an array [instance, field, vds, vgs]."""
    vgs, vds = grid(*VGS), grid(*VDS)
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise GmidError(f"{path}: unreadable sweep output ({error})") from None
    columns = 2 * instances * len(FIELDS)
    if data.shape != (len(vgs) * len(vds), columns):
        raise GmidError(f"{path}: sweep output has shape {data.shape}, "
                        f"not {(len(vgs) * len(vds), columns)}")
    values = data[:, 1::2].T.reshape(instances, len(FIELDS), len(vds), len(vgs))
    if not np.all(np.isfinite(values)):
        raise GmidError(f"{path}: sweep output holds a value that is not finite")
    return np.abs(values)


def key():
    """Hash of everything a table depends on, for the cache in build/."""
    library = pdk.model_library()
    try:
        stat = os.stat(library)
    except OSError:
        raise GmidError(f"the model library {library} is missing") from None
    inputs = {"format": FORMAT, "devices": DEVICES, "lengths": LENGTHS, "width": WIDTH,
              "vgs": VGS, "vds": VDS, "fields": FIELDS, "corners": corners(),
              "library": [library, stat.st_size, int(stat.st_mtime)],
              "deck": deck("tt", 27.0)[0]}
    return hashlib.sha256(json.dumps(inputs, sort_keys=True).encode()).hexdigest()[:16]


def build(folder="build/gmid", workers=2):
    """Sweep every corner (or reuse the tables of the same inputs); returns the table path."""
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise GmidError(f"workers must be a whole number from 1 to the number of corners, "
                        f"not {workers}")
    found = corners()
    if workers > len(found):
        raise GmidError(f"workers {workers} is more than the {len(found)} corners, "
                        f"one ngspice run each")
    if os.path.exists(folder) and not os.path.isdir(folder):
        raise GmidError(f"{folder} is a file, not a folder for the tables")
    path = os.path.join(folder, f"tables-{key()}.npz")
    if os.path.isfile(path):
        return path
    runs = os.path.join(folder, "runs")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(_run, process, temp, os.path.join(runs, name))
                for name, process, temp in found]
        results = [job.result() for job in jobs]
    order = results[0][1]
    arrays = {"corners": np.array([name for name, _, _ in found]),
              "vgs": grid(*VGS), "vds": grid(*VDS), "width": np.array(WIDTH),
              "format": np.array(FORMAT)}
    for device in DEVICES:
        rows = [k for k, (name, _) in enumerate(order) if name == device]
        arrays[f"{device}.lengths"] = np.array(LENGTHS[device])
        for f, field in enumerate(FIELDS):
            arrays[f"{device}.{field}"] = np.stack([values[rows, f] for values, _ in results])
    handle, temporary = tempfile.mkstemp(dir=folder, suffix=".npz")
    os.close(handle)
    np.savez(temporary, **arrays)
    os.replace(temporary, path)
    shutil.rmtree(runs, ignore_errors=True)
    return path


# ------------------------------------------------------------------------------
# Look-ups
# ------------------------------------------------------------------------------


class Tables:
    """Look-ups in the swept tables; every look-up outside the sweep is an error."""

    def __init__(self, path):
        if not os.path.isfile(path):
            raise GmidError(f"{path}: no gm/ID table (run 'adaptivetiles gmid build')")
        try:
            with np.load(path, allow_pickle=False) as data:
                self.data = {name: data[name] for name in data.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise GmidError(f"{path}: not a gm/ID table ({error})") from None
        needed = ["corners", "vgs", "vds", "width", "format"]
        needed += [f"{d}.{f}" for d in DEVICES for f in FIELDS + ("lengths",)]
        missing = [name for name in needed if name not in self.data]
        if missing:
            raise GmidError(f"{path}: not a gm/ID table (missing {', '.join(missing[:3])})")
        if int(self.data["format"]) != FORMAT:
            raise GmidError(f"{path}: table format {int(self.data['format'])} is not {FORMAT}")
        self.path = path
        self.corners = [str(name) for name in self.data["corners"]]
        self.vgs = self.data["vgs"]
        self.vds = self.data["vds"]
        self.width = float(self.data["width"])
        for device in DEVICES:
            shape = (len(self.corners), len(self.data[f"{device}.lengths"]), len(self.vds),
                     len(self.vgs))
            for field in FIELDS:
                if self.data[f"{device}.{field}"].shape != shape:
                    raise GmidError(f"{path}: {device}.{field} has the wrong shape")

    # indices
    def _device(self, device):
        pdk.device(device)
        if device not in DEVICES:
            raise GmidError(f"device '{device}' was not swept")
        return device

    def _corner(self, corner):
        if corner not in self.corners:
            raise GmidError(f"corner '{corner}' was not swept (swept: {', '.join(self.corners)})")
        return self.corners.index(corner)

    def _length(self, device, l):
        lengths = list(self.data[f"{device}.lengths"])
        for k, swept in enumerate(lengths):
            if abs(swept - l) < 1e-9:
                return k
        raise GmidError(f"L {l:g} um of {device} was not swept "
                        f"(swept: {', '.join(f'{x:g}' for x in lengths)})")

    def _curves(self, device, corner, l, vds):
        """Every field against VGS at one VDS, interpolated between swept VDS."""
        device = self._device(device)
        c, k = self._corner(corner), self._length(device, l)
        if not self.vds[0] - 1e-9 <= vds <= self.vds[-1] + 1e-9:
            raise GmidError(f"VDS {vds:g} V is outside the swept {self.vds[0]:g} to "
                            f"{self.vds[-1]:g} V")
        upper = int(np.clip(np.searchsorted(self.vds, vds), 1, len(self.vds) - 1))
        lower = upper - 1
        t = (vds - self.vds[lower]) / (self.vds[upper] - self.vds[lower])
        return {field: (1 - t) * self.data[f"{device}.{field}"][c, k, lower]
                + t * self.data[f"{device}.{field}"][c, k, upper] for field in FIELDS}

    def point(self, device, corner, l, vds, vgs=None, gm_id=None):
        """Per-width figures at one VGS, or at the VGS that gives one gm/ID.

        Returns vgs (V), id_w (A/um), gm_id (1/V), gm_gds, ft (Hz) and cgg_w (F/um).
        """
        curves = self._curves(device, corner, l, vds)
        current = curves["id"]
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = np.where(current > 0, curves["gm"] / current, 0.0)
        if (vgs is None) == (gm_id is None):
            raise GmidError("give one of VGS and gm/ID")
        if gm_id is not None:
            vgs = self._vgs_for(ratio, gm_id, device, corner, l)
        if not self.vgs[0] <= vgs <= self.vgs[-1]:
            raise GmidError(f"VGS {vgs:g} V is outside the swept {self.vgs[0]:g} to "
                            f"{self.vgs[-1]:g} V")
        at = {field: float(np.interp(vgs, self.vgs, curves[field])) for field in FIELDS}
        if at["id"] <= 0 or at["gds"] <= 0 or at["cgg"] <= 0:
            raise GmidError(f"{device} carries no current at VGS {vgs:g} V")
        return {"vgs": float(vgs), "id_w": at["id"] / self.width, "gm_id": at["gm"] / at["id"],
                "gm_gds": at["gm"] / at["gds"], "ft": at["gm"] / (2 * math.pi * at["cgg"]),
                "cgg_w": at["cgg"] / self.width, "gm_w": at["gm"] / self.width}

    def _vgs_for(self, ratio, target, device, corner, l):
        # Above threshold gm/ID falls with VGS; take that branch, from its peak up.
        peak = int(np.argmax(ratio))
        branch = ratio[peak:]
        if not branch[-1] <= target <= branch[0]:
            raise GmidError(f"gm/ID {target:g} of {device} L {l:g} at {corner} is outside "
                            f"the swept {branch[-1]:.3g} to {branch[0]:.3g} per volt")
        falling = branch[::-1]
        return float(np.interp(target, falling, self.vgs[peak:][::-1]))

    def width_for(self, device, corner, l, vds, current, gm_id):
        """Width (um) that carries `current` (A) at one gm/ID, as fingers of WIDTH um.

        The kit's models are binned in finger width, so the same total drawn as
        fingers of another width can carry 15% more or less.
        """
        check_current(current)
        width = current / self.point(device, corner, l, vds, gm_id=gm_id)["id_w"]
        narrowest = pdk.device(device).w_min
        if not narrowest <= width <= MAX_WIDTH:
            raise GmidError(f"{current:g} A at gm/ID {gm_id:g} needs {width:.3g} um of {device}, "
                            f"outside the {narrowest:g} to {MAX_WIDTH:g} um that tiles draw")
        return width

    def current(self, device, corner, l, vds, vgs, width):
        """Drain current (A) of `width` um at one VGS."""
        return width * self.point(device, corner, l, vds, vgs=vgs)["id_w"]


def check_current(current):
    if isinstance(current, bool) or not isinstance(current, numbers.Real):
        raise GmidError("the current must be a number of A")
    if not math.isfinite(current) or not current > 0:
        raise GmidError(f"the current {current} A must be finite and above zero")


def worst(values, highest=True):
    """(corner, value) of the greatest or least value of {corner: value}."""
    if not values:
        raise GmidError("no corner to choose from")
    pick = max if highest else min
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]


def load(folder="build/gmid"):
    """The tables of the current inputs, swept first where none are cached."""
    return Tables(build(folder))
