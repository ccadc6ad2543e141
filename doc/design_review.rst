.. ============================================================================
.. design_review.rst : review findings of the architecture and their coverage
.. ============================================================================

=============
Design review
=============

*Design review of the architecture plan* records the review of the plan of
adaptivetiles and of its first block, ``ldo_fvf``, held before any design work
by reviewers who had no part in the plan and read only the request, the locked
limits and the plan. Every finding is a case
that fails, worked through with concrete numbers, and the plan was changed for
every finding except the part of R10 that was rejected. Build steps are those
of the build order in *adaptivetiles architecture*, section 6. Steps 1 to 6,
with 6a and 6b, exist today: the tile library of ``signoff/tiles.toml``
(mirrors, pairs, arrays, rings, MIM arrays and resistor strings), the gm/ID
tables and the sizing report, every sub-block of ``ldo_fvf`` in
``signoff/ldo_parts.toml`` with the studies, and ``ldo_fvf`` as a schematic
in ``signoff/ldo_fvf.toml`` with scheme D, the boost path into the gate
driver and every testbench but the aggressor's. The layout of the block
(step 7) is drawn by ``make block`` as a stack of the sub-blocks and is not
signed off. A
finding that nothing covers yet names the step and the ``signoff/pending``
row that will cover it.

1. Findings of the architecture review
======================================

The findings R1 to R10 of *Design review of the architecture plan* are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The 100 uA to 5 mA step slews VOUT at 4.9 mV/us, which drives only 4.9 nA through a 1 pF Ccap against 5 to 20 nA of FVF bias. MN2 never cuts off and node C moves by 10 to 130 mV. An inverter whose threshold follows VIN and the corner then either never trips or stays tripped at rest, drawing 10 to 30 uA against the specification's 1.5 uA Iq.
     - Ccap of 3 to 5 pF and MP1 at 2 to 3 nA, so that Ccap carries at least twice the MP1 current at 1.4 mV/us at ``ff_hot``. The detector is a current comparator on node C whose threshold follows the FVF bias.
     - In part. The sizing report ``doc/ldo_sizing.rst`` (run of ``python -m adaptivetiles.blocks.ldo_fvf.sizing`` on the gm/ID tables) closes the budget with the 94 units of Ccap in ``fvf``: 5.99 nA at 1.4 mV/us against 5.62 nA for twice MP1 at ``ff_hot``. The trip cases of ``studies/detector`` (``trip.py`` at every corner and both VIN ends) hold the flat SENSE and the line step off, trip at 1 mV/us on the schematic, and miss the 5 us limit at 4.9 mV/us everywhere (``misses:detector_trip_4p9``). The ``ldo_fvf:spec:iq`` and ``ldo_fvf:spec:undershoot`` rows follow from step 6.
   * - R2
     - high
     - A tail of 0.5 to 1% of the load gives the amplifier 0.5 to 1 uA at 100 uA of load, enough to move the pass gate within 6 to 12 us. The undershoot stays near 30 to 60 mV without any boost, and the faults that shrink the boost mirror or open Ccap pass the row uncaught.
     - Boost-off undershoot is a design figure of the loop study at every corner. Scheme A (fixed 60 nA tail up to about 1 mA, Miller-type Rc and Cc, tail added above a load threshold) is preferred where it meets the other rows. If no scheme leaves the row to the boost, both undershoot faults are listed as misses with the analysis, and the design is not weakened.
     - Run, and the row does not depend on the boost. ``studies/loop`` (section 5) gives 20.9 to 23.8 mV of undershoot with scheme C at ``tt``, ``ss_cold`` and ``ff_hot``, equal with the boost held off and enabled. Scheme A moves by 5 mV and fails the margin rows. Both undershoot faults are listed as misses (``misses:undershoot_without_boost``), and the fault entries come at step 7 (``faults:boost_mirror_shrink``, ``faults:ccap_open``).
   * - R3
     - high
     - The user's ``--ratio 1:4 --pattern ABBBBA`` holds two A and four B letters. Read as one unit per letter this is 1:2, so the command either exits 2 or draws a mirror that fails its ratio testbench.
     - A letter is a slot. With ``--ratio`` the units of each device are spread evenly over its slots, at one finger width for the whole tile. The user's command draws A at 2 um and B at 8 um in total.
     - Covered. ``tests/test_cli.py`` runs the exact user command and checks 2 um of A against 8 um of B, and checks that ``--w 0.5`` with 1:4 on ABBBBA exits 2. The ``tailmirror`` rows ``ratio_err`` and ``ratio_spread`` of ``signoff/tiles.toml`` hold the drawn ratio.
   * - R4
     - high
     - MN1, MN2, MP1, the detector, the inverter and the series switches share neither gate nor source, so neither the mirror nor the pair primitive can draw them. Nothing writes the ``build/fvf`` that ``adaptivetiles ring --around build/fvf`` needs.
     - A general unit array whose letters name their own drain, gate, source and body nets, with nfet and pfet rows in one tile. Mirror, pair, MIM array and resistor string are presets of it. Every LDO sub-block is a named block with its own cell, built by ``adaptivetiles block NAME``.
     - In part. The array exists: ``tests/test_array.py`` builds a tile of two inverters whose nfet and pfet rows carry their own nets and checks each device's nets, and ``signoff/tiles.toml`` holds ``inverter_pair``, ``array_stack`` and ``array_lvt`` clean in DRC, LVS and extraction. The ``ring`` command exists, with ``ring_tailmirror``, ``ring_eapair`` and ``ring_array`` in ``signoff/tiles.toml`` and ``tests/test_rings.py``. ``make parts`` builds ``fvf`` and ``detector`` from their plans and wraps ``fvf`` with ``adaptivetiles ring --kind psub+dnw --around build/fvf``, and ``signoff/ldo_parts.toml`` holds the three clean in DRC, LVS and extraction. DRC and LVS of the whole block come with its layout (``ldo_fvf:drc``, ``ldo_fvf:lvs``).
   * - R5
     - medium
     - The first loop model takes the amplifier Gm at the weak-inversion limit (gm/ID of 30 per volt) at 12 uA per device, five to seven times what an ``eapair``-sized pair gives there. It also leaves 0.3 to 0.5 pF off the 1 MOhm divider tap. Together these drop the margin at 5 mA from 66 to about 28 deg, and the feed-forward lead loses 5 to 11 deg.
     - The loop study of the sized circuit takes Gm and output resistance from the gm/ID tables at each corner, includes the tap capacitance, and records phase margin, T at 100 kHz, PSRR and boost-off undershoot at every corner and load.
     - Run on the block's schematic, with its devices and the tap capacitance in place. ``studies/loop`` measures every scheme at seven corners and seven loads, and ``benches/loop.sp`` runs the rows ``pm_boost_off`` (49.5 deg at least) and ``pm_boost_on`` (66 deg at least) at every corner in ``signoff run``. ``tests/test_loop.py`` checks the margin against an inductor break and the crossover against a hand figure from the pass gm and Cout.
   * - R6
     - medium
     - At 100 kHz the 1 uF load is 1.59 Ohm, so 40 dB of PSRR allows 6.3 mS from VIN to VOUT. With the pass gate following only half of VIN and a pass gm of 40 to 60 mS, the loop needs abs(1+T) of 3 to 5 at 100 kHz. The margins above leave PSRR within 3 dB of the limit or below it.
     - The amplifier output is referred to VIN at 100 kHz (cascoded NMOS sink or Cc to VIN), and the loop study records PSRR at ``ss_cold``, ``ss_hot`` and ``sf`` before layout.
     - Run, and met on the schematic with scheme D. Scheme C gave 35.5 to 36.4 dB at 100 kHz and 5 mA at the seven corners, and four attempts on it did not reach 40 dB (``studies/loop`` section 4). Scheme D, whose OTA output is referred to VIN, gives 43.6 dB at ``ss_cold`` at worst after three recorded attempts (section 9). ``tests/test_scheme_d.py`` compares ``benches/psrr.sp`` with a sine transient at ``tt`` within 1 dB.
   * - R7
     - medium
     - At ``ff_hot`` with no load the pass may carry only the 340 nA of the divider. With L 0.35 um and an amplifier output that stops 0.15 V below VIN, the pass conducts 0.75 to 2.2 uA. The amplifier output device leaves saturation and VOUT drifts up where ``vout_err_hi`` is judged.
     - The pass current at the upper swing limit of the amplifier must stay below half the lowest divider current. The pass uses L 0.5 um (about 1 nA per 100 um at VSG 0) and the amplifier output reaches within 0.1 V of VIN.
     - In part. The sizing report ``doc/ldo_sizing.rst`` gives 0.013 nA through a 525 um pass device of L 0.5 um at VSG 0.1 V and ``ff_hot``, against 176.5 nA, and 1033 nA at L 0.15 um, so L 0.5 um stays. On the schematic of ``ldo_fvf`` (750 um drawn) ``iq`` is 0.62 uA at ``ff_hot`` and the DC error at most +0.32% there (``doc/ldo_fvf.rst``); the rows wait for the layout (``ldo_fvf:spec:vout_err_hi``, ``ldo_fvf:spec:iq``).
   * - R8
     - medium
     - ``signoff`` plants each fault in a copy that keeps the built layout unless the entry rebuilds it. Both planned patches would leave the clean GDS and SPICE in place, and neither fault would be caught.
     - Every ``[[fault]]`` entry rebuilds with ``build = "make block"`` on relative paths. A test holds that the reference netlist rebuilt under ``ccap_open`` equals the clean one.
     - Nothing yet. The fault entries and that test come at build step 7 (``faults:boost_mirror_shrink``, ``faults:ccap_open``, ``ldo_fvf:faults``).
   * - R9
     - medium
     - About 500 runs, 42 of them transients of a 1 uF regulator at 0.5 to 3 minutes each, plus three fault copies, put CI at 51 to 105 minutes against its 60.
     - The mismatch rows sweep line and load inside each run (210 runs instead of 420), the load step keeps only the rising edge, start-up stops just past 2 ms and the stretch aggressor runs at three corners. Testbench times are measured on 2 cores at build step 6, before the faults are added.
     - Run, with a thin margin. ``doc/ldo_fvf.rst`` section 6 times every bench with one thread. CI pinned to two cores took 40 minutes 11 s, 25.5 of them for the ``ldo_fvf`` rows, and the extracted sign-off with its fault copies is estimated at 54.5 minutes before the block's layout checks (``misses:ci_budget_extracted``). The two sampled own rows share one run a sample, and the line step and start-up run once a corner.
   * - R10
     - medium, in part rejected
     - The plan was read as leaving locked pending rows with nothing failing under them at early steps, with no way to list a row again once it was dropped.
     - Rejected in part, because the lock check accepts any project row that matches a locked row, so a row can be listed again when its family arrives failing. The plan now states the rule. A ``signoff`` row stands only while an item fails under it, unbuilt items stand under the project's own keys, and failing tests or probe finds stand as ``tests:`` or ``misses:`` rows.
     - Covered by the lock comparison of ``signoff run`` and the ``signoff/pending`` list that CI prints.

2. Cases of the second review
=============================

A second review of the plan worked three more cases through the detector and
the load-step testbench. None of the circuits they concern exists yet, so none
has been simulated. Every number below was recomputed once by hand and holds,
with the one assumption stated in its row. The cases are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 9 38 28 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - State
   * - S1
     - high
     - Mismatch can leave the boost on for good. At rest the MN2 copy of the comparator sinks the MP1 current against a pfet source of half that current. In weak inversion this 2:1 margin is n·VT·ln 2, about 18 mV of threshold error at -40 C (VT 20.1 mV, n about 1.3). With 7 mV rms of combined nfet and pfet pair mismatch that is 2.6 sigma, and about 0.5% of parts cross it. The comparator is then asserted at DC and the boost draws 10 to 30 uA against the specification's 1.5 uA Iq. The ``iq`` row and the detector study run without mismatch, and the only mismatch rows measure VOUT error, which stays within limits with the boost on.
     - When the parts are built, the detector DC case and the ``iq`` testbench run with mismatch samples at every corner. The comparator must stay off and Iq must stay below 1.5 uA at 3 sigma.
     - In part. The row ``rest_margin`` of ``signoff/ldo_parts.toml`` holds ln(sink over source) above 0 at 3 sigma over 30 samples at every corner, with the comparator output held at half of VIN (``benches/rest.sp``, worst mean minus 3 sigma 0.61 at ``ss_cold`` and ``ss_hot``). ``iq`` of ``ldo_fvf`` stays at 0.39 to 0.68 uA in 210 samples, run by ``signoff sim`` only until the block's layout is signed off (``misses:detector_dc_mismatch``).
   * - S2
     - high
     - Settling is judged against a final VOUT that may not have settled. The ``loadstep`` run ends about 60 us after the edge. An 80 mV dip whose bottom falls about 20 us after the edge and recovers with a 100 us time constant is still 54 mV low at 60 us (1.146 V). The 3% band around 1.146 V (1.112 V to 1.180 V) is entered about 4 us after the edge on the way down and the dip never leaves it, so the testbench reports about 4 us. Against 1.2 V the true settling is about 100 us, twice the specification's 50 us. With the recovery counted from the edge instead, VOUT at 60 us is 44 mV low and the true settling about 80 us, which still fails.
     - The final VOUT is taken from a separate DC operating point at 5 mA, and VOUT must stay within 3% of it from 50 us to the end of the run.
     - Built. ``benches/loadstep.sp`` takes the final VOUT from a separate operating point at 5 mA and reports the last time VOUT is outside 3% of it, or the whole run where it ends outside. ``tests/test_transient.py`` holds the case of this row (80 mV recovering with 100 us) above 50 us, a recovery of 20 us within 1 us, and a run that ends outside the band at the run's length.
   * - S3
     - high
     - The sub-nA output current of the comparator can use up the undershoot time. Once MN2 cuts off, only the pfet source (half the MP1 current, 1 nA typical and below 0.8 nA at ``ss_cold`` with a PTAT bias) charges the comparator output. 20 fF of gate, drain and wiring capacitance takes 20 us to reach 0.8 V, and at 4.9 mV/us VOUT is then about 100 mV low before the boost starts. The schematic without wiring capacitance can pass, and the failure appears only after layout.
     - The MN2 copy and the pfet source of the comparator are scaled up together by about ten, keeping their ratio. The detector study gets a trip-delay limit at ``ss_cold`` with estimated wiring capacitance on the comparator output.
     - Run, and failing. The sink and source are copies of twenty MN2 and ten MP1 fingers, and the trip cases of ``studies/detector`` load the comparator output with its estimated wiring (89.5 fF from the extraction and a 50 um route). At 4.9 mV/us the boost asserts after 11.7 us at ``ss_cold`` against the 5 us limit written before the run, at every corner (``misses:detector_trip_4p9``).

3. Review of the gate driver and detector changes
=================================================

A review of the plan's changes for scheme C, the boost path, the detector
rest margin and the settling definition found five more cases. They are
listed in the following table with what covers each today.

.. list-table::
   :header-rows: 1
   :widths: 5 9 38 28 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - State
   * - C1
     - critical
     - A source follower loses a VGS at one end of the swing. At ``ff_hot`` with no load an nfet follower leaves the gate at 1.23 V, and at ``ss_cold`` with 5 mA a pfet follower cannot pull the gate below 0.56 V.
     - The gate driver is a unity-gain buffer with common-source output devices in a local loop.
     - Built and run. The ``ea`` block takes the driver as a parameter (``gate_driver`` in ``adaptivetiles/blocks/ldo_fvf/ldo.py``): a ``pfet_01v8_lvt`` pair, an nfet pull-down and a pfet pull-up, both common-source, in a unity-gain loop. ``tests/test_ldo.py::test_driver_follows_and_swings_to_the_rails`` holds the gate within 5 mV of its input from 0.2 to 1.2 V and within 0.1 V of each rail at ``tt``, ss, ff, sf and fs (1.4 mV and 53 mV at worst). In the block the gate sits at 0.212 V at ``ss_cold`` and 5 mA and 0.49 V below VIN at ``ff_hot`` with no load, and the driver's own loop holds 64.9 to 77.0 deg (``studies/loop`` section 3).
   * - C2
     - high
     - Fractions of the load current sized at 5 mA give 25 to 35 deg at 300 uA and 1 mA, and a live adaptive sink forms a positive local loop of gain 0.42 at 1 mA.
     - Fractions sized over the whole load range, the tap pole cancelled, every local loop's gain recorded.
     - In part. ``studies/loop`` adds loads of 300 uA and 2 mA, where scheme C's margin is lowest (48.2 deg at ``ss_cold`` and 300 uA), sizes the OTA's load tail at twice the sense excess over the whole range, and records the driver's own margin. The ff network across the upper divider half covers the tap pole. The loops through the sense device are not measured on their own (``misses:adaptive_loop_gain``).
   * - C3
     - high
     - With T of 2.3 at 100 kHz and the gate following half of VIN, PSRR at 100 kHz and 5 mA is 37.5 dB against 40 dB.
     - abs(T) of at least 5 at 100 kHz, or a driver whose gain from VIN to the gate is at least 0.95.
     - Met on the schematic with scheme D. PSRR at 100 kHz and 5 mA is 43.6 dB at ``ss_cold`` at worst, with T(100 kHz) of 6.7 dB at ``ss_cold`` and 4.3 dB at ``sf`` and the gate following VIN with a gain of 1.00 to 1.01 (``studies/loop/README.rst`` section 9). The row waits for the layout (``ldo_fvf:spec:psrr_100k``).
   * - C4
     - high
     - Boost current in one driver branch pulls the gate to VSS with FAST high, and at power-up node C starts at 0 V, so the comparator holds the boost on while VOUT rises.
     - Boost into the OTA tail and equally into both driver branches; the ``loop`` deck fails unless VOUT regulates; the detector is held off until the bias is ready.
     - In part. The ``detector`` block has the READY input (BOOST = SNK and READY, or FAST), and the ``bias`` block raises READY 0.6 to 0.9 ms after the start of a 100 us VIN ramp, after node C has settled at every corner (``studies/bias/README.rst``). The boost feeds the OTA tail, and the gate driver through a tail share and a pull-up of twice that share with no switched sink (review D1 and D2), so forcing it on moves the gate by 0.6 mV at ``ff_hot`` without load (``tests/test_loop.py``). ``benches/loop.sp`` stops with an error unless VOUT is within 3% of 1.2 V at its operating point, and ``tests/test_loop.py`` holds that with VOUT 10% low. ``benches/startup.sp`` prints when READY last rises and the highest BOOST before it, and start-up overshoots by 0.84% at most (``doc/ldo_fvf.rst`` section 5).
   * - C5
     - moderate
     - A part with 19.5 mV of comparator mismatch at -40 C rests at a margin of 0.95, so the boost stays on, and no row runs ``iq`` or the rest margin with samples.
     - The rest margin as ln of the current ratio in a sampled row at 3 sigma; ``iq`` in a sampled row where every sample holds.
     - In part. The row ``rest_margin`` of ``signoff/ldo_parts.toml`` (30 samples, 3 sigma, every corner) passes with 7.1 to 9.2 sigma of margin. ``signoff/ldo_fvf.toml`` runs ``iq_sampled`` (0.43 to 0.82 uA in 210 samples) and ``rest_margin`` on the block (0.57 at 3 sigma at ``ss_cold`` at worst) at every corner, but as stretch rows that gate nothing until the block's layout is signed off (``misses:detector_dc_mismatch``).

4. Review of scheme D, the boost path into the driver and the floorplan
=======================================================================

The schematic of scheme C missed the PSRR row, and its boost changed no
undershoot even for a step from idle. The plan then gained scheme D, a boost
path into the gate driver with two rows for a step from idle, and the
floorplan and layout rules. A review of that change found five more cases.
They are listed in the following table with what covers each today.

.. list-table::
   :header-rows: 1
   :widths: 5 9 38 28 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - State
   * - D1
     - critical
     - 1 uA of boost added to the driver's tail with equal currents in both output branches leaves the pull-down at 50 nA while the pair's gm rises about fifty times. The driver's own margin at 1 uA of load falls from 73 to 77 deg to about -75 deg, so the driver oscillates whenever the boost asserts at light load, and ``pm_boost_on`` at the VOUT probe cannot see it.
     - The driver's boost share goes to its tail, and about twice that share as a pull-up from VIN into the gate node with no switched sink. The driver's margin with the boost on is a figure of the loop study.
     - Built and run. The driver's boost share is 100 fingers of W 0.42 L 4 um on the boost mirror's gate into its tail (0.94 to 1.04 uA), and the pull-up 200 fingers of the same unit into the gate (1.91 to 2.16 uA), so the pull-up is twice the share at every corner. ``studies/loop/driver.sp`` with the tails block and BOOST, at seven corners and seven loads, gives at least 66.8 deg with the boost on and 64.8 deg with it off (``studies/loop/README.rst`` section 6). With the pull-up held off the same deck gives -73.9 deg at 1 uA, the state of this finding, and the driver passes through it only during the 0.3 us by which the pull-up's gate lags the share's.
   * - D2
     - high
     - Equal switched currents in both driver branches are no DC balance. W 1 L 0.5 mirrors of a 1 uA reference sink 1.172 uA against 0.957 uA sourced at ``ff_hot``, which drives the gate to VSS with FAST high and no load.
     - No switched sink, and a ``loop`` run at ``ff_hot`` without load with FAST forced.
     - Built and run. The boost path has no switched sink. ``tests/test_loop.py::test_forced_boost_leaves_the_gate_at_ff_hot_without_load`` runs the ``loop`` deck at ``ff_hot`` without load with FAST forced, and holds VOUT within 3% of 1.2 V and the gate within 0.1 V of where it sits with FAST low (0.6 mV apart).
   * - D3
     - high
     - An ``nfet_01v8_lvt`` pair at 0.6 V leaves its tail a VDS of 0.6 V less the pair's VGS, 0.07 V at 3.4 uA of adaptive tail and 0.02 to 0.05 V with the boost at ``ss_cold``, against 80 mV.
     - Scheme D is a ``pfet_01v8_lvt`` pair folded into an output stage with a ``pfet_01v8`` mirror load from VIN. An nfet pair is tried only with a tail that carries neither adaptive nor boost current.
     - Built and run. Scheme D (``ea_folded`` in ``adaptivetiles/blocks/ldo_fvf/ldo.py``, the block's default) is a ``pfet_01v8_lvt`` pair with its n-well on its common source, folded into ``nfet_01v8`` sinks and cascodes with a ``pfet_01v8`` mirror from VIN, and its sinks copy a replica of the whole tail. Every tail, sink and cascode keeps at least 90 mV at ``ss_cold`` and ``sf`` with 5 mA and the boost on (``studies/loop/README.rst`` section 9.4), and the headroom check of ``tests/test_scheme_d.py`` fails a tail just below 4 VT. No nfet pair was tried.
   * - D4
     - high
     - The CI estimate of 54.5 minutes on two cores counts two fault copies and leaves out the block's DRC, LVS and extraction, the idle-step testbench and three more fault entries, about 80 to 86 minutes in all.
     - Every testbench and fault entry of later steps is counted when CI is measured at the layout step, and MOS instances and run lengths are cut before the faults are added.
     - In part. The netlist writes a device of 100 fingers or more (the pass device and the three boost outputs) as one instance with the kit's multiplier, which brought the reference netlist from 821 transistor instances back to 275 and a mismatch sample of the ``detector`` testbench from 7.8 s to 2.9 s (``doc/ldo_fvf.rst`` section 6). The block's DRC, LVS and extraction and the fault entries are not measured yet (``misses:ci_budget_extracted``).
   * - D5
     - moderate
     - The boost mirror's output is ten W 1 L 0.5 fingers. A width of 1/100 is below the kit's minimum, so the patched ``make block`` exits 2 and ``signoff`` counts the crash as no catch.
     - Every boost output is drawn as at least 100 unit fingers, and the patch keeps one of each hundred.
     - In part. Every boost output is a whole multiple of 100 fingers (100 into the OTA tail from a ten-finger reference, 100 and 200 into the gate driver), so a patch that keeps one of each hundred keeps 1, 1 and 2 fingers. The fault entries come with build step 7b (``faults:boost_mirror_shrink``).

The same review drew 54 tiles and blocks that the project had never built,
from the README's commands and accepted ranges, and found nine drawing
failures from four defects: latch-up of fingers wider than about 14 um, a
block's channel overlapping the channel of a block it holds (``ea``), an
n-well ring too close outside a deep n-well ring, and a deep n-well around an
n-well ring that left the inner p-well open. Each failing case is now a cell
of ``signoff/tiles.toml`` or ``signoff/ldo_parts.toml``, listed in
``doc/primitives.rst`` section 8, and every sub-block of ``ldo_fvf`` is signed
off alone in ``signoff/ldo_parts.toml``.

5. Upkeep of the table
======================

A row changes when the test or run that covers it lands, and its last column
then names that test or ``signoff`` row in place of the build step. Later work
that changes the architecture is reviewed in the same way, by one reviewer who
had no part in it and reads only the requirements and the changed plan. Its
findings are added here with the same columns.
