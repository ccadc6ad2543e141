.. ============================================================================
.. ldo_fvf.rst : FVF-boost LDO, schematic datasheet
.. ============================================================================

======================================
ldo_fvf: low-quiescent LDO, schematic
======================================

1. Design
=========

``ldo_fvf`` regulates VOUT to 1.2 V from VIN of 1.6 to 1.95 V against a
0.6 V reference, for loads of 0 to 5 mA on 1 uF with 15 mOhm of ESR. A
folded-cascode OTA on a fixed 60 nA tail drives the gate of a ``pfet_01v8``
pass device through a unity-gain gate driver. Its output stage is loaded by
a ``pfet_01v8`` mirror from VIN, so that the OTA output and the gate follow
VIN, and its input pair's n-well sits on the pair's common source. A sense
copy of the pass device (1/2000 of it) adds tail current to the OTA and bias
to the driver above about 20 uA of load. This is scheme D of the loop study
(``studies/loop/README.rst``, section 9). The
FVF filter sees the slope of SENSE through Ccap, and its detector switches a
boost mirror on while VOUT falls. The mirror adds about 15 uA to the OTA's
tail, 1 uA to the gate driver's tail and 2 uA of pull-up at the gate, which
the driver's pull-down carries (section 5).
The block is assembled by ``adaptivetiles block ldo_fvf -o build/ldo_fvf``
from the plans of its sub-blocks, and its reference netlist defines every
sub-cell. Its layout, drawn by ``make block`` as a stack of the sub-blocks,
is not signed off, and every figure below is of the schematic. On the
layout's extraction the 3-sigma DC error fails both rows at every corner,
the boost-off phase margin fails at ``ff_cold`` and 100 uA, the boost does
not assert in the 100 uA to 5 mA step, and PSRR at 1 MHz fails its stretch
row.

The ports are listed in the following table.

=======  ======  ==================================================
Port     Kind    Use
=======  ======  ==================================================
VIN      supply  1.6 V to 1.95 V
VSS      ground  substrate and return
VREF     input   0.6 V reference
VOUT     output  1.2 V, 0 to 5 mA, external 1 uF in series with 15 mOhm
SENSE    input   feedback sense, tied to VOUT at the load
FAST     input   high forces the boost on; tied to VSS in normal use
=======  ======  ==================================================

2. Sub-blocks
=============

Each sub-block is a block or tile of its own. Their sizes and the source of
each are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 55 33

   * - Sub-block
     - Contents
     - Sized from
   * - bias
     - beta multiplier of 10 nA at ``tt`` on a 7.0 MOhm ``res_high_po`` string, start-up kick, READY after about 0.6 to 0.9 ms; outputs VBP (1 nA a W 1 L 4 pfet finger), VTP (10 nA a W 1 L 1 finger) and VBN
     - ``studies/bias/README.rst``
   * - ea
     - ``pfet_01v8_lvt`` pair of four W 8 L 1 units each on ABBA/BAAB with its n-well on the common source, ``nfet_01v8`` sinks and cascodes of four W 16 L 0.5 fingers each, a ``pfet_01v8`` mirror of two W 8 L 0.25 fingers each from VIN, a sink diode fed by a replica of the tail (four VTP fingers, twice the sense excess and 100 boost fingers), the cascode gate 20 nA times 100 ``res_high_po`` segments above it, and the gate driver
     - pair offset (``doc/eapair.rst``); scheme D, attempt 3 of the loop study (section 9), which holds every tail, sink and cascode at 4 VT or more at ``ss_cold`` and ``sf`` with 5 mA and the boost on
   * - gate driver (in ea)
     - ``pfet_01v8_lvt`` pair of two W 2 L 1 fingers each, ``nfet_01v8`` mirror W 2 L 2, four W 2 L 0.5 nfet pull-down fingers, a pfet pull-up of five VTP fingers (50 nA) and 2/3 of the sense current above the threshold, a tail of two VTP fingers (20 nA) and 1/3 of that current, Cm of 38 MIM units (about 2 pF) from Y to the gate; while the boost is on, 100 ``pfet_01v8`` fingers of W 0.42 L 4 on BG add about 1 uA to the tail and 200 more on BGD about 2 uA of pull-up
     - architecture, sections 4.4 (scheme C) and 4.5 (boost shares, ``studies/loop/README.rst`` section 6); ``tests/test_ldo.py`` holds it within 1.4 mV of its input from 0.2 to 1.2 V and within 53 mV of either rail at five corners
   * - tails
     - fixed tail of six VTP fingers (60 nA), a load tail of twice the sense current above a 10 nA threshold, and the boost mirror: a switched reference of ten W 1 L 0.5 fingers on BG (1.5 uA at ``tt``), 100 such fingers into the OTA tail, and BGD, which follows BG through ten ``res_high_po`` segments
     - scheme C and section 6 of the loop study
   * - pass
     - 200 fingers of W 5 L 0.5 (1,000 um) and a W 0.5 sense finger
     - ``doc/ldo_sizing.rst`` (523 um at ``ss_cold``); the width lowers the gate's VSG at 5 mA for the fold's headroom and PSRR (loop study, section 9.3)
   * - divider
     - 80 ``res_high_po`` segments of 0.35 by 49.3 um, tapped at 40, ABBA, with a trim segment of 32.3 um above them
     - 4 MOhm, ``doc/res_divider.rst``; the trim raises VOUT by 0.82%, which centres the error between no load and 5 mA
   * - comp
     - 0.4 MOhm of ``res_high_po`` (8 segments) and 38 MIM units (about 2 pF) across the upper divider half
     - scheme D of the loop study
   * - fvf
     - MN1 W 4 L 1, MN2 W 1 L 1, MP1 two W 1 L 4 fingers, Ccap of 94 units (5 pF)
     - ``studies/fvf/README.rst``, ``doc/ldo_sizing.rst`` section 6
   * - detector
     - sink of 20 MN2 copies, source of 20 MP1 fingers, boost logic, 1 pF from VIN to VBP
     - ``studies/detector/README.rst``

The boost outputs of the gate driver sit in arrays of their own, in rows of
13 fingers. They raised the outline of ``gate_driver`` from 6,131 um2 to
17,782 um2, of ``ea`` from 11,308 um2 to 26,893 um2 and of ``tails`` from
1,838 um2 to 4,998 um2 (``signoff run signoff/ldo_parts.toml``, against a
build of the earlier sizes). In rows of 25 within the driver's own array they
had made ``gate_driver`` 25,204 um2. Every sub-block stays clean in DRC, LVS
and extraction in ``signoff/ldo_parts.toml``.

3. Operating point at ``tt``
============================

The current that each sub-block draws from VIN at zero load is listed in the
following table. It comes from ``ldo.branch_deck`` (each sub-block fed
through its own 0 V source, run by ``tests/test_ldo.py``), at 1.8 V and
27 C, where VOUT sits at 1.2071 V.

==========  ==========
Sub-block   Current, nA
==========  ==========
bias        32.1
ea          196.6
tails       76.9
pass        301.5
fvf         2.0
detector    20.8
total       629.9
==========  ==========

The pass device carries the 300 nA of the divider, which is the largest
branch. The ``tails`` current is the 60 nA tail and the 10 nA threshold
source, and the load tail is off at zero load. The ``ea`` current is the
OTA's sink replica (40 nA) and cascode bias (20 nA), its output branches, and
the driver's 20 nA tail and 50 nA pull-up. The boost mirror is off at rest,
and its gates sit at VIN.

4. Results on the schematic
===========================

The quiescent current and the DC error without mismatch at every corner are
listed in the following table. ``iq`` comes from ``signoff run
signoff/ldo_fvf.toml`` on the reference netlist, and the DC error from
``signoff sim signoff/ldo_fvf.toml dcreg --schematic --samples 0`` (VIN at
1.6 and 1.95 V, loads of 0, 2.5 and 5 mA).

=======  ========  ====================  ====================
Corner   iq, uA    highest error, %      lowest error, %
=======  ========  ====================  ====================
tt       0.630     +0.603                -0.847
ss_cold  0.498     +0.689                -0.280
ss_hot   0.602     +0.690                -0.869
ff_cold  0.655     +0.499                -0.722
ff_hot   0.785     +0.442                -1.759
sf       0.614     +0.652                -0.848
fs       0.642     +0.551                -0.887
=======  ========  ====================  ====================

Every corner holds ``iq`` below the specification's 1.5 uA with at least
1.9 times margin (run P). The DC error stays within 1.76% without mismatch,
lowest at ``ff_hot``. The divider's trim was set for scheme C and
was not moved. With 30 mismatch samples, ``signoff run`` gave 1.90% for
``vout_err_hi`` and -2.45% for ``vout_err_lo`` at 3 sigma at ``tt`` only,
against 3% (run P). The lower row fails at ``ff_hot`` on the schematic too,
with -3.41% at 3 sigma, and the highest error at any corner is 2.05% at
``ss_hot`` (run L). The loop study (section 9.5) gives the estimate of the
folded OTA's offset from the kit's coefficients, which was 1.7 times the
measured spread.

With scheme C the DC error stayed within 0.96% without mismatch, and the
OTA gain of about 100 that the phase margin needed left the error 1.5% lower
at 5 mA than at no load, which the divider's trim centres. With 30 mismatch
samples at ``tt`` it gave 2.53% and -2.84% at 3 sigma (run S). Before the trim,
with the same loads and tail, they were 1.61% and -3.56%. With the earlier
OTA loads of W 8 L 1 um, whose gain of about 700 failed the margin, they were
2.24% and -2.78%. Before the boost fed the gate driver they were 2.43% and
-2.75%, and with the boost outputs written finger by finger 2.56% and
-2.82%. The errors without mismatch did not move, so the difference lies in
the samples themselves: the kit draws mismatch instance by instance, so both
added fingers and fingers merged into one instance (section 6) change the
draws.

Two own rows of ``signoff/ldo_fvf.toml`` run 30 mismatch samples at each of
the seven corners. ``iq_sampled`` holds every sample below 1.5 uA (0.45 to
0.88 uA, highest at ``ff_hot``), and ``rest_margin`` holds the detector's rest
margin inside the block above 0 at 3 sigma (0.50 at ``ss_cold`` at worst),
both from the same ``signoff run`` (run P). They are stretch rows, printed
but not gating, because an own row fails while ``signoff/ldo_fvf.toml`` names
no layout. Both read one run of ``benches/block_rest.sp`` a
sample, which takes the quiescent current and then holds the comparator node
for the rest margin. One sample takes 4.9 s on one core (section 6).

The loop and PSRR benches run on the schematic at every corner in the same
``signoff run`` (run P). The phase margin is at least 46.5 deg with the boost
held off (``ff_cold``, 100 uA) and 71.1 deg with it forced on (``ss_hot``,
5 mA), over loads of 1 uA to 5 mA. The row runs without mismatch. With 30
mismatch samples at ``ff_cold`` and 100 uA the margin falls below 40 deg in
3 of 29 samples (21.5 deg least), and in one more sample the loop feeds back
positively at DC (loop study, section 9.6). PSRR at 100 kHz and 5 mA is 43.6 dB at
``ss_cold`` and 44.5 to 55.2 dB at the other corners, against the 40 dB row,
and 53.4 to 55.0 dB at 1 MHz on the schematic, failing the 50 dB stretch row
after extraction. Scheme C gave
35.5 to 36.4 dB at 100 kHz (run S). The loop study
(``studies/loop/README.rst``) gives the margins at every load, the coupling
paths from VIN and the attempts that led to scheme D. The transient rows
follow in section 5.

The simulator runs the kit's models in HSPICE compatibility mode under
``signoff``. One early mismatch sample settled at a second operating point
there (VOUT at VIN, 2.8 mA drawn) where the plain mode did not. The cause was
the boost mirror's gate, which floated while the boost was off, and a device
now holds it at VIN.

5. Transient results on the schematic
=====================================

The transient rows at every corner are listed in the following table, from
the same ``signoff run signoff/ldo_fvf.toml`` on the reference netlist
(run P).
``benches/loadstep.sp`` steps the load from 100 uA to 5 mA in 1 us at 10 us
and runs 60 us past the edge. Its settling time is the last time VOUT is
outside 3% of the VOUT of a separate 5 mA operating point, counted from the
start of the edge, or the whole run where VOUT ends outside.
``benches/loadstep_idle.sp`` makes the same step from 1 uA and runs 80 us
past the edge, and a run that ends outside the band stops with an error and
gives no figure. ``startup.sp`` ramps VIN from 0 to ``{vdd}`` in 100 us and
runs to 2.05 ms, and ``linestep.sp`` steps VIN over 1.6 V to 1.95 V and back
at 5 mA, starting from the end nearer the corner's supply.

=======  ===========  ===========  ===========  ===========  ============  ============  ==========
Corner   Undershoot,  Settling,    From idle,   From idle,   Start-up, us  Overshoot, %  Line, %
         mV           us           mV           us
=======  ===========  ===========  ===========  ===========  ============  ============  ==========
tt       16.3         0            38.6         0            117.4         0.40          0.15
ss_cold  15.6         0            39.6         0            153.5         0.56          0.14
ss_hot   24.9         0            47.0         0            136.5         0.42          0.14
ff_cold  10.1         0            32.5         0            107.9         0.33          0.10
ff_hot   16.7         0            38.6         0            106.1         0.03          0.13
sf       20.8         0            39.6         0            145.5         0.43          0.14
fs       13.5         0            38.6         0            107.7         0.36          0.12
=======  ===========  ===========  ===========  ===========  ============  ============  ==========

VOUT never leaves the 3% band after either load step, so both settling times
are 0 at every corner. The figures that follow in this section were
measured on scheme C and were not run again on scheme D. The locked step does
not depend on the boost (``studies/loop/README.rst`` section 5). The step
from idle does: with READY
held low it undershoots 88 to 164 mV and settles in 20 to 49 us, and it
misses the 100 mV row at five corners (section 6.5 of the loop study, whose
figures with the boost enabled equal those of the table within 0.01 mV). At
start-up the bias raises READY 597 to 882 us after the ramp begins, well
after VOUT has settled, and BOOST stays below 0.51 V until then, its highest
at ``ss_cold`` with VIN at 1.6 V (figures ``ready_us`` and
``boost_before_ready_v`` of ``benches/startup.sp`` in the same run).

The boost mirror's outputs are listed in the following table, with their
currents with FAST forced at no load (run D of the loop study, section 6.1).
Every output is a whole multiple of 100 unit fingers.

===================  ========================  =======  =======  ========  ========
Output               Unit                      Fingers  tt, uA   ss_cold   ff_hot
===================  ========================  =======  =======  ========  ========
reference diode      ``pfet_01v8`` W 1 L 0.5   10       1.51     0.91      2.13
OTA tail             ``pfet_01v8`` W 1 L 0.5   100      14.6     8.3       21.4
driver tail share    ``pfet_01v8`` W 0.42 L 4  100      0.98     1.04      0.94
gate pull-up         ``pfet_01v8`` W 0.42 L 4  200      1.99     2.16      1.91
OTA sink replica     ``pfet_01v8`` W 1 L 0.5   100      -        -         -
===================  ========================  =======  =======  ========  ========

The sink replica of scheme D's OTA copies the OTA tail's boost output into
the sink diode. Its current was not measured, and the other currents of the
table are of scheme C.

The tail share slews the driver's Miller capacitor at 0.47 to 0.52 V/us, so
the gate reaches its 5 mA point 1.0 to 1.4 us after the boost asserts, while
the 100 mV row leaves about 13 us after the detector's 6 to 7 us on the
schematic, and later after extraction. The
pull-up follows the share by 0.28 to 0.36 us through a ten-segment
``res_high_po`` string, which halves the gate's rise as the boost asserts:
FAST forced without load lifts the gate 47 to 50 mV for about 0.3 us, against
94 to 127 mV with the pull-up arriving with the share. In a step from idle
the gate rises 25 to 35 mV there, and in the locked step at ``ff_cold``,
``ff_hot`` and ``fs``, where the gate is at rest when the boost asserts, 53
to 105 mV, which costs VOUT at most 1.0 mV. The driver's own loop keeps
64.8 deg with the boost off and 66.8 deg with it on over seven corners and
seven loads, and with FAST forced at ``ff_hot`` without load the gate moves
by 0.6 mV (``tests/test_loop.py``). Every share keeps 4 VT across it at
``ss_cold`` and ``ff_hot``. The driver's tail share keeps the least, 0.123 V
at ``ss_cold`` and 0.202 V at ``ff_hot`` with FAST forced at no load, and it
drops below 4 VT there at ``ss_hot`` (0.103 V) and ``sf`` (0.095 V) (loop
study, section 6.4).

The detector asserts the boost once more 129 to 204 us after some steps from
idle while VOUT is flat, and once during a load release at ``ss_cold``.
``studies/detector/README.rst`` section 10 gives the cause, a ringing of
node C, and the reasons for leaving it.

6. Run time of the sign-off
===========================

The boost outputs of section 5 are drawn as 400 fingers, and with them the
block has 821 transistor fingers against 414 before. The reference netlist
writes a device of 100 fingers or more as one instance with the kit's
multiplier (``m`` and ``mult`` together, ``adaptivetiles/netlist.py``), which
covers the pass device and the three boost outputs. LVS multiplies by ``m``,
and the kit scales a device's mismatch by 1/sqrt(l w mult), so the instance
draws the spread of all its fingers together. The netlist of scheme C then
holds 275 transistor instances, and that of scheme D 295. The worst figure
of every row without mismatch is the same to three digits in run S as in
the same run with one instance a finger. The figures of this section were
measured on scheme C. Run P, on scheme D, took 464 s for the ``spec`` group
on four cores.

The run time of one simulation of each bench is listed in the following
table. The first column is the netlist before the boost path (414 instances),
the second the boost path with one instance a finger (821), and the third the
netlist as built (275). Each figure is one run of the deck that ``signoff
run signoff/ldo_fvf.toml`` wrote at ``tt``, on one ngspice thread of this
machine while other jobs shared it (run T). The count is the runs of one
``signoff run``.

=============  =====================  ==========  ==========  ==========  ======
Bench          Deck's run             414, s      821, s      275, s      Runs
=============  =====================  ==========  ==========  ==========  ======
iq             operating point        1.7         5.3         4.6         7
detector       two operating points,  2.4         7.8         4.9         210
               30 samples
dcreg          DC sweep, 30 samples   4.5         16.7        6.6         210
loop           AC, 20 points a        3.8         10.5        5.8         70
               decade, 1 mHz to
               100 MHz
psrr           AC, 100 kHz to 1 MHz   2.7         21.6        4.5         7
loadstep       71 us, 50 ns steps     18.1        60.4        12.2        7
loadstep_idle  91 us, 50 ns steps                 78.7        11.6        7
linestep       110 us, 50 ns steps    18.7        56.9        8.8         7
startup        2.05 ms, 1 us steps    29.0        69.3        13.7        7
=============  =====================  ==========  ==========  ==========  ======

The ``spec`` group of the whole sign-off took 241 s on this machine's eight
cores (run S), against 1,358 s on four cores with one instance a finger.
There the ``detector`` bench's 210 mismatch samples were half of the
simulation time. The DC error rows now run at every corner, so ``dcreg``
runs 210 samples too, and by the times of the table the two benches take
about three quarters of it. A clean clone of the project ran ``.ci/run``
pinned to two cores of this machine (``taskset -c 0,1``, run C) in 23 minutes
43 s at commit 17c6a18, of which the ``ldo_fvf`` rows took 702 s, and in
23 minutes 1 s at commit 776464e, with the DC error rows at every corner, of
which the ``ldo_fvf`` rows took 909 s. Other jobs shared the machine in both
runs. The extracted sign-off, with the block's DRC, LVS and extraction and the
fault entries, is not measured yet (``misses:ci_budget_extracted``).

The runs named in this document are listed in the following table.

===  ======================================================================  ==========================================
Run  Command                                                                 Output
===  ======================================================================  ==========================================
S    ``make parts block``, then ``signoff run signoff/ldo_fvf.toml``, on     ``build/signoff/ldo_fvf/spec/table.md`` and
     scheme C                                                                ``values.csv``
P    ``make block parts``, then ``signoff run signoff/ldo_fvf.toml -j 4``,   the same files
     on scheme D
L    ``make tiles parts block``, then ``signoff run signoff/ldo_fvf.toml``,  the same files
     on scheme D, with the DC error rows at every corner
T    ``/usr/bin/time ngspice -b run.sp`` with ``set num_threads=1`` in a     the elapsed time of each run
     copy of each bench's ``tt`` folder of run S; the 414 and 821 columns
     by the same method on the netlists of those two designs
C    a clean clone with ``shared/`` beside it, ``HOME`` empty,               the time of the whole run
     ``CI=true taskset -c 0,1 bash .ci/run``
===  ======================================================================  ==========================================
