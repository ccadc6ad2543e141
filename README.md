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
| `make signoff` | builds every tile, sub-block and `ldo_fvf` from source and runs `signoff run` on `signoff/tiles.toml`, `signoff/ldo_parts.toml` and `signoff/ldo_fvf.toml` |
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

The Python packages are `klayout` (for `klayout.db`), `numpy` and `pytest`,
all taken from PyPI as named. No package had to be replaced by another.

## 3. Usage

The command line and the Python calls are two faces of the same functions.

    adaptivetiles tile mirror --dev nfet_01v8 --w 2 --l 1 --ratio 1:4 --pattern ABBBBA --dummies 1 -o build/tailmirror
    adaptivetiles tile pair --dev pfet_01v8 --w 4 --l 0.5 --centroid ABBA/BAAB -o build/eapair
    adaptivetiles tile array --pattern AB/CD \
        --device A nfet_01v8 1 0.15 Y1 A1 VSS VSS --device B nfet_01v8 1 0.15 Y2 A2 VSS VSS \
        --device C pfet_01v8 2 0.15 Y1 A1 VDD VDD --device D pfet_01v8 2 0.15 Y2 A2 VDD VDD \
        -o build/inverter_pair
    adaptivetiles tile cap --w 5 --l 5 --ratio 1:4 --scale 2 -o build/cap_ratio
    adaptivetiles tile res --dev res_xhigh_po --w 0.69 --l 39.625 --segments 32 --taps 16 --pattern ABBA -o build/res_divider
    adaptivetiles ring --kind psub+dnw --around build/tailmirror
    adaptivetiles netlist build/eapair.plan

    from adaptivetiles import Unit, array, mirror, pair, ring
    p = mirror(dev='nfet_01v8', ratio=(1, 4))
    p.spice()
    p.gds()
    q = pair(dev='pfet_01v8', w=4, l=0.5, centroid='ABBA/BAAB')
    r = ring(p, kind='psub+dnw')

Every `tile` command writes `PREFIX.plan`, `PREFIX.gds` and `PREFIX.spice`.
`array` is the general unit array: each `--device` gives a letter, its kit
device, finger W and L in um, and its drain, gate, source and body nets.
`mirror` and `pair` are presets of it. `ring` wraps a tile in a substrate-tap
ring (`psub`), an n-tap ring in an n-well (`nwell`) or a deep n-well with its
n-well ring and p-well taps (`dnw`), and writes the result beside the input as
`PREFIX_KINDS` unless `-o` is given. In Python `ring` names its result the same
way, so `r` above is `mirror_dnw_psub`, and a call that would write another plan
over files that one session has already written is refused. Every ring net is
a port, and nfets inside a deep n-well take its p-well net (`VPW`) as their
body. The pattern rules, the rings and every parameter are in
`doc/primitives.rst`. `tile cap` draws `cap_mim_m3_1` units on a shared bottom
plate, one capacitor in each unit row and every capacitor on one centroid.
`tile res` draws a tapped string of poly resistor segments, with an interleaved
section pattern for a divider.
`netlist` prints the reference subcircuit of a plan, and `gds PLAN -o FILE`
draws a plan again. The netlist writes every finger as its own instance,
except that a device of 100 fingers or more is one instance with the kit's
multiplier (`m` and `mult`), which keeps its mismatch that of its fingers.

Bad input gets one line on standard error and exit status 2, and no file is
written or changed. Every size is checked before anything is drawn, and every
view is written to a temporary file and renamed into place only once all of
them are written. The accepted inputs are listed in the following table, and
anything else is refused.

| Input | Accepted |
|---|---|
| `--dev`, `--device` kind | `nfet_01v8`, `nfet_01v8_lvt`, `pfet_01v8` or `pfet_01v8_lvt` (`nokit` is refused) |
| `--w`, `--l` | a finite number of um on the 5 nm grid, above 0 and at most 100 um (the last bin of the kit's models), and L at least the device's minimum |
| finger width after spreading | at least the device's minimum (0.42 um) |
| `--ratio` | two or more whole numbers from 1 to 256, one for each letter of the pattern |
| `--pattern` (mirror) | capital letters from A without gaps, one per slot |
| `--pattern` (array), `--centroid` | capital letters with `/` between rows, every letter a device and every device in a slot, at most 16 rows |
| a row | one device kind, size and body net, so no nfet and pfet letters together |
| nfet rows | one body net for all of them (the substrate) |
| `--centroid` | A and B only, rows of equal length, A and B on one centroid |
| net names | a letter followed by letters, digits or `_` |
| `--dummies` | a whole number from 0 to 8 |
| `--dummy-rows` | a whole number from 0 to 2 |
| fingers in a row | at most 256, dummies included |
| `tile cap` | `cap_mim_m3_1`; units of 3 to 30 um; one of `--units` (1 to 256), `--ratio` with `--scale` (1 to 16) or `--pattern`; a placement with one centroid, which allows at most one capacitor with an odd unit count; 0 to 2 dummy rings |
| `tile res` | `res_high_po` or `res_xhigh_po` at a kit width (0.35, 0.69, 1.41, 2.85, 5.73 um); body 0.51 to 100 um; 1 to 256 segments; taps on existing segment boundaries; a section pattern that divides the segment count |
| `ring --kind` | `psub`, `nwell` or `dnw`, or several joined by `+`, each once; one deep n-well in a tile |
| plan file, `--around` | present, readable, TOML of plan format 1, consistent, with every device size passing the checks above |
| block plan | instance plans beside it, none holding the block again |
| `-o` | a name as for nets, in a folder that can be written, where no output is a folder |
| `gmid width --id` | a finite current above zero whose width lies between the device's minimum finger and 25600 um, a row of 256 fingers of 100 um |
| `gmid build --workers` | a whole number from 1 to the number of corners |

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
| `eapair` | `pfet_01v8`, W 4 um, L 0.5 um, ABBA/BAAB | `pair_offset`, `pair_spread` | `doc/eapair.rst` |
| `eapair_lvt` | `pfet_01v8_lvt`, W 4 um, L 0.5 um, ABBA/BAAB | `pair_offset_lvt`, `pair_spread_lvt` | `doc/eapair.rst` |
| `cap_ratio` | `cap_mim_m3_1`, 5 um units, 1:4 with scale 2 | `cap_ratio_err`, `cap_spread`, `cap_total` | `doc/cap_ratio.rst` |
| `res_divider` | `res_xhigh_po`, 0.69 um, 32 segments tapped at one half, ABBA | `div_ratio_err`, `div_ratio_spread`, `div_r_total` | `doc/res_divider.rst` |

Thirteen drawing variants (with the 4.2 pF `cap_ccap`, the `res_high_po`
string `res_high`, and the tall-finger mirrors `mirror_wide16`,
`mirror_pfet15` and `mirror_w100`) and seven ringed tiles (`ring_tailmirror`,
`ring_eapair`, `ring_array` and four nested rings) are signed off in DRC, LVS
and PEX only, with no bench, to hold the drawing at the corners of its range.
`doc/primitives.rst` lists them with the arguments that build them.

## 5. Sub-blocks of ldo_fvf

A block is a stack of tiles whose ports are joined in a routing channel on its
left: each tile pin is brought down to met2 and run to a met3 column of its
net. The block's ports are met3 pins on those columns, in rows of their own
below the stack, so that a block holding this one reaches each pin on met2
without entering its channel. Its plan lists the
instances with the nets bound to their ports, and each instance's tile plan is
written beside it. `netlist`, `gds` and `ring` take block plans as they take
tile plans. The block netlist defines every tile as a subcircuit.

    adaptivetiles block fvf -o build/fvf
    adaptivetiles ring --kind psub+dnw --around build/fvf
    adaptivetiles block detector -o build/detector

`fvf` is the FVF filter of the LDO (MN1, MN2, MP1 and a 94-unit Ccap of about
5 pF) and `detector` its current comparator with the boost logic. `make parts`
builds both and the ringed `fvf_dnw_psub`, and `signoff/ldo_parts.toml` signs
them off at the seven corners of the LDO. Their sizes and the reasons for them
are in `adaptivetiles/blocks/ldo_fvf/subblocks.py` and `doc/ldo_sizing.rst`.

The regulator itself is built the same way, as a block of its sub-blocks
(`bias`, `ea`, `tails`, `pass`, `divider`, `comp`, `fvf`, `detector`):

    adaptivetiles block ldo_fvf -o build/ldo_fvf

The `ea` block contains the gate driver, which `adaptivetiles block
gate_driver` builds alone; `ldo.ea(driver=False)` leaves it out.

`make block` builds it and each sub-block from source and draws its layout
(`build/ldo_fvf.gds`) as a stack of the sub-blocks. The layout is not signed
off, so `signoff/ldo_fvf.toml` holds the block to the locked rows on its
reference netlist. `doc/ldo_fvf.rst` is its datasheet.

The studies behind the design are kept with their decks and reports in
`studies/`: the FVF filter against its equation (`studies/fvf`), the
detector's trip delay (`studies/detector`), the bias start-up
(`studies/bias`) and the loop study of compensation schemes A to D, the
boost path and the idle step (`studies/loop`), each run as its report
states. Scheme D, whose folded OTA refers its output to VIN, is the block's
default.

## 6. gm/ID tables

`make gmid` (or `adaptivetiles gmid build`) sweeps `nfet_01v8`, `pfet_01v8`,
`nfet_01v8_lvt` and `pfet_01v8_lvt` with 5 um fingers at five lengths each,
VGS from 0 to 1.95 V and VDS from 0.1 to 1.3 V, at the seven corners of
`signoff/ldo_fvf.limits.toml`. It runs one ngspice deck for each corner, two
at a time, each with one thread and its own folder, and keeps the tables in
`build/gmid/tables-HASH.npz`, where the hash covers every input, so a second
call reuses them. The sweep takes about 30 s on two cores.

    adaptivetiles gmid point --dev pfet_01v8 --corner ss_cold --l 0.5 --vds 0.4 --vgs 1.5
    adaptivetiles gmid width --dev nfet_01v8 --corner tt --l 1 --vds 0.4 --id 20e-6 --gmid 15

`point` prints VGS, ID per um, gm/ID, gm/gds, fT and Cgg per um at one VGS or
one gm/ID, and `width` the width that carries a current at one gm/ID. Voltages
are magnitudes for pfets. A width is a total of 5 um fingers, because the
kit's models are binned in finger width. A length, VDS, VGS or gm/ID outside
the sweep is an error, not an extrapolation. In Python the same look-ups are
`gmid.load().point(...)` and `.width_for(...)`.

## 7. Open items

`signoff/pending` is the one list of open items, and CI prints it. The review
findings of the plan and the cases that cover them are kept in
`doc/design_review.rst`.
