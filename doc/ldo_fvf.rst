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
current-mirror OTA on a fixed 60 nA tail drives the gate of a ``pfet_01v8``
pass device through a unity-gain gate driver. A sense copy of the pass device
adds tail current to the OTA and bias to the driver above about 15 uA of
load. This is scheme C of the loop study (``studies/loop/README.rst``). The FVF filter sees the slope of SENSE through Ccap,
and its detector switches a boost mirror into the OTA tail while VOUT falls.
The block is assembled by ``adaptivetiles block ldo_fvf -o build/ldo_fvf``
from the plans of its sub-blocks, and its reference netlist defines every
sub-cell. It has no layout yet, so every figure below is of the schematic.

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
     - ``pfet_01v8_lvt`` pair of four W 8 L 1 units each on ABBA/BAAB, ``nfet_01v8`` loads and ``pfet_01v8`` mirror of four W 16 L 0.5 fingers each, and the gate driver
     - pair offset (``doc/eapair.rst``); the loads' length sets the OTA gain near 100 for the phase margin, and their area holds their mismatch (``studies/loop/README.rst`` section 2)
   * - gate driver (in ea)
     - ``pfet_01v8_lvt`` pair of two W 2 L 1 fingers each, ``nfet_01v8`` mirror W 2 L 2, four W 2 L 0.5 nfet pull-down fingers, a pfet pull-up of five VTP fingers (50 nA) and 1/3 of the sense current above the threshold, a tail of two VTP fingers (20 nA) and 1/6 of that current, Cm of 38 MIM units (about 2 pF) from Y to the gate
     - architecture, section 4.4 (scheme C); ``tests/test_ldo.py`` holds it within 1.4 mV of its input from 0.2 to 1.2 V and within 53 mV of either rail at five corners
   * - tails
     - fixed tail of six VTP fingers (60 nA), a load tail of twice the sense current above a 10 nA threshold, boost mirror of ten W 1 L 0.5 fingers from a switched reference of about 1.7 uA
     - scheme C of the loop study
   * - pass
     - 150 fingers of W 5 L 0.5 (750 um) and a W 0.5 sense finger
     - ``doc/ldo_sizing.rst`` (523 um at ``ss_cold``) with margin for the amplifier's swing
   * - divider
     - 80 ``res_high_po`` segments of 0.35 by 49.3 um, tapped at 40, ABBA, with a trim segment of 32.3 um above them
     - 4 MOhm, ``doc/res_divider.rst``; the trim raises VOUT by 0.82%, which centres the error between no load and 5 mA
   * - comp
     - 1 MOhm of ``res_high_po`` and 38 MIM units (about 2 pF) across the upper divider half
     - scheme C of the loop study
   * - fvf
     - MN1 W 4 L 1, MN2 W 1 L 1, MP1 two W 1 L 4 fingers, Ccap of 94 units (5 pF)
     - ``studies/fvf/README.rst``, ``doc/ldo_sizing.rst`` section 6
   * - detector
     - sink of 20 MN2 copies, source of 20 MP1 fingers, boost logic, 1 pF from VIN to VBP
     - ``studies/detector/README.rst``

3. Operating point at ``tt``
============================

The current that each sub-block draws from VIN at zero load is listed in the
following table. It comes from ``ldo.branch_deck`` (each sub-block fed
through its own 0 V source, run by ``tests/test_ldo.py``), at 1.8 V and
27 C, where VOUT sits at 1.2108 V.

==========  ==========
Sub-block   Current, nA
==========  ==========
bias        32.1
ea          155.0
tails       76.5
pass        302.9
fvf         2.0
detector    20.8
total       589.4
==========  ==========

The pass device carries the 300 nA of the divider, which is the largest
branch. The ``tails`` current is the 60 nA tail and the 10 nA threshold
source, and the load tail is off at zero load. The ``ea`` current is the
OTA's output mirror and the driver's 20 nA tail and 50 nA pull-up.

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
tt       0.589     +0.907                -0.650
ss_cold  0.471     +0.869                -0.529
ss_hot   0.555     +0.934                -0.740
ff_cold  0.624     +0.881                -0.494
ff_hot   0.730     +0.952                -0.768
sf       0.571     +0.901                -0.727
fs       0.604     +0.915                -0.611
=======  ========  ====================  ====================

Every corner holds ``iq`` below the specification's 1.5 uA with at least
2.0 times margin. The DC error stays within 0.96% without mismatch. The OTA
gain of about 100 that the phase margin needs leaves the error 1.5% lower at
5 mA than at no load, and the divider's trim centres that range. With 30
mismatch samples at ``tt``, ``signoff run`` gives 2.43% for ``vout_err_hi``
and -2.75% for ``vout_err_lo`` at 3 sigma, against 3%. Before the trim,
with the same loads and tail, they were 1.61% and -3.56%. With the earlier
OTA loads of W 8 L 1 um, whose gain of about 700 failed the margin, they were
2.24% and -2.78%.

Two own rows of ``signoff/ldo_fvf.toml`` run 30 mismatch samples at each of
the seven corners. ``iq_sampled`` holds every sample below 1.5 uA (0.43 to
0.84 uA), and ``rest_margin`` holds the detector's rest margin inside the
block above 0 at 3 sigma (0.57 at ``ss_cold`` at worst), both from the
same ``signoff run``. They are stretch rows, printed but not gating, because
an own row fails while the block has no layout and the locked list of open
items has no row for it. Both read one run of ``benches/block_rest.sp`` a
sample, which takes the quiescent current and then holds the comparator node
for the rest margin. The 210 runs took 3 minutes on eight cores (``signoff
sim signoff/ldo_fvf.toml detector --schematic --samples 30``), and one takes
10.6 s on one core (section 6).

The loop and PSRR benches run on the schematic at every corner in the same
``signoff run``. The phase margin is at least 49.5 deg with the boost held
off (``ss_cold``, 1 mA) and 66 deg with it forced on, over loads of 1 uA to
5 mA. PSRR at 100 kHz and 5 mA is 35.5 to 36.4 dB against the 40 dB row, and
36.6 to 41.1 dB at 1 MHz against the 50 dB stretch row. The loop study
(``studies/loop/README.rst``) gives the margins at every load, the choice of
scheme C and the attempts at the PSRR row. The transient rows follow in
section 5.

The simulator runs the kit's models in HSPICE compatibility mode under
``signoff``. One early mismatch sample settled at a second operating point
there (VOUT at VIN, 2.8 mA drawn) where the plain mode did not. The cause was
the boost mirror's gate, which floated while the boost was off, and a device
now holds it at VIN.

5. Transient results on the schematic
=====================================

The transient rows at every corner are listed in the following table, from
the same ``signoff run signoff/ldo_fvf.toml`` on the reference netlist.
``benches/loadstep.sp`` steps the load from 100 uA to 5 mA in 1 us at 10 us
and runs 60 us past the edge. Its settling time is the last time VOUT is
outside 3% of the VOUT of a separate 5 mA operating point, counted from the
start of the edge, or the whole run where VOUT ends outside. ``startup.sp``
ramps VIN from 0 to ``{vdd}`` in 100 us and runs to 2.05 ms, and
``linestep.sp`` steps VIN over 1.6 V to 1.95 V and back at 5 mA, starting
from the end nearer the corner's supply.

=======  =================  ============  ============  ============  ==========
Corner   Undershoot, mV     Settling, us  Start-up, us  Overshoot, %  Line, %
=======  =================  ============  ============  ============  ==========
tt       23.0               0             126.5         0.80          0.38
ss_cold  23.8               0             173.5         0.74          0.32
ss_hot   35.0               0             150.5         0.79          0.25
ff_cold  13.5               0             113.4         0.79          0.48
ff_hot   20.9               0             111.0         0.84          0.43
sf       29.1               0             163.5         0.77          0.32
fs       18.6               0             113.6         0.82          0.39
=======  =================  ============  ============  ============  ==========

VOUT never leaves the 3% band after the load step, so the settling time is
0 at every corner. The undershoot does not depend on the boost
(``studies/loop/README.rst`` section 5). At start-up the bias raises READY
597 to 882 us after the ramp begins, well after VOUT has settled, and BOOST
stays below 0.48 V until then (``signoff sim signoff/ldo_fvf.toml startup
--schematic``, figures ``ready_us`` and ``boost_before_ready_v``).

6. Run time of the sign-off
===========================

The run time of one simulation of each bench is listed in the following
table, measured on this machine with one ngspice thread at ``tt`` on the
reference netlist. A mismatch sample takes longer than a nominal run because
the kit expands its mismatch parameters for every transistor instance (7.3 s
of the 10.6 s of a ``detector`` sample). The count is the runs of one
``signoff run signoff/ldo_fvf.toml``.

==========  =====================  ==========  ======  ===========
Bench       Deck's run             s per run   Runs    CPU, s
==========  =====================  ==========  ======  ===========
iq          operating point        3.9         7       27
detector    two operating points,  10.6        210     2226
            30 samples
dcreg       DC sweep, 30 samples   11.3        30      340
loop        AC, 20 points a        7.5         70      525
            decade, 1 mHz to
            100 MHz
psrr        AC, 100 kHz to 1 MHz   5.7         7       40
loadstep    71 us, 50 ns steps     30.6        7       214
linestep    110 us, 50 ns steps    26.8        7       188
startup     2.05 ms, 1 us steps    44.5        7       312
total                                          345     3872
==========  =====================  ==========  ======  ===========

The sum over two cores is 32 minutes. A clean clone of this project ran
``.ci/run`` pinned to two cores of this machine (``taskset -c 0,1``) in
40 minutes 11 s. Its ``ldo_fvf`` rows took 1527 s (25.5 minutes), and
everything before them, set-up, ``make tiles parts block``, pytest (657 s)
and the sign-off of ``tiles`` and ``ldo_parts``, took about 14.5 minutes.

The extracted sign-off is expected to cost about the same per run. A
mismatch sample of the ``detector`` bench in ``signoff/ldo_parts.toml`` took
2.02 s on the extracted fvf and detector and 2.06 s on their schematics. The
expected two-core CI duration of the full extracted sign-off is estimated in
the following table, with a quarter added to every simulation for the
parasitics of the larger block.

=============================================  ===========
Part                                           Minutes
=============================================  ===========
set-up, ``make tiles parts block``, pytest,    14.5
``signoff/tiles.toml`` and ``ldo_parts.toml``
(measured)
``ldo_fvf`` simulations (25.5 measured, plus   32
25%)
two fault copies, each rebuilt with ``make     8
block`` and running the 7 ``loadstep`` runs
of its row
DRC, LVS and extraction of ``ldo_fvf``         not measured
total without the layout checks                54.5
=============================================  ===========

That leaves 5.5 minutes for the block's DRC, LVS and extraction, which take
about 40 s for the three cells of ``ldo_parts`` on two cores, so the margin
is thin (``misses:ci_budget_extracted``). The ``detector`` bench's 210
mismatch samples are 58% of the simulation time, and most of each sample is
the expansion of the kit's mismatch parameters for the transistors. A
scratch run without the 478 MIM units or without the 195 resistor segments
of the netlist was no faster, but one with the pass device's 150 fingers
written as one instance with a multiplier of 150 took 5.3 s against 10.6 s,
with the same quiescent current within 1%. Writing parallel unit transistors
with a multiplier, where LVS accepts it, is the first way to widen the
margin.
