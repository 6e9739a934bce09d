.. ============================================================================
.. library.rst  Generators, gallery cells and their characterisation
.. ============================================================================

Library
=======

1. Generators
-------------

cerloom draws every device from the kit's layers with klayout.db, on a 5 nm
grid, and reads every size from a SPICE schematic. Each generator returns a
cell and a map of its labelled pins. The generators of this release are listed
below.

.. list-table::
   :header-rows: 1

   * - Generator
     - Module
     - Draws
   * - ``mos``
     - ``device``
     - one LVT device, fingers on shared diffusion, contacts to met1, a li1
       gate strap and its own met2 channel
   * - ``tap_strip``
     - ``device``
     - a contacted p+ or n+ tap
   * - ``guard_ring``
     - ``guard``
     - a closed contacted ring of p+ tap, or of n+ tap in its n-well
   * - ``interdigitated``, ``common_centroid``
     - ``pair``
     - two to eight devices in one or two rows, a dummy at each end of every
       diffusion island, met2 channels, met3 jumpers and a guard ring; twin
       devices get mirrored wiring
   * - ``cascode_mirror``
     - ``mirror``
     - a low-voltage cascode mirror of ratio 1 to 8, mirror and cascode rows
       in one ring
   * - ``hcrc_mirror``
     - ``mirror`` (drawn in ``hcrc``)
     - the weak-inversion regulated cascode with its OTA, four matched groups
   * - ``unit_array``
     - ``array``
     - N unit sources in two point-symmetric rows, with dummies on the rail
       around them and a guard ring
   * - ``mim_stripes``
     - ``capacitor``
     - matched ``cap_mim_m3_1`` units with equal metal on every side
   * - matching check
     - ``rules``
     - rings, row-end dummies, centroids, gate orientation, direction balance
       and metal over matched devices, read back from a GDS

The rows of a matched group list its units by instance name. A row that reads
the same in both directions is drawn as its left half and that half's mirror
image, and a second row that is the first reversed is drawn as the first
row's point mirror. Every device of such a group has its centroid on the
group's centre, exactly to the 5 nm grid, and as many fingers with the source
on the left as with the drain on the left, wherever the diffusion breaks. A
unit at the centre of a symmetric row must have an even finger count, so
``cascode_mirror`` places a one-finger input device in two mirrored units.
The generator checks every other arrangement as drawn. It raises
``ValueError``, naming the two devices, when two devices of a matched set
differ in centroid by more than one grid step (common centroid) or half a
unit pitch (interdigitated), or in source-left less drain-left fingers per
finger.

The diffusion breaks wherever two neighbouring units face each other with
different nets. Every island of diffusion, at a row end or at a break, ends in
one dummy gate, so every unit sees the same edges. A dummy shares diffusion
with the unit beside it, so both its diffusions sit on that unit's terminal
and its gate on the off rail. LVS drops only a device whose drain, gate and
source are one net, so every gallery schematic lists the dummies on any other
net.

Each break costs two dummy gates, which lengthen the row by 2 (L + 0.5) um.
The table below gives the gallery cells whose area this changed, from
``signoff run signoff/integrator.toml --only drc,lvs,pex`` at commit
``cc4c775`` (one dummy at each row end only) and at commit ``efa77e0``. Every
other gallery cell kept its area. The cascode row of ``cascode_mirror_n``
gained two breaks, but its longer mirror row sets the cell's width.

.. list-table::
   :header-rows: 1

   * - Cell
     - Breaks in each row
     - Area before, um²
     - Area after, um²
   * - ``translinear_core``
     - 7
     - 1782.8
     - 2707.1
   * - ``hcrc_mirror_n``
     - 0 to 4
     - 3113.8
     - 3301.0

2. Gallery cells
----------------

Every gallery cell below passes ``drc`` (the kit's KLayout deck and Magic's
full rules), ``lvs`` and ``pex`` in ``signoff run signoff/integrator.toml
--only drc,lvs,pex`` at commit ``efa77e0``, and the areas are sign-off's
figures of that run.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Area, um²
   * - ``lvt_min``
     - one NMOS and one PMOS at W 0.84 um, L 0.35 um, two fingers, each in its
       ring
     - 56.6
   * - ``translinear_core``
     - M1 to M4 and M1P to M4P, W/L 30/1 in four fingers, two rows, each
       device centred on the array
     - 2707.1
   * - ``pmos_mirror``
     - 1:2 PMOS mirror, interdigitated
     - 213.5
   * - ``row_end_drain``
     - NMOS pair whose rows end on the drains
     - 168.3
   * - ``mim_pair``
     - two capacitors of four 10 um units in the order ABBA BAAB
     - 2365.6
   * - ``cascode_mirror_n``
     - NMOS 1:4 low-voltage cascode mirror
     - 627.7
   * - ``hcrc_mirror_n``
     - NMOS regulated cascode mirror with its OTA
     - 3301.0
   * - ``unit_array_13``
     - 13 PMOS unit sources of W/L 2/4 in two point-symmetric rows
     - 3135.0
   * - ``unit_array_5n``
     - 5 NMOS unit sinks of W/L 6.02/0.35 in two fingers, one finger a half
     - 368.5
   * - ``cascode_mirror_n8``
     - NMOS 1:8 low-voltage cascode mirror of one-finger units, W/L 2.39/0.35
       and cascode 3.2/0.35
     - 441.1
   * - ``quad_cc_p``
     - four PMOS sources of W 2.36 um per finger, L 0.35 um, one finger a
       unit, common centroid in two rows
     - 264.8

3. Mirrors
----------

The figures below come from ``signoff sim signoff/integrator.toml BENCH`` on
the netlists extracted at commit ``efa77e0``, with the input current at 10 nA and 100 nA and the
output held at VDD/2. The error is the output against the ideal ratio, and the
lowest output voltage is the one at which the output stays within 1 % of its
value at VDD/2. No row of the specification bounds them.

The table below is from the bench ``mirror_cascode`` on ``cascode_mirror_n``,
whose cascode gate is biased by a bench replica that holds the mirror devices
at 150 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Error 10 nA, %
     - R_out 10 nA, MΩ
     - V_min 10 nA, mV
     - Error 100 nA, %
     - R_out 100 nA, MΩ
     - V_min 100 nA, mV
   * - tt
     - 0.033
     - 3976
     - 142.5
     - −0.026
     - 410.7
     - 146.7
   * - ss
     - −0.039
     - 3393
     - 138.2
     - −0.085
     - 370.0
     - 138.6
   * - ff
     - −0.281
     - 4338
     - 153.2
     - −0.001
     - 397.6
     - 163.0

The table below is from the bench ``hcrc`` on ``hcrc_mirror_n``, with a
10 nA bias on its OTA.

.. list-table::
   :header-rows: 1

   * - Corner
     - Error 10 nA, %
     - R_out 10 nA, GΩ
     - V_min 10 nA, mV
     - Error 100 nA, %
     - R_out 100 nA, GΩ
     - V_min 100 nA, mV
   * - tt
     - −0.075
     - 94.9
     - 117.0
     - −0.370
     - 7.0
     - 142.4
   * - ss
     - −0.096
     - 96.4
     - 97.8
     - −0.211
     - 24.1
     - 122.1
   * - ff
     - −3.394
     - 48.9
     - 151.0
     - −2.925
     - 1.1
     - 172.3

At ff and 10 nA the regulated cascode's error of −3.4 % comes from junction
leakage at 125 °C. The bench's ff deck of that run, with every ``ad``,
``as``, ``pd`` and ``ps`` removed from the extracted netlist and run by
``ngspice -b``, gives −0.23 %. In the extracted netlist the drain net of M1
(X) carries 33.9 um² of diffusion and that of M2 (Y) 26.0 um², summed over
``ad`` and ``as``. The layout of commit ``cc4c775``, whose rows were not
mirrored and whose breaks held no dummies, carried 26.0 and 9.25 um² and gave
−6.8 %. On the schematic
at tt and 10 nA, R_out is 284 GΩ, against 381 GΩ from equation 4 of the
modulator paper's Section 3.2 with A, g_m4, g_ds4 and g_ds2 read from the
operating point. ``tests/test_hcrc.py`` holds that comparison within a factor
of two. The extracted netlist gives 95 GΩ, and the cause of that drop is not
located.

4. Unit array
-------------

``unit_array`` splits each unit into two halves of equal fingers and places
one half in each of two rows. The bottom row is the top row turned by 180
degrees about the array centre, diffusion columns included, so every unit's
centroid is the array centre and every unit has as many fingers with its
source on the left as with its drain on the left. A half of an even number
of fingers begins and ends on the source rail, and the halves of a row share
one diffusion. A half of an odd number of fingers ends on its drain and is
drawn on a diffusion of its own, one gate length from the next, so no drain
is shared with a dummy or a neighbour. Every unit therefore sees the same
edges. Each row ends in a dummy gate whose drain, gate and source are all on
the rail, a row of such dummies lies above and below the active rows, and a
guard ring carries the rail. LVS drops every dummy, so the schematics of
``unit_array_13`` (two fingers a half) and ``unit_array_5n`` (one finger a
half) list none.

The bench ``unit_array`` biases the 13 units of ``unit_array_13`` from a
replica of one unit at 40 nA and holds every drain at VDD/2. The table below
gives the mean unit current on the extracted netlist. The spread is zero
without mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean unit current, nA
   * - tt
     - 39.9
   * - ss
     - 33.1
   * - ff
     - 47.1

With ``signoff sim signoff/integrator.toml unit_array --corner tt --samples 40``
the array's own spread is as below, over the 40 samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Range over 40 samples
     - Sigma over 40 samples
   * - Mean unit current
     - 33.3 to 45.8 nA
     - 2.48 nA
   * - Spread, max less min over mean
     - 10.3 to 27.4 %
     - 3.98 %
   * - Sigma of the 13 units over their mean
     - 3.9 to 7.4 %
     - 0.82 %

The mean moves with the replica's own mismatch, which every unit shares.

5. MIM unit
-----------

A ``cap_mim_m3_1`` unit of 10 by 10 um gives 206.0 fF in the kit's model at
tt, which is 2 fF/um² over an area grown by 0.15 um on each side.
``tests/test_capacitor.py`` holds the model against that figure within 5 %.

6. Integrator layout
--------------------

``blocks/integrator/layout.py`` draws the integrator from its schematic with
the generators above and joins it with ``cerloom.route``. ``cerloom.block``
sorts the schematic's devices into groups by rule. The loop and the cross
copy are each one common-centroid group across the axis, and the PMOS mirrors
form one group for each gate net of each half, whose twin is its mirror
image. The followers, whose body is their source, stand alone in their own
wells, and the sinks form twin pairs across the axis. Every device that no
rule names, the bias, VREF, enable and start-sequence devices, goes to one
group for each device type. The sizing writer lists the dummies that end the
groups' islands in the schematic, from the same rows, so LVS compares them.
``make constraints`` writes ``blocks/integrator/matching.toml`` from the same
rules, and a test holds the committed file equal to it.

The groups are packed in tiers about the axis at x = 0, each centre group on
the axis and each pair mirrored, above C and CP, which stand side by side so
that the mirror maps C onto CP. Every placement keeps the cells' own 0.5 um
channel tracks on the router's nodes. A two-row group whose fingers are wider
than 12 um gets a tap along its channel, so that no diffusion lies farther
than LU.2's 15 um from a tap.

The table below gives the block's figures from ``make`` and from ``signoff run
signoff/integrator.toml --only drc,lvs,pex`` at commit ``bf2fe47``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Area, from LVS
     - 25,470 um², against 20,000 um²
   * - Time to draw, printed by ``make``
     - 2.1 s
   * - Time to route, printed by ``make``
     - 54 s
   * - drc, lvs, pex
     - pass

.. figure:: integrator_layout.png

   The integrator at commit ``bf2fe47``, drawn by ``PYTHONPATH=. build/venv/bin/python
   doc/layout_png.py build/gds/integrator.gds doc/integrator_layout.png --size 1200``.
   The loop is the wide group in the middle, the MIM C and CP at the foot.
