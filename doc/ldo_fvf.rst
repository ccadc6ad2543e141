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
pass device directly. A sense copy of the pass device adds tail current above
about 105 uA of load. The FVF filter sees the slope of SENSE through Ccap,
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
     - ``pfet_01v8_lvt`` pair of four W 8 L 1 units each on ABBA/BAAB, ``nfet_01v8`` loads and ``pfet_01v8`` mirror of W 8 L 1
     - pair offset (``doc/eapair.rst``), loads in weak inversion up to the load tail at 5 mA
   * - tails
     - fixed tail of six VTP fingers (60 nA), load tail above a 100 nA sense threshold, boost mirror of ten W 1 L 0.5 fingers from a switched reference of about 1.7 uA
     - architecture, section 4.4 (scheme A)
   * - pass
     - 150 fingers of W 5 L 0.5 (750 um) and a W 0.5 sense finger
     - ``doc/ldo_sizing.rst`` (523 um at ``ss_cold``) with margin for the amplifier's swing
   * - divider
     - 80 ``res_high_po`` segments of 0.35 by 49.3 um, tapped at 40, ABBA
     - 4 MOhm, ``doc/res_divider.rst``
   * - comp
     - 1 MOhm of ``res_high_po`` and 38 MIM units (about 2 pF) from the gate to VOUT
     - provisional, until the loop study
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
27 C, where VOUT sits at 1.2031 V.

==========  ==========
Sub-block   Current, nA
==========  ==========
bias        32.1
ea          73.2
tails       76.5
pass        303.5
fvf         2.0
detector    20.8
total       508.1
==========  ==========

The pass device carries the 300 nA of the divider, which is the largest
branch. The ``tails`` current is the 60 nA tail and the 10 nA threshold
source, and the ``ea`` current is its output mirror.

4. Results on the schematic
===========================

The quiescent current and the DC error without mismatch at every corner are
listed in the following table. ``iq`` comes from ``signoff run
signoff/ldo_fvf.toml`` on the reference netlist, and the DC error from
``signoff sim signoff/ldo_fvf.toml dcreg --corner CORNER --schematic
--samples 0`` (VIN at 1.6 and 1.95 V, loads of 0, 2.5 and 5 mA).

=======  ========  ====================  ====================
Corner   iq, uA    highest error, %      lowest error, %
=======  ========  ====================  ====================
tt       0.508     +0.264                -0.379
ss_cold  0.418     +0.227                -0.408
ss_hot   0.473     +0.293                -0.406
ff_cold  0.548     +0.262                -0.338
ff_hot   0.616     +0.324                -0.355
sf       0.495     +0.250                -0.437
fs       0.519     +0.281                -0.337
=======  ========  ====================  ====================

Every corner holds ``iq`` below the specification's 1.5 uA with at least
2.4 times margin. The DC error stays within 0.44% without mismatch. With 30
mismatch samples at ``tt``, ``signoff run`` gives 2.69% for ``vout_err_hi``
and -2.96% for ``vout_err_lo`` at 3 sigma, against 3%. The offset of the
input pair and of the loads dominates, and an earlier sizing with pair units
of W 4 L 0.5 gave 3.55% and -3.72%. The margin is thin and rests on the
pair's area.

``iq`` stays at 0.39 to 0.68 uA in 30 mismatch samples at each of the seven
corners (``signoff sim signoff/ldo_fvf.toml iq --schematic --samples 30``).
That run and the rest margin of the detector on the block's own bias cannot
stand as rows of ``signoff/ldo_fvf.toml`` yet, because a row fails while the
block has no layout. The other locked rows have no testbench yet and stand
in ``signoff/pending``. Their testbenches come with the loop study and the
transient benches.

The simulator runs the kit's models in HSPICE compatibility mode under
``signoff``. One early mismatch sample settled at a second operating point
there (VOUT at VIN, 2.8 mA drawn) where the plain mode did not. The cause was
the boost mirror's gate, which floated while the boost was off, and a device
now holds it at VIN.
