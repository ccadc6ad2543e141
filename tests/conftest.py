# ==============================================================================
# conftest.py : shared helpers of the test suite
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
USER_MIRROR = ["tile", "mirror", "--dev", "nfet_01v8", "--w", "2", "--l", "1", "--ratio", "1:4",
               "--pattern", "ABBBBA", "--dummies", "1", "-o", "build/tailmirror"]


def run_cli(args, cwd):
    return subprocess.run([sys.executable, "-m", "adaptivetiles", *args], cwd=cwd,
                          capture_output=True, text=True, timeout=300)


def all_files(folder):
    found = set()
    for base, _dirs, files in os.walk(folder):
        for name in files:
            found.add(os.path.relpath(os.path.join(base, name), folder))
    return found


def assert_round_trip(tile, folder):
    """The plan reads back equal, and both draw byte-identical GDS."""
    from adaptivetiles import Tile, plan as planfile

    path = folder / "round.plan"
    planfile.write(tile.plan, str(path))
    again = planfile.read(str(path))
    assert again == tile.plan
    first = tile.gds(str(folder / "a.gds"))
    second = Tile(again).gds(str(folder / "b.gds"))
    with open(first, "rb") as one, open(second, "rb") as other:
        assert one.read() == other.read()


@pytest.fixture
def workdir(tmp_path):
    return tmp_path


def bench_deck(bench, dut, corner="tt", vdd=1.8, temp=27, models=True):
    """A standalone deck: the bench with the models, supply and cells that signoff adds.

    dut is one netlist file, or a list of them for a bench of several cells.
    A stand-in of ideal elements needs no models."""
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech",
                       "combined", "sky130.lib.spice")
    with open(os.path.join(ROOT, "benches", bench)) as stream:
        title, _, body = stream.read().partition("\n")
    duts = [dut] if isinstance(dut, (str, os.PathLike)) else list(dut)
    head = [title, *([f".lib {lib} {corner}"] if models else []), f".param vdd={vdd}",
            f".temp {temp}", *(f".include {path}" for path in duts)]
    return "\n".join(head) + "\n" + body


def transient_standin(folder, expression):
    """A stand-in whose VOUT follows `expression` of time and v(vin)."""
    with open(os.path.join(ROOT, "tests", "cases", "transient_standin.spice")) as stream:
        text = stream.read().replace("{wave}", expression)
    path = os.path.join(folder, "standin.spice")
    with open(path, "w") as stream:
        stream.write(text)
    return path


def run_ngspice(deck_text, folder):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    path = os.path.join(folder, "deck.sp")
    with open(path, "w") as stream:
        stream.write(deck_text)
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    return result


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found
