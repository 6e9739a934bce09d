.. ============================================================================
.. integrator.rst  Datasheet of the companding current-mode integrator
.. ============================================================================

Companding integrator
=====================

1. Design
---------

The block integrates the difference of two unipolar input currents and
delivers the result as two output currents, from a 0.8 V supply in SKY130
(sky130A). It is the loop filter of the modulator of *Subthreshold
current-sensing continuous-time ΣΔ modulator*, after Section 4 of that paper,
with

    i_out+ − i_out− = m · K · I_M4 / (n · U_T · C) · ∫ (i_in+ − i_in−) dt

so that its unity-gain angular frequency is ω_u = m · K · I_M4 / (n · U_T · C).
K = (W/L)3 (W/L)4 / ((W/L)1 (W/L)2) is 1, the output gain m is 7, and I_M4 is
the current of M4, which its PMOS source P4 sets below I_b.

Each half holds one alternating translinear loop of LVT NMOS devices of
L = 1 um. M3 (W 30 um) is the input diode at INN with its source on VREF. M2
(W 60 um) shares its gate and sits on the shared source node B, which a flipped
follower MS holds. M4 (W 60 um) carries the current of P4 and shares B, and
M1 (W 30 um) is the state device, whose gate is the integrating node A. A PMOS
mirror copies the current of M2 into A, and a second one copies the current of
M1 to the output (P1O, seven units) and, through an NMOS mirror, out of the
other half's A. Each PMOS mirror diode is level-shifted by a wide PMOS device
(F1, F2), which gives the loop's drains more headroom than a plain diode. A
constant sink NK on each A is the only designed loss and sets the DC gain. C
is four ``cap_mim_m3_1`` units of 28 um × 28 um on each half, the area of a
56 um square. VREF comes from a flipped voltage follower, whose source PF
carries eight units of the PMOS bias current so that it stays damped under the
capacitance that extraction adds on VREF, and whose diodes MD and MT are
11.2 um long. A start sequence holds every leg off while EN is low and
releases the loops once VREF and the mirror gates are up.

The schematic ``blocks/integrator/integrator.spice`` is written by
``cerloom.sizing`` and gives every device size. The layout is drawn from it by
the library's generators and router about a vertical axis: every group of both
halves' devices straddles it with its halves mirrored, the twin groups stand
as mirror images, C and CP are interleaved in strings parallel to it, and
every twin net is routed as the mirror image of its twin. The two bias groups,
which hold no twins, stand one on each side.

2. Ports
--------

The block has the ports below. Currents are positive into the block unless
stated.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 0.8 V
   * - VSS
     - supply
     - ground and substrate, the only substrate tie
   * - EN
     - input
     - enable, CMOS level, high is on
   * - IBIAS
     - input
     - reference current I_b of 40 nA
   * - INP, INN
     - input
     - signal currents i_in+ and i_in−, each unipolar; held at a defined
       level while EN is low
   * - OUTP, OUTN
     - output
     - output currents i_out+ and i_out−, positive out of the block

The supply current is the block's own VDD current at zero differential input,
and the class-AB loops draw more while a signal flows. IBIAS and the input
currents come from the chip's reference and front end, and are not counted in
it.

3. Conditions
-------------

Every figure below is simulated on the netlist that Magic extracted from the
drawn block, with its wiring capacitance. The benches drive the block as the
table below states.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - I_b at IBIAS
     - 40 nA at every corner
   * - Input common mode
     - I_b on each of INP and INN
   * - Differential input
     - i_in+ − i_in−, split equally between the two pins
   * - OUTP, OUTN
     - held at VDD/2 by 0 V ammeters
   * - EN
     - VDD, except in the enable benches
   * - INP, INN sources
     - ideal current sources, no capacitance

Capacitance on INP and INN lowers the unity-gain frequency and lengthens the
enable settling, and picofarads on each input take the unity-gain frequency
below its row at ff.

The corners are listed below. The first three are those of the specification,
and the kit's skewed corners sf and fs are added by the project.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD, V
     - Temperature, °C
     - R and C
   * - tt
     - tt
     - 0.80
     - 27
     - nominal
   * - ss
     - ss
     - 0.76
     - −40
     - high
   * - ff
     - ff
     - 0.84
     - 125
     - low
   * - sf
     - sf
     - 0.80
     - 27
     - nominal
   * - fs
     - fs
     - 0.80
     - 27
     - nominal

4. Figures after extraction
---------------------------

4.1 Corners
~~~~~~~~~~~

The table below gives every row of the specification and of the project's
configuration at each corner, from one sign-off run. The state is sign-off's
judgement of the row over every corner. A row that is missed stands in
``signoff/pending`` with its reason, and those marked out of reach there carry
their recorded attempts. The enable rows time the slower output after EN, and
the enable row with the inputs flowing keeps INP and INN fed through the EN
edge. The crest headroom is the least V_DS, less 4 U_T, of every device that
must stay saturated at a static input of ±I_b/2.

.. include:: integrator_figures.inc
   :start-after: .. begin corners
   :end-before: .. end corners

Both enable rows hang on the differential state that the start leaves. The
common mode settles in about 40 us, and a differential residue then decays
with the loop's leak, whose time constant, the DC gain over the unity-gain
frequency, is about 80 us, so the rows are met only while the residue stays
under 1 %. The extraction hands twin nets of the mirror-symmetric drawing
unequal junction areas, D1 and D2 above all (design review, section 12), and
that alone leaves a residue of 2 % at some corner. So ``make check-junctions``
stands in for the enable rows: it reruns each corner's extracted enable runs
with the junction areas of twin devices made equal and judges them against the
same limits. Its figures are printed by ``make test``.

The response below is the differential current gain at tt, with the unity-gain
crossing marked. The grey curves are the 40 mismatch samples of section 4.2.

.. figure:: integrator_ac.png

   Differential current gain and phase at tt, extracted.

The spectrum below is that of the differential output at a 1 kHz input of
I_b/2 differential amplitude, over the last two periods of the THD bench.

.. figure:: integrator_thd.png

   Harmonics 2 to 9 of the output at each corner, extracted.

The waveform below is the enable bench at tt, whose inputs switch on with EN
at zero differential input. The figure is the time until both outputs stay
within 1 % of their final values.

.. figure:: integrator_enable.png

   Output currents after EN rises at tt, extracted.

4.2 Mismatch
~~~~~~~~~~~~

The table below gives each figure over 40 mismatch samples at tt, drawn with
the kit's mismatch models and sign-off's fixed seeds. σ is the sample standard
deviation. The output offset's row bounds its σ, not each sample, and the
input-referred offset has no row.

.. include:: integrator_figures.inc
   :start-after: .. begin die
   :end-before: .. end die

Mismatch offsets the two halves, and the class-AB loops answer an offset by
lifting the current of one half, so the supply and the enable settling of a
sample grow with the magnitude of its output offset, whose σ is 967 % of
I_b. The supply, offset and distortion benches start each sample by EN and
measure once it runs, since an operating point taken with EN high from the
outset is not unique on every mismatched die (design review, section 12).
The ac bench still linearises about the operating point, which the note below
the table names where ngspice reached it only by its transient fallback. THD,
met at every corner, is missed on 32 of the 40 samples, with a mean of
−36.7 dB: a die whose offset drives one half towards cut-off distorts the
crest. No row of the specification bounds THD on mismatched dies, and which
of the mismatched devices set it is not located.

.. figure:: integrator_mismatch.png

   Supply current, unity-gain frequency, output offset and enable settling
   over the 40 samples at tt, extracted.

4.3 Unity gain against equation 18
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Equation 18 is evaluated from the schematic's sizes, with M4's own current and
M1's slope factor from the operating point at tt and C with the loop gates
counted, as the equation test in ``tests/test_equation.py`` does. The table
below sets it beside the extracted block's crossing and the gain-frequency
product of its integrating region. The crossing lies below that region,
since the poles above the band lower the gain near the crossing.

.. include:: integrator_figures.inc
   :start-after: .. begin equation
   :end-before: .. end equation

The test holds the equation within 15 % of the schematic's integrating region,
and stands as a listed miss, with the equation's 122.9 kHz 19.5 % above the
schematic's 102.8 kHz in ``build/venv/bin/python -m pytest --runxfail
tests/test_equation.py`` at commit ``2e8edf0``. The extracted block's region
lies lower still, with the equation 26.0 % above it, as the cerloom
architecture (section 7) expects from the wiring capacitance that extraction
adds to A.

5. Against the paper's filter
-----------------------------

Section 6 of the modulator paper gives 630 nW for its current-mode low-pass
filter at 0.8 V, measured on a 0.18 um prototype without its current
references. The block's own supply current at zero differential input, which
leaves out IBIAS and the input currents in the same way, gives the power below.
The paper's figure is that of one measured die, while the block's are
simulated after extraction, at the nominal point and as the mean over mismatch
samples.

.. include:: integrator_figures.inc
   :start-after: .. begin paper
   :end-before: .. end paper

6. Layout
---------

The block is drawn as below, about a vertical axis, with C and CP in the
strings at the top corners and the two bias groups low on either side. Its
area is the area row of section 4.1, which it misses: the groups and the
strings beside the active area sum to more than the row before any gap or
route (design review, section 12).

.. figure:: integrator_layout.png

   The block as drawn, from the ``build/gds/integrator.gds`` that the
   recorded sign-off run read.

7. Regenerating the figures
---------------------------

Every figure and table of sections 4 to 6 is generated from recorded sign-off
runs. On a committed tree, ``make datasheet-runs`` runs ``signoff run
signoff/integrator.toml`` and one ``signoff sim signoff/integrator.toml BENCH
--samples 40 --corner tt`` for each of the benches ``supply``, ``ac``,
``distortion``, ``enable`` and ``offset``, and leaves each run's command and
commit in its folder. ``make datasheet`` then draws every PNG and writes
``integrator_figures.inc`` from those runs, and fails when a run, its record,
a sample or a waveform is missing, or when the GDS differs from the one that
the sign-off run read. Every PNG names the command and commit of the runs
that it was drawn from, and every table names them in its first line. The
prose of sections 4.2, 4.3 and 5 describes the runs at the commits that the
tables name.
