# ==============================================================================
# test_python_api.py : the Python calls of the README, cell names and files
# ==============================================================================

import json
import subprocess
import sys

import klayout.db as kdb

# the calls of README section 3, then what each wrote
SCRIPT = """
import json, os
from adaptivetiles import PlanError, Unit, array, mirror, pair, ring

p = mirror(dev='nfet_01v8', ratio=(1, 4))
p.spice()
p.gds()
q = pair(dev='pfet_01v8', w=4, l=0.5, centroid='ABBA/BAAB')
r = ring(p, kind='psub+dnw')

mirror_bytes = open('build/mirror.gds', 'rb').read()
found = {"names": [p.name, q.name, r.name],
         "spice": [text.splitlines()[1] for text in (p.spice(), q.spice(), r.spice())],
         "paths": [q.gds(), r.gds()],
         "mirror_kept": open('build/mirror.gds', 'rb').read() == mirror_bytes}

# another plan of the same name must not take over mirror's file
try:
    mirror(dev='nfet_01v8', ratio=(1, 2)).gds()
    found["refused"] = None
except PlanError as error:
    found["refused"] = str(error)
found["mirror_kept_again"] = open('build/mirror.gds', 'rb').read() == mirror_bytes
found["again"] = p.gds()
found["files"] = sorted(os.listdir('build'))
print(json.dumps(found))
"""


def top_cells(path):
    lay = kdb.Layout()
    lay.read(str(path))
    return [cell.name for cell in lay.top_cells()]


def test_readme_calls_keep_every_cell_in_its_own_file(tmp_path):
    result = subprocess.run([sys.executable, "-c", SCRIPT], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    found = json.loads(result.stdout)

    assert found["names"] == ["mirror", "pair", "mirror_dnw_psub"]
    assert found["spice"][:2] == [".subckt mirror IN OUT VSS", ".subckt pair DA DB GA GB S VDD"]
    assert found["spice"][2].startswith(".subckt mirror_dnw_psub ")
    assert found["paths"] == ["build/pair.gds", "build/mirror_dnw_psub.gds"]
    assert found["files"] == ["mirror.gds", "mirror_dnw_psub.gds", "pair.gds"]
    assert found["mirror_kept"] and found["mirror_kept_again"]
    assert found["again"] == "build/mirror.gds"
    refused = found["refused"]
    assert refused is not None and "build/mirror.gds" in refused and "\n" not in refused

    for name in ("mirror", "pair", "mirror_dnw_psub"):
        assert top_cells(tmp_path / "build" / f"{name}.gds") == [name]


def test_ring_name_follows_the_command(tmp_path):
    from adaptivetiles import mirror, ring

    tile = mirror(name="tailmirror")
    assert ring(tile, "dnw+psub").name == "tailmirror_dnw_psub"
    assert ring(tile, "psub+nwell").name == "tailmirror_nwell_psub"
    assert ring(ring(tile, "psub"), "nwell").name == "tailmirror_psub_nwell"
    assert ring(tile, "psub", name="held").name == "held"


def test_block_ring_name_follows_the_command(tmp_path):
    from adaptivetiles import PlanError, block
    from adaptivetiles.blocks.ldo_fvf import catalog

    inner = catalog.build("fvf")
    wrapped = block.ring(inner, "psub+dnw")
    assert wrapped.name == "fvf_dnw_psub"
    assert block.ring(inner, "psub", name="held").name == "held"

    # a second block of the same name may not take over the first one's file
    path = str(tmp_path / "fvf.gds")
    inner.gds(path)
    other = catalog.build("detector", "fvf")
    try:
        other.gds(path)
        refused = None
    except PlanError as error:
        refused = str(error)
    assert refused is not None and path in refused and "\n" not in refused
