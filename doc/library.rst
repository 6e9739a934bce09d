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
   * - ``route``
     - ``route``
     - wires between the pins of placed cells on li1 and met1 to met4, via
       stacks, and twin nets as mirror images about an axis (section 6)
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

A group that straddles the block's axis is drawn with ``mirror=True`` and its
twin devices. A row whose right half is its left half reversed, with every
device replaced by its twin, is then drawn as its left half and that half's
mirror image on the twins, and the left half is turned so that the centre
shares diffusion where a net of both halves allows. Each twin net's channel
track is split at the group's centre line, and each piece lies on the same
track as its twin's piece on the other side, at its mirror image. A piece that
both rows hold on one side is joined by a met3 jumper, and the twin's jumper
stands at its mirror image. Every other piece is a pin of its own, so a net
whose devices lie on both sides of the centre, as in the loop, has a pin on
each side. Nets of no twin keep one track across the group. A piece takes the
track nearest its row that it clears by the met2 spacing. The generator raises
``ValueError`` when a twin net has a stripe on the centre line or when two
twin pieces are not mirror images.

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
figures of that run. ``routed_halves`` was added later, and passes with every
other cell in the same command at commit ``61eedb8``, which gives its area.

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
   * - ``routed_halves``
     - two mirrored halves of an NMOS pair, a PMOS mirror and a MIM unit,
       joined by the router (section 6)
     - 1566.6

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

6. Router
---------

``cerloom.route`` joins the pins of placed cells with wires on a grid of
0.5 um. li1 carries short stubs in either direction, met1 and met3 run
horizontally, and met2 and met4 vertically. met3 takes every second row and
met4 every second column, so their tracks lie 1.0 um apart. A via stack
changes layer at one node, and each of its pads is drawn at its layer's
minimum area, which the pads of met3 and met4 set. A pin is the drawn shape
that holds a point of a generator's pin map, and a route may touch every
shape joined to that pin through cuts, which are its net's own.

The pads and the gaps between shapes of two nets on neighbouring tracks are
listed below, as ``cerloom.route.PADS`` and ``cerloom.route.clearances()``
print them at commit ``61eedb8``. Every gap keeps the layer's spacing. At a
pitch of width plus spacing a via2 pad on met2 sat 0.025 um from the next
track and two vias on neighbouring tracks 0.13 um apart. Here they are
0.29 um and 0.35 um apart.

.. list-table::
   :header-rows: 1

   * - Layer
     - Track pitch, um
     - Pads (x by y), um
     - Pad beside pad, um
     - Pad beside wire, um
   * - li1
     - 0.5
     - mcon 0.33 by 0.17
     - 0.33
     - 0.33
   * - met1
     - 0.5
     - mcon 0.29 by 0.29, via 0.32 by 0.26
     - 0.21
     - 0.285
   * - met2
     - 0.5
     - via 0.26 by 0.32, via2 0.28 by 0.37
     - 0.22
     - 0.29
   * - met3
     - 1.0
     - via2 and via3 0.49 by 0.49
     - 0.51
     - 0.605
   * - met4
     - 1.0
     - via3 0.49 by 0.49
     - 0.51
     - 0.605

Obstructions are read from the drawn shapes of the cell as Regions. Each
shape keeps the distances below from every wire and pad of another net, with
square corners, and a route keeps the layer's spacing from its own net's
shapes where it does not touch them. Two square pads one step apart on met3
or met4 are joined into one box, so that no notch is left between them.

.. list-table::
   :header-rows: 1

   * - Shape
     - Kept from
     - Distance, um
     - Rule
   * - metal of another net
     - wires and pads on its layer
     - 0.14 to 0.30
     - li.3, m1.2, m2.2, m3.2, m4.2
   * - metal wider than 3 um, of any net, the route's own where it does not
       touch it
     - wires and pads on its layer
     - 0.28 (met1, met2), 0.40 (met3, met4)
     - m1.3ab, m2.3ab, m3.3cd, m4.5ab
   * - capm
     - met3
     - 1.34
     - capm.11 (Magic; the KLayout deck has 0.5)
   * - capm
     - via2, via3
     - 0.14
     - capm.8, capm.5
   * - a cut
     - a new cut of its layer
     - 0.17 to 0.20
     - ct.2, via.2, via2.2, via3.2
   * - a gate (poly over diff)
     - all routing layers
     - no overlap
     - the metal rule of the matching check

Nets are routed one at a time in the order given, each by an A* search whose
estimate is weighted by 1.2. A via costs as much as 2 um of met3, a step of
met1 or met2 1.5 times a step of met3, a step against a layer's direction
four times more and a step of li1 20 times more. A net that cannot be routed
moves to the front of the order and every net is routed again, three times
at most, after which ``RouteError`` names the net and the pin whose free
region is the smallest. Each net's shapes are checked with Regions for
shorts, spacing, area, gates and capm before the next net starts, and nothing
is drawn until every net is routed.

In the mirror mode twin nets are routed as mirror images about a vertical
axis on a met4 track. The router first checks that the mirror maps every pin
of a net onto a pin of its twin, and fails with both names if not. The net on
the left is routed against every obstruction and its mirror image, and its
shapes keep their spacing from the axis, so that they keep twice that from
their image. Twins with pins on both sides of the axis cross it through one
crossover on four met3 rows and three met4 columns, in which each net has
4 um of met3, 3 um of met4 and four via3. Each net's left part joins the
crossover, and its right part is the mirror image of its twin's left part.
The crossover takes the free met3 row nearest the pins, within 160 rows on
each side, among the rows whose crossover band holds no drawn li1, met1 or
met2 first, which lie in the channels between cells rather than over a
cell's own wiring. A crossover that its pins cannot reach gives way to the
next one that fits, six at most. A net that is its own mirror image, such as a
supply, is routed from its left pins to the axis and mirrored there. A plain
net routed after the twins can keep an added distance (``keep``) from their
routes on each layer, so that it does not run beside one twin at the minimum
spacing while the other has no such neighbour.

6.1 Routed gallery cell
~~~~~~~~~~~~~~~~~~~~~~~

``routed_halves`` holds two halves, each of an NMOS pair in the order MA MB
MB MA, a 1:1 PMOS mirror and a 3 by 3 um MIM unit, the primed half the
mirror image of the other. A is the drain of P2, the diode MA and the top of
C, and gates MBP in the other half, so A and AP cross the axis. IN's port is a
met4 pad over the li1 strap of P1's gates, and the ports of A and OUT stand
side by side on met1. The MIM stands between the mirror and the axis, so VDD
reaches the axis on the met3 row beside its plates. The cell therefore holds
each case below, and sign-off's DRC and LVS judge them.

.. list-table::
   :header-rows: 1

   * - Case
     - Where
     - Test
   * - vias on neighbouring tracks
     - the via of A and of OUT at their ports, 0.5 um apart; the crossover's
       via3 on neighbouring met3 tracks
     - ``test_vias_of_two_nets_sit_on_neighbouring_met1_tracks``
   * - a stack from li1 to met4
     - IN and INP, from the gate strap to the port pad
     - ``test_in_rises_from_li1_to_met4_in_one_stack``
   * - a route beside a MIM plate
     - VDD, on the first met3 row that keeps capm.11 from capm
     - ``test_a_met3_route_runs_beside_a_mim_plate_at_capm_11``, which holds
       it within one track of 1.34 um
   * - twins that cross the axis
     - A and AP, through one crossover
     - ``test_the_crossing_twins_cross_the_axis_apart``

Each twin has the same length on each layer and the same vias as its twin,
which ``test_twins_have_equal_routes`` holds for every pair.

``make check-twins`` sums every capacitor of each twin net in the netlist
that ``signoff run signoff/integrator.toml --only drc,lvs,pex`` extracted at
commit ``61eedb8``, and fails when two twins differ by more than 1 %. The
table below gives its figures.

.. list-table::
   :header-rows: 1

   * - Net
     - Twin
     - Net, fF
     - Twin, fF
     - Difference, %
   * - A
     - AP
     - 27.41
     - 27.40
     - 0.03
   * - IN
     - INP
     - 8.61
     - 8.61
     - 0.00
   * - OUT
     - OUTP
     - 5.65
     - 5.65
     - 0.00

6.2 Routing time
~~~~~~~~~~~~~~~~

``benches/route_bench.py`` places 25 NMOS pairs of ``cerloom.pair`` on a
150 by 150 um area and routes nets of two or three pins between their tracks,
chosen with a fixed seed. The table below is from ``taskset -c 0
build/venv/bin/python benches/route_bench.py`` at commit ``61eedb8``. The time
is the processor time of reading the obstructions and routing. No test bounds
it.

.. list-table::
   :header-rows: 1

   * - Nets
     - Pins
     - Grid nodes
     - Nodes searched
     - Time, s
   * - 10
     - 24
     - 404125
     - 24980
     - 1.78
   * - 20
     - 47
     - 404125
     - 44199
     - 3.26
   * - 40
     - 94
     - 404125
     - 94353
     - 6.35

7. Integrator layout
--------------------

``blocks/integrator/layout.py`` draws the integrator from its schematic with
the generators above and joins it with ``cerloom.route``. ``cerloom.block``
sorts the schematic's devices into groups by rule. The loop and the cross
copy are each one common-centroid group across the axis, and the PMOS mirrors
form one group for each gate net of each half, whose twin is its mirror
image. The followers, whose body is their source, stand alone in their own
wells, and the sinks form twin pairs across the axis. The twin pairs among
the bias, enable and start-sequence devices (SM1, TG1, KG1, TG2, KG2, SA, PG,
S1, S2 and their twins) form pair groups across the axis in the same way.
Every device that no rule names, the remaining bias, VREF, enable and
start-sequence devices, goes to one group for each device type. The sizing writer lists the dummies that end the
groups' islands in the schematic, from the same rows, so LVS compares them.
``make constraints`` writes ``blocks/integrator/matching.toml`` from the same
rules, and a test holds the committed file equal to it.

C and CP are four units each of 28 by 28 um. On each side of the axis at
x = 0 two strings run parallel to it, the outer one a unit of C above a unit
of CP and the inner one the reverse, and the half right of the axis is the
left half with C and CP swapped and mirrored. So the mirror maps every unit of
C onto one of CP, the units of each have one centroid on the axis, and each
capacitor has as many units at a string's end as its twin. CF is two units,
one on each side. The floorplan places every group and capacitor in turn,
each as low as it fits and then nearest the axis: a centre group straddles
the axis, a pair's twin takes the mirror image of its place, and a bias group
goes to either side. Groups keep 2.5 um side by side and 3 um one above the
other, and capacitors 3 um from everything. Five orders and 60 widths are
tried, and the smallest bounding box is kept. Every placement keeps the
cells' own 0.5 um channel tracks on the router's nodes. A two-row group whose fingers are wider
than 12 um gets a tap along its channel, so that no diffusion lies farther
than LU.2's 15 um from a tap. A bias group holds one row for each device,
packed tallest first in columns on shelves no wider than 54 um. The shelves
stack in bands of at most 24 um with a tap row between two bands, which keeps
every diffusion within the 15 um of LU.2 and LU.3. A tap row stops 0.3 um
short of the ring, so that the ring stays one closed ring for the matching
check, and its met1 joins the ring.

Every group across the axis is drawn in the pair generator's mirror form, so
the mirror about x = 0 maps every pin of a twin net onto a pin of its twin,
and every twin pair is routed in the router's mirror mode: A, B, D1, D2, D4,
G1, G2, KG1, M1S, XD, INN and OUTN with their twins. KG2 and KG2P need no
route, because a jumper of their pair group joins their pins. The twins are
routed first, so that the crossovers of the nets that cross the axis find free
rows beside the centre groups, and every plain net keeps 0.5 um more than the
spacing from the twins' routes.

The table below gives the wiring capacitance of each twin pair in the
extracted netlist, from ``signoff run signoff/integrator.toml --only
drc,lvs,pex`` and ``make check-twins`` at commit ``4185265``, against the
limit of 2 %.

.. list-table::
   :header-rows: 1

   * - Net
     - Twin
     - Net, fF
     - Twin, fF
     - Difference, %
   * - XD
     - XDP
     - 71.27
     - 70.23
     - 1.49
   * - KG1
     - KG1P
     - 26.92
     - 27.14
     - 0.81
   * - A
     - AP
     - 371.92
     - 369.00
     - 0.79
   * - G2
     - G2P
     - 36.89
     - 36.63
     - 0.73
   * - B
     - BP
     - 63.32
     - 63.73
     - 0.64
   * - D1
     - D1P
     - 75.10
     - 75.47
     - 0.49
   * - G1
     - G1P
     - 78.27
     - 78.62
     - 0.44
   * - OUTN
     - OUTP
     - 13.24
     - 13.29
     - 0.38
   * - INN
     - INP
     - 54.09
     - 54.29
     - 0.37
   * - KG2
     - KG2P
     - 12.44
     - 12.42
     - 0.17
   * - D2
     - D2P
     - 66.96
     - 66.87
     - 0.13
   * - M1S
     - M1SP
     - 52.25
     - 52.31
     - 0.10
   * - D4
     - D4P
     - 38.95
     - 38.91
     - 0.10

The four pair groups add their rings to the centre column, and the block's
bounding box in sign-off grew from 28,174 um² at commit ``8fb1703`` to
31,409 um² at commit ``4185265``, both from ``signoff run
signoff/integrator.toml --only drc,lvs,pex``. With the strings and the
floorplan above, the same run gives 32,453 um² at commit ``4abb698``, where
``make check-twins`` gives G2 and G2P 3.89 % apart and D4 and D4P 2.11 %, and
every other pair within 1.5 %. With the VREF follower's longer diodes and the
bias rows 1.5 um apart, the sign-off run at commit ``ace2775`` gives
32,335 um², with D4 3.29 %, B 2.93 %, OUTN 2.32 % and KG2 2.18 % apart and
every other pair within 2 %. Plain nets, VSS, VDD, IBIAS and VREF above all,
ran beside one twin and not the other there. With the supplies routed first, a
twin's step beside a plain route that its mirror image lacks costing more, and
a plain net's step near a twin costing more (design review, section 12), the
sign-off run at commit ``5c484fb`` gives the same area, with D4 and D4P
1.22 % apart, M1S 0.80 %, KG1 0.76 %, OUTN 0.65 %, and every other pair within
0.6 %.

7.1 Figures after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives the block's drawn figures, from ``make`` and ``signoff
run signoff/integrator.toml -j 4`` at commit ``5c484fb`` (``make
datasheet-signoff``, run AD of the design review). The times are wall-clock
seconds on the shared 8-core machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Area, the bounding box in sign-off
     - 32,335 um², against 20,000 um²
   * - Floorplan routed, printed by ``make``
     - the first, the smallest
   * - Time to draw, printed by ``make``
     - 3.0 s
   * - Time to route, printed by ``make``
     - 137.4 s
   * - drc, lvs, pex
     - pass

The table below gives every row on the extracted block from the same run, in
about 29 min of its spec checks. The enable row gives ``enable.settle_us``. The
supply, offset and distortion benches start the block by EN before they
measure (design review, section 12). The enable row with the input held misses
at ss, where the extraction's unequal junction areas on twin nets leave a
differential residue after the start; ``make check-junctions``, the same runs
with each twin pair of devices given the mean junction areas, reads 37.5,
37.3, 23.6, 32.2 and 37.9 us for it and 38.8, 37.3, 23.4, 32.2 and 37.9 us
for the enable row. That run's faults passed 2 of 3: the
``missing_guard_ring`` fault's block did not route, which commit ``8e9966f``
mends with more retries of the router, leaving the block's GDS unchanged.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
     - sf
     - fs
     - Limit
   * - Supply current, uA
     - 0.898
     - 0.906
     - 0.942
     - 0.956
     - 0.859
     - ≤ 1
   * - Unity-gain frequency, kHz
     - 88.4
     - 103.0
     - 78.0
     - 97.7
     - 85.0
     - 60 to 140
   * - DC gain, dB
     - 33.5
     - 32.5
     - 35.3
     - 34.8
     - 32.5
     - ≥ 30
   * - THD, dB
     - −46.9
     - −42.9
     - −41.3
     - −46.1
     - −46.9
     - ≤ −40
   * - Enable settling, us
     - 35.0
     - 39.3
     - 32.3
     - 43.7
     - 39.1
     - ≤ 50
   * - Enable with the input held, us
     - 34.3
     - 77.2
     - 32.6
     - 32.3
     - 39.0
     - ≤ 50
   * - Supply with EN low, nA
     - 0.33
     - 0.12
     - 114.5
     - 0.44
     - 3.16
     - ≤ 50
   * - Crest headroom, mV
     - 34.3
     - −14.5
     - −82.6
     - 20.1
     - 47.9
     - ≥ 0

Over 40 mismatch samples at tt, each started by EN, the supply ranges from
0.814 to 2.322 uA, 23 over 1 uA, and the enable settling from 33.3 to
458.6 us, 39 over 50 us. The output offset's sigma is 967 % of I_b.

At commit ``a664c5f`` THD at ff read −35.6 dB after extraction, the one row of
the specification that extraction cost. The junctions on G1, G2 and their
twins leaked into the nanoampere nodes at 125 °C, chiefly the 24 um² p+ drain
of each level-shift diode F1, F2 in its own well, and with those junction
areas set to zero the figure read −41.5 dB. Each level-shift diode is now
drawn in four fingers, which puts its drain between fingers and halves the
drain junction, and THD at ff reads −42.8 dB.

The ``doubled_w`` fault doubles W and the fingers of one loop device and
redraws the block. The table below gives the unity-gain frequency of each
candidate on the extracted netlist of commit ``a664c5f``, its fingers
duplicated in ``cells.spice`` of sign-off's ac run folders and rerun by
ngspice, and for M2P the fault run of sign-off itself, which redraws and
extracts the block. M2P is planted, since both M2 and M2P leave the band at
every corner by at least 2.8 times.

.. list-table::
   :header-rows: 1

   * - Doubled
     - tt, kHz
     - ss, kHz
     - ff, kHz
     - sf, kHz
     - fs, kHz
     - Corners out of band
   * - M1
     - 480
     - 51.7
     - 453
     - 562
     - 434
     - 5
   * - M2
     - 438
     - 477
     - 572
     - 508
     - 396
     - 5
   * - M3
     - 315
     - 69.1
     - 48.4
     - 367
     - 286
     - 4
   * - M4
     - 305
     - 77.9
     - 49.6
     - 354
     - 275
     - 4
   * - M2P, duplicated fingers
     - 451
     - 495
     - 492
     - 529
     - 406
     - 5
   * - M2P, sign-off's fault run
     - 402.6 to 543.9 over the five corners
     -
     -
     -
     -
     - 5

.. figure:: integrator_layout.png

   The integrator, generated by ``make datasheet``, which draws it with
   ``doc/layout_png.py`` from the GDS that the recorded sign-off run read. The
   image names that run and its commit.
