.. ============================================================================
.. cap_ratio.rst : 1:4 MIM capacitor array, estimates and results
.. ============================================================================

=====================================
cap_ratio: 1:4 MIM capacitor array
=====================================

1. Design
=========

``cap_ratio`` is two ``cap_mim_m3_1`` capacitors in a 1:4 ratio on a shared
bottom plate. It is drawn by the ``cap_array`` primitive::

    adaptivetiles tile cap --w 5 --l 5 --ratio 1:4 --scale 2 -o build/cap_ratio

Every unit is a 5 um by 5 um ``capm`` plate over one ``met3`` bottom plate.
A has two units and B has eight. Each unit row holds one capacitor, and the
rows are stacked symmetrically about the middle row (BB, BB, AA, BB, BB), so A
and B share one centroid and every row is full. One ring of dummy units
surrounds the array, and each dummy's top plate is strapped to the bottom
plate through ``via3`` in the gap above it. The top plates of a row are
joined by a ``met4`` strip that narrows to 0.3 um between units and runs to
a ``met5`` bus at the left, one bus for each capacitor.

The ports are listed in the following table.

======  ==============================================
Port    Use
======  ==============================================
TOPA    top plate of A (met5 pin)
TOPB    top plate of B (met5 pin)
BOT     shared bottom plate and every dummy (met3 pin)
======  ==============================================

2. Bench
========

``benches/cap.sp`` drives BOT with 1 V of AC at 1 MHz and returns each top
plate to ground through its own sense source, so each current gives one
capacitor to the bottom plate. It prints ``cap_ratio_err_pct`` (B over four
times A, minus one), ``ctot_pf`` (A plus B) and ``ca_pf``.

3. Estimates and limits
=======================

3.1 Total capacitance
---------------------

The kit's model gives each unit sw_cap_mim_ca times (W + dw) times (L + dw)
and no perimeter term. At the nominal corner ca is 2.0 fF/um2 and dw is
0.15 um, so a unit is 53.05 fF and the ten units are 530.5 fF. The high and
low parameter files of the kit give 2.23 fF/um2 with dw 0.245 um (61.35 fF a
unit) and 1.78 fF/um2 with dw 0.055 um (45.48 fF a unit). The extracted
wiring adds about 20 fF (section 3.2). The estimated total is therefore 475
to 634 fF over the corners.

The limits are 0.9 times the lowest and 1.1 times the highest estimate, 0.41
to 0.70 pF. A lost row of B (0.43 pF) or a doubled array fails them.

3.2 Systematic ratio error
--------------------------

Identical units give B over A of exactly four in the schematic. The layout
adds wiring capacitance from each top plate to the bottom plate: the fringe
of the strips and plates, and the strip crossing the dummy column and the
plate margin to its bus. The second part is the same for every row, and
every row is full, so it grows with the units except for the difference in
position of the rows. The extraction of ``build/cap_ratio.gds`` by
``signoff run --only pex`` gave 4.37 fF from TOPA to BOT and 15.47 fF from
TOPB to BOT. With 106.1 fF and 424.4 fF of units this estimates the error as
(424.4 + 15.5) / (4 (106.1 + 4.4)) - 1 = -0.46%.

The limit is +-1%, about twice the estimate. A lost B unit gives -12.5% and
a lost A unit +100%.

3.3 Spread over mismatch
------------------------

The model scales each unit by 1 + sw_mm_cmim AGAUSS / sqrt((W + dw)(L + dw)),
with sw_mm_cmim = 4.7e-3 um, so one unit has a sigma of 0.0913%. A (two
units) has 0.0645% and B (eight units) 0.0323%, so the ratio error has a
sigma of 0.072%. A sample sigma from 30 samples carries about 13% relative
error, so the limits are half the estimate and 1.3 times it, 0.036% to
0.094%.

The limits of the three rows are listed in the following table.

===============  ============================  ===================  =====  =====  ====
Row              Figure                        Corners              Min    Max    Unit
===============  ============================  ===================  =====  =====  ====
cap_ratio_err    cap.cap_ratio_err_pct         tt, ss_cold, ff_hot  -1     1      %
cap_spread       sigma of                      tt, 30 samples       0.036  0.094  %
                 cap.cap_ratio_err_pct
cap_total        cap.ctot_pf                   tt, ss_cold, ff_hot  0.41   0.70   pF
===============  ============================  ===================  =====  =====  ====

The estimate of section 3.2 comes from the extraction. The bench deck was
run once on that extracted netlist at ``tt`` while it was written, before
these limits were set, and printed -0.456%. The other estimates were made
from the model files alone.

4. Results
==========

The figures below come from ``signoff run signoff/tiles.toml`` on the netlist
that Magic extracted from ``build/cap_ratio.gds`` (run of the commit that adds
the array). They are listed in the following table.

==============  ==========  ====================  ===============
Row             Corner      Value                 Limit
==============  ==========  ====================  ===============
cap_ratio_err   tt          -0.456%               +-1%
cap_ratio_err   ss_cold     -0.397%               +-1%
cap_ratio_err   ff_hot      -0.529%               +-1%
cap_spread      tt          sigma 0.078%          0.036 to 0.094%
cap_total       tt          0.550 pF              0.41 to 0.70 pF
cap_total       ss_cold     0.633 pF              0.41 to 0.70 pF
cap_total       ff_hot      0.475 pF              0.41 to 0.70 pF
==============  ==========  ====================  ===============

The totals match the estimate of 475 to 634 fF. The ratio error moves with
the corner because the wiring capacitance stays while the unit capacitance
follows ca and dw. The sigma of 0.078% is 8% above the estimate of 0.072%,
inside the error of a 30-sample sigma.
