.. ============================================================================
.. design_review.rst  Review findings and the tests that cover them
.. ============================================================================

Design review
=============

1. Findings of the first review
-------------------------------

The first review of the architecture, *Design review of the first release*,
found the failing cases below. Each row gives the fix made in the architecture,
the test or run that covers it, and the state of that test in this project. A
state of open means that the test does not exist yet, and the item stands in
``signoff/pending``. A figure of the failing case is the review's own estimate.
Every other figure names its run, by the letter of section 13.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 1
     - With equal densities the shared source node of an alternating loop sits
       at 0 V, so its sink has no V_DS and the loop turns into two mirrors at
       the THD crest.
     - high
     - Outer sources returned to a node near 0.19 V, or densities set apart, so
       the node keeps 4 U_T at every signal level.
     - Operating-point test on the schematic at ss and −40 °C, at rest and at
       the THD crest.
     - passing at rest at every corner and at the crest at ss and tt:
       ``test_every_loop_device_keeps_4_ut`` (run A); listed miss at the ff
       crest (finding 19)
   * - 2
     - One drain of W/L 30/1 at 50 nA on an integrating node limits the DC gain
       to about 73, and two drains with a designed loss give 26 to 28 dB.
     - high
     - Drains on the integrating nodes cascoded until their conductance is
       below a third of the designed loss at 125 °C.
     - ``ac.dc_gain_db`` on the schematic at three corners, and after
       extraction.
     - passing on the schematic: ``dc_gain/schematic`` in sign-off reads
       30.8 to 34.0 dB (run A), and ``test_dc_gain_at_least_30_db``; after
       extraction open
   * - 3
     - A dummy with its diffusions on the rail shorts the end device's outer
       terminal to the rail.
     - high
     - A dummy's diffusions are tied to the net that they abut, and its gate to
       the off rail.
     - Sign-off LVS of ``row_end_drain`` and ``translinear_core``, whose rows
       end on drains and on loop sources.
     - passing: ``lvs`` in ``signoff run signoff/integrator.toml`` (run A),
       and ``test_every_row_ends_in_dummies``
   * - 4
     - Doubling one device moves ω_u by (1 + r)/2 and offsets the output, so
       the fault can stay inside 60 to 140 kHz.
     - high
     - ``cerloom.sizing`` predicts the faulted ω_u from both loops. The design
       is never re-centred to catch the fault.
     - The patched schematic at three corners against the prediction, and the
       ``doubled_w`` fault.
     - ``doubled_w`` caught by ``unity_gain_frequency/schematic`` (run A);
       the prediction is a listed miss in 22 of 24 cases (run A, finding 17)
   * - 5
     - With m = 1 the class-AB halves swing 1,200 to 1, and the slope factor's
       drift gives −27 dB THD at ss and −33 dB at ff.
     - high
     - m, I_q and loop W/L chosen together, trough sources lifted 0.15 V, loop
       gates counted in C.
     - ``distortion.thd_db`` on the schematic at ss and ff before layout.
     - met on the schematic: ``thd/schematic`` in sign-off gives −43.5,
       −41.5 and −40.9 dB at tt, ss and ff (run A, section 6); after
       extraction open
   * - 6
     - The matching check passes an empty constraints file, a row with two
       dummies at one end, and a group inside a neighbour's ring.
     - medium
     - Zero groups fail, every loop and mirror device must be in a group, each
       row end needs its own dummy, and the innermost ring holds one group.
     - Unit tests of those cases, a ring gap of one grid step and a garbled
       GDS.
     - passing: ``tests/test_rules.py``, ``make check-matching``, and the
       ``missing_guard_ring`` and ``missing_dummy`` faults (run A)
   * - 7
     - The kit's mismatch gives an output offset of 170 to 530 % of I_b, and
       the enable and supply rows pass only on a matched netlist.
     - medium
     - The stretch row is printed as unmet. The long-form enable and supply
       benches run on 40 mismatch seeds.
     - The 40-sample ``offset`` row, and the long-form mismatch runs.
     - measured: the stretch row reads a sigma of 989 % of I_b (run A), and
       the mismatch runs are in section 7
   * - 8
     - The next release's rows keep ``signoff/pending`` non-empty, so the first
       release cannot be cut.
     - low
     - No change. The integrator's milestone is SIGNOFF PASS of its own
       configuration.
     - ``make test`` prints the list on every run.
     - passing

2. Finding of the first sign-off
--------------------------------

Running sign-off LVS on the first gallery cells showed that the fix of finding
3 does not hold as the architecture states it. The architecture expects LVS to
drop a dummy whose source equals its drain as a shorted dummy. Sign-off drops
only a device whose drain, gate and source are all one net, so a dummy with its
diffusions on a drain net and its gate on VSS is compared as a real device.
Every gallery schematic therefore lists its row-end dummies with their ties
(for example ``XDA DA VSS DA VSS`` in ``row_end_drain``), and LVS proves each
tie instead of dropping the device. A dummy whose diffusions and gate all sit
on the rail, as in ``pmos_mirror``, is still dropped. The integrator's
schematic must list its dummies in the same way.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 9
     - A dummy with source equal to drain and its gate on the off rail is not
       dropped by LVS, so a schematic without it fails.
     - high
     - Dummies are written in the schematic with their ties.
     - Sign-off LVS of ``row_end_drain`` and ``translinear_core``.
     - passing: ``lvs`` in ``signoff run signoff/integrator.toml`` (run A)

3. Cases of the second review
-----------------------------

A second review of the architecture and the specification raised three cases,
found by reading, whose figures are the review's own estimates. Each held for
the architecture as written. None of the parts that they concern is built yet,
so each stands as a project row of ``signoff/integrator.toml`` with its rule in
the row's description, and in ``signoff/pending`` until its bench exists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 28 20 14

   * - No.
     - Case
     - Rule for the design
     - Project row
     - State
   * - 10
     - A cascoded current source on a loop leg has no headroom at ss, −40 °C
       and 0.76 V once the loop device's V_GS rises at the THD crest.
     - Every source device of a loop leg keeps 4 U_T at the THD crest at every
       corner. The budget counts the lift, the crest V_GS and every device in
       the stack at 0.76 V before sizing.
     - ``crest_headroom``
     - open, no bench yet (finding 19)
   * - 11
     - While EN is low nothing sinks the input currents, so the pins charge
       towards the sensor's supply and the loops start from an overdriven
       input. The enable bench switches the inputs on with EN and never enters
       that state.
     - INP and INN are held at a defined low-impedance level while EN is low,
       and the enable bench keeps both input currents on before, during and
       after the EN edge.
     - ``enable_held``
     - open, no bench yet; finding 21 saw the pins above the supply
   * - 12
     - With the kit's mismatch the output moves by several I_b after EN rises,
       with a time constant of at least 36 us, so most dies miss the 50 us
       enable row while the matched netlist passes.
     - The enable row holds on each of 40 mismatch samples. A start-up phase
       that keeps the same DC solution is one way to meet it.
     - ``enable_settling_mismatch``
     - missed, 218 to 481 us over 40 samples (run A)

Case 10 was checked with one loop leg on the kit's models, in
``benches/leg_headroom.sp``. The leg has a 0.15 V lifted source, one
``nfet_01v8_lvt`` of W/L 30/1 as a diode, and a two-device ``pfet_01v8_lvt``
source biased by a low-voltage cascode replica, at I_q = 40 nA. The deck ran at
the ss corner (−40 °C, 0.76 V) and at tt (27 °C, 0.80 V) in run D. The table
below gives the leg current against its target.

.. list-table::
   :header-rows: 1

   * - Leg current
     - ss, −40 °C, 0.76 V
     - tt, 27 °C, 0.80 V
   * - I_q
     - 0.981 of target, cascode V_SD 116 mV
     - 1.000
   * - 18 I_q
     - 0.877, cascode V_SD 32 mV
     - 0.974
   * - 35 I_q
     - 0.757, cascode V_SD 25 mV
     - 0.928
   * - Supply for 1 % at 18 I_q
     - 0.970 V
     - 0.875 V

At ss the source device of the stack keeps 4.4 to 5.0 U_T (88 to 101 mV, run
D), and the cascode takes the whole shortfall. The ideal bench sinks of the
replica pull the cascode gate below VSS from 8 I_q upwards at ss (run D), so a
leg biased from real devices would lose more. The case therefore holds, and the
integrator's sizing must choose a source structure that fits, such as one long
device without a cascode or a smaller lift.

4. Gallery measurements
-----------------------

The wiring of ``translinear_core`` was compared between twins in the
extracted netlist that ``signoff run signoff/integrator.toml`` writes. Every
capacitor of each net is summed by ``benches/twin_wiring.py`` (run H). Each
twin is drawn as the other's mirror image, with twin tracks side by side and
swapped between the two channels, and twin jumpers at mirrored places. The
twins' wiring capacitance then agrees within 1.6 % on every net but the gates
of M4 and M4P, which differ by 4.4 % (16.2 fF against 16.9 fF). That
difference is coupling to neighbouring tracks, whose jumpers run on opposite
sides. A layout drawn before the twins were mirrored, which the project does
not keep, differed far more.

The regulated cascode ``hcrc_mirror_n`` holds the drain of M1 at
V_GS(M1) − V_GS(M3), and its sizes must keep that at 4 U_T or more at every
corner. ``test_drain_of_m1_keeps_4_ut`` runs the schematic on the kit's models
at tt, ss and ff with 1, 10 and 100 nA at the input and 10 nA on the OTA, and
passes at every point (run A).

5. Findings of the schematic design
-----------------------------------

The integrator's schematic was designed on the kit's models at tt, ss and ff
with the runs that ``tests/test_integrator.py`` repeats. The table below gives
what the design met on the way, and where each case stands. Cases seen on
sizings or variants that the project does not keep are described without
figures.

.. list-table::
   :header-rows: 1
   :widths: 4 34 28 20 14

   * - No.
     - Case
     - Fix or state
     - Test or run
     - State
   * - 13
     - M2's current must be copied into the integrating node by a PMOS
       diode. At ss a plain diode takes too much of the supply at the crest,
       and at ff a ``pfet_01v8_lvt`` leaks 3.6 nA per square at V_GS = 0 with
       V_T0 of 0.16 V (run F), so no plain diode serves both corners.
     - Each PMOS diode is level-shifted by an NMOS follower of 600 squares
       (W/L 300/0.5) at 0.5 nA.
     - ``test_dc_gain_at_least_30_db``, ``test_pmos_diodes_keep_6_ut``
     - fixed
   * - 14
     - A PMOS diode short of saturation compresses its copy, which acts as
       negative loss. At ff, with too little V_SD across the diode, it
       cancelled the circuit's own loss and the halves latched.
     - The diodes keep 6 U_T or more at ff.
     - ``test_differential_mode_is_a_lossy_integrator``,
       ``test_pmos_diodes_keep_6_ut`` at rest and at the crest at every
       corner
     - passing at rest and at the crest at tt and ss; listed miss at ff. On
       the committed schematic P1, P1P, P2 and P2P keep 130.0 to 149.1 mV at
       rest against 206 mV, and at the crest P1 keeps 53.4 mV and P2P
       71.1 mV (run P). The differential mode stays lossy and the halves
       recover from a split start (section 9.3)
   * - 15
     - A cross copy taken from the integrating node of the other half has no
       limit, while the PMOS supply of M2's current has one. Once the copy
       exceeds it, one half decays to zero and the block stays latched.
     - The cross copy is taken through the other half's PMOS output mirror and
       an NMOS mirror, so it cannot exceed what the same PMOS supplies.
     - ``test_halves_recover_from_a_split_start``
     - fixed
   * - 16
     - The flipped followers that hold VREF and each shared source node B
       oscillated before the capacitors below were added, for VREF carries
       picofarads and they had no dominant pole.
     - MIM capacitors of 2.07 pF at the VREF follower's drain (CF) and
       0.053 pF at each D4 node (C4, C4P) (run G).
     - ``test_no_limit_cycle_after_a_split_start``, which holds the
       peak-to-peak swing of the output to 1 nA and of VREF, DF, B, BP, D4 and
       D4P to 0.1 mV from 1.6 to 2 ms after a split start;
       ``test_halves_recover_from_a_split_start``
     - passing at tt, ss and ff
   * - 17
     - Doubling one loop device sets the halves apart by a static offset, and
       the crossing then falls well below (1 + r)/2 of its nominal value.
     - No change to the design. Every loop device's doubling leaves the 60 to
       140 kHz band at one corner or more, in the prediction and in the
       simulation.
     - ``test_one_sided_prediction_within_15_percent``,
       ``test_doubling_leaves_the_band_somewhere``
     - listed miss in 22 of 24 cases of the prediction (run A);
       ``test_doubling_leaves_the_band_somewhere`` passes for every device
       (run A)
   * - 18
     - The response followed m K I_b/(n U_T C) only at low frequency, and a
       second pole pulled the crossing below it. That pole was the
       compensation capacitor of each B follower. With 0.98 pF on each D4
       node (attempt 6) the crossing read 96.5 kHz at tt, and with 0.053 pF
       (attempt 9) 109.2 kHz (runs B and G). The split start still recovers
       with 0.053 pF, which is committed (run A).
     - Pole located and moved. With L = 1 um the integrating region reads
       136.4 kHz at tt against 199.5 kHz from the equation (run E), a gap not
       yet located.
     - ``test_equation_matches_the_integrating_region_at_tt``,
       ``test_equation_matches_the_crossing_at_tt``
     - listed miss
   * - 19
     - At the crest at ff and 125 °C, M4P keeps only 2.5 U_T (85.2 mV,
       run E), and 2.2 U_T (75.2 mV, run P) on the committed schematic.
     - Open, with the ``crest_headroom`` row.
     - ``test_every_loop_device_keeps_4_ut``
     - listed miss
   * - 20
     - After EN rises the PMOS mirror gates, held at VDD while EN is low,
       slew down on their 0.5 nA follower sinks, so the legs' currents build
       up slowly. The outputs settle in 218, 573 and 129 us at tt, ss and ff
       (run A).
     - Open. The gates need a start-up path that is off in normal operation.
       Holding VREF's sink on while EN is low, removing the pull-ups, a
       coupling capacitor from ENB to each gate, and a short pulse from EN
       that pulls the gates down were tried on variants that the project does
       not keep. None met the row at every corner, and after the pulse VREF's
       overshoot (finding 21) lifted the gates again at tt and ss.
     - ``enable_settling/schematic`` in sign-off
     - missed
   * - 22
     - The constant sink on each integrating node, placed against the latch,
       is itself a loss. Raising it from 2.0 to 2.3 nA (attempts 10 and 12)
       lowered the DC gain by 1.0 to 1.2 dB and improved THD by 1.4 to 1.7 dB
       (run B), for THD here is set by the signal swing.
     - The sink is 2.3 nA and sets the DC gain to 30.8 to 34.0 dB, so THD
       meets −40 dB with 0.9 dB to spare while the DC gain keeps 0.8 dB
       (run A).
     - ``dc_gain/schematic`` and ``thd/schematic`` in sign-off
     - fixed
   * - 21
     - Right after EN rises, the input currents flow into VREF before its
       follower sinks them, so VREF rises and INP and INN rise above the
       supply. The follower's PMOS source hangs on PB, which comes down from
       VDD on 10 nA, so the follower is unpowered when the inputs start. A
       smaller compensation capacitor on the follower changed nothing.
     - Open, with case 11 and the ``enable_held`` row. The start needs a
       sequence that holds VREF until the bias is up.
     - ``benches/enable.sp`` with the inner nets probed, in runs that the
       project does not keep
     - open

The DC gain is set by the loss of the constant sink on each integrating node
(finding 22), with the slope factor's drift and the mirrors' finite
saturation adding to it, and reads 30.8 to 34.0 dB on the schematic (run A).
A fraction α of the output fed back is not needed, so α is zero and
``cerloom.sizing`` draws no such copy. The DC gain at ss keeps only 0.8 dB
above the 30 dB row (run A), because a higher gain costs THD there.

6. Distortion attempts
----------------------

The THD row was run on the schematic with ``benches/distortion.sp`` at every
sizing below, each a ``cerloom.sizing`` variant of the attempt that its change
names, at tt, ss and ff with the corners' capacitor models. The table gives the
THD in dB from run B, which reruns every attempt on the supply, ac and
distortion benches, and the rows other than THD that miss or keep the least
margin. Attempts 1, 6 and 12 write the device lines of the schematics committed
at 53c4a99, 88ff8a1 and cc4c775, and attempt 12 is the committed sizing.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt
     - ss
     - ff
     - Other rows
   * - 1
     - loop W/L 60/2 and 120/2, m = 4, PMOS 4/4, follower 100/0.5, MIM 28 um,
       B follower capacitors of 0.98 pF, node sink 2.0 nA
     - −32.0
     - −30.0
     - −28.7
     - all met
   * - 2
     - as 1 with m = 6, MIM 36 um
     - −34.7
     - −24.6
     - −22.2
     - all met
   * - 3
     - as 2 with loop W doubled (120/2 and 240/2), MIM 20 um
     - −13.3
     - −12.8
     - −2.5
     - the ff operating point is off: supply 0.26 uA, DC gain −108 dB, no
       crossing
   * - 4
     - as 1 with loop L = 1 um (30/1 and 60/1), MIM 44 um
     - −38.3
     - −39.6
     - −26.9
     - DC gain 28.8 dB at ss
   * - 5
     - as 4 with m = 6, MIM 52 um
     - −39.4
     - −40.0
     - −29.0
     - all met
   * - 6
     - as 5 with PMOS 2/4 and follower 200/0.5
     - −38.1
     - −37.4
     - −34.9
     - all met
   * - 7
     - as 6 with loop W/L 40 and 80
     - −36.2
     - −34.3
     - −35.0
     - all met
   * - 8
     - as 6 with PMOS 2.5/4
     - −38.4
     - −38.3
     - −33.3
     - all met
   * - 9
     - as 6 with B follower capacitors of 0.053 pF
     - −42.3
     - −39.7
     - −38.8
     - all met
   * - 10
     - as 9 with PMOS 2.25/4 and follower 300/0.5
     - −42.0
     - −39.9
     - −39.5
     - all met
   * - 11
     - as 10 with a node sink of 2.4 nA
     - −44.2
     - −42.3
     - −41.6
     - all met, DC gain 30.3 dB at ss
   * - 12
     - as 10 with a node sink of 2.3 nA
     - −43.5
     - −41.5
     - −40.9
     - all met

Halving the loop devices' length, which quarters their gate capacitance at a
given W/L, gave the first large step (attempts 1 and 5). The second came from
the B followers' compensation capacitors (attempts 6 and 9), whose pole also
shaped the response at 1 kHz. At ff the PMOS diodes set the figure: widening
the unit PMOS from 2/4 to 2.5/4 (attempts 6 and 8) made ff 1.6 dB worse and ss
0.9 dB better. The last step traded DC gain for swing through the node sink.
Attempt 12 is committed and meets the row at every corner on the schematic
(runs A and B).

7. Die-level figures
--------------------

The figures below are of attempt 12, the committed sizing, at tt on the kit's
mismatch models with sign-off's fixed seeds. The supply and offset figures come
from run C and the enable figures from run A. Of the mismatch figures only the
offset (a stretch row) and the enable settling (the project row
``enable_settling_mismatch``) are bound by a row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - 40 mismatch samples
   * - Supply current, EN high
     - 0.825 uA
     - 0.751 to 2.263 uA, sigma 0.259 uA
   * - Supply current, EN low
     - 0.072 nA
     - 0.070 to 0.074 nA
   * - Output offset
     - below 0.0001 % of I_b
     - −1577 to 3048 % of I_b, sigma 989 %
   * - Enable settling
     - 218 us
     - 218 to 481 us

The offset sigma is above the 170 to 530 % that finding 7 estimated from the
loop devices alone, since the PMOS mirrors of 9 um² (W/L 2.25/4) add their own
share. The offset lifts the class-AB currents, so many dies draw more than
1 uA. Case 12 of the second review holds: no sample settles within 50 us.

8. Findings of the third review
-------------------------------

A third review read the documents and tests of commit cc4c775 against its
sign-off run, read every gallery GDS back with KLayout's device extractor, and
drew random generator parameters through ``signoff run --only drc,lvs``. The
table below gives each of its findings, the fix, the test or run that covers
it, and its state. Run I is the sign-off of the fixed gallery.

.. list-table::
   :header-rows: 1
   :widths: 4 30 26 26 10

   * - No.
     - Failing case
     - Fix
     - Test or run
     - State
   * - 23
     - The README said that the integrator held its specification after
       extraction. It has no layout and misses the enable row.
     - The README states the schematic's figures and the open rows.
     - Run A
     - fixed
   * - 24
     - The pair generator's docstring said that LVS drops a row-end dummy as
       a shorted dummy (section 2 shows that it does not).
     - The docstring says that sign-off drops only a device whose drain, gate
       and source are one net, so every schematic lists its dummies.
     - ``lvs`` of every gallery cell in run I
     - fixed
   * - 25
     - ``designed_loss`` was tested with DC gains that no run makes, and
       raised with the signed-off ones.
     - ``designed_loss``, ``loss_w`` and ``loss_l`` removed, as α is zero.
     - ``test_schematic_holds_no_designed_loss``
     - fixed
   * - 26
     - The device-data test compared with 0.417 V, 0.251 V and n = 1.27 from
       a run not in the tree.
     - Compared with a single-device deck written apart, at three corners.
     - ``test_gate_voltages_match_an_independent_deck``,
       ``test_slope_factor_matches_an_independent_deck``
     - passing
   * - 27
     - This review's figures disagreed with the code and the runs (20 of 24,
       1167 %, 2.3 U_T, 1 pF, 200 squares, a table of two attempts).
     - Figures corrected, and each names a run of section 13.
     - Runs A to H
     - fixed
   * - 28
     - Finding 16's oscillation was judged at one instant, so a limit cycle
       would pass.
     - Peak-to-peak of the output and of VREF, DF, B, BP, D4 and D4P over
       1.6 to 2 ms after a split start. Under Gear integration the committed
       sizing settles with C4, C4P and CF removed too (a run outside the
       suite), so no kept test shows that the capacitors are needed.
     - ``test_no_limit_cycle_after_a_split_start`` at tt, ss and ff
     - passing
   * - 29
     - Finding 14's 6 U_T across each PMOS diode at ff had no test.
     - The test checks P1, P1P, P2 and P2P at rest and at the crest.
     - ``test_pmos_diodes_keep_6_ut``
     - listed miss at the ff crest: P1 keeps 2.3 U_T and P2P 3.4 U_T (run E)
   * - 30
     - The HCRC's claim of 4 U_T at M1's drain at every corner had no test.
     - The test runs tt, ss and ff at 1, 10 and 100 nA.
     - ``test_drain_of_m1_keeps_4_ut``
     - passing
   * - 31
     - Silent fallbacks: the matching check read the first subcircuit when
       the named one was missing, ``spice.corners`` read any unknown R or C
       value as nom, and the check exempted every device named D from the
       grouping rule.
     - Each fails with one line. Dummies are named in the constraints'
       ``exempt`` list.
     - ``test_schematic_without_the_top_cell_fails``, ``tests/test_spice.py``,
       ``test_dummies_need_their_exemption``
     - passing
   * - 32
     - Three device and group tests asserted nothing beyond the absence of
       an exception.
     - Each reads gates, fingers, nets and pins back from what it draws.
     - ``test_longest_length_draws``, ``test_narrowest_finger_draws``,
       ``test_eight_devices_draw``
     - passing
   * - 33
     - ``benches/leg_headroom.sp`` named the kit's path.
     - Decks take the models from ``PDK_ROOT`` through
       ``python -m cerloom.spice DECK --corner NAME``.
     - ``test_no_bench_names_the_kit_itself``, ``test_kit_comes_from_pdk_root``
     - passing
   * - 34
     - The matching check's failing cases were written to pytest's temporary
       folder.
     - Their constraints, schematics and drawing recipes are committed in
       ``tests/cases/rules``. The GDS is written at test time.
     - ``tests/test_rules.py``
     - passing
   * - 35
     - ``hcrc_mirror_n`` had M1 and M2 4.25 um apart, P1 and P2 and N1 and
       N2 2.25 um apart, and B and T 40.5 um apart. A 1:8 cascode mirror of
       one-finger units had MI and MO 0.425 um apart.
     - A row that reads the same both ways is drawn as its left half and that
       half's mirror image, and a reversed second row as the first's point
       mirror. B and T sit side by side at the centre of the OTA row. A
       one-finger input device is drawn as two mirrored units.
     - ``tests/test_matched_geometry.py``, ``make check-matching``, the new
       gallery cell ``cascode_mirror_n8`` in run I
     - fixed
   * - 36
     - Source and drain directions were not balanced: in a four-device PMOS
       quad MA, MB and MD had every finger one way, and in the HCRC M1 was
       0/2 and M2 1/1.
     - Units are turned by the mirroring above, and the generator refuses
       rows whose matched sets would differ in centroid or direction.
     - ``test_quad_rows_repeated_match``,
       ``test_hcrc_mirror_fingers_face_each_way_equally``, the new gallery
       cell ``quad_cc_p`` in run I
     - fixed
   * - 37
     - ``unit_array`` of five NMOS units of W/L 6.02/0.35 in two fingers
       failed LVS (7 devices in the layout, 5 in the schematic), because its
       row-end dummies landed on drains.
     - The bottom row is the top row turned by 180°. A half of an odd number
       of fingers, and each end dummy, has its own diffusion, so every dummy
       lies on the rail.
     - ``tests/test_array.py``, the new gallery cell ``unit_array_5n`` in run I
     - fixed
   * - 38
     - Inner diffusion breaks had no dummy gate, so the inner units of
       ``translinear_core`` faced isolation while its end units faced a
       dummy.
     - Every diffusion island ends in a dummy on the net that it abuts, and
       the schematics list them. The area cost is in the library guide.
     - ``test_every_active_gate_shares_both_diffusions``,
       ``test_schematic_lists_every_dummy``, ``lvs`` in run I
     - fixed
   * - 39
     - Two builds of one source differed in their GDS timestamps.
     - The gallery writes GDS without timestamps.
     - ``tests/test_gallery_bytes.py``
     - passing
   * - 40
     - The matching check passed three faulted copies of ``row_end_drain``:
       an AABB order, met3 over one matched device, and one finger turned by
       90°.
     - Checks of centroid, orientation, direction balance and metal over
       matched devices, with the constraints' ``form`` and ``matched``.
     - ``test_aabb_order_fails_on_centroids``,
       ``test_met3_over_one_device_fails``,
       ``test_turned_finger_fails_on_orientation``, and the limit cases of
       ``tests/test_rules.py``
     - passing
   * - 41
     - Random draws with an L of an odd number of 5 nm steps (for example
       0.655 and 3.705 um) failed DRC, because each contact's edges were
       snapped apart and the cut shrank below its size.
     - The gate's centre is snapped before its contacts are drawn.
     - ``test_cuts_keep_their_size_at_any_length_on_the_grid``,
       ``test_every_cut_keeps_its_size``
     - fixed

The random draws were run with scratch configurations that the project does
not keep: 30 unit arrays, 12 pair and cascode mirror groups and 6 two-row
point-mirror groups passed DRC and LVS after the fix of finding 41. Ten
random orders that do not read the same both ways were refused by the pair
generator with a line naming the mismatched devices. No interdigitated group
was drawn at random.

9. Second revision of the schematic
-----------------------------------

The second revision answers the project's issue on real dies, skewed process
and the equation. The kit's corners sf and fs (27 °C, 0.80 V, nominal R and C)
were added to ``signoff/integrator.toml``, with the project rows
``supply_mismatch`` and ``crest_headroom``. The committed sizing levels each
PMOS diode with a PMOS diode of 48/1 in its own well (F1, F2) instead of an
NMOS follower, carries 1.5 nA in each gate sink, feeds M4 from a narrower P4
(1.4/4), uses mirror units of 3.7/4, lengthens each B sink to 6 um and the
VREF diode to 5.6 um, and sinks 2.0 nA from each integrating node. The output
gain m is 7, with 56 um MIM capacitors.

The table below gives the committed schematic from run N
(``signoff sim signoff/integrator.toml supply ac distortion headroom
--schematic --corner tt,ss,ff,sf,fs -j 3``), the enable row from run Q
(``signoff run -j 3 signoff/integrator.toml``) and, for the mismatch figures,
run O (``signoff sim signoff/integrator.toml supply --schematic --samples 40
-j 3`` and ``signoff sim signoff/integrator.toml offset --schematic --corner
tt --samples 40 -j 3``). Run Q repeats every figure of run N and run O's
supply figures.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
     - sf
     - fs
     - Limit
   * - Supply current
     - 0.828 uA
     - 0.826 uA
     - 0.852 uA
     - 0.903 uA
     - 0.773 uA
     - ≤ 1 uA
   * - Unity-gain frequency
     - 99.0 kHz
     - 112.5 kHz
     - 89.4 kHz
     - 115.9 kHz
     - 89.7 kHz
     - 60 to 140 kHz
   * - DC gain
     - 33.51 dB
     - 32.75 dB
     - 35.23 dB
     - 35.09 dB
     - 32.24 dB
     - ≥ 30 dB
   * - THD
     - −48.8 dB
     - −42.6 dB
     - −43.1 dB
     - −46.4 dB
     - −51.0 dB
     - ≤ −40 dB
   * - Enable settling
     - 55.3 us
     - 638 us
     - 27.7 us
     - 85.8 us
     - 26.9 us
     - ≤ 50 us
   * - ``crest_headroom``
     - 39.1 mV
     - −14.6 mV (N1P)
     - −83.8 mV (P1)
     - 27.6 mV
     - 50.1 mV
     - ≥ 0 mV
   * - ``supply_mismatch``, 40 samples
     - 0.754 to 2.983 uA, 16 over 1 uA
     -
     -
     -
     -
     - ≤ 1 uA each
   * - Output offset, 40 samples
     - sigma 1147 % of I_b, input-referred sigma 21 % of I_b
     -
     -
     -
     -
     - stretch, 2 %

Every binding row but enable is met at five corners on the schematic, and the
DC gain and THD each keep at least 1.5 dB, 2.24 dB at fs and 2.57 dB at ss.
The supply keeps 97 nA at sf. The rows ``crest_headroom`` and
``supply_mismatch`` are missed, and each stands as out of reach with the
records below.

9.1 Supply against a static offset
----------------------------------

A static differential input stands in for an input-referred offset. Run M
(``build/venv/bin/python benches/attempts.py --sweep``) sweeps it at tt on
attempt 1 of the second series, the schematic of commit cc4c775, and on the
last, the committed sizing, with the ac bench's circuit, a DC sweep of the
input difference split equally between INP and INN, and the VDD current. The
table gives the supply and the output difference.

.. list-table::
   :header-rows: 1

   * - Static input
     - Supply, cc4c775
     - Output, cc4c775
     - Supply, committed
     - Output, committed
   * - 0
     - 825 nA
     - 0
     - 828 nA
     - 0
   * - 4 nA
     - 880 nA
     - 179 nA
     - 886 nA
     - 189 nA
   * - 8 nA
     - 1029 nA
     - 357 nA
     - 1038 nA
     - 378 nA
   * - 12 nA
     - 1234 nA
     - 536 nA
     - 1246 nA
     - 567 nA
   * - 20 nA
     - 1725 nA
     - 891 nA
     - 1733 nA
     - 937 nA
   * - 30 nA
     - 2383 nA
     - 1324 nA
     - 2379 nA
     - 1386 nA

Past a few nanoamperes the supply rises by 1.3 to 1.5 times the output
offset. The output legs draw m times the sum of the two halves' currents, which
is at least the output difference itself, so the offset's cost cannot fall
below one. The rest (P1, P1X, P2 and P2C) falls as c/m with c near 3, so a
larger m with a smaller quiescent current lowers it, and a smaller m raises it.
On the committed sizing the limit of 1 uA is reached at a static input of
about 7 nA. The 40 samples give an input-referred sigma of 21 % of I_b,
8.4 nA, and the largest of 40 draws lies near 2.4 sigma, 20 nA, where the
supply is about 1.7 uA. Passing every sample needs the input-referred sigma
near 2.9 nA, about 2.9 times lower, with the DC gain held at 31.5 dB or more.

9.2 Attempts of the second revision
-----------------------------------

Each attempt is an entry of the second series of ``benches/attempts.py``, a
``cerloom.sizing.Sizing`` built from the attempt that its change names, written
by ``schematic_text`` and run at five corners through the bodies of
``benches/supply.sp``, ``benches/ac.sp``, ``benches/distortion.sp`` (THD by
``benches/fft.py``) and ``benches/headroom.sp`` by ``cerloom.spice.run``,
three runs at a time. The supply over mismatch is the runner's tt mismatch
section with ``.option seed`` 1 to 10, not sign-off's seeds. Attempt 1 is the
schematic of commit cc4c775 (attempt 12 of the first series), attempt 18 the
one of commit 41f2cbe, and attempt 31 the committed sizing, whose figures
agree with sign-off's (run N). Attempts 1 to 18 come from run J, 19 to 29
from run K and 30 and 31 from run L. The least headroom names the device and
its static input's sign.

.. list-table::
   :header-rows: 1
   :widths: 4 30 22 10 10 14 14

   * - Attempt
     - Change
     - THD at tt, ss, ff, sf, fs (dB)
     - Least DC gain
     - Unity gain
     - Least headroom
     - Supply, 10 seeds
   * - 1
     - committed schematic of cc4c775
     - −43.5, −41.5, −40.9, −32.1, −32.8
     - 30.76 dB (ss)
     - 78 to 98 kHz
     - −70 mV (fs, P1P)
     - 0.843 to 1.307 uA, 6 over
   * - 2
     - 1 with mirror units 4.5/8
     - −49.0, −43.3, −22.4, −28.1, −35.3
     - 30.74 dB (ss)
     - 52 to 69 kHz
     - −61 mV (fs, P1)
     - 0.851 to 1.184 uA, 4 over
   * - 3
     - 1 with followers of W = 150 um
     - −44.5, −42.4, −37.0, −36.6, −33.1
     - 30.96 dB (ss)
     - 80 to 119 kHz
     - −77 mV (fs, P1P)
     - 0.854 to 1.326 uA, 6 over
   * - 4
     - 1 with gate sinks of 1.5 nA
     - −42.8, −40.6, −33.1, −37.9, −33.4
     - 30.98 dB (fs)
     - 93 to 124 kHz
     - −89 mV (ff, P1)
     - 0.867 to 1.352 uA, 6 over
   * - 5
     - 1 with m = 4, MIM 42.5 um
     - −43.1, −41.9, −38.3, −31.2, −31.6
     - 27.21 dB (ss)
     - 79 to 98 kHz
     - −70 mV (fs, P1P)
     - 0.700 to 1.067 uA, 3 over
   * - 6
     - 1 with node sinks of 1.9 nA
     - −41.5, −39.2, −39.1, −29.2, −32.2
     - 32.20 dB (ss)
     - 78 to 98 kHz
     - −74 mV (fs, P1)
     - 0.873 to 1.455 uA, 6 over
   * - 7
     - 1 with m = 12, output units 1.125/4, mirror units 2.25/8, P4 1/8, MIM 36.8 um
     - −38.5, −38.8, −21.8, −34.3, −32.9
     - 29.52 dB (ss)
     - 68 to 83 kHz
     - −126 mV (ff, M4)
     - 0.811 to 1.014 uA, 1 over
   * - 8
     - 7 with node sinks of 1.3 nA
     - −33.2, −31.9, −12.0, −26.2, −28.3
     - 34.82 dB (ss)
     - 68 to 82 kHz
     - −137 mV (ff, M4)
     - 0.886 to 1.215 uA, 6 over
   * - 9
     - 1 with PMOS diode shift 2/1 and the cross copy's sources on VSS
     - −22.6, −27.1, −11.7, −20.3, −35.7
     - 31.36 dB (fs)
     - 116 to 171 kHz
     - −216 mV (ff, MXD)
     - 0.852 to 1.357 uA, 6 over
   * - 10
     - 7 with the changes of 9
     - −39.9, −38.7, −20.4, −38.8, −40.9
     - 30.18 dB (fs)
     - 140 to 190 kHz
     - −272 mV (ff, MXDP)
     - 0.838 to 1.038 uA, 4 over
   * - 11
     - 1 with PMOS diode shift 6/1 and gate sinks of 1.5 nA
     - −47.9, −41.2, −45.2, −44.5, −52.3
     - 31.64 dB (fs)
     - 116 to 177 kHz
     - −66 mV (ff, P1P)
     - 0.906 to 1.461 uA, 8 over
   * - 12
     - 7 with the changes of 11
     - −39.9, −38.7, −21.0, −38.6, −41.1
     - 30.29 dB (fs)
     - 139 to 202 kHz
     - −131 mV (ff, M4P)
     - 0.926 to 1.132 uA, 8 over
   * - 13
     - 14 with mirror units 6.75/4
     - −50.1, −42.2, −37.7, −48.3, −50.7
     - 31.71 dB (fs)
     - 85 to 110 kHz
     - −97 mV (ff, P1P)
     - 0.835 to 1.189 uA, 6 over
   * - 14
     - 11 with shift diode 24/1, P4 1.4/4, node sinks of 1.9 nA, VREF diode 5.6 um, B sinks 6 um long
     - −46.8, −40.2, −46.5, −43.8, −50.8
     - 31.06 dB (fs)
     - 89 to 123 kHz
     - −72 mV (ff, P1)
     - 0.803 to 1.277 uA, 5 over
   * - 15
     - 14 with mirror units 4.5/4, output units 2.25/2, node sinks of 1.8 nA
     - −37.5, −35.7, −33.8, −37.2, −37.6
     - 35.25 dB (fs)
     - 130 to 171 kHz
     - −91 mV (ff, P1P)
     - 1.029 to 1.480 uA, 10 over
   * - 16
     - 15 with gate sinks of 2 nA and shift diode 32/1
     - −37.5, −35.8, −34.5, −37.3, −37.7
     - 35.21 dB (fs)
     - 130 to 172 kHz
     - −87 mV (ff, P1P)
     - 1.046 to 1.497 uA, 10 over
   * - 17
     - 14 with gate sinks of 2 nA and shift diode 32/1
     - −47.0, −40.2, −48.0, −44.0, −51.0
     - 31.03 dB (fs)
     - 89 to 124 kHz
     - −67 mV (ff, P1P)
     - 0.817 to 1.319 uA, 6 over
   * - 18
     - 14 with mirror units 3.4/4 (committed at 41f2cbe)
     - −47.9, −41.5, −43.2, −45.5, −50.5
     - 31.36 dB (fs)
     - 89 to 120 kHz
     - −84 mV (ff, P1)
     - 0.818 to 1.181 uA, 6 over
   * - 19
     - 18 with MIM 56 um
     - −47.8, −41.2, −43.3, −45.4, −50.4
     - 31.36 dB (fs)
     - 79 to 106 kHz
     - −84 mV (ff, P1)
     - 0.818 to 1.181 uA, 6 over
   * - 20
     - 19 with node sinks of 1.8 nA
     - −47.3, −40.3, −43.1, −44.9, −49.9
     - 31.81 dB (fs)
     - 79 to 106 kHz
     - −85 mV (ff, P1)
     - 0.819 to 1.216 uA, 6 over
   * - 21
     - 18 with mirror units 4.0/4
     - −48.3, −41.7, −41.6, −46.1, −50.3
     - 31.48 dB (fs)
     - 88 to 118 kHz
     - −87 mV (ff, P1P)
     - 0.821 to 1.153 uA, 6 over
   * - 22
     - 18 with m = 7, MIM 56 um
     - −48.1, −41.3, −43.6, −45.6, −50.9
     - 32.69 dB (fs)
     - 90 to 120 kHz
     - −84 mV (ff, P1)
     - 0.888 to 1.290 uA, 6 over
   * - 23
     - 22 with node sinks of 2.0 nA
     - −48.6, −42.2, −43.8, −46.0, −51.3
     - 32.26 dB (fs)
     - 90 to 120 kHz
     - −82 mV (ff, P1)
     - 0.881 to 1.256 uA, 6 over
   * - 24
     - 29 with mirror units 4.8/5.6
     - −50.1, −41.7, −47.1, −47.8, −51.7
     - 32.44 dB (fs)
     - 79 to 104 kHz
     - −76 mV (ff, P1)
     - 0.887 to 1.245 uA, 6 over
   * - 25
     - 29 with mirror units 6.8/8
     - −55.6, −40.8, −60.4, −53.0, −54.6
     - 32.53 dB (fs)
     - 64 to 85 kHz
     - −68 mV (ff, P1P)
     - 0.883 to 1.268 uA, 3 over
   * - 26
     - 29 with m = 8, MIM 60 um
     - −49.1, −42.2, −43.6, −46.5, −51.7
     - 33.48 dB (fs)
     - 89 to 118 kHz
     - −84 mV (ff, P1)
     - 0.955 to 1.341 uA, 8 over
   * - 27
     - 29 with gate sinks of 1.0 nA and shift diode 16/1
     - −48.1, −42.1, −41.5, −45.9, −49.8
     - 32.34 dB (fs)
     - 89 to 116 kHz
     - −88 mV (ff, P1)
     - 0.867 to 1.228 uA, 6 over
   * - 28
     - 29 with mirror units 4.5/4
     - −49.3, −42.6, −41.1, −47.1, −51.1
     - 32.46 dB (fs)
     - 88 to 116 kHz
     - −89 mV (ff, P1P)
     - 0.890 to 1.236 uA, 6 over
   * - 29
     - 23 with mirror units 3.7/4
     - −48.8, −42.3, −43.0, −46.4, −51.2
     - 32.33 dB (fs)
     - 89 to 119 kHz
     - −84 mV (ff, P1)
     - 0.884 to 1.237 uA, 6 over
   * - 30
     - 31 with mirror units 4.8/5.6
     - −50.0, −41.9, −47.3, −47.8, −51.4
     - 32.36 dB (fs)
     - 79 to 101 kHz
     - −76 mV (ff, P1P)
     - 0.876 to 1.226 uA, 6 over
   * - 31
     - 29 with shift diode 48/1 (committed)
     - −48.8, −42.6, −43.1, −46.4, −51.0
     - 32.24 dB (fs)
     - 89 to 116 kHz
     - −84 mV (ff, P1)
     - 0.872 to 1.215 uA, 6 over

The PMOS diode shift cured the skewed corners. Its drop is a PMOS V_SG, so the
loop's drains follow the PMOS instead of the NMOS, and THD at sf and fs went
from −32 dB to −45 and −50 dB (attempts 1 and 14). With output units of
L = 2 um beside a diode of L = 4 um the unity gain and the supply rose by
about 1.5 times (attempts 15 and 16), so the output mirror keeps the diode's
length. Moving the cross copy's sources to VSS leaves MXD near zero V_GS at the
ff trough, where it leaks (attempts 9 and 10).

On attempt 18 the DC gain kept 1.36 dB at fs and THD 1.47 dB at ss. The node
sinks move both in opposite directions at once: 1.8 nA gained 0.45 dB of DC
gain at fs and lost 1.2 dB of THD at ss (attempts 19 and 20), and a larger
MIM alone lowered the unity gain and THD at ss with it (attempt 19). The output
gain m moves the DC gain at every corner without moving the core. With m = 7
and the MIM scaled to 56 um the unity gain stays where it was and the DC gain
rises by 1.3 dB (attempt 22), which pays for node sinks of 2.0 nA that bring
THD at ss to −42.2 dB (attempt 23). Mirror units of 3.7/4 and a 48/1 shift
diode then trade ff against ss (attempts 29 and 31). The committed sizing keeps
2.24 dB of DC gain at fs and 2.57 dB of THD at ss, and the supply rises by
about 60 nA, for the seventh output unit draws its share.

Three attempts were aimed at the supply over mismatch (24 to 26). Mirror units
of 1.8 times the area left 6 of 10 seeds over 1 uA. At 3.7 times the area 3 of
10 were over, but the mirror gates' load took the unity gain to 64.5 kHz at ff
and THD to −40.8 dB at ss. A larger m (8, attempt 26) put 8 of 10 over,
because the output legs draw m times the halves' currents. Passing every
sample needs the offset's variance about 8.4 times lower, under 12 % of
today's. The loop NMOS and the other devices outside the mirrors already hold
14 %, so the loop devices would have to grow as well as the mirrors, whose
gate pole at ff (finding 9) already reads 1.82 times the unity gain. The row
therefore stands as out of reach.

Three attempts were aimed at the crest headroom (27, 28 and 30), besides the
committed shift diode of 48/1 (31). At the ff trough the starved half's PMOS
diode carries so little current that its V_SG falls under 4 U_T (137 mV), and
the shift makes its V_SD smaller still. At the ss crest the same device needs
so much V_SG that its gate sink keeps under 4 U_T (80 mV). Wider PMOS units
help ss and hurt ff (attempt 28), smaller gate sinks hurt ff (attempt 27), and
longer mirror units of 4.8/5.6 lift ff by 8 mV (attempt 30) but load G1 so
that its sink carries only 2.16 times its slew at ff, against 3 (finding 10),
so that attempt is not taken. No sizing closes both ends, so the row stands as
out of reach.

9.3 Leads and findings of the revision
--------------------------------------

The table below gives each lead of the issue and findings 9 and 10 of the
review of the revised plan, with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 30 24 16

   * - Case
     - Fix or state
     - Test or run
     - State
   * - 86 % of the offset's variance comes from the PMOS mirrors, and the offset
       lifts the class-AB currents past 1 uA on most dies.
     - Sweep of supply against a static offset (9.1). The supply rises by 1.3
       to 1.5 times the output offset. Larger mirrors and other output gains
       were tried (attempts 2, 7, 24, 25 and 26).
     - ``supply_mismatch`` in sign-off
     - out of reach, 16 of 40 over 1 uA
   * - Each mirror gate falls on a 0.5 nA sink.
     - Sinks of 1.5 nA (N1, N2) with a wide shift diode.
     - ``test_every_sink_carries_three_times_the_gate_slew_at_ff``
     - passing
   * - The NMOS follower shift moves the loop's drain window with the skew
       between NMOS and PMOS.
     - PMOS diode shift, its bulk on its source.
     - ``thd/schematic`` at sf and fs in sign-off
     - met, −46.4 and −51.0 dB
   * - M4 carries P4's current, not I_b.
     - ``cerloom.sizing.built_unity_gain`` takes M4's current from the
       operating point.
     - ``test_m4_carries_less_than_its_bias_ratio``,
       ``test_equation_within_15_percent_of_the_integrating_region``
     - passing; listed miss
   * - At the static crest, devices outside the loop lose saturation too.
     - ``benches/headroom.sp`` lists 37 devices and names the one that sets
       the margin.
     - ``crest_headroom`` in sign-off
     - out of reach, −14.6 mV at ss and −83.8 mV at ff
   * - Finding 9: every mirror gate's pole at ff above three times the unity
       gain.
     - ``cerloom.sizing.gate_pole`` and ``check_gate_poles``. G1 reads 1.82
       times at ff, for nine PMOS units of 14.8 um² and the 48 um² shift diode
       sit on it.
     - ``test_every_mirror_gate_pole_is_three_unity_gains_at_ff``
     - listed miss
   * - Finding 10: every follower sink at least three times C_G · dV_G/dt at
       the ff crest.
     - ``cerloom.sizing.gate_slew`` and ``check_sinks``. Mirror units of
       4.8/5.6 (attempt 30) would break it, at 2.16 times.
     - ``test_every_sink_carries_three_times_the_gate_slew_at_ff``
     - passing
   * - DC gain and THD at least 1.5 dB inside their limits at every corner.
     - m = 7 with the MIM scaled to 56 um, node sinks of 2.0 nA, mirror units
       of 3.7/4 and a 48/1 shift diode (attempts 22, 23, 29 and 31).
     - ``dc_gain/schematic`` and ``thd/schematic`` in sign-off
     - met, 2.24 dB at fs and 2.57 dB at ss
   * - Finding 14 at rest at ff: P1, P1P, P2 and P2P keep 130.0, 145.5,
       149.1 and 135.0 mV against 6 U_T (206 mV).
     - Not fixed by sizing. The DC transfer at 0.1 Hz stays positive and the
       halves recover from a split start at tt, ss and ff, so the latch that
       finding 14 met does not occur on the committed schematic.
     - ``test_pmos_diodes_keep_6_ut``,
       ``test_differential_mode_is_a_lossy_integrator``,
       ``test_halves_recover_from_a_split_start``
     - listed miss at rest and at the crest at ff; passing

9.4 Equation
------------

``cerloom.sizing.built_unity_gain`` gives ω_u = m K I_M4/(n U_T C), with M4's
own current and n of M1 from its operating point (I_D over g_m U_T), and C the
MIM with the gates of M1 and M4. ``tests/test_equation.py`` runs it at tt on
the committed schematic (run P). The equation gives 123.8 kHz against
104.5 kHz for the integrating region, 18.6 % above it, so the test stands as
a listed miss. With I_b in place of M4's current the equation gives
141.7 kHz (``test_equation_matches_the_integrating_region_at_tt``, a listed
miss). The remaining gap is not located. M4's current and n were not printed
by this run.

9.5 One-sided change
--------------------

``tests/test_integrator.py`` was run on the committed schematic (run P).
Doubling M1 or M2 is predicted at 0.75 of 89.4 to 112.5 kHz, that is 67.0 to
84.4 kHz, inside the band, so ``test_doubling_leaves_the_band_somewhere`` is a
listed miss for M1, M2, M1P and M2P, and
``test_one_sided_prediction_within_15_percent`` is a listed miss in all 24
cases. The planted fault doubles M3P, which the law moves by 1.5 to 134 to
169 kHz, and sign-off's fault run catches it (run Q).

10. Findings of the review of the revised plan
----------------------------------------------

The review of the revised plan, *Design review of the first release*,
section 3, raised findings 9 to 13. The table below gives where each stands.
Findings 9 and 10 are detailed in section 9.3.

.. list-table::
   :header-rows: 1
   :widths: 6 30 26 26 12

   * - Finding
     - Failing case
     - Fix
     - Test or run
     - State
   * - 9
     - The offset lifts the supply past 1 uA on most dies, and mirrors large
       enough to cure it put the P1 gate's pole below the unity gain at ff.
     - Supply against a static offset measured (9.1); mirrors, output gain
       and sinks tried in attempts 2, 7 and 24 to 26 of the second series.
     - ``supply_mismatch`` in sign-off;
       ``test_every_mirror_gate_pole_is_three_unity_gains_at_ff``
     - out of reach, 16 of 40 over 1 uA; the gate pole is a listed miss at
       1.82 times
   * - 10
     - Each mirror gate fell on a 0.5 nA sink, and a PMOS precharge switch
       on that gate leaks more than the sink at ff.
     - Sinks of 1.5 nA with a wide shift diode. Precharge switches on the
       mirror gates are taken up by the start sequence.
     - ``test_every_sink_carries_three_times_the_gate_slew_at_ff``
     - passing; the switches are open with the enable rows
   * - 11
     - A router pitch of width plus spacing is not clean once vias land,
       stacked pads on met3 and met4 fall under the minimum area, and a met3
       track beside a MIM plate breaks the wide-metal and capm rules.
     - ``cerloom.route`` routes on a 0.5 um grid with met3 and met4 on every
       second track, draws every pad at its layer's minimum area, and grows
       its obstructions by the layer spacings, the wide-metal rules, capm.11
       to met3 and capm.8 and capm.5 to via2 and via3.
     - drc of ``routed_halves`` in run R, with vias on neighbouring met1
       tracks, a stack from li1 to met4 and a met3 route 1.35 um from a MIM
       plate; ``tests/test_route.py``
     - passing
   * - 12
     - The mirror mode never checked a net against its own image, so a
       crossing twin, a via beside the axis and an ABBA capacitor array
       across the axis each short.
     - Every pin must map onto its twin's, or ``RouteError`` names both nets.
       Twin routes keep each layer's spacing from the axis, and crossing
       twins cross through one crossover. C and CP strings belong to the
       integrator's layout.
     - lvs of ``routed_halves`` in run R; ``make check-twins`` (A and AP
       within 0.03 %); ``tests/test_route.py``
     - passing for the router; open for the block, which is not laid out
   * - 13
     - The planted ``doubled_w`` on M3P can pass after extraction, while
       doubling M1 or M2 moves ω_u further out of band.
     - On the revised schematic the prediction for M1 and M2 (× 0.75) lies
       inside the band, and the fault stays on M3P, where the schematic's
       unity-gain row catches it (9.5).
     - the ``doubled_w`` fault in sign-off; ``test_doubling_leaves_the_band_somewhere``
     - caught on the schematic; listed miss for M1, M2, M1P and M2P; the
       extracted block is open

11. Start sequence
------------------

The start sequence answers the project's issue on the enable rows and the
disabled supply. It is written by ``cerloom.sizing.start_sequence`` from kit
devices only, and its sizes are the last block of fields of
``cerloom.sizing.Sizing``.

While EN is low the block draws no bias current of its own. IBIAS stays on the
reference diode MB and on the gates of every NMOS sink, and the sinks' sources
share the node NS, which the switch SN opens. PB, DF and the four PMOS mirror
gates are pulled to VDD, and VG to VSS. DF at VDD turns MFS fully on, so VREF is
clamped near VSS, and the input currents pass through M3 and M3P into that
clamp. INP and INN therefore sit one diode drop above VSS, at the voltage of
IBIAS, which ``test_inputs_held_at_the_reference_diode`` holds within 20 mV. Each integrating capacitor C is held at the reference
diode's V_GS through SA, while the switches SM1 and SM1P open the sources of M1
and M1P, so the state device carries no current.

When EN rises the events below follow in order, each started or ended by a
condition sensed on the circuit.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Step
     - Started by
     - Ended by
   * - Bias
     - SN closing with EN; IBIAS is already settled on the sink gates
     - PB down, sensed by PT, whose current lifts VLOW
   * - Mirror gates
     - START, high from EN rising; each gate has a start sink of two
       reference currents (TG and KG), equal on G1 and G2 so that the
       integrating node sees no net current
     - P1 and P1P carrying ``gate_threshold`` (70 nA) on average, sensed by PG
       and PGP against NG
   * - VREF
     - PB down; VG is lifted by PDB through SDB, four PD currents, and MF then
       pulls DF down from VDD
     - VG within about 20 mV of its final value, sensed by MT against PT
   * - Release
     - both sensors agreeing; the latch (LS1, LS2 and the cross-coupled
       inverters) sets DONE and clears START
     - EN falling, which resets DONE through LR

After release every start sink is open and SDB is off, and the latch holds
START low until EN falls. The gates' start sinks pull each gate below its
final value, and the gates then rise on the loop's own current through F1 and
F2, which is the fast direction. Every switch on a mirror gate is an NMOS
(TG1, TG2, TG1P, TG2P). Its far side is the drain of its open start sink, held
near VSS, so its V_GS is zero with the gate at VSS rather than negative. Each
leaks less than 0.2 nA at tt, ss and ff after release
(``test_start_switches_off_after_release``), against the gate's follower sink
of 1.5 nA. The gate pull-ups S1 and S2 stay PMOS of 0.42/8 um, since only a
PMOS pulls a gate to VDD. The start logic uses PMOS of L = 4 um or more,
because at ff and 125 °C a ``pfet_01v8_lvt`` of shorter length leaks several
times more per square at the full V_SD, which sank a first version of the latch.

The enable and enable_held benches step the simulation with Gear's method.
Trapezoidal steps rang on the latch's nodes and left a jitter of more than
1 % on the output currents, so the settling window never closed at tt and fs.

11.1 Figures at five corners
----------------------------

The table below gives the committed schematic at commit 6ecff24 from run S6,
which ends ``SIGNOFF PARTIAL integrator (not signed off): 0 passed; open:
spec``.
The figures of the second revision (commit 41f2cbe, section 9) are given in
parentheses where a row existed then.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
     - sf
     - fs
     - Limit
   * - Supply current
     - 0.806 uA (0.771)
     - 0.816 uA (0.768)
     - 0.829 uA (0.784)
     - 0.874 uA (0.840)
     - 0.752 uA (0.715)
     - ≤ 1 uA
   * - Unity-gain frequency
     - 101.3 kHz (102.1)
     - 119.3 kHz (116.2)
     - 88.6 kHz (89.0)
     - 118.9 kHz (119.7)
     - 89.1 kHz (89.9)
     - 60 to 140 kHz
   * - DC gain
     - 32.71 dB (32.76)
     - 31.93 dB (32.05)
     - 34.27 dB (34.30)
     - 34.31 dB (34.35)
     - 31.29 dB (31.36)
     - ≥ 30 dB
   * - THD
     - −47.6 dB (−47.9)
     - −42.8 dB (−41.5)
     - −43.0 dB (−43.2)
     - −45.3 dB (−45.5)
     - −49.7 dB (−50.4)
     - ≤ −40 dB
   * - Enable settling
     - 30.5 us
     - 29.7 us
     - 27.7 us
     - 29.9 us
     - 30.8 us
     - ≤ 50 us
   * - ``enable_held``
     - 30.5 us
     - 29.7 us
     - 27.6 us
     - 29.9 us
     - 30.8 us
     - ≤ 50 us
   * - ``supply_disabled``
     - 0.22 nA
     - 0.033 nA
     - 84.1 nA
     - 0.34 nA
     - 2.65 nA
     - ≤ 50 nA
   * - ``crest_headroom``
     - 37.8 mV
     - −21.0 mV
     - −83.2 mV
     - 26.2 mV
     - 49.1 mV
     - ≥ 0 mV
   * - ``enable_settling_mismatch``, 40 samples
     - 28.5 to 372.2 us, 1 within 50 us
     -
     -
     -
     -
     - ≤ 50 us each
   * - ``supply_mismatch``, 40 samples
     - 0.746 to 1.553 uA, 14 over 1 uA
     -
     -
     -
     -
     - ≤ 1 uA each
   * - Output offset, 40 samples
     - sigma 763 % of I_b
     -
     -
     -
     -
     - stretch, 2 %

The supply rises by 34 to 48 nA over the second revision. The two sensors
keep drawing current after release (PT through MT, and PG and PGP through NG),
and the split of the rise among them was not measured. The DC gain keeps 1.29 dB at fs and THD 2.8 dB at ss. The DC gain
is still short of the 1.5 dB that extraction needs (section 5.8 of the
architecture), as it was at 1.36 dB before. Sign-off noted that the operating
points of the supply, headroom and offset benches converged only through
ngspice's transient fallback. The start latch has two stable states while EN is
high, and the cause was not located further.

11.2 Attempts
-------------

Each attempt is named by the commit or the ``benches/start_attempts.py``
attempt that made it and the run that measured it. Variants run on copies of
the schematic from scripts that the project does not keep are described in
the text without figures.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Attempt
     - Change
     - Figures
   * - 6310e05 (``signoff/pending``)
     - revised schematic, no start sequence
     - enable 53.5, 623, 30.6, 59.9 and 28.8 us at tt, ss, ff, sf and fs
   * - e9dec52 (runs S1, S2)
     - start sequence with source switches of 4 um
     - enable 28.7, 24.4, 23.2, 25.6 and 28.7 us; enable_held 28.6, 24.4,
       23.2, 25.5 and 28.6 us; supply_disabled 0.18, 0.033, 74.7, 0.23 and
       2.64 nA; DC gain 32.27, 30.75, 33.97, 34.00 and 30.54 dB; THD −45.4,
       −41.1, −42.6, −44.1 and −45.6 dB; enable over 40 samples at tt 27.0 to
       352.9 us
   * - 71debac (run S3)
     - source switches of M1 and M1P widened to 40 um
     - enable 30.4, 28.4, 27.2, 29.6 and 30.6 us; supply_disabled 84.2 nA at
       ff; DC gain 32.71, 31.92, 34.30, 34.31 and 31.28 dB; THD −47.6, −42.8,
       −43.8, −45.3 and −49.7 dB; enable over 40 samples at tt 28.3 to
       372.2 us
   * - ``strong_start`` (run S5)
     - start sinks of four reference currents, VG start source of eight PD
       currents
     - enable 33.4, 30.2, 26.2, 32.6 and 32.8 us; over 40 samples at tt 31.4
       to 372.4 us, 1 within 50 us
   * - ``node_sink_doubled`` (runs S4, S5)
     - NK of 5.7 um, which halves the differential time constant
     - over 40 samples at tt 35.2 to 138.9 us, 3 within 50 us; DC gain 26.3,
       25.3, 27.8, 28.2 and 24.7 dB, under the 30 dB row
   * - ``pmos_l_8`` (run S4)
     - PMOS mirror, output and source units of L = 8 um
     - supply_disabled 45.2 nA at ff; unity gain 35.5 kHz and THD −26.5 dB at
       ff, DC gain 23.8 dB at ss
   * - 6ecff24 (run S6)
     - VG start switch SDB of L = 16 um, committed
     - section 11.1

The source switches SM1 and SM1P sit in the translinear loop. At 4 um they run
in weak inversion at ss and −40 °C, and their resistance cost 1.3 dB of DC gain
at ss and 0.8 dB at fs against the second revision. At 40 um the DC gain is
back within 0.13 dB, and THD at ss is 1.3 dB better, at 9.5 nA more of
disabled supply at ff. Variants without the start sinks, with a start phase
that held each integrating node at IBIAS, or with the integrating nodes at VSS
while EN is low, were slower at ss or drew far more than 50 nA with EN low,
because M1 conducted through the forward-biased well of F1.

11.3 Disabled supply
--------------------

The disabled supply is leakage of devices held off, and it reaches the row
only at ff and 125 °C. A ``pfet_01v8_lvt`` of L = 4 um leaks about 4 nA per
square there at V_SG = 0. The table below lists the largest leaks at ff on
commit b1c33f8 from run S4, whose total of 84.2 nA agrees with run S3.

.. list-table::
   :header-rows: 1

   * - Device
     - Leak at ff
   * - P1O and P1OP, 5.1 squares each, into the output pins
     - 21.0 nA each
   * - SM1 and SM1P
     - 4.1 nA each
   * - SDF, carrying the leak of MF from DF into VREF
     - 4.2 nA
   * - S1 and S1P
     - 3.8 nA each
   * - P1X, P1XP, P2C, P2CP
     - 3.6 to 3.7 nA each
   * - S2, S2P, P4, P4P, PD, SDB and the start logic
     - 0.1 to 2.4 nA each

P1O and P1OP alone hold 42 nA of the 50 nA row, because their drains are the
output pins, which the bench holds at VDD/2. A source switch in the PMOS rail
does not help, since a switch large enough to keep a few millivolts of drop
at the crest leaks as much as the devices it cuts, and a switch in the drain
runs at mid-rail, where neither device type conducts at ss. Lengthening the
PMOS units to 8 um met the row at ff but broke the unity gain, DC gain and THD
rows (``pmos_l_8``). The row therefore stands as out of reach with the three
attempts in ``signoff/integrator.toml``. It is met with margin at tt, ss, sf
and fs.

11.4 Enable on real dies
------------------------

The start sequence brings the matched netlist to within 1 % in about 30 us,
and 1 to 3 of 40 mismatch samples at tt do so. A die's outputs end away from
the matched values by its offset, and the last part of the way is the
differential mode's own decay, with the time constant A0/ω_u. The DC gain row
(A0 ≥ 31.6) and the unity gain row (f_u ≤ 140 kHz) together hold that time
constant at 36 us or more, and the committed schematic has 68 us at tt (32.7 dB
and 101.3 kHz, run S3). An output that must move 28 % of its value, the least
offset of section 5.7 of the architecture, needs ln 28 = 3.3 time constants to
come within 1 %, 120 us at the bound. A faster start cannot shorten that decay
(``strong_start``), and a shorter time constant costs the DC gain row
(``node_sink_doubled``, 24.7 dB at fs, still 3 of 40 within 50 us). The row
``enable_settling_mismatch`` therefore stands as out of reach with its limit
of 50 us and the three attempts in ``signoff/integrator.toml``. A state
retained across EN low, with the integrating nodes isolated so that a
re-enable starts from the die's own state, was not built.

11.5 Cases and findings on enable
---------------------------------

The table below gives the final state of the cases of the second review on
enable (section 3) and of findings 20 and 21 (section 5).

.. list-table::
   :header-rows: 1
   :widths: 8 40 32 20

   * - Case
     - Fix
     - Test or run
     - State
   * - 11
     - INP and INN pass their currents through M3 and M3P into VREF, which
       MFS clamps while EN is low. The enable_held bench keeps both inputs
       flowing across the EN edge.
     - ``test_inputs_held_at_the_reference_diode``,
       ``test_inputs_held_at_low_impedance``; ``enable_held`` in sign-off
     - met at five corners on the schematic (run S6)
   * - 12
     - Start sequence; three attempts and the analysis of section 11.4.
     - ``enable_settling_mismatch`` in sign-off
     - out of reach (run S6)
   * - 20
     - Start sinks on every mirror gate until the gates are sensed down.
     - ``enable`` in sign-off, ``test_start_released``,
       ``test_start_switches_off_after_release``
     - met at five corners on the schematic (run S6)
   * - 21
     - DF held at VDD while EN is low, so VREF's sink is on when the inputs
       flow; VG lifted by its start source until it is sensed up.
     - ``enable_held`` in sign-off
     - met at five corners on the schematic (run S6)
   * - disabled supply
     - Every leg off while EN is low; the leak of the PMOS devices at ff
       remains (section 11.3).
     - ``supply_disabled`` in sign-off, ``test_every_leg_off_while_disabled``
     - met at tt, ss, sf and fs; out of reach at ff, and a listed miss of the
       test at ff

11.6 The start sequence on the second revision's sizing
-------------------------------------------------------

The start sequence was designed on the first sizing of the second revision
and then joined with its retuned sizing (output gain 7, 56 um MIM, mirror
units of 3.7/4, 48/1 shift diodes). The table below gives the joined
schematic at five corners from run S7. Every binding row and ``enable_held``
is met, with the DC gain 2.17 dB and THD 2.93 dB inside their limits at their
worst corners.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
     - sf
     - fs
     - Limit
   * - Supply current
     - 0.864 uA
     - 0.872 uA
     - 0.898 uA
     - 0.937 uA
     - 0.811 uA
     - ≤ 1 uA
   * - Unity-gain frequency
     - 98.3 kHz
     - 115.1 kHz
     - 88.9 kHz
     - 115.1 kHz
     - 89.0 kHz
     - 60 to 140 kHz
   * - DC gain
     - 33.46 dB
     - 32.63 dB
     - 35.19 dB
     - 35.06 dB
     - 32.17 dB
     - ≥ 30 dB
   * - THD
     - −48.4 dB
     - −43.6 dB
     - −42.9 dB
     - −46.2 dB
     - −50.3 dB
     - ≤ −40 dB
   * - Enable settling
     - 30.5 us
     - 29.9 us
     - 27.6 us
     - 29.7 us
     - 31.0 us
     - ≤ 50 us
   * - ``enable_held``
     - 30.4 us
     - 29.8 us
     - 27.5 us
     - 29.7 us
     - 30.9 us
     - ≤ 50 us
   * - ``supply_disabled``
     - 0.23 nA
     - 0.033 nA
     - 94.1 nA
     - 0.34 nA
     - 2.96 nA
     - ≤ 50 nA
   * - ``crest_headroom``
     - 39.2 mV
     - −14.0 mV
     - −83.6 mV
     - 27.7 mV
     - 50.3 mV
     - ≥ 0 mV

Over 40 mismatch samples at tt the enable settling reads 28.7 to 392.4 us,
with 1 sample within 50 us, and the supply 0.608 to 1.551 uA, with 16 samples
over 1 uA. The output offset's sigma is 776 % of I_b. The supply at sf keeps
63 nA, less than at any other corner, because the two sensors of the start
sequence draw current after release.

11.7 Runs of the start sequence
-------------------------------

Each figure of this section names one of the runs below, made from the
project's root on the commit given.

.. list-table::
   :header-rows: 1
   :widths: 6 60 12

   * - Run
     - Command
     - Commit
   * - S1
     - ``signoff sim signoff/integrator.toml enable enable_held supply_disabled
       --schematic --corner tt,ss,ff,sf,fs -j 3``
     - e9dec52
   * - S2
     - ``signoff sim signoff/integrator.toml supply ac distortion headroom
       --schematic --corner tt,ss,ff,sf,fs -j 3``
     - e9dec52
   * - S3
     - ``signoff sim signoff/integrator.toml supply ac distortion headroom
       enable enable_held supply_disabled --schematic --corner
       tt,ss,ff,sf,fs -j 3``
     - 71debac
   * - S4
     - ``build/venv/bin/python benches/start_attempts.py committed --corner ff
       --benches disabled_leaks``, the same with ``pmos_l_8 --corner ff,ss
       --benches supply_disabled,ac,distortion,enable`` and with
       ``node_sink_doubled --corner tt,ss,ff,sf,fs --benches ac``
     - b1c33f8
   * - S5
     - ``build/venv/bin/python benches/start_attempts.py ATTEMPT --samples
       40`` for ``strong_start``, ``node_sink_doubled`` and ``committed``, and
       ``strong_start --corner tt,ss,ff,sf,fs --benches enable``
     - b1c33f8
   * - S6
     - ``signoff run signoff/integrator.toml --only spec -j 3``
     - 6ecff24
   * - S7
     - ``signoff run signoff/integrator.toml --only spec -j 3``
     - 41875c9

12. Layout of the block
-----------------------

The integrator is drawn from its schematic by ``blocks/integrator/layout.py``
on the library's generators and joined by ``cerloom.route``. Its figures are
in the library guide, section 7. The table below gives what drawing it found
and where each case stands.

.. list-table::
   :header-rows: 1
   :widths: 30 30 24 16

   * - Case
     - Fix or state
     - Test or run
     - State
   * - With the block's 49 dummies in the schematic, the operating point of
       the shared runs of ``tests/test_integrator.py`` failed. NB, the gate of
       every sink, was fed only through SB1, a 0.42/0.35 switch in weak
       inversion at about 1.2 GOhm at ss, so the dummies' junction gmin moved
       every bias by about 6 %.
     - SB1 widened to 4.2 um in the pull-up scheme; the start sequence
       removes SB1 and NB, and biases the sinks from IBIAS directly.
     - ``test_dummies_leave_the_unity_gain``
     - fixed
   * - After extraction THD at ff read −35.6 dB. Removing the wiring
       capacitance changed nothing; the leakage of the 48 um single-finger
       p+ drains of F1, F2 and their twins at 125 °C set it.
     - The level-shift diodes are drawn in four fingers, which halves their
       drain junctions.
     - ``thd`` on the extracted block in sign-off
     - met at five corners
   * - The block's LU.2 and LU.3 faults in the grown bias groups, once the
       start sequence joined the schematic.
     - Bias groups packed in columns on shelves, with a tap row between bands
       of at most 24 um.
     - ``drc`` of the block in sign-off
     - passing
   * - Finding 12: the mirror maps C onto C in an ABBA array across the axis.
     - C and CP are four units each, interleaved in two strings on each side
       that run parallel to the axis, AB and BA, and the half right of the
       axis is the left half with the two capacitors swapped, mirrored. The
       mirror maps every unit of C onto one of CP, and both have one centroid
       on the axis.
     - ``test_mirror_maps_each_unit_of_c_onto_one_of_cp``,
       ``test_c_and_cp_share_one_centroid_on_the_axis``,
       ``test_every_string_runs_parallel_to_the_axis_and_holds_both``; ``lvs``
       of the block in sign-off
     - passing
   * - The schematic wrote the units of a MIM as ``MF=4``, which ngspice
       ignores: the kit's subcircuit takes ``mult``, and ngspice multiplies by
       ``m``. A second simulation of the line gave 1.585 pF for C, one unit,
       against 6.339 pF with ``m=4`` (run V).
     - The sizing writes the units as ``m``; a single unit keeps the
       ``MF=1`` of the first revisions, which the kit reads as one.
     - ``test_integrator_capacitor_line_simulates_every_unit``, for C and CF
     - fixed
   * - Finding 12: twin nets routed as mirror images. The centre groups
       placed a twin net's channel track where the pair generator assigned it,
       so only OUTN and OUTP were routed in the mirror mode.
     - ``pair.arrange(mirror=True)`` draws each row of a group across the
       axis as its left half and the mirror image, and splits every twin net's
       track at the centre line, each piece at its twin's image. The bias
       twins (SM1, TG1, KG1, TG2, KG2, SA, PG, S1, S2) form pair groups
       across the axis. Every twin pair is routed in the mirror mode.
     - ``test_mirrored_group_places_each_twin_piece_at_its_twins_image``,
       ``test_every_twin_pair_of_the_block_mirrors``,
       ``test_bias_twins_form_pair_groups_across_the_axis``
     - fixed
   * - With many twins crossing the axis, the crossover nearest the pins
       that fits is walled in from them, over a centre group's own wiring.
     - The next crossover that fits is tried, six at most, and rows whose
       crossover band holds no drawn li1, met1 or met2, channels between the
       cells, are tried first.
     - ``test_a_walled_in_crossover_gives_way_to_the_next_that_fits``,
       ``test_a_row_over_drawn_wiring_at_the_axis_is_no_channel``,
       ``test_the_first_crossover_tried_lies_in_a_channel``
     - fixed
   * - A route of DF passed 0.235 um from its own CF top plate on met4,
       which Magic and KLayout flag as m4.5ab, since they do not know the two
       as one net.
     - Beside its own metal wider than 3 um, without touching it, a route
       keeps the wide spacing.
     - ``test_a_route_beside_its_own_wide_plate_keeps_the_wide_spacing``;
       ``drc`` of the block in sign-off
     - fixed
   * - Twin wiring capacitance on the extracted block, within 2 %. Plain
       nets, VSS, VDD, IBIAS and VREF above all, run beside one twin and not
       the other, since the bias groups, which hold no twins, stand on one
       side each.
     - Plain nets keep 0.5 um more than the spacing from the twins' routes.
       With the bias groups in a band above every mirrored item, every signal
       twin held 1.7 % and KG1 read 3.87 %, at 38,867 um²; the floorplan kept
       is the smaller one, where D4 reads 3.29 %, B 2.93 %, OUTN 2.32 % and
       KG2 2.18 % (run Y).
     - ``make check-twins`` (``benches/twin_wiring.py --limit 2``)
     - superseded by the next three rows
   * - At 9060355, D4, B, G1 and KG2 read 2.99, 2.63, 2.04 and 2.18 %. The
       router's retries had moved VDD and VSS ahead of the twins, so the
       twins ran beside long supply runs on one side only (VDD on met4 at
       x ≈ −25 um beside B, and at x ≈ −27 um beside G1; VSS at y = 58 um
       beside D4), where the keep of plain nets from twins never acts; and
       NS ran over KG2's metal in the centre group and not over KG2P's.
     - The supplies are routed first and the twins next. A twin's step within
       2.5 um of a plain route on its own layer, where the step's mirror image
       has none, or the other way round, costs 0.75 steps of met3 more
       (``Costs.uneven``).
     - ``test_a_twin_leaves_a_plain_route_that_its_image_lacks``,
       ``test_supplies_route_first_and_twins_pass_them_alike``; ``make
       check-twins``: on run AD's extraction D4 and D4P are 1.22 % apart, M1S
       0.80 %, KG1 0.76 %, OUTN 0.65 %, and every other pair within 0.6 %
     - fixed
   * - With that cost alone, OUTN and OUTP read 2.36 %: PB and EN ran over
       one output only.
     - A plain net routed after the twins pays one step of met3 more for each
       step within 1.0 um of a twin's route on any layer
       (``Costs.beside_twin``).
     - ``test_a_plain_net_after_the_twins_goes_round_a_twin_at_its_cost``;
       ``make check-twins``
     - fixed
   * - With the twins' costs, the ``missing_guard_ring`` fault's block, whose
       cross-copy group has no ring, routed on none of the six floorplans
       (DF walled in, or no crossover row for INN and INP), so the fault's
       command failed before the matching check ran (run AD).
     - The block's router retries the whole order ten times instead of three,
       each time with the net that failed moved first. The fault's block then
       routes on the first floorplan in 217 s and the matching check prints
       ``copy: guard ring missing``; the block itself draws the same GDS
       (klayout.db XOR, no area).
     - the ``missing_guard_ring`` fault in sign-off
     - fixed
   * - A twin pair whose crossover found no free met3 row stopped the whole
       routing, with no retry.
     - The pair is moved to the front of the order and retried, as a walled-in
       net is, with the same message when the retries run out.
     - ``test_twins_with_no_free_crossover_row_fail_naming_both``
     - fixed
   * - Finding 13: ``doubled_w`` after extraction.
     - Planted on M2P with W and fingers doubled, the block redrawn, and
       judged on the extracted unity-gain row. On the extracted netlist of
       commit a664c5f, doubling M1 or M2 moved the unity gain to 52 to
       572 kHz, and M3 or M4 to 48 to 367 kHz (library guide, section 7).
     - the ``doubled_w`` fault in sign-off
     - caught
   * - ``make constraints`` drew an unrouted block into ``build/gds``, which
       ``make`` then took as built, so LVS saw 198 nets against 44.
     - ``make constraints`` draws into ``build/constraints``.
     - ``lvs`` of the block in sign-off
     - fixed
   * - After extraction the enable row read 58.8, 51.8, 42.8, 52.1 and
       49.8 us, and enable_held 58.0, 51.5, 42.3, 51.8 and 49.7 us, at tt,
       ss, ff, sf and fs (run T). Extraction adds 141 fF of wiring and
       283 um² of source diffusion on VREF, and the flipped follower that
       holds it rang: DF fell to 0.336 V and VREF peaked at 0.468 V at 18 us
       at tt, and settled within 2 mV only at 48.5 us. Removing VREF's,
       DF's, M1S's and M1SP's wiring and junctions alone gave 39.9 us.
     - PF carries six PB units instead of two (``vref_source_units``), which
       damps the follower, and MD and MT are 11.2 um long instead of 5.6 um,
       which lifts VG by what the larger current takes off VREF, so VREF
       stays at 166 mV. PF alone (attempt 1) lowered VREF by 22 mV and THD at
       ff read −39.7 dB. Records in ``signoff/attempts/enable_settling`` and
       ``signoff/attempts/enable_held``.
     - ``enable`` and ``enable_held`` in sign-off;
       ``test_vref_follower_bias_counts_pb_units``
     - enable met at five corners: 36.0, 38.8, 25.7, 35.2 and 39.3 us on
       the earlier floorplan at 1d61c4e; 50.2 us at tt on the block of run Y
       with six units, where the outputs ring after the release; with eight
       units (``vref_source_units = 8``) and the block redrawn, 35.7, 38.9,
       32.1, 36.4 and 42.3 us (run AA), and with the twins' routes of the
       rows above 35.0, 39.3, 32.3, 43.7 and 39.1 us (run AD). A screen (run
       AB) had taken eight units over ten for the margins of THD at ff
       (−41.6 against −40.9 dB) and supply at sf (0.956 against 0.968 uA).
       enable_held: open at ss, next row
   * - On the block redrawn with eight PB units in PF (run AA), enable_held
       reads 80.0 us at ss, against 40.8 us on the block of run Y. The common
       mode settles by 60 us; a differential residue, +2.0 % on OUTP and
       −1.8 % on OUTN, then decays with the loop's leak, 1.0 % at 100 us. The
       rows settle within 50 us only while the residue after the start stays
       under 1 %.
     - Studied on run AA's extracted netlist at ss, each change made in a copy
       of the run folder and run by ngspice and ``benches/settle.py`` (run
       AB): every wiring capacitance made equal between twin nets, 80.6 us;
       every junction area set to zero, 36.0 us; the junction areas of each
       twin pair of nets made equal, 37.4 us; of D1, D2 and XD alone, 37.5 us;
       of D1, D2 or XD alone, 114.8, 70.4 and 78.2 us; PF's width at seven
       units, 76.8 us; a switch pair from A to AP gated by START, 76.2 us.
       The drawing is mirror-symmetric there: diff, tap, poly, li1, met1,
       nwell and the implants of the mirror and follower groups left of the
       axis equal their mirror images right of it (klayout.db XOR, no area).
       The extraction is not: sign-off's Magic script run on the flattened
       block mirrored about the axis gives 40 devices, each with source and
       drain on one net, other areas than the block itself does (run AB). In
       the block's netlist a region of 33.7 um² on D1 sits on a row-end dummy
       whose body is VDD, and the same region on D1P on a follower dummy
       whose body is D1P. ``benches/twin_junctions.py`` counts each net's
       junction area to another net: D1 43.1 against D1P 10.3 um², D2 16.9
       against D2P 51.5 um². The row stays open with a 'tool:' reason, and
       ``make check-junctions`` stands in: each corner's extracted enable
       and enable_held runs, with every twin pair of device groups given the
       mean of their junction areas, run again by ngspice and judged by
       ``benches/settle.py`` against each row's limit. enable_held read 38.7,
       37.4, 23.9, 35.2 and 38.9 us at tt, ss, ff, sf and fs, and enable
       39.8, 37.4, 23.7, 35.3 and 39.0 us (run AC). With the twins' routes of
       run AD, enable_held reads 34.3, 77.2, 32.6, 32.3 and 39.0 us in
       sign-off, and the stand-in 37.5, 37.3, 23.6, 32.2 and 37.9 us, and
       38.8, 37.3, 23.4, 32.2 and 37.9 us for enable.
     - ``enable_held`` in sign-off; ``make check-junctions``;
       ``tests/test_twin_junctions.py``; records in
       ``signoff/attempts/enable_held``
     - open, in ``signoff/pending`` with a 'tool:' reason; the stand-in
       passes
   * - With MD and MT of 11.2 um, the block's router found VLOW's pin in the
       bias group walled in between two long rows, on every floorplan.
     - The rows of a bias group stand 1.5 um apart instead of 1.0 um; the
       floorplans go to the router smallest first until one routes, six at
       most, and ``make`` prints any that did not.
     - ``test_a_floorplan_that_does_not_route_gives_way_to_the_next``,
       ``test_no_floorplan_routing_fails_naming_each``; ``make``
     - fixed
   * - The area row, 20,000 um². Three floorplans were drawn, each through
       drc, lvs and pex: tiers with C and CP as one plate each side by side
       below them, 28,561 um² (run T); C and CP interleaved in strings, with a
       tier raised before a new one is opened and four orders tried,
       28,494 um² (run W); every twin mirrored, the bias twins in four pair
       groups, and each item placed lowest and then nearest the axis,
       32,453 um² (run X). The tiers gave 33,129 um² for the third's groups,
       and the bias groups in a band above every mirrored item 38,867 um².
     - Out of reach at today's sizing. The ringed groups, CF, C4 and the
       integrating strings sum to 21,545 um² (run AA's sizing) before any
       gap or route, above the row, so no floorplan with C and CP beside the
       active area, as the architecture's section 11 places them, meets it.
       The ringed groups alone take 11,493 um², 3.9 times the 2,930 um² of
       gate that they hold, of which 1,031 um² are dummies; the architecture
       budgets about 4,000 um² for them. The bias groups fill 41 to 51 % of
       their rings, since each device stands in a row of its own with its
       dummies. The floorplans drawn fill 66 % of the block with items. With
       C and CP over the active area, the ringed groups, CF and C4 alone at
       that fill would take about 19,600 um², with every route under the
       plates on met1 and met2; so the row needs smaller devices as well,
       which the mismatch rows, already out of reach, would then miss by
       more. The best figure drawn is 28,494 um² (run W), before every twin
       was mirrored.
     - ``area`` in sign-off
     - open
   * - Over 40 mismatch samples on the extracted block one sample draws
       0.079 uA, an order below every other, which reads as a die that did not
       start.
     - Studied: an operating point with EN high from the outset is not
       unique on every mismatched die. On sample 22 of run W's extraction at
       tt, ngspice's transient fallback found 0.184 uA and its gmin stepping
       2.77 uA, while the same die started by EN rising at 10 us drew
       0.874 uA from 1.5 to 2 ms (run V). The supply and offset benches now
       enable the block and average over 1.5 to 2 ms, after the slowest
       mismatch sample's enable settling, and the distortion bench enables
       it at 10 us and takes THD from 2 to 4 ms as before. The ac bench still
       linearises about the operating point, which holds at the five corners
       and may not on a mismatched die. At tt without mismatch the started
       block draws 0.864251 uA against the operating point's 0.864253 uA, and
       the offset bench's DC gain from its 2 % input step, 47.13 or
       33.47 dB, agrees with the ac bench's 33.5 dB (run V).
     - ``supply_mismatch`` and ``output_offset`` in sign-off
     - studied; the supply row over 40 samples stays out of reach
   * - With eight PB units in PF, ``test_dummies_leave_the_unity_gain``
       fails at ss on the schematic: 126.5 kHz with the dummies against
       114.7 kHz without. The ac bench holds EN high from the outset, and its
       operating point there has the start latch at its midpoint (START
       0.478 V, DONE 0.311 V), 1.191 uA and G1 at 0.120 V, while the same
       schematic started by EN draws 0.896 uA with G1 at 0.135 V and DONE at
       VDD; without dummies the operating point is the started one.
     - Studied (run AB). On run AA's extracted block the ac bench's
       operating point has DONE at VDD at all five corners, and its supply
       equals the started supply bench's: 0.898162, 0.906020, 0.941158,
       0.955695 and 0.859461 uA against 0.898161, 0.905516, 0.941611,
       0.955693 and 0.859459 uA at tt, ss, ff, sf and fs, so the ac row's
       figures are those of the started block. On the schematic at ss,
       ``.option gminsteps=0`` led the operating point to the run state, and
       a ``.nodeset`` of the latch did not; the bench was not changed, since
       neither was tried at every corner.
     - ``test_dummies_leave_the_unity_gain[ss]``, a listed miss
     - open
   * - The datasheet named neither the input sources' capacitance, which
       lowers the unity-gain frequency and lengthens enable settling, nor the
       zero differential input of its supply figures.
     - Datasheet sections 2, 3 and 5 name both.
     - documents only
     - fixed

The block's figures after extraction at five corners, from ``signoff run
signoff/integrator.toml`` at commit 29c81f4 (run T), are in the library guide,
section 7. Supply, unity gain, DC gain and THD are met at every corner. The
enable settling reads 58.8, 51.8, 42.8, 52.1 and 49.8 us at tt, ss, ff, sf and
fs, so extraction costs the enable row at tt, ss and sf.

13. Runs
--------

Each figure above names one of the runs below by its letter. Every run was made
from the project's root on the commit given, which holds the command's code.

.. list-table::
   :header-rows: 1
   :widths: 6 60 12

   * - Run
     - Command
     - Commit
   * - A
     - ``make && make test``: pytest (361 passed, 26 listed misses), the
       matching check and ``signoff run signoff/integrator.toml``
     - aaab913
   * - B
     - ``build/venv/bin/python benches/attempts.py``
     - aaab913
   * - C
     - ``signoff sim signoff/integrator.toml supply --schematic --samples 40``,
       ``signoff sim signoff/integrator.toml offset --schematic`` and
       ``signoff sim signoff/integrator.toml offset --schematic --samples 0``
     - aaab913
   * - D
     - ``build/venv/bin/python -m cerloom.spice benches/leg_headroom.sp
       --corner ss``, and the same with ``--corner tt``
     - aaab913
   * - E
     - ``build/venv/bin/python -m pytest tests/test_integrator.py --runxfail
       -k "ff-crest or at_tt"``, whose failures print the figures
     - aaab913
   * - F
     - ``make devices``, figures of ``build/devices/ff.json``
     - aaab913
   * - G
     - ``build/venv/bin/python -c "from cerloom import sizing;
       print(sizing.mim_cap(32, 32), sizing.mim_cap(22, 22),
       sizing.mim_cap(5, 5))"``
     - aaab913
   * - H
     - ``build/venv/bin/python benches/twin_wiring.py
       build/signoff/integrator/netlists/translinear_core.spice`` after run A
     - aaab913
   * - I
     - ``bash .ci/run`` on a clean clone with an empty HOME: ``make`` and
       ``make test``, with pytest (505 passed, 26 listed misses), the
       matching check of nine matched cells and ``signoff run
       signoff/integrator.toml`` (drc, lvs and pex pass on eleven cells, faults
       3 of 3, SIGNOFF OPEN)
     - 7ec1eed
   * - J
     - ``build/venv/bin/python benches/attempts.py``, the second series,
       attempts 1 to 18
     - d0f2da0
   * - K
     - ``build/venv/bin/python benches/attempts.py --attempt 19`` and so on to
       ``--attempt 30``, of which attempts 19 to 29 are given
     - 1ed752d
   * - L
     - ``build/venv/bin/python benches/attempts.py --attempt 30 --attempt 31``
     - 1e4d3a7
   * - M
     - ``build/venv/bin/python benches/attempts.py --sweep``
     - db5e70d
   * - N
     - ``signoff sim signoff/integrator.toml supply ac distortion headroom
       --schematic --corner tt,ss,ff,sf,fs -j 3``
     - 1ed752d
   * - O
     - ``signoff sim signoff/integrator.toml supply --schematic --samples 40
       -j 3`` and ``signoff sim signoff/integrator.toml offset --schematic
       --corner tt --samples 40 -j 3``
     - 1ed752d
   * - P
     - ``build/venv/bin/python -m pytest`` (548 passed, 36 listed misses), and
       ``build/venv/bin/python -m pytest --runxfail tests/test_equation.py
       tests/test_mirror_gates.py tests/test_integrator.py -k "equation or
       at_tt or ff-crest or ff-rest or pole or doubling or by_hand"``, whose
       failures print the figures
     - db5e70d
   * - Q
     - ``signoff run -j 3 signoff/integrator.toml`` (drc, lvs and pex pass on eleven cells,
       faults 3 of 3, SIGNOFF OPEN)
     - 707134d
   * - R
     - ``signoff run signoff/integrator.toml --only drc,lvs,pex`` (drc, lvs
       and pex pass on twelve cells) and ``make check-twins``
     - 24d9319
   * - T
     - ``signoff run signoff/integrator.toml`` (drc, lvs and pex pass on
       thirteen cells with the block, faults 3 of 3, SIGNOFF OPEN)
     - 29c81f4
   * - U
     - ``bash .ci/run`` on a clean clone with an empty HOME (pytest 676
       passed with 38 listed misses, the matching check of every matched cell
       and the block, ``signoff run signoff/integrator.toml`` with drc, lvs
       and pex passing on thirteen cells, faults 3 of 3, SIGNOFF OPEN, and
       the figures of run T again)
     - ec10084
   * - V
     - A deck of ``V1 in 0 dc 0 ac 1`` and ``XA in 0
       sky130_fd_pr__cap_mim_m3_1 W=28 L=28 MF=4``, and the same with
       ``m=4`` and with ``W=56 L=56 MF=1``, by ``build/venv/bin/python -m
       cerloom.spice DECK --corner tt``; and the supply and offset decks of
       run W's sample 22 at tt, run by ngspice with ``set ngbehavior=hsa``,
       with EN rising at 10 us and with EN high from the outset
     - 4b1bb73
   * - W
     - ``signoff run signoff/integrator.toml --only drc,lvs,pex`` (drc, lvs
       and pex pass on thirteen cells) at 21429cb; then, on that extraction,
       whose layout 4b1bb73 keeps, ``signoff sim signoff/integrator.toml
       supply --samples 40`` and ``signoff sim signoff/integrator.toml offset
       --samples 40`` with the benches of 4b1bb73
     - 21429cb, 4b1bb73
   * - X
     - ``make`` and ``signoff run signoff/integrator.toml --only
       drc,lvs,pex`` (drc, lvs and pex pass on thirteen cells), ``make
       check-matching`` and ``make check-twins``
     - 4abb698
   * - Y
     - ``make datasheet-signoff CORES=4``, which runs ``signoff run
       signoff/integrator.toml -j 4`` (drc, lvs and pex pass on thirteen
       cells, faults 3 of 3, spec 6 of 12, SIGNOFF FAIL on the enable row at
       tt), then ``make check-matching`` and ``build/venv/bin/python
       benches/twin_wiring.py --limit 2
       build/signoff/integrator/netlists/integrator.spice``
     - ace2775
   * - Z
     - ``make datasheet-samples CORES=3``, ``signoff sim
       signoff/integrator.toml BENCH --samples 40 --corner tt -j 3`` for
       supply, ac, distortion, enable and offset on run Y's extraction
     - ace2775
   * - AA
     - ``signoff run signoff/integrator.toml -j 4`` (drc, lvs and pex pass on
       thirteen cells, faults 3 of 3, spec 6 of 13)
     - 9060355
   * - AB
     - Copies of run Y's and run AA's spec run folders under
       ``build/signoff/integrator/spec``, with one change each to
       ``cells.spice``, run by ``ngspice -b run.sp`` and then
       ``benches/settle.py`` or ``benches/fft.py`` with ``SIGNOFF_DIR`` set to
       the copy; the supply, headroom and ac decks print their figures
     - ace2775, 9060355
   * - AC
     - ``make -j 5 check-junctions`` on run AA's spec runs
     - 297195c
   * - AD
     - ``make datasheet-signoff CORES=4``, which runs ``signoff run
       signoff/integrator.toml -j 4`` (drc, lvs and pex pass on thirteen
       cells, spec 6 of 12, faults 2 of 3, SIGNOFF FAIL on the
       ``missing_guard_ring`` fault), then ``make -j 4 check-junctions`` and
       ``build/venv/bin/python benches/twin_wiring.py --limit 2
       build/signoff/integrator/netlists/integrator.spice``
     - 5c484fb
   * - AE
     - ``make datasheet-samples CORES=3``, ``signoff sim
       signoff/integrator.toml BENCH --samples 40 --corner tt -j 3`` for
       supply, ac, distortion, enable and offset on run AD's extraction
     - 5c484fb
