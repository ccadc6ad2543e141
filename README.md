# adaptivetiles

adaptivetiles builds SKY130 1.8 V analog layout from tile plans. A plan is a
grid of unit devices with a pattern, dummies, shared diffusion and routing
tracks. The tiler draws every unit with the package's own device drawing in
`klayout.db`, and the netlister writes the reference SPICE of the same plan,
which is the schematic that LVS holds the layout to. The first block built on
it will be `ldo_fvf`, a low-quiescent LDO with a flipped-voltage-follower
transient boost.

## 1. Set-up

Two commands do the whole set-up on a fresh machine of this project's kind.
Each installs the Python packages into `build/venv` first.

| Command | Effect |
|---|---|
| `make signoff` | builds every tile from source and runs `signoff run signoff/tiles.toml` |
| `make test` | runs the pytest suite |

`.ci/run` runs both, installs any missing Debian package (`make`, `patch`,
`python3-venv`) and prints `signoff/pending`.

## 2. Required tools

The following tools come with the machine and its `sky130A` kit under
`$PDK_ROOT`. None is served by a package registry, so a missing one stops CI
with one line.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: KLayout and Magic DRC, netgen LVS, Magic extraction and the specification rows |
| `ngspice` | testbenches and the bench tests |
| `magic`, `netgen`, `klayout` | called by `signoff` |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list, which is not a
sign-off.

The Python packages are `klayout` (for `klayout.db`) and `pytest`, both taken
from PyPI as named. No package had to be replaced by another.

## 3. Usage

The command line and the Python calls are two faces of the same functions.

    adaptivetiles tile mirror --dev nfet_01v8 --w 2 --l 1 --ratio 1:4 --pattern ABBBBA --dummies 1 -o build/tailmirror
    adaptivetiles netlist build/tailmirror.plan

    from adaptivetiles import mirror
    p = mirror(dev='nfet_01v8', ratio=(1, 4))
    p.spice()
    p.gds()

`tile mirror` writes `PREFIX.plan`, `PREFIX.gds` and `PREFIX.spice`.
`netlist` prints the reference subcircuit of a plan, and `gds PLAN -o FILE`
draws a plan again.

Bad input gets one line on standard error and exit status 2, and no file is
written or changed. Every size is checked before anything is drawn. The
accepted inputs are listed in the following table, and anything else is
refused.

| Input | Accepted |
|---|---|
| `--dev` | a device of the kit table (`nokit` is refused) |
| `--w`, `--l` | a finite number of um on the 5 nm grid, above 0 and at most 100 um (the last bin of the kit's models), and L at least the device's minimum |
| finger width after spreading | at least the device's minimum (0.42 um) |
| `--ratio` | two or more whole numbers from 1 to 256, one for each letter of the pattern |
| `--pattern` | capital letters from A without gaps, one per slot |
| `--dummies` | a whole number from 0 to 8 |
| fingers in a row | at most 256, dummies included |
| plan file | present, readable, TOML of plan format 1, consistent |

A letter of the pattern is one slot of the row. Without `--ratio` every slot
holds one unit of `--w` by `--l`. With `--ratio` each device has that many
units, spread evenly over its slots, and every finger of the tile has one
width. The command above therefore draws A as two 1 um fingers and B as eight
1 um fingers, exactly 1:4.

The defaults of `mirror` are listed in the following table.

| Parameter | Default |
|---|---|
| `dev` | `nfet_01v8` |
| `w`, `l` | 2 um, 1 um |
| `ratio` | one unit per slot |
| `pattern` | A at both ends and B between them (`ABBBBA` for 1:4) |
| `dummies` | 1 finger at each row end |

## 4. Tiles

The signed-off tiles are listed in the following table. Their limits are set
from written estimates in `doc/` before their benches are run.

| Cell | Drawn | Bench rows | Estimate |
|---|---|---|---|
| `tailmirror` | `nfet_01v8`, 1:4, ABBBBA, one dummy each side | `ratio_err`, `ratio_spread` | `doc/tailmirror.rst` |

Four drawing variants of `mirror` are signed off in DRC, LVS and PEX only, with
no bench, to hold the drawing at the corners of its range. They are listed in
the following table.

| Cell | Drawn |
|---|---|
| `mirror_short` | L 0.15 um, 0.42 um fingers, 1:1 on ABBA |
| `mirror_wide` | L 0.5 um, 1:2 on ABBA, two dummies each side |
| `mirror_three` | L 4 um, three devices on ABCCBA |
| `mirror_fine` | L 0.18 um, 1:8 on the default pattern |

## 5. Open items

`signoff/pending` is the one list of open items, and CI prints it. The review
findings of the plan and the cases that cover them are kept in
`doc/design_review.rst`.
