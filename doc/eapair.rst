=====================================================
eapair: common-centroid pfet differential pair
=====================================================

1. Design
=========

``eapair`` is a common-centroid pfet differential pair, and ``eapair_lvt`` is
the same pair on ``sky130_fd_pr__pfet_01v8_lvt``. ``eapair_lvt`` is the input
pair of the LDO error amplifier. The ``pair`` primitive draws both cells from
the user's command (``--dev pfet_01v8_lvt`` and ``-o build/eapair_lvt`` for
the second cell)::

    adaptivetiles tile pair --dev pfet_01v8 --w 4 --l 0.5 --centroid ABBA/BAAB \
        -o build/eapair

Each device, A and B, has four fingers of W 4 um and L 0.5 um (16 um by
0.5 um in all). The two rows are ABBA and BAAB, so both devices share one
centroid. One dummy finger sits at each row end, which makes four dummy
fingers, with every terminal on the body net. The reference subcircuit has
the instances ``XA_0`` to ``XA_3``, ``XB_0`` to ``XB_3`` and ``XDUMMY_0`` to
``XDUMMY_3``, all of the same W and L.

The ports are listed in the following table. Both cells have the same ports.

======  ==========================================================
Port    Use
======  ==========================================================
DA      drain of A
DB      drain of B
GA      gate of A
GB      gate of B
S       common source of A and B (the tail)
VDD     body (n-well and its taps) and every terminal of the dummies
======  ==========================================================

2. Operating point of the bench
===============================

The bench ``benches/pair.sp`` holds each cell in its own test circuit, which
has the following parts:

- an ideal 60 nA tail from {vdd} into S, as in the OTA, so each side carries
  30 nA at balance and each finger carries 7.5 nA;
- the body (VDD port) on {vdd};
- gate A at VREF = 0.6 V;
- both drains held at 0.4 V (about the gate-source voltage of the nfet mirror
  load), each through its own 0 V sense source;
- gate B set by a behavioural source to 0.6 V plus 1e11 V/A times the drain
  current of B minus that of A. This loop has a gain of about 1e4, so one
  ``op`` finds the gate voltage of B at which both drain currents are equal.

The input offset is defined as ``offset = V(GB) - V(GA)`` at balance, in mV.
A positive offset means that B is the stronger device, so its gate must sit
higher (less source-gate voltage) to carry the same current. The bench prints
``offset_mv`` for ``eapair`` and ``offset_lvt_mv`` for ``eapair_lvt``. It also
prints the source voltages ``vs_v`` and ``vs_lvt_v``, which show the headroom
that a real tail will need. These two figures have no row.

The inversion coefficient follows from the bin of the kit's model that holds
W 4 um and L 0.5 um (``pshort_model.21`` and ``plowvt_model.20`` in
``libs.tech/combined/continuous/models_fet.spice``). With Coxe = 8.16 mF/m2
(toxe 4.23 nm) and the bin's u0, ua and ub at the vertical field of the
threshold, uCox is about 93 uA/V2 for ``pfet_01v8`` and about 16 uA/V2 for
``pfet_01v8_lvt``. The specific current of one finger,
Ispec = 2 n uCox VT^2 W/L, is then about 1.4 uA and 0.18 uA. The inversion
coefficients at 7.5 nA a finger are therefore the following:

- IC near 0.005 for ``eapair``;
- IC near 0.04 for ``eapair_lvt`` (0.02 to 0.08 allowing for the uncertain
  mobility).

Both pairs are in weak inversion.

Section 3.3 corrects this paragraph and the next. The bins are the wrong
ones, and both pairs are in moderate inversion.

The slope factor comes from BSIM4, n = 1 + (NFACTOR Cdep + CDSC terms + CIT)
/ Coxe, with Ndep 1.7e17 cm-3 and 0.3 to 0.8 V of reverse body bias (body on
{vdd}, source below it):

- ``pfet_01v8`` has NFACTOR 2.94, so n is 1.36 to 1.41 (1.47 with no body bias);
- ``pfet_01v8_lvt`` has NFACTOR 0.41, so n is 1.04 to 1.05.

At 27 C gm/ID = 1/(n VT) is therefore about 28 per volt for ``eapair`` and
37 per volt for ``eapair_lvt``.

3. Estimates and limits
=======================

3.1 Systematic input offset
---------------------------

A and B are identical fingers on one centroid. Their sources are common and
their drains are held at one voltage, so every finger sees the same bias and
the offset is zero for identical devices at every corner. The following
effects remain in the extracted netlist:

- Junction leakage of the drain diffusions into the n-well. A and B may
  differ by one diffusion strip. At 85 C the kit's jss and jsws give at most
  a few pA of difference against 30 nA, about 1e-4 of the current, so
  1e-4 times n VT gives under 0.005 mV.
- Wiring resistance. With 30 nA, every ohm of source or drain wire costs
  30 nV.
- The finite loop gain. The residual current difference is offset/1e11 A,
  which is negligible.

The estimate of the systematic offset is therefore under 0.01 mV at ``tt``,
``ss_cold`` and ``ff_hot``.

The limit must catch one lost or added finger. With one extra finger of B
(five against four) the currents balance when
exp(offset / (n VT)) = 5/4. In weak inversion the offset is therefore
+n VT ln(5/4), and one extra finger of A gives the same magnitude with a
negative sign. The values are listed in the following table.

==============  ===================  ===========  ===========  ===========
Cell            n                    tt, 27 C     ss_cold,     ff_hot,
                                                  -40 C        85 C
==============  ===================  ===========  ===========  ===========
eapair          1.36 to 1.41         7.9 to 8.1   6.1 to 6.6   9.4 to 9.7
                (1.47 at ss_cold)
eapair_lvt      1.04 to 1.05         6.0          4.7          7.2
==============  ===================  ===========  ===========  ===========

The values are in mV. The weak-inversion figure is a lower bound. The EKV
interpolation adds about sqrt(IC_A) - sqrt(IC_B) to ln(5/4), which is +3.5%
at IC 0.005 and +7% to +13% at IC 0.02 to 0.08. The hand figures for one
extra finger at ``tt`` are therefore the following:

- ``eapair``: +7.9 to +8.4 mV, centre 8.1 mV;
- ``eapair_lvt``: +6.0 to +6.8 mV, centre 6.4 mV.

A lost finger (three against four) gives ln(4/3)/ln(5/4) = 1.29 times these
values.

Section 3.3 corrects these hand figures to +10.2 mV for ``eapair`` and
+8.7 mV for ``eapair_lvt`` at ``tt``.

The limit is +-1 mV for both cells at each of ``tt``, ``ss_cold`` and
``ff_hot``. It is a hundred times the estimate, to leave room for the
extracted parasitics and the numerical error of the operating point. It also
lies at less than a quarter of the smallest one-finger error, 4.7 mV for
``eapair_lvt`` at ``ss_cold``.

3.2 Spread over mismatch
------------------------

The kit's ``tt_mm`` section of ``libs.tech/combined/sky130.lib.spice`` sets
MC_MM_SWITCH = 1 and mismatch_factor = 1. The mismatch parameters were read
from the following places:

- The subcircuits ``sky130_fd_pr__pfet_01v8`` and
  ``sky130_fd_pr__pfet_01v8_lvt`` in
  ``libs.tech/combined/continuous/models_fet.spice``. Their only live
  mismatch term is in ``delvto``:
  sw_mm_vth0 * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1,1) / sqrt(l w mult),
  with l and w in um.
- The section "Matching constants" of
  ``libs.tech/combined/continuous/models_global.spice``. It gives
  ``sw_mm_vth0_sky130_fd_pr__pfet_01v8`` = 5.856e-3 and
  ``sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt`` = 1.089e-2 (V um).

Two differences from the nfet must be noted:

- **No width or length factors.** For ``nfet_01v8`` (``doc/tailmirror.rst``)
  the mismatch term sits inside ``swx_vth`` and is multiplied by the width
  and length factors. For both pfets it is added after the product, so the
  factors (1.392 for ``pfet_01v8`` and 1.099 for the lvt at 4 um by 0.5 um)
  scale only the corner shift and not the mismatch.
- **No current-factor term.** The ``mulu0`` and ``deltox`` (oxide thickness)
  mismatch lines are commented out, so there is no current-factor mismatch.
  The offset is therefore the threshold mismatch alone, one to one in any
  region of inversion. Section 3.3 corrects this for the lvt.

The files ``libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_01v8__mismatch.corner.spice``
and ``..._pfet_01v8_lvt__mismatch.corner.spice`` give the same vth0 constants
(vth0_slope 5.856e-3, and vth0_slope2 1.089e-2 for the lvt) with toxe and
nfactor slopes. They feed the older ``libs.tech/ngspice`` models, which the
bench does not load.

Each finger is 4 um by 0.5 um, so W L = 2 um2. The threshold sigma follows
from the table below.

==============  ==========  ========  ===================
Cell            per finger  device    difference
                                      (four fingers each)
==============  ==========  ========  ===================
eapair          4.14 mV     2.07 mV   2.93 mV
eapair_lvt      7.70 mV     3.85 mV   5.45 mV
==============  ==========  ========  ===================

The per-finger sigma is 5.856/sqrt(2) and 10.89/sqrt(2). The device sigma
is half of that (four fingers), and the difference is sqrt(2) times the
device.

In weak inversion the four fingers of a device add exponentials, not
thresholds, which adds a small random part that grows with the finger sigma
over n VT. That part raises the sigma to 2.94 mV for ``eapair`` and 5.53 mV
for ``eapair_lvt``. The estimated bands are therefore the following:

- ``eapair``: 2.9 to 3.0 mV;
- ``eapair_lvt``: 5.4 to 5.6 mV, corrected to 5.1 to 5.3 mV in section 3.3.

A sample sigma from 30 samples carries about 13% relative error, so the upper
limit is 1.3 times the high estimate and the lower limit half the low
estimate. The lower limit catches a bench in which mismatch is not applied or
is applied at half its size. The upper limit of ``eapair`` (3.9 mV) also
catches a model reading that applied the width and length factors to the
mismatch term (4.08 mV).

The limits of the four rows are listed in the following table.

===============  ========================  ===================  =====  =====  ====
Row              Figure                    Corners              Min    Max    Unit
===============  ========================  ===================  =====  =====  ====
pair_offset      pair.offset_mv            tt, ss_cold, ff_hot  -1     1      mV
pair_offset_lvt  pair.offset_lvt_mv        tt, ss_cold, ff_hot  -1     1      mV
pair_spread      sigma of                  tt, 30 samples       1.45   3.9    mV
                 pair.offset_mv
pair_spread_lvt  sigma of                  tt, 30 samples       2.7    6.9    mV
                 pair.offset_lvt_mv
===============  ========================  ===================  =====  =====  ====

These estimates and limits were written before the bench was first run on the
cells. The first run found two mistakes, which section 3.3 states. Each bound
of ``pair_spread_lvt`` above is the stricter of the first and the corrected
estimate: 2.7 mV as first written (the correction gives 2.55 mV) and 6.9 mV as
corrected (first written 7.3 mV).

3.3 Corrections after the first run
-----------------------------------

The first run of the bench on the reference netlists, at ``tt`` without
mismatch, gave the following offsets for one extra finger of B:

- ``eapair``: +10.3 mV, against the hand figure of 7.9 to 8.4 mV;
- ``eapair_lvt``: +8.7 mV, against 6.0 to 6.8 mV.

Both values were more than 20% above the hand figures. The estimate of
section 2 and section 3.1 had two mistakes:

- **Wrong bins.** L = 0.5 um is the edge between two bins, and ngspice takes
  the bin whose lmax is 0.5 um, not the one whose lmin is 0.5 um. The bins
  used are therefore ``pshort_model.22`` (NFACTOR 1.385, so n is about 1.18)
  and ``plowvt_model.21`` (NFACTOR 0.407, so n is about 1.05). The estimate
  read ``pshort_model.21`` and ``plowvt_model.20``.
- **Wrong inversion coefficient.** The inversion coefficient came from the
  textbook Ispec = 2 n uCox VT^2 W/L with the bin's u0. BSIM4 does not set
  its subthreshold current level that way (VOFF of about -0.2 V moves the
  transition), so the estimate placed both pairs deep in weak inversion.
  One finger at 7.5 nA, at the bench's bias, has the following values in
  ngspice's op:

  - ``pfet_01v8``: gm/ID = 21.4 per volt at ``tt`` (21.5 at ``ss_cold``,
    21.3 at ``ff_hot``), against 1/(n VT) = 33 per volt, which puts IC near
    0.8 by EKV;
  - ``pfet_01v8_lvt``: gm/ID = 25.6 per volt at ``tt`` (29.7 and 22.5),
    against 37 per volt, which puts IC near 0.65.

  Both pairs are therefore in moderate inversion. These gm/ID figures come
  from a simulation of one device, not from the bench.

The corrected hand figure for one extra finger is ln(5/4)/(gm/ID) from A's
operating point, or the EKV difference of the pinch-off voltages at IC and
0.8 IC. It gives the following values at ``tt``:

- ``eapair``: +10.0 to +10.4 mV, centre 10.2 mV;
- ``eapair_lvt``: +8.6 to +8.7 mV, centre 8.7 mV.

An extra A finger gives the same magnitude with a negative sign. At the other
corners ln(5/4)/(gm/ID) gives the following values:

- ``eapair``: 10.4 mV at both ``ss_cold`` and ``ff_hot``;
- ``eapair_lvt``: 7.5 mV at ``ss_cold`` and 9.9 mV at ``ff_hot``.

The smallest one-finger error is thus 7.5 mV. The systematic estimate (under
0.01 mV) and the +-1 mV limit stand.

The same run showed one more mistake, in section 3.2, which said that the
offset equals the threshold mismatch one to one. In BSIM4 with mobmod 0 the
effective field holds 2 Vth, so a ``delvto`` also changes the mobility, by
d ln(mu)/d Vth = -(UA + 2 UB Eeff) (2/toxe) / (1 + UA Eeff + UB Eeff^2).
The effects differ between the two bins:

- ``plowvt_model.21`` has UA = -2.88e-9 m/V, UB = 2.73e-18 and Eeff near
  2.8e8 V/m, so d ln(mu)/d Vth is about +1.6 per volt. The gate-referred
  offset is then 1 - 1.6/(gm/ID) = 0.94 to 0.96 of the threshold
  difference. A uniform ``delvto`` of 1 mV on A gives -0.946 mV in the bench.
- ``pshort_model.22`` gives 1.003 (1.002 in the bench), so ``eapair`` is
  unchanged.

The following estimates are corrected:

- The sigma of ``eapair_lvt`` is 5.45 to 5.53 mV times 0.94 to 0.96, that
  is 5.1 to 5.3 mV.
- Half the low estimate and 1.3 times the high estimate give 2.55 to
  6.9 mV. The row keeps the stricter lower bound of 2.7 mV.

4. Results
==========

The figures below come from ``signoff run signoff/tiles.toml`` on the
netlists that Magic extracted from ``build/eapair.gds`` and
``build/eapair_lvt.gds`` (run of the commit that adds the pair). They are
listed in the following table.

================  =========  ====================  ===============
Row               Corner     Value                 Limit
================  =========  ====================  ===============
pair_offset       tt         -7.4e-9 mV            +-1 mV
pair_offset       ss_cold    8.2e-10 mV            +-1 mV
pair_offset       ff_hot     1.3e-9 mV             +-1 mV
pair_offset_lvt   tt         7.6e-9 mV             +-1 mV
pair_offset_lvt   ss_cold    -1.5e-9 mV            +-1 mV
pair_offset_lvt   ff_hot     2.2e-9 mV             +-1 mV
pair_spread       tt         sigma 2.97 mV         1.45 to 3.9 mV
pair_spread_lvt   tt         sigma 4.41 mV         2.7 to 6.9 mV
================  =========  ====================  ===============

The systematic offsets are at the numerical floor of the operating point. The
sigma of ``eapair`` lies inside its band of 2.9 to 3.0 mV. The sigma of
``eapair_lvt`` lies 14% below the low end of its corrected band of 5.1 to
5.3 mV, about one standard error of a 30-sample sigma. A scratch run of the
bench on the reference netlist with 640 other seeds gave 4.94 mV, so part of
the gap may be in the estimate. That scratch run was not repeated on the
extracted netlist.
