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
``signoff/pending``.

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
     - passing at ss and tt: ``test_every_loop_device_keeps_4_ut``; listed
       miss at the ff crest (finding 19)
   * - 2
     - One drain of W/L 30/1 at 50 nA on an integrating node limits the DC gain
       to about 73, and two drains with the designed loss give 26 to 28 dB.
     - high
     - Drains on the integrating nodes cascoded until their conductance is
       below a third of the designed loss at 125 °C.
     - ``ac.dc_gain_db`` on the schematic at three corners, and after
       extraction.
     - passing on the schematic: ``dc_gain/schematic`` in sign-off and
       ``test_dc_gain_at_least_30_db``; after extraction open
   * - 3
     - A dummy with its diffusions on the rail shorts the end device's outer
       terminal to the rail.
     - high
     - A dummy's diffusions are tied to the net that they abut, and its gate to
       the off rail.
     - Sign-off LVS of ``row_end_drain`` and ``translinear_core``, whose rows
       end on drains and on loop sources.
     - passing: ``lvs`` in ``signoff run signoff/integrator.toml``, and
       ``test_every_row_ends_in_dummies``
   * - 4
     - Doubling one device moves ω_u by (1 + r)/2 and offsets the output, so
       the fault can stay inside 60 to 140 kHz.
     - high
     - ``cerloom.sizing`` predicts the faulted ω_u from both loops. The design
       is never re-centred to catch the fault.
     - The patched schematic at three corners against the prediction, and the
       ``doubled_w`` fault.
     - ``doubled_w`` caught by ``unity_gain_frequency/schematic``; the
       prediction is a listed miss in 20 of 24 cases (finding 17)
   * - 5
     - With m = 1 the class-AB halves swing 1,200 to 1, and the slope factor's
       drift gives −27 dB THD at ss and −33 dB at ff.
     - high
     - m, I_q and loop W/L chosen together, trough sources lifted 0.15 V, loop
       gates counted in C.
     - ``distortion.thd_db`` on the schematic at ss and ff before layout.
     - met on the schematic: ``thd/schematic`` in sign-off gives −43.5,
       −41.5 and −40.9 dB at tt, ss and ff (section 6); after extraction open
   * - 6
     - The matching check passes an empty constraints file, a row with two
       dummies at one end, and a group inside a neighbour's ring.
     - medium
     - Zero groups fail, every loop and mirror device must be in a group, each
       row end needs its own dummy, and the innermost ring holds one group.
     - Unit tests of those cases, a ring gap of one grid step and a garbled
       GDS.
     - passing: ``tests/test_rules.py``, ``make check-matching``, and the
       ``missing_guard_ring`` and ``missing_dummy`` faults
   * - 7
     - The kit's mismatch gives an output offset of 170 to 530 % of I_b, and
       the enable and supply rows pass only on a matched netlist.
     - medium
     - The stretch row is printed as unmet. The long-form enable and supply
       benches run on 40 mismatch seeds.
     - The 40-sample ``offset`` row, and the long-form mismatch runs.
     - measured: the stretch row reads 1167 % of I_b, and the mismatch runs
       are in section 7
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
     - passing: ``lvs`` in ``signoff run signoff/integrator.toml``

3. Cases of the second review
-----------------------------

A second review of the architecture and the specification raised three cases,
found by reading. Each held for the architecture as written. None of the parts
that they concern is built yet, so each stands as a project row of
``signoff/integrator.toml`` with its rule in the row's description, and in
``signoff/pending`` until its bench exists.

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
     - open, no bench yet; finding 21 shows the pins above the supply
   * - 12
     - With the kit's mismatch the output moves by several I_b after EN rises,
       with a time constant of at least 36 us, so most dies miss the 50 us
       enable row while the matched netlist passes.
     - The enable row holds on each of 40 mismatch samples. A start-up phase
       that keeps the same DC solution is one way to meet it.
     - ``enable_settling_mismatch``
     - missed, 218 to 481 us over 40 samples

Case 10 was checked with one loop leg on the kit's models, in
``benches/leg_headroom.sp``. The leg has a 0.15 V lifted source, one
``nfet_01v8_lvt`` of W/L 30/1 as a diode, and a two-device ``pfet_01v8_lvt``
source biased by a low-voltage cascode replica, at I_q = 40 nA. The run was
``ngspice -b benches/leg_headroom.sp`` as committed (ss, −40 °C, 0.76 V), and
once more with its three corner lines set to tt, 27 °C and 0.80 V. The table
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
     - 0.876, cascode V_SD 32 mV
     - 0.974
   * - 35 I_q
     - 0.756, cascode V_SD 24 mV
     - 0.928
   * - Supply for 1 % at 18 I_q
     - 0.970 V
     - 0.870 V

The source device of the stack stays near 4.5 to 5 U_T, and the cascode takes
the whole shortfall. The ideal bench sinks of the replica pull the cascode gate
below VSS from 8 I_q upwards, so a leg biased from real devices would lose
more. The case therefore holds, and the integrator's sizing must choose a
source structure that fits, such as one long device without a cascode or a
smaller lift.

4. Gallery measurements
-----------------------

The wiring of ``translinear_core`` was compared between twins in the
extracted netlist that ``signoff run signoff/integrator.toml`` writes. Every
capacitor of each net was summed by a one-off script, which the project does
not keep. Each twin is
drawn as the other's mirror image, with twin tracks side by side and swapped
between the two channels, and twin jumpers at mirrored places. The twins'
wiring capacitance then agrees within 1.5 % on every net but the gates of M4
and M4P, which differ by 4.4 % (16.2 fF against 16.9 fF). That difference is
coupling to neighbouring tracks, whose jumpers run on opposite sides. Before
the twins were mirrored, the same comparison gave differences of up to 44 %.

5. Findings of the schematic design
-----------------------------------

The integrator's schematic was designed on the kit's models at tt, ss and ff
with the runs that ``tests/test_integrator.py`` repeats. The table below gives
what the design met on the way, and where each case stands.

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
       diode. At ss the diode needs 0.55 V or more at the crest, and at ff a
       ``pfet_01v8_lvt`` leaks 3.6 nA per square at V_GS = 0 with V_T0 of
       0.16 V, so no plain diode serves both corners.
     - Each PMOS diode is level-shifted by an NMOS follower of 200 squares at
       0.5 nA, whose V_GS falls from about 0.26 V at ss to below zero at ff.
     - ``test_dc_gain_at_least_30_db``
     - fixed
   * - 14
     - A PMOS diode short of saturation compresses its copy, which acts as
       negative loss. At ff, with 4.6 U_T across the diode, it cancelled the
       circuit's own loss and the halves latched.
     - The diodes keep 6 U_T or more at ff.
     - ``test_differential_mode_is_a_lossy_integrator``
     - fixed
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
       oscillated, for VREF carries picofarads and they had no dominant pole.
     - MIM capacitors of about 2 pF at the VREF follower's drain and 1 pF at
       each D4 node.
     - ``test_halves_recover_from_a_split_start``
     - fixed
   * - 17
     - Doubling one loop device sets the halves about 1 uA apart, and the
       crossing then falls well below (1 + r)/2 of its nominal value.
     - No change to the design. Every loop device's doubling still leaves
       60 to 140 kHz at ss.
     - ``test_one_sided_prediction_within_15_percent``,
       ``test_doubling_leaves_the_band_somewhere``
     - listed miss
   * - 18
     - With loop devices of L = 2 um the response followed m K I_b/(n U_T C)
       up to about 20 kHz (272 to 282 kHz against 265 kHz predicted at tt),
       and a second pole near 30 to 50 kHz pulled the crossing far below.
       That pole was the compensation capacitor of each B follower: 2.2 pF
       gave a crossing of 81.6 kHz, 0.27 pF gave 108.5 kHz, and the split
       start still recovers with 0.05 pF, which is committed.
     - Pole located and moved. With L = 1 um the integrating region reads
       136.4 kHz at tt against 199.5 kHz from the equation, a gap not yet
       located.
     - ``test_equation_matches_the_integrating_region_at_tt``,
       ``test_equation_matches_the_crossing_at_tt``
     - listed miss
   * - 19
     - At the crest at ff and 125 °C, M4P keeps only 2.3 U_T.
     - Open, with the ``crest_headroom`` row.
     - ``test_every_loop_device_keeps_4_ut``
     - listed miss
   * - 20
     - After EN rises the PMOS mirror gates, held at VDD while EN is low,
       slew down on their 0.5 nA follower sinks across about 0.5 pF, so the
       legs' currents grow by one e-fold in about 13 us at tt. The outputs
       settle in 218, 573 and 129 us at tt, ss and ff.
     - Open. The gates need a start-up path that is off in normal operation.
       Holding VREF's sink on while EN is low changed nothing. Removing the
       pull-ups halved the time at tt and ff but not at ss, and a coupling
       capacitor from ENB to each gate made it slower. A pulse from EN that
       pulls the gates down for a few microseconds brought ff to 31 to 51 us
       but left tt and ss, where VREF's overshoot (finding 21) lifts the gates
       again after the pulse.
     - ``enable_settling/schematic`` in sign-off
     - missed
   * - 22
     - The 2 nA sink on each integrating node, placed against the latch, is
       itself a loss. Halving it raised the DC gain by 4 to 5 dB and made
       THD worse by several dB, for THD here is set by the signal swing.
     - The sink is 2.3 nA and sets the DC gain to 30.8 to 34.0 dB, so THD
       meets −40 dB with 0.9 dB to spare while the DC gain keeps 0.8 dB.
     - ``dc_gain/schematic`` and ``thd/schematic`` in sign-off
     - fixed
   * - 21
     - In the first 40 to 60 us after EN rises, the input currents flow into
       VREF before its follower sinks them, so VREF rises to 0.70 V at tt and
       0.88 V at ss, and INP and INN rise above the supply. The follower's
       PMOS source hangs on PB, which takes 5 to 10 us to come down from VDD
       on 10 nA, so the follower is unpowered when the inputs start. A smaller
       compensation capacitor on the follower changed nothing.
     - Open, with case 11 and the ``enable_held`` row. The start needs a
       sequence that holds VREF until the bias is up.
     - ``benches/enable.sp`` with the inner nets probed
     - open

The DC gain is set by the loss of the constant sink on each integrating node
(finding 22), with the slope factor's drift and the mirrors' finite
saturation adding to it, and reads 30.8 to 34.0 dB on the schematic. A
fraction α of the output fed back is not needed, so α is zero and
``cerloom.sizing`` leaves its copy out. The DC gain lies under the 32 to 38 dB
window at ss, by 1.2 dB, because a higher gain costs THD there.

6. Distortion attempts
----------------------

The THD row was run on the schematic with ``benches/distortion.sp`` at every
sizing below, each a ``cerloom.sizing`` variant of the one before, run at tt,
ss and ff with the corners' capacitor models. The table gives the THD in dB
and the sizing's worst other row. The last row is the committed sizing.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt
     - ss
     - ff
     - Other rows
   * - 1
     - loop W/L 60/2 and 120/2, m = 4, PMOS 4/4, follower 100/0.5, MIM 28 um
     - −32.0
     - −30.0
     - −28.7
     - all met
   * - 2
     - m = 6, MIM 36 um
     - −34.7
     - −24.6
     - −22.2
     - all met
   * - 3
     - loop W doubled, MIM 20 um
     - −15.0
     - −12.9
     - failed
     - no ff operating point
   * - 4
     - loop L = 1 um (30/1 and 60/1), m = 4, MIM 44 um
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
     - −35.9
     - −34.2
     - −34.6
     - all met
   * - 8
     - as 6 with PMOS 2.5/4
     - −38.4
     - −38.3
     - −33.3
     - all met
   * - 9
     - as 6 with the B followers' capacitors of 0.05 pF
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
     - DC gain 30.3 dB at ss
   * - 12
     - as 10 with a node sink of 2.3 nA
     - −43.5
     - −41.5
     - −40.9
     - all met

Halving the loop devices' length, which quarters their gate capacitance at a
given W/L, gave the first large step. The second came from the B followers'
compensation capacitors, whose pole near 30 to 50 kHz also shaped the
response at 1 kHz. At ff the PMOS diodes set the figure: a smaller PMOS
density or a wider follower moves ff up and ss down by about the same amount.
The last step traded DC gain for swing through the node sink. Attempt 12 is
committed and meets the row at every corner on the schematic.

7. Die-level figures
--------------------

The figures below come from ``signoff sim signoff/integrator.toml BENCH
--schematic --samples 40`` at tt, on the kit's mismatch models with sign-off's
fixed seeds, and from ``signoff run`` for the enable row. Where a figure was
taken on the sizing of attempt 6, the table says so; the rest are of attempt
12. None of them is bound by a row but the stretch row of the offset.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - 40 mismatch samples
   * - Supply current, EN high
     - 0.830 uA
     - 0.755 to 2.640 uA, sigma 0.327 uA (attempt 6)
   * - Supply current, EN low
     - 0.07 nA
     - 0.067 to 0.071 nA
   * - Output offset
     - 0
     - sigma 989 % of I_b
   * - Enable settling
     - 218 us
     - 218 to 481 us

The offset sigma is above the 170 to 530 % that finding 7 estimated from the
loop devices alone, since the PMOS mirrors of 9 um² add their own share. The
offset lifts the class-AB currents, so many dies draw more than 1 uA. Case 12
of the second review holds: no sample settles within 50 us.

8. Second revision of the schematic
-----------------------------------

The second revision answers the project's issue on real dies, skewed process
and the equation. The kit's corners sf and fs (27 °C, 0.80 V, nominal R and C)
were added to ``signoff/integrator.toml``, with the project rows
``supply_mismatch`` and ``crest_headroom``. The committed sizing of this
revision levels each PMOS diode with a PMOS diode in its own well (F1, F2)
instead of an NMOS follower, carries 1.5 nA in each gate sink, feeds M4 from a
narrower P4 (1.4/4), widens the mirror units to 3.4/4, lengthens each B sink to
6 um and the VREF diode to 5.6 um, and sinks 1.9 nA from each integrating node.

The table below gives the committed schematic at commit 41f2cbe, from
``signoff sim signoff/integrator.toml supply ac distortion headroom
--schematic --corner tt,ss,ff,sf,fs -j 3`` and, for the mismatch figures,
``signoff sim signoff/integrator.toml supply offset --schematic --corner tt
--samples 40 -j 3``.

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
     - 0.771 uA
     - 0.768 uA
     - 0.784 uA
     - 0.840 uA
     - 0.715 uA
     - ≤ 1 uA
   * - Unity-gain frequency
     - 102.1 kHz
     - 116.2 kHz
     - 89.0 kHz
     - 119.7 kHz
     - 89.9 kHz
     - 60 to 140 kHz
   * - DC gain
     - 32.76 dB
     - 32.05 dB
     - 34.30 dB
     - 34.35 dB
     - 31.36 dB
     - ≥ 30 dB
   * - THD
     - −47.9 dB
     - −41.5 dB
     - −43.2 dB
     - −45.5 dB
     - −50.4 dB
     - ≤ −40 dB
   * - ``crest_headroom``
     - 37.6 mV
     - −21.8 mV (N1)
     - −83.5 mV (P1)
     - 26.1 mV
     - 48.9 mV
     - ≥ 0 mV
   * - ``supply_mismatch``, 40 samples
     - 0.703 to 3.115 uA, 14 over 1 uA
     -
     -
     -
     -
     - ≤ 1 uA each
   * - Output offset, 40 samples
     - sigma 1105 % of I_b, input-referred sigma 21.3 % of I_b
     -
     -
     -
     -
     - stretch, 2 %

Every binding row but enable is met at five corners on the schematic. The DC
gain keeps 1.36 dB at fs and THD 1.47 dB at ss, each short of the 1.5 dB that
extraction needs. The rows ``crest_headroom`` and ``supply_mismatch`` are
missed, and each stands as out of reach with the records below.

8.1 Supply against a static offset
----------------------------------

A static differential input stands in for an input-referred offset. It was
swept at tt on the schematic of commit cc4c775 and on the committed one, with
the ac bench's circuit, a DC sweep of the input difference and the VDD
current, run by ``cerloom.spice.run`` from a driver that the project does not
keep. The table gives the supply and the output difference.

.. list-table::
   :header-rows: 1

   * - Static input
     - Supply, cc4c775
     - Output, cc4c775
     - Supply, 41f2cbe
     - Output, 41f2cbe
   * - 0
     - 825 nA
     - 0
     - 771 nA
     - 0
   * - 4 nA
     - 880 nA
     - 179 nA
     - 830 nA
     - 174 nA
   * - 8 nA
     - 1029 nA
     - 357 nA
     - 984 nA
     - 347 nA
   * - 12 nA
     - 1234 nA
     - 536 nA
     - 1191 nA
     - 520 nA
   * - 20 nA
     - 1725 nA
     - 891 nA
     - 1671 nA
     - 860 nA
   * - 30 nA
     - 2383 nA
     - 1324 nA
     - 2304 nA
     - 1272 nA

Past a few nanoamperes the supply rises by 1.4 to 1.5 times the output
offset. The output legs draw m times the sum of the two halves' currents, which
is at least the output difference itself, so the offset's cost cannot fall
below one. The rest (P1, P1X, P2 and P2C) falls as c/m with c near 3, so a
larger m with a smaller quiescent current lowers it, and a smaller m raises it.
The limit of 1 uA is reached at a static input of about 8 nA. The 40 samples
give an input-referred sigma of 21.3 % of I_b, 8.5 nA, and the largest of 40
draws lies near 2.4 sigma, 20 nA, where the supply is about 1.7 uA. Passing
every sample needs the input-referred sigma near 3 nA, about 2.8 times lower,
with the DC gain held at 31.5 dB or more. Four times the PMOS mirror area
(attempt 2 below) took the unity gain to 52 kHz and THD to −22.4 dB at ff,
through the mirror gates' pole, and a core at half the current with m = 12
(attempt 7) brought the supply to 1 of 10 samples over 1 uA but THD to
−21.8 dB at ff. The row stands as out of reach.

8.2 Attempts of the second revision
-----------------------------------

Each attempt is ``cerloom.sizing.Sizing`` of commit 41f2cbe with the change
given, written by ``schematic_text`` and run at five corners through the
bodies of ``benches/supply.sp``, ``benches/ac.sp``, ``benches/distortion.sp``
(THD by ``benches/fft.py``) and ``benches/headroom.sp`` by ``cerloom.spice.run``,
three runs at a time, from a driver that the project does not keep. The supply
over mismatch is that runner's tt mismatch section with ``.option seed`` 1 to
10, not sign-off's seeds. Attempt 1 is the schematic of commit cc4c775. The
headroom of attempts 9 to 18 was read on the bench before its device list
dropped F1 and F2, and each figure given is of another device. Attempt 17 is
committed, and its sign-off figures agree with these within 0.1 %.

.. list-table::
   :header-rows: 1
   :widths: 4 30 22 10 10 14 14

   * - Attempt
     - Change
     - THD at tt, ss, ff, sf, fs (dB)
     - Least DC gain
     - Unity gain
     - Least headroom
     - Supply, 10 samples
   * - 1
     - committed schematic of cc4c775
     - −43.5, −41.5, −40.9, −32.1, −32.8
     - 30.8 dB (ss)
     - 78 to 98 kHz
     - −80 mV (ff, F1)
     - 0.843 to 1.307 uA, 6 over
   * - 2
     - mirror units 4.5/8
     - −49.0, −43.3, −22.4, −28.1, −35.3
     - 30.7 dB (ss)
     - 52 to 69 kHz
     - −65 mV (ff, F1P)
     - 0.851 to 1.184 uA, 4 over
   * - 3
     - followers of W = 150 um
     - −44.4, −42.4, −37.0, −36.6, −33.1
     - 31.0 dB (ss)
     - 80 to 119 kHz
     - −77 mV (fs, P1P)
     - 0.854 to 1.326 uA, 6 over
   * - 4
     - gate sinks of 1.5 nA
     - −42.8, −40.6, −33.1, −37.9, −33.4
     - 31.0 dB (fs)
     - 93 to 124 kHz
     - −89 mV (ff, P1)
     - 0.867 to 1.352 uA, 6 over
   * - 5
     - m = 4, MIM 42.5 um
     - −43.1, −41.9, −38.3, −31.2, −31.6
     - 27.2 dB (ss)
     - 79 to 98 kHz
     - −80 mV (ff, F1)
     - 0.700 to 1.067 uA, 3 over
   * - 6
     - node sinks of 1.9 nA
     - −41.3, −38.9, −38.9, −29.0, −32.1
     - 32.3 dB (ss)
     - 78 to 98 kHz
     - −86 mV (ff, F1P)
     - 0.876 to 1.470 uA, 6 over
   * - 7
     - m = 12 with output units 1.125/4, mirror units 2.25/8, P4 1/8, MIM 36.8 um
     - −38.5, −38.8, −21.8, −34.3, −32.9
     - 29.5 dB (ss)
     - 68 to 83 kHz
     - −126 mV (ff, M4)
     - 0.811 to 1.014 uA, 1 over
   * - 8
     - as 7 with node sinks of 1.3 nA
     - −33.4, −32.2, −13.3, −26.5, −28.4
     - 34.6 dB (ss)
     - 5 to 82 kHz
     - −137 mV (ff, M4)
     - 0.882 to 1.201 uA, 6 over; ff latched
   * - 9
     - 1 with PMOS diode shift 2/1 and the cross copy's sources on VSS
     - −22.6, −27.1, −11.7, −20.3, −35.7
     - 31.4 dB (fs)
     - 116 to 171 kHz
     - −216 mV (ff, MXD)
     - 0.852 to 1.357 uA, 6 over
   * - 10
     - 7 with the changes of 9
     - −39.9, −38.7, −20.4, −38.8, −40.9
     - 30.2 dB (fs)
     - 140 to 191 kHz
     - −272 mV (ff, MXDP)
     - 0.838 to 1.038 uA, 4 over
   * - 11
     - 1 with PMOS diode shift 6/1 and gate sinks of 1.5 nA
     - −47.8, −41.2, −45.2, −44.5, −52.3
     - 31.6 dB (fs)
     - 116 to 177 kHz
     - −66 mV (ff, P1P)
     - not run
   * - 12
     - 7 with the changes of 11
     - −39.9, −38.7, −21.0, −38.6, −41.1
     - 30.3 dB (fs)
     - 139 to 202 kHz
     - −131 mV (ff, M4P)
     - not run
   * - 13
     - 14 with mirror units 6.75/4
     - −50.1, −42.2, −37.7, −48.3, −50.7
     - 31.7 dB (fs)
     - 85 to 110 kHz
     - −97 mV (ff, P1P)
     - 0.835 to 1.189 uA, 6 over
   * - 14
     - 11 with shift diode 24/1, P4 1.4/4, node sinks of 1.9 nA, VREF diode 5.6 um, B sinks 6 um long
     - −46.8, −40.2, −46.5, −43.8, −50.8
     - 31.1 dB (fs)
     - 89 to 123 kHz
     - −72 mV (ff, P1)
     - 0.803 to 1.277 uA, 5 over
   * - 15
     - 14 with mirror units 4.5/4, output units 2.25/2, node sinks of 1.8 nA
     - −37.5, −35.7, −33.8, −37.2, −37.6
     - 35.3 dB (fs)
     - 130 to 171 kHz
     - −91 mV (ff, P1P)
     - 1.029 to 1.480 uA, 10 over
   * - 16
     - 15 with gate sinks of 2 nA and shift diode 32/1
     - −37.6, −35.8, −34.5, −37.3, −37.7
     - 35.2 dB (fs)
     - 130 to 173 kHz
     - −87 mV (ff, P1P)
     - 1.046 to 1.497 uA, 10 over
   * - 17
     - 14 with mirror units 3.4/4 (committed)
     - −47.9, −41.5, −43.2, −45.5, −50.4
     - 31.4 dB (fs)
     - 89 to 120 kHz
     - −84 mV (ff, P1)
     - 0.818 to 1.181 uA, 6 over
   * - 18
     - 14 with gate sinks of 2 nA and shift diode 32/1
     - −47.0, −40.2, −48.0, −44.0, −51.0
     - 31.0 dB (fs)
     - 89 to 124 kHz
     - −67 mV (ff, P1P)
     - 0.817 to 1.319 uA, 6 over

The PMOS diode shift cured the skewed corners. Its drop is a PMOS V_SG, so the
loop's drains follow the PMOS instead of the NMOS, and THD at sf and fs went
from −32 dB to −45 and −50 dB. With output units of L = 2 um beside a diode
of L = 4 um the unity gain and the supply rose by about 1.5 times (attempts 15
and 16), while wider mirror units of the diode's length did not raise them
(attempt 13), so the output mirror keeps the diode's length. Moving the cross copy's sources to VSS leaves
MXD near zero V_GS at the ff trough, where it leaks (attempts 9 and 10).

The headroom row cannot be met by sizing alone. At the ff trough a PMOS mirror
device holds about 66 mV of V_SG, under 4 U_T (137 mV), and a diode shift
cannot raise its V_SD above its V_SG. At the ss crest the same device needs
about 0.7 V, which leaves its gate sink under 4 U_T (80 mV). Wider PMOS units
help ss and hurt ff (attempt 13), narrower ones the reverse, and an NMOS
follower shift (attempt 1) fails at the skewed corners instead.

8.3 Leads and findings of the revision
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
     - Sweep of supply against a static offset (8.1). The supply rises by 1.4
       to 1.5 times the output offset. Larger mirrors and a smaller core
       current were tried (attempts 2 and 7).
     - ``supply_mismatch`` in sign-off
     - out of reach, 14 of 40 over 1 uA
   * - Each mirror gate falls on a 0.5 nA sink.
     - Sinks of 1.5 nA (N1, N2) with the shift diode widened to keep its drop.
     - ``test_every_sink_carries_three_times_the_gate_slew_at_ff``
     - passing
   * - The NMOS follower shift moves the loop's drain window with the skew
       between NMOS and PMOS.
     - PMOS diode shift, its bulk on its source.
     - ``thd/schematic`` at sf and fs in sign-off
     - met, −45.5 and −50.4 dB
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
     - out of reach, −21.8 mV at ss and −83.5 mV at ff
   * - Finding 9: every mirror gate's pole at ff above three times the unity
       gain.
     - ``cerloom.sizing.gate_pole`` and ``check_gate_poles``. G1 reads 2.45
       times at ff, for eight PMOS units and the shift diode sit on it.
     - ``test_every_mirror_gate_pole_is_three_unity_gains_at_ff``
     - listed miss
   * - Finding 10: every follower sink at least three times C_G dV_G/dt at the
       ff crest.
     - ``cerloom.sizing.gate_slew`` and ``check_sinks``.
     - ``test_every_sink_carries_three_times_the_gate_slew_at_ff``
     - passing

8.4 Equation
------------

``cerloom.sizing.built_unity_gain`` gives ω_u = m K I_M4/(n U_T C), with M4's
own current and n of M1 from its operating point (I_D over g_m U_T).
``tests/test_equation.py`` runs it at tt on the committed schematic at commit
0418852: M4 carries 24.9 nA against 28 nA from the bias ratio, n reads 1.31
against 1.27 from the device sweep, and C is the MIM with the gates of M1 and
M4. The equation gives 122 kHz against 105.1 kHz for the integrating region,
16 % above it, so the test stands as a listed miss. Of the former gap of 32 %
(199.5 against 136.4 kHz), M4's current accounts for a factor of 0.81 and the
slope factor of the L = 1 um device for 0.97. The remaining 16 % is not
located. The integrating region is flat within 1 % from 18 to 56 kHz, so a
higher pole does not explain it, and the translinear products of the two loops
agree within 3.4 % at rest.

8.5 One-sided change
--------------------

``tests/test_integrator.py`` was run on the committed schematic at commit
0418852. Doubling M1 or M2 is predicted at 0.75 of 89 to 116 kHz, that is 66.8
to 87.2 kHz, inside the band, while the simulated crossing falls to 14 kHz at
ss. ``test_doubling_leaves_the_band_somewhere`` is therefore a listed miss for
M1, M2, M1P and M2P, and ``test_one_sided_prediction_within_15_percent`` is a
listed miss in all 24 cases. The planted fault doubles M3P, which the law
moves by 1.5 to 134 to 174 kHz.
