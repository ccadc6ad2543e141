.. ============================================================================
.. primitives.rst : guide to the tile primitives
.. ============================================================================

===============
Primitive guide
===============

1. Design
=========

Every MOS tile of adaptivetiles is a unit array. A plan names a set of
devices, one capital letter each, and a pattern of slots in which each letter
stands for one slot of its device. Each device carries its own kit device,
finger width and length, and its own drain, gate, source and body nets, so one
tile can hold a mirror, a pair or a small circuit such as two inverters. The
``mirror`` and ``pair`` commands are presets that fill in the devices and nets
for the user. ``array`` takes them as given.

The devices that can be drawn are listed in the following table, with the
kit's shortest channel.

=================  ========  ==============  =========  ===============
Device             Polarity  Extra implant   Min L, um  Min finger W, um
=================  ========  ==============  =========  ===============
``nfet_01v8``      n         none            0.15       0.42
``nfet_01v8_lvt``  n         ``lvtn``        0.15       0.42
``pfet_01v8``      p         none            0.15       0.42
``pfet_01v8_lvt``  p         ``lvtn``        0.35       0.42
=================  ========  ==============  =========  ===============

2. Pattern rules
================

A pattern is read as follows.

1. Each letter is one slot, and ``/`` starts the next row. The first row is
   drawn at the bottom.
2. Without ``--ratio`` a slot holds one unit of ``--w`` by ``--l``. With
   ``--ratio`` each device has that many units, spread evenly over its slots,
   and every finger of the tile has one width.
3. A row holds one device kind, one finger size and one body net, so nfet and
   pfet letters never share a row. Fingers of a row share diffusion wherever
   neighbouring nodes carry one net. The fewest diffusion breaks are chosen,
   and among equal choices sources face the nearer row end, which keeps a
   symmetric pattern symmetric.
4. Every nfet row of a tile has the same body net, because the substrate joins
   them. Each pfet row sits in an n-well of its own with an n-tap strip, so
   pfet rows may have different body nets.
5. ``--dummies N`` adds N dummy fingers at each row end, and ``--dummy-rows N``
   adds N rows of dummies below the first row and above the last, copying the
   kind and size of the row beside them. Every terminal of a dummy is on its
   row's body net, so LVS drops it.
6. A ``pair`` holds A and B only, in rows of equal length, and the mean slot
   position of A must equal that of B. ``ABBA/BAAB`` passes and ``AABB/AABB``
   is refused.

3. Parameters
=============

The parameters of the three commands are listed in the following table. A
bad value exits with status 2 and one line on standard error, and no file is
written.

.. list-table::
   :header-rows: 1
   :widths: 18 27 27 28

   * - Parameter
     - ``mirror``
     - ``pair``
     - ``array``
   * - device
     - ``--dev``, default ``nfet_01v8``
     - ``--dev``, default ``pfet_01v8``
     - ``--device LETTER KIND W L D G S B``, one for each letter
   * - unit W and L, um
     - ``--w 2 --l 1``
     - ``--w 4 --l 0.5``
     - given with each device
   * - pattern
     - ``--pattern``, default A at both ends
     - ``--centroid``, default ``ABBA/BAAB``
     - ``--pattern``, required
   * - ratio
     - ``--ratio``
     - ``--ratio``
     - one unit per slot
   * - dummies per row end
     - ``--dummies 1``
     - ``--dummies 1``
     - ``--dummies 1``
   * - dummy rows
     - none
     - none
     - ``--dummy-rows``, 0 to 2
   * - body net
     - VSS for nfet, VDD for pfet
     - ``--body``, default VSS for nfet and VDD for pfet
     - given with each device
   * - ports
     - IN, OUT (OUTB, OUTC for more outputs), body
     - DA, DB, GA, GB, S, body
     - ``--ports``, default every net

4. Drawing
==========

Each row is drawn with its tap strip below it and its routing channel above
it. Gates are contacted on poly above the diffusion, and every source, drain
and gate is brought up on ``met1`` to a ``met2`` track of its net in the
channel. A node on the body net is strapped down to the tap strip instead.
The strip reaches 14.395 um up a finger within the kit's latch-up distance of
15 um (LU.2 and LU.3). Taller fingers get a vertical tap column at each row
end, spanning the finger height and joined to the strip, and further columns
in diffusion breaks wherever an island would run out of reach. A node split
for a column is strapped to its track on both halves. A
net that has tracks in more than one row is joined on a ``met3`` riser at the
right of the tile, with one ``via2`` on each of its tracks. Ports are
``met2`` pins, labelled at the left end of their first track.

The ``lvtn`` implant encloses every gate of an lvt row by 0.18 um (lvtn.4b).
The n-well of a pfet row encloses its p-diffusion and n-tap by 0.18 um
(difftap.8 and difftap.10), keeps 0.34 um from n-diffusion and 0.13 um from
p-taps (difftap.9 and difftap.11), and keeps 1.27 um from the next pfet row's
well (nwell.2a).

Figure 1 shows ``eapair`` as drawn by the pair command of the request.

.. figure:: figures/eapair.png
   :width: 60%

   Figure 1. ``eapair``: ``pfet_01v8``, W 4 um, L 0.5 um, centroid
   ``ABBA/BAAB``, one dummy at each row end. The six nets run on met2 tracks
   above each row and are joined between the rows on met3. The picture is
   made by ``make figures`` with ``doc/figures/layout_png.py``.

5. Rings
========

``adaptivetiles ring --kind KINDS --around PREFIX`` wraps a tile in rings and
writes ``PREFIX_KINDS.plan``, ``.gds`` and ``.spice`` beside it, or at
``-o``. The input is not changed. ``KINDS`` is ``psub``, ``nwell`` or
``dnw``, or several joined by ``+``. The rings of one call are drawn in the
order ``dnw``, ``nwell``, ``psub`` from the inside out, and a ringed tile can
be ringed again. The ring kinds are listed in the following table.

=========  ===============================================  ===================
Kind       Drawn                                            Net
=========  ===============================================  ===================
``psub``   p-tap ring (tap, p+ implant, contacts, li1 and   the tile's nfet body
           met1) 1 um outside the tile                      net, else ``VSUB``
``nwell``  n-tap ring in a 0.84 um n-well ring, 1.3 um      ``VNW``
           outside the tile
``dnw``    deep n-well under the tile, an n-well ring with  the pfet body net
           n-taps 0.4 um outside and 1.03 um inside its     inside, else
           edge, and a p-tap ring for the isolated p-well   ``VDNW``; p-well
           1 um outside the tile                            ``VPW``
=========  ===============================================  ===================

Every ring net is a port, and its met1 ring carries a pin and label at the
lower left corner. An n-well ring keeps 4.5 um from any deep n-well already
in the cell (nwell.7). Where a deep n-well is drawn around a tile with an
n-well ring, that ring would cut the p-well inside it off the new p-tap ring,
so a p-tap ring on the p-well net is drawn inside the n-well ring (or an
existing substrate ring there is used) and joined to the outer p-tap ring by
a met2 strap over the n-well ring. A block whose tiles already carry an
n-well or deep n-well ring is refused a deep n-well. Inside a deep n-well every nfet takes the p-well net as its
body, and its dummies are tied to that net. Sources that were on the old body
net keep their net on a track of their own, so the rows are arranged again
and the diffusion breaks may change. The pfet wells inside sit on the deep
n-well, which joins them, so they must share one body net. A second deep
n-well is refused.

6. MIM capacitor arrays
=======================

``adaptivetiles tile cap`` draws ``cap_mim_m3_1`` units of ``--w`` by ``--l``
(3 to 30 um) over one ``met3`` bottom plate, ``BOT``, which every capacitor
shares. Each capacitor has its own top plate, ``TOP`` for one capacitor and
``TOPA``, ``TOPB`` and so on for several. The units are given in one of three
ways:

- ``--units N`` for a single capacitor, arranged as the squarest block;
- ``--ratio 1:4`` with ``--scale K`` for K units for each step of the ratio;
- ``--pattern`` with one capacitor letter in each unit row, rows split by
  ``/``.

Every unit row holds one capacitor, and rows are centred. A ratio is placed
with the rows stacked symmetrically about the middle, preferring full rows and
then the squarest outline, so every capacitor has the same centroid. At most
one capacitor may have an odd unit count, so ``1:4`` becomes a single column
and ``1:4 --scale 2`` becomes rows BB, BB, AA, BB, BB. A ratio or pattern
that has no common centroid is refused. ``--dummies`` rings of dummy units
(one by default) surround the array, and each dummy's top plate is strapped
to the bottom plate, so the netlist writes it shorted and LVS drops it. The
netlist writes each unit with its top plate first.

The top plates of a row are joined by a ``met4`` strip with ``via3`` arrays
over the units. The strip narrows to 0.3 um between units and over the
dummies and ends on a ``met5`` bus at the left of the array, one bus for each
capacitor, whose pin is at its upper end.

7. Poly resistor strings
========================

``adaptivetiles tile res`` draws a series string of equal ``res_high_po`` or
``res_xhigh_po`` segments of one of the kit's fixed widths, joined by li1 at
alternate ends and tapped at chosen segment boundaries (ports T1, T2, ...).
A section pattern such as ABBA, repeated over the columns, interleaves the
sections of a divider on one centroid, and sections that are not neighbours
are joined on met1 and met2. Dummy segments at both ends are tied to the body
net, which a p-tap ring around the string carries. ``doc/res_divider.rst``
gives the drawing rules and every parameter.

8. Signed-off cells
===================

The cells of ``signoff/tiles.toml`` are built by ``make tiles`` with the
arguments below, and each is clean in DRC (the KLayout deck and Magic's full
rules), LVS and extraction. They are listed in the following table.

=====================  ==========================================================
Cell                   Built from
=====================  ==========================================================
``tailmirror``         ``mirror``, nfet_01v8, W 2, L 1, 1:4 on ABBBBA
``mirror_short``       ``mirror``, L 0.15, 0.42 um fingers, 1:1 on ABBA
``mirror_wide``        ``mirror``, L 0.5, 1:2 on ABBA, two dummies each side
``mirror_three``       ``mirror``, L 4, three devices on ABCCBA
``mirror_fine``        ``mirror``, L 0.18, 1:8 on the default pattern
``mirror_pfet``        ``mirror``, pfet_01v8, W 2, L 1, 1:2
``mirror_wide16``      ``mirror``, nfet_01v8, W 16, L 1, ABBA
``mirror_pfet15``      ``mirror``, pfet_01v8, W 15, L 1, ABBA
``mirror_w100``        ``mirror``, nfet_01v8, W 100, L 0.15, ABBA
``eapair``             ``pair``, pfet_01v8, W 4, L 0.5, ABBA/BAAB
``eapair_lvt``         ``pair``, pfet_01v8_lvt, W 4, L 0.5, ABBA/BAAB
``inverter_pair``      ``array``, two inverters, the nfets in one row, the pfets in
                       the other
``array_stack``        ``array``, two pfet rows and two dummy rows, four wells
``array_lvt``          ``array``, nfet_01v8_lvt at 0.42 um by 0.15 um, two dummies
``ring_tailmirror``    ``ring --kind psub`` around ``tailmirror``
``ring_eapair``        ``ring --kind nwell`` around ``eapair``
``ring_array``         ``ring --kind psub+dnw`` around ``array_lvt``
``cap_ratio``          ``cap``, 5 um units, 1:4 with scale 2
``cap_ccap``           ``cap``, 80 units of 5 um, 4.2 pF
``res_divider``        ``res``, res_xhigh_po 0.69 um, 32 segments tapped at 16, ABBA
``res_high``           ``res``, res_high_po 1.41 um, six segments, taps 2 and 4, ABCCBA
``ring_mixed_all``     ``ring --kind psub+nwell+dnw`` around ``inverter_pair``
``ring_dnw_nwell``     ``ring --kind nwell`` around ``ring_array``
``ring_psub_nwell``    ``ring --kind psub+nwell`` around ``tailmirror``
``ring_nwell_dnw``     ``ring --kind dnw`` around ``ring_psub_nwell``
=====================  ==========================================================
