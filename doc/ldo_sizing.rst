.. ============================================================================
.. ldo_sizing.rst : worst-corner sizing budgets of ldo_fvf
.. ============================================================================

======================================
ldo_fvf: sizing from the gm/ID tables
======================================

1. Design
=========

The sizing of ``ldo_fvf`` fixes the pass device and checks the budgets of
*adaptivetiles architecture*, section 4.3, against the gm/ID tables of the
kit devices at the seven locked corners. The pass device is a ``pfet_01v8``
of L 0.5 um and W 525 um, drawn as 105 fingers of 5 um (the finger width of
the sweep). The input pair is ``eapair_lvt``. Every budget closes at
their worst corner. The detector trip at 1.4 mV/us closes at ``ff_hot`` by
6.6% with the 94 units of Ccap in ``fvf`` and 2 nA of MP1 (section 6).

The budgets are listed in the following table.

===========================  ==========  =======================  ================  ===========
Budget                       Corner      Figure                   Limit             Result
===========================  ==========  =======================  ================  ===========
pass width, 5 mA at 0.4 V    ss_cold     523.2 um (525 drawn)     at most 1000 um   closes
pass current at swing limit  ff_hot      0.013 nA                 below 176.5 nA    closes
input pair headroom          ss_cold     0.584 V                  at least 0.2 V    closes
detector trip, 1.4 mV/us     ff_hot      5.99 nA against 5.62 nA  ratio 1           closes
detector trip, 4.9 mV/us     ff_hot      20.95 nA against 5.62    ratio 1           closes
PSRR at 100 kHz, 5 mA        ff_cold     abs(1+T) of 2.37 needed  2.51 available    closes
quiescent current            ff_hot      0.872 uA                 at most 1.5 uA    closes
===========================  ==========  =======================  ================  ===========

Every figure comes from one of the runs in the following table. The sizing
runs print each figure as ``name = value``, and the tables below give that
name where it is not obvious. The table file is the sweep of
``adaptivetiles/gmid.py`` at the corners of ``signoff/ldo_fvf.limits.toml``.

===  ===========================================================  ==========================================
Run  Command, in the project root                                 Input
===  ===========================================================  ==========================================
A    ``python -m adaptivetiles.blocks.ldo_fvf.sizing``            ``build/gmid/tables-15abf6aa57ffb628.npz``
B    ``python -m adaptivetiles.blocks.ldo_fvf.sizing --width      ``build/gmid/tables-15abf6aa57ffb628.npz``
     1000``
C    ``signoff run signoff/tiles.toml``, pair bench at            extracted ``eapair`` and ``eapair_lvt``
     ``ss_cold`` (``vs_v``, ``vs_lvt_v``)
===  ===========================================================  ==========================================

2. Assumptions
==============

The tables give the drain current, gm, gds and gate capacitance of one
device with its body on its source. Every other figure is an assumption,
listed in the following table with its source.

======================================  ====================================  =====================================
Quantity                                Value                                 Source
======================================  ====================================  =====================================
VOUT, VREF, full load                   1.2 V, 0.6 V, 5 mA                    block ports
gate swing limit                        0.1 V and 0.15 V from either rail     architecture, section 4.2
divider R (tt, ss, ff corners)          4.00, 4.60, 3.40 MOhm                 ``doc/res_divider.rst``, section 5
MIM density, dw (nominal, high, low)    2.0, 2.23, 1.78 fF/um2; 0.15,         ``doc/cap_ratio.rst``, section 3.1
                                        0.245, 0.055 um
Ccap                                    ``fvf``, 94 units of 5 um,            ``subblocks.py`` of ``ldo_fvf``
                                        wiring left out
MP1                                     2 nA at ``tt``, the low end of 2 to   architecture, section 4.2
                                        3 nA
bias spread                             T/300.15 K times 4.00 MOhm over the   PTAT reference on a resistor of the
                                        corner's R (1.404 at ``ff_hot``,      divider's kind
                                        0.675 at ``ss_cold``)
pair drain, tail headroom               0.4 V, 0.2 V                          ``eapair`` bench, 10 VT at -40 C
quiescent branches at ``tt``            tail and output 240 nA, bias 60 nA,   architecture, section 4.3 (upper
                                        FVF and comparator 20 nA, gate        ends), and section 4.4 for the
                                        driver 50 nA                          driver (a few tens of nA)
loop gain at 100 kHz and 5 mA           T of 2.3 lagging by 90 deg, so        architecture, section 4.4
                                        abs(1+T) is 2.51
======================================  ====================================  =====================================

The bias spread of the model is 1.404 at ``ff_hot``, above the 1.35 of the
architecture, and is kept because it is the stricter figure. The resistor
figures hold no body temperature coefficient, because ngspice drops it for
``res_xhigh_po`` (``doc/res_divider.rst``, section 4.1). The tables hold the
channel current of the device and not the leakage of its drain junction into
the n-well, which is left to the ``iq`` and ``dcreg`` rows at ``ff_hot``.

3. Pass device
==============

3.1 Width for full load
-----------------------

The width that carries 5 mA at VSD 0.4 V with the gate 0.15 V above VSS
(VSG = VIN - 0.15 V at each corner's own VIN) is listed in the following
table (run A, ``pass_width.per_corner_um``).

=======  ========  =========
Corner   VIN, V    W, um
=======  ========  =========
tt       1.8       210.5
ss_cold  1.6       523.2
ss_hot   1.6       325.0
ff_cold  1.95      152.2
ff_hot   1.95      156.7
sf       1.6       433.6
fs       1.95      150.4
=======  ========  =========

``ss_cold`` is the worst corner. With the gate at 0.1 V it needs 410.8 um
(``pass_width.width_near_um``). The pass device is drawn at 525 um, which
carries 5 mA with the gate at 0.15 V at every corner. This is less than the
700 to 1000 um of the architecture, and a wider device costs PSRR (section 5).

3.2 Current at the upper swing limit
------------------------------------

With no load the pass device must carry less than half the divider current,
or VOUT drifts up (R7). The current of 525 um at VSG 0.1 V and VSD
VIN - 1.2 V is listed in the following table (run A, ``pass_leakage``). The
short device is sized in the same way for 5 mA at ``ss_cold`` with L 0.15 um.

=========  =======  =======  ==========  ===========  ========
L, um      W, um    Corner   Current     Limit        Result
=========  =======  =======  ==========  ===========  ========
0.5        525      ff_hot   0.0128 nA   176.5 nA     closes
0.15       115      ff_hot   1033 nA     176.5 nA     fails
=========  =======  =======  ==========  ===========  ========

L 0.5 um leaves a factor of about 14,000 to the limit, and run B
(W 1000 um) gives 0.0245 nA. This is 2.4 pA per 100 um at VSG 0.1 V, far
below the estimate of about 1 nA per 100 um at VSG 0 in the architecture.
L 0.35 um is not swept for ``pfet_01v8``, so it is not compared here.

4. Input pair headroom
======================

Each side of the pair carries 30 nA in 16 um at L 0.5 um. Its gate is at
VREF and its drain at 0.4 V, so the VSD is found together with the VSG. The
tail is left VIN - VREF - VSG. Headroom is least at the lowest VIN, so the
corners at 1.6 V are listed in the following table (run A,
``pair_headroom.devices``).

=======  ===================  ===================  ===================  ===================
Corner   ``pfet_01v8_lvt``    ``pfet_01v8_lvt``    ``pfet_01v8``        ``pfet_01v8``
         VSG, V               headroom, V          VSG, V               headroom, V
=======  ===================  ===================  ===================  ===================
ss_cold  0.416                0.584                0.883                0.117
ss_hot   0.130                0.870                0.590                0.410
sf       0.314                0.686                0.752                0.248
=======  ===================  ===================  ===================  ===================

``pfet_01v8_lvt`` closes with 0.584 V at ``ss_cold``, and ``pfet_01v8``
leaves only 0.117 V there. The tables hold the body on the source. In the
pair bench the body is on VIN, and run C gives a source at 1.110 V for
``eapair_lvt`` and 1.504 V for ``eapair`` at ``ss_cold``. The body effect
therefore costs 0.094 V and 0.021 V, and the headroom of ``eapair_lvt`` is
0.490 V, which still closes.

5. PSRR bound at 100 kHz
========================

At 100 kHz the 1 uF load is 1.592 Ohm. The pass device turns the ripple
between its source and gate into current through gm and the ripple across it
through gds, so 40 dB needs

    abs(1 + T) >= 100 x 1.592 Ohm x (gm (1 - k) + gds)

where k is the gain from VIN to the gate (review C3). The pass figures at
5 mA with W 525 um at each corner's own VIN are listed in the following
table (run A, ``psrr_bound.per_corner``).

=======  ========  ========  =========  ===================  ===================
Corner   VSG, V    gm, mS    gds, mS    abs(1+T), k = 0.5    abs(1+T), k = 0.95
=======  ========  ========  =========  ===================  ===================
tt       1.346     24.64     0.891      2.10                 0.34
ss_cold  1.449     26.57     1.345      2.33                 0.43
ss_hot   1.306     20.80     2.295      2.02                 0.53
ff_cold  1.401     28.80     0.516      2.37                 0.31
ff_hot   1.248     23.59     0.531      1.96                 0.27
sf       1.406     23.43     1.733      2.14                 0.46
fs       1.291     25.32     0.504      2.10                 0.28
=======  ========  ========  =========  ===================  ===================

With the gate following half of VIN the worst corner is ``ff_cold``, which
needs 2.37 against the 2.51 of the assumed loop, so PSRR is 40.5 dB and the
budget closes by only 0.5 dB. A wider pass device has a higher gm at lower
VSG. At 1000 um run B needs 3.28 at ``ff_cold`` and gives 37.7 dB, which does
not close. With the gate referred to VIN at a gain of 0.95 the worst need is
0.53 at ``ss_hot``, where gds dominates, and PSRR is 53.5 dB (55.0 dB at
1000 um in run B). The budget therefore closes with margin only if the gate
driver refers the gate to VIN, and the loop study must confirm T at every
corner.

6. Detector trip
================

The slope of VOUT drives a current of Ccap times the slope into node B, and
the detector trips once this exceeds twice the MP1 current (R1). Ccap is the
94 units of the ``fvf`` block. The ratio of the two at every corner is listed
in the following table (run A, ``detector_trip.slope_1p4.per_corner`` and
``detector_trip.slope_4p9.per_corner``).

=======  ========  ========  ===============  ===============
Corner   Ccap, pF  MP1, nA   1.4 mV/us        4.9 mV/us
=======  ========  ========  ===============  ===============
tt       4.986     2.00      1.745            6.108
ss_cold  5.767     1.35      2.988            10.46
ss_hot   5.767     2.08      1.945            6.808
ff_cold  4.276     1.83      1.637            5.731
ff_hot   4.276     2.81      1.066            3.731
sf       4.986     2.00      1.745            6.108
fs       4.986     2.00      1.745            6.108
=======  ========  ========  ===============  ===============

At 1.4 mV/us the budget closes at every corner, by 6.6% at ``ff_hot``, where
Ccap drives 5.99 nA against the 5.62 nA of twice MP1. A first sizing with
the 80 units of ``cap_ccap`` (4.24 pF nominal) gave 5.09 nA there and did
not close, which set the 89 units that run A still reports as the least
(``detector_trip.units_needed``). MP1 may rise to 2.13 nA at ``tt`` before the
budget fails (``detector_trip.mp1_max_na``). At 4.9 mV/us, the slope of the
locked load step, the budget closes with at least 3.7 times the current.
This budget is a static condition only. How fast the detector then trips is
measured by the trip cases of ``studies/detector``.

7. Quiescent current
====================

The current from VIN at zero load is the bias branches scaled by the bias
spread, the divider current VOUT/R and the pass current at VSG 0.1 V. It is
listed in the following table (run A, ``quiescent.per_corner``).

=======  ========  ==============  ===========  ==========
Corner   Spread    Branches, uA    Divider, uA  Total, uA
=======  ========  ==============  ===========  ==========
tt       1.000     0.370           0.300        0.670
ss_cold  0.675     0.250           0.261        0.511
ss_hot   1.038     0.384           0.261        0.645
ff_cold  0.914     0.338           0.353        0.691
ff_hot   1.404     0.519           0.353        0.872
sf       1.000     0.370           0.300        0.670
fs       1.000     0.370           0.300        0.670
=======  ========  ==============  ===========  ==========

The pass current adds 1.3e-5 uA at ``ff_hot`` and nothing that shows at the
other corners. The worst corner is ``ff_hot`` with 0.872 uA against 1.5 uA.
The comparator held on by mismatch (S1) is not part of this figure.
