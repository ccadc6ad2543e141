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


@pytest.fixture
def workdir(tmp_path):
    return tmp_path


def bench_deck(bench, dut, corner="tt", vdd=1.8, temp=27):
    """A standalone deck: the bench with the models, supply and cell that signoff adds."""
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech",
                       "combined", "sky130.lib.spice")
    with open(os.path.join(ROOT, "benches", bench)) as stream:
        title, _, body = stream.read().partition("\n")
    head = [title, f".lib {lib} {corner}", f".param vdd={vdd}", f".temp {temp}",
            f".include {dut}"]
    return "\n".join(head) + "\n" + body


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
