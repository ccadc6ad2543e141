.. ============================================================================
.. res_divider.rst : 4 MOhm poly resistor divider tapped at one half
.. ============================================================================

==========================================
res_divider: 4 MOhm poly resistor divider
==========================================

1. Design
=========

``res_divider`` is the feedback divider of the LDO. It takes VOUT (1.2 V) at
HI and gives 0.6 V at the tap T1, with about 4 MOhm from HI to LO. The
``res`` command draws it::

    adaptivetiles tile res --dev res_xhigh_po --w 0.69 --l 39.625 --segments 32 \
        --taps 16 --pattern ABBA --dummies 1 -o build/res_divider

The string is 32 equal segments of ``sky130_fd_pr__res_xhigh_po_0p69``, each
0.69 um wide with a body 39.625 um long. Segments 0 to 15 (section A) run from
HI to T1 and segments 16 to 31 (section B) from T1 to LO. The pattern ABBA,
repeated eight times over the 32 columns, puts both halves on one centroid.
One dummy segment sits at each end of the row with every terminal on VSS.

The device and width were chosen as follows. ``res_high_po`` has about
325 Ohm/sq in the kit's model, so 4 MOhm would take about 12,000 squares and
4,000 um2 at 0.35 um. ``res_xhigh_po`` has 2,000 Ohm/sq, so the same
resistance needs a sixth of the squares. Its mismatch is larger
(4.64% um against 2.06% um), and the sigma of the divider ratio falls as one
over the width at a fixed total resistance. The widths compare as follows:

- 0.35 um: 732 um2 and a ratio sigma of 0.34%;
- 0.69 um: 2,025 um2 and 0.16%;
- 1.41 um: 6,200 um2 and 0.075%.

The divider's ratio error is the LDO's VOUT error one to one. At 0.69 um its
3-sigma value of 0.47% stays well below the 3-sigma input offset of the
error amplifier (13 mV on 0.6 V, 2.2%, from the 4.41 mV sigma of
``eapair_lvt`` in ``doc/eapair.rst``). 0.69 um is also the narrowest width
without the model's narrow-width correction. The cell is 41.97 um by
48.26 um.

The ports are listed in the following table.

======  =====================================================
Port    Use
======  =====================================================
HI      top of the string, to VOUT
T1      tap after 16 of the 32 segments, to the amplifier
LO      bottom of the string, to ground
VSS     substrate, the p-tap ring and every dummy terminal
======  =====================================================

The reference subcircuit has the instances ``XR0_0`` to ``XR31_0`` in string
order from HI, and ``XDUMMY_0`` and ``XDUMMY_1`` with all three terminals on
VSS, which LVS drops.

2. Drawing
==========

Each segment is drawn as the kit's own fixed-width cell draws it, so that
Magic extracts the intended device and length. Poly runs 2.08 um past each end
of the poly resistor marker (66/13), which sets the model's l. The head holds
the licon slots of 0.19 um by 2.0 um (licon.1b and licon.1c), one slot for
0.35 and 0.69 um and two, four and eight for the wider cells (rpm.1g to
rpm.1k). Magic ends the body 0.08 um inside the marker and wants 2.16 um of
contact beyond it, which is why the head is 2.08 um long. The implant
(``rpm`` for ``res_high_po``, ``urpm`` for ``res_xhigh_po``) and ``psdm``
enclose the poly by 0.2 um (rpm.3 and rpm.4), and ``npc`` by 0.095 um
(rpm.5). Segments stand 0.48 um apart (poly.9), as in the kit's arrays.
The shortest body is 0.51 um rather than the kit cells' 0.5 um, because
Magic's body of 0.16 um less must still be 0.35 um long (P+ poly.1a).

Segments alternate direction along the string, so each node between two
segments lies at one end of the row. Neighbouring columns are joined by li1
across their heads. Columns that are not neighbours, as in ABBA, are joined by
met1 stubs to a met2 track in the channel beyond the heads. Every port has a
track of its own, with a met2 pin at the left edge of the cell. The dummies
are tied on li1 to a p-tap ring 0.6 um outside the implant, which carries the
VSS pin on met1.

3. Parameters
=============

The parameters of ``adaptivetiles tile res`` and ``res_string()`` are listed
in the following table. A bad value exits with status 2 and one line on
standard error, and no file is written.

================  ==================  ============================================
Parameter         Default             Accepted
================  ==================  ============================================
``--dev``         ``res_xhigh_po``    ``res_high_po`` or ``res_xhigh_po``
``--w``           0.69                0.35, 0.69, 1.41, 2.85 or 5.73 um
``--l``           39.625              0.51 to 100 um on the 5 nm grid
``--segments``    32                  1 to 256
``--taps``        none                rising boundaries from 1 to segments - 1
``--pattern``     sections in order   section letters A, B, ... whose length
                                      divides the segment count
``--dummies``     1                   0 to 8 segments at each end
``--body``        VSS                 a net name that is not a node of the string
================  ==================  ============================================

Tap k of the list is the port Tk, and it splits the string into sections
A, B, ... counted from HI. The pattern is repeated over the columns and must
give each section as many segments as the taps do.

4. Estimates and limits
=======================

4.1 Total resistance
--------------------

The combined library's ``sky130_fd_pr__res_xhigh_po`` is a body between two
heads. The body is rs times (l - 0.0592)/(w - 0.056), with rs of 2,000 Ohm/sq
at ``tt``, 2,300 at high resistance and 1,700 at low. Each head is
188.2/(w - 0.056 + 1.41) Ohm, scaled by 1.125 at high and 0.875 at low, with a
temperature coefficient of -4.3e-4 per K. At w 0.69 um and l 39.625 um a
segment has the values in the following table.

=========  ============  ===========  ==========  ============
Corner     rs, Ohm/sq    Body, kOhm   Heads, Ohm  String, MOhm
=========  ============  ===========  ==========  ============
tt         2,000         124.81       184.0       4.00
ss_cold    2,300         143.54       201.6       4.60
ff_hot     1,700         106.09       149.4       3.40
=========  ============  ===========  ==========  ============

The body also falls by 5.3e-4 per volt on its r1 terminal, through the model's
substrate term, which takes 0.03% off the string at 1.2 V.

The model gives the body a temperature coefficient of -2.47e-3 per K, but its
body is a resistor with a voltage-dependent value, which ngspice turns into a
behavioural source without that coefficient. A one-segment run at -40, 27 and
85 C gave 124,984 to 124,997 Ohm, so the figures above have no body
temperature term. By the model's own coefficients the string would be about
17% higher at -40 C and 14% lower at 85 C, which the LDO cannot see in
simulation.

The limit of ``div_r_total`` is 3.2 to 4.8 MOhm at every corner. It lies
about 5% outside the corner figures and catches a string of half or twice the
resistance at every corner.

4.2 Systematic ratio error
--------------------------

The ratio error is ``100 (V(T1)/V(HI) / 0.5 - 1)`` in percent. Both halves
hold 16 identical segments, so the error is zero except for the substrate
term. The segments of A sit 0.6 V higher than those of B on average, so A is
3.2e-4 lower than B in relative terms, and the tap rises by half of that. The
estimate is +0.016% at every corner, because the term does not depend on rs.
The model's voltage coefficient in the body voltage, with 37.5 mV across a
segment, changes each segment by under 1e-6, and the extraction holds no
wiring resistance.

The limit of ``div_ratio_err`` is +-0.2% at ``tt``, ``ss_cold`` and
``ff_hot``. It holds twelve times the estimate, and lies far inside the error
of one segment moved from one half to the other (+-6.3%).

4.3 Spread over mismatch
------------------------

The ``tt_mm`` section sets MC_MM_SWITCH = 1 and mismatch_factor = 1. The body
of each segment then takes a relative Gaussian of sigma
4.64e-2/sqrt(w l) (``sw_mm_sky130_fd_pr__res_xhigh_po``), and each head one of
6.3e-2/sqrt(w) (``sw_mm_sky130_fd_pr__res_generic_po_head``), with w and l in
um. For one segment these are 0.887% of 124.8 kOhm, that is 1,108 Ohm, and
7.0 Ohm for each head, which adds nothing that shows.

Each half holds 16 independent segments, so its relative sigma is
1,108 Ohm times 4 over 2.0 MOhm, that is 0.222%. The ratio error is half the
difference of the two halves, so its sigma is 0.222%/sqrt(2) = 0.157%.

A sample sigma from 30 samples carries about 13% relative error, so the upper
limit is 1.3 times the estimate and the lower limit half of it. The lower
limit catches a bench in which mismatch is not applied.

The limits of the three rows are listed in the following table.

==================  ======================  ===================  ======  ======  ====
Row                 Figure                  Corners              Min     Max     Unit
==================  ======================  ===================  ======  ======  ====
div_ratio_err       res.ratio_err_pct       tt, ss_cold, ff_hot  -0.2    0.2     %
div_ratio_spread    sigma of                tt, 30 samples       0.078   0.204   %
                    res.ratio_err_pct
div_r_total         res.r_total_mohm        tt, ss_cold, ff_hot  3.2     4.8     MOhm
==================  ======================  ===================  ======  ======  ====

These estimates and limits were written before the bench was first run on the
cell.

5. Results
==========

The figures below come from ``signoff run signoff/tiles.toml`` on the netlist
that Magic extracted from ``build/res_divider.gds``. They are listed in the
following table.

=================  =========  ==================  ================
Row                Corner     Value               Limit
=================  =========  ==================  ================
div_ratio_err      tt         +0.0159%            +-0.2%
div_ratio_err      ss_cold    +0.0159%            +-0.2%
div_ratio_err      ff_hot     +0.0159%            +-0.2%
div_ratio_spread   tt         sigma 0.155%        0.078 to 0.204%
div_r_total        tt         3.999 MOhm          3.2 to 4.8 MOhm
div_r_total        ss_cold    4.598 MOhm          3.2 to 4.8 MOhm
div_r_total        ff_hot     3.399 MOhm          3.2 to 4.8 MOhm
=================  =========  ==================  ================

The systematic error equals the substrate-term estimate of +0.016% at every
corner. The totals lie within 0.01% of the hand figures of section 4.1 once
the substrate term (0.03%) is taken off them. The sigma of 0.155% is 1.4%
below the estimate of 0.157%, well inside the 13% standard error of a
30-sample sigma.

The same run finds the cell clean in DRC, LVS and extraction. LVS merges the
series segments into the two halves on both sides and drops the shorted
dummies. The wiring capacitance is 40.2 fF and the area 2,025 um2. The drawing
variant ``res_high`` (``res_high_po`` at 1.41 um, three sections on ABCCBA and
two dummies at each end) is held to DRC, LVS and extraction in the same run.
