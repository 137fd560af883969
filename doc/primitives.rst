Primitive gallery
=================

The gallery signs off the primitives at sizes that the ramp does not use, plus
the minimum transmission gate and the capacitor array that it does. Two
transmission gates with unequal NMOS and PMOS widths exercise the jogged A and
B routes. Every cell passes the kit's DRC, LVS against the netlist written from
its parameters, the LEF check and the extraction check in ``signoff run
signoff/primitives.toml``. The extraction is KLayout's for every cell but the
resistors, which are signed off on Magic's.

Drawing rules
-------------

A transistor is drawn with upright gates on a single Activ. Source and drain
columns each hold one column of contacts, 0.34 um of diffusion at the ends and
0.38 um between gates, which are the z1 and z2 lengths of the kit's model. The
source strap runs on Metal1 below the device and the drain strap above it; the
gates are joined in poly above the drain strap, under the gate strap. Thick
oxide covers the device with 0.34 um of margin, and a PMOS has pSD 0.40 um
around its Activ and an n-well that also fills the ring's keep-out.

Each gallery transistor sits in a guard ring placed 0.27 um outside its thick
oxide (TGO.b). An NMOS gets a p-tap ring and a PMOS an n-tap ring, which is the
only tie of its well. The ring is the body port B.

Cells
-----

All areas are from the LVS check of the run below. The areas of the two gates
with unequal widths are from ``signoff run signoff/primitives.toml`` (signoff
1.6c) on base commit 8ebb2be with those gates added, on 2026-12-23.

===============================  =============  ===================  =======  ===========
Cell                             Device         W / L, um            Fingers  Area, um2
===============================  =============  ===================  =======  ===========
nmos_hv_w0p3_l0p45_f1_ring       sg13_hv_nmos   0.3 / 0.45           1        9.75
nmos_hv_w4_l0p45_f4_ring         sg13_hv_nmos   4 / 0.45             4        21.62
nmos_hv_w1_l5_f1_ring            sg13_hv_nmos   1 / 5                1        29.71
pmos_hv_w0p3_l0p4_f1_ring        sg13_hv_pmos   0.3 / 0.4            1        12.37
pmos_hv_w4_l0p4_f4_ring          sg13_hv_pmos   4 / 0.4              4        24.88
pmos_hv_w1_l5_f1_ring            sg13_hv_pmos   1 / 5                1        34.71
tgate_hv_n0p3x0p45_p0p3x0p45     both           0.3 / 0.45           1 each   25.03
tgate_hv_n0p6x0p45_p1p5x0p45     both           n 0.6, p 1.5 / 0.45  1 each   32.63
tgate_hv_n1p5x0p45_p0p6x0p45     both           n 1.5, p 0.6 / 0.45  1 each   31.19
===============================  =============  ===================  =======  ===========

Transmission gate
-----------------

A transmission gate has the ports A, B, EN (NMOS gate), ENB (PMOS gate), VDD
(n-tap ring) and VSS (p-tap ring). A, B, EN and ENB are on Metal2, VDD and VSS
on Metal1. The NMOS in its ring is placed on the left and the PMOS in its ring
0.4 um to the right, with both Activ bottoms on one line. A joins the source
straps and B the drain straps, each through a Via1 at the inner end of the
strap and a Metal2 run of 0.3 um.

Each gate strap lies inside its ring, just above the drain route, so a router
cannot reach it on Metal1. The gate is therefore brought up on a Metal2 stub of
0.29 um over the ring, and the stub's upper 0.6 um, above both rings, is the
pin. The stub's Via1 sits 60 nm above the lower edge of the strap, whose Metal1
is grown by 40 nm to hold the via's end cap, so that the stub keeps the
0.21 um Metal2 space from the drain route at every legal size. The test
``gate_stubs_keep_clear_of_the_routes_at_any_size`` holds that space, and the
grid, for equal and unequal gates at the minimum lengths, at odd sizes and at
wide ones.

The contacts are centred in each finger, so the straps of two devices of
different widths lie at different heights. Each route then jogs upright in the
gap between the rings, A 0.3 um left of the middle and B 0.3 um right of it.
In ``tgate_hv_n0p6x0p45_p1p5x0p45`` B jogs by 0.96 um and A by 0.06 um, and
``tgate_hv_n1p5x0p45_p0p6x0p45`` has the same jogs in the other direction. The
generator refuses a pair of widths that would bring A within the Metal2 space
of B, and the test ``unequal_widths_jog_both_routes_apart`` checks both
gallery gates for the jogs and the space.

The bench ``benches/tg.sp`` places A and B 2.5 mV either side of a common level
of 1.00 V and of 1.25 V with the gate on and reports the larger resistance,
then turns the gate off with A at 2.0 V and B at 1.0 V and reports the larger
of the currents into A and B. It instantiates the minimum gate by name, so the
rows ``tg_ron`` and ``tg_leak`` judge that gate alone.

The figures below are from ``make test`` (``signoff run
signoff/primitives.toml``, signoff 1.6c) on 2026-12-22, on the KLayout-extracted
netlist.

=========  =============  ==========
Corner     ron, kOhm      leak, pA
=========  =============  ==========
tt         8.13           0.0035
ss_hot     14.21          0.056
ff_cold    4.86           0.047
ff_hot     7.63           0.62
Limit      50             10
=========  =============  ==========

At both common levels the PMOS is nearly off (2.2 MOhm at 1.25 V and about
24 GOhm at 1.00 V at tt), so the on-resistance is the NMOS alone and the
1.25 V level is the worse one at every corner. The test
``ron_matches_hand_calculation_at_tt`` in ``tests/tg_bench.rs`` computes
R_n R_p / (R_n + R_p) from each device's drain current at 5 mV and gets
8.127 kOhm against the bench's 8.127 kOhm.

No row judges the gates with unequal widths. A copy of the bench that names
the cell instead, run with ``signoff sim`` (signoff 1.6c) at each corner on
the KLayout-extracted netlist of commit 8ebb2be with the two gates added, gives
the figures below. The NMOS again carries the
current at both levels, so ron falls about in proportion to the NMOS width.

=========  ============  ===========  ============  ===========
Gate       n0.6 p1.5                  n1.5 p0.6
---------  -------------------------  -------------------------
Corner     ron, kOhm     leak, pA     ron, kOhm     leak, pA
=========  ============  ===========  ============  ===========
tt         4.19          0.0098       1.61          0.0046
ss_hot     7.30          0.26         2.86          0.10
ff_cold    2.48          0.23         0.95          0.093
ff_hot     4.03          3.08         1.58          1.23
=========  ============  ===========  ============  ===========

Capacitor array
---------------

``CapArray`` draws square cap_cmim units on a grid inside a ring of dummy
units. Every unit of the field is a Ci, except for a run in the centre of the
middle row: the Cs units, with the same number of dummies on either side. The
number of field rows is odd, so Cs lies point-symmetric about the centre of the
array and Cs and Ci share a centroid (the test ``cs_and_ci_share_a_centroid``
checks this on the drawn positions). One Cs unit sits on the centre; two Cs
units sit side by side across it.

============  ===================  ===================  ====================
Unit          Top plate            Bottom plate         Where
============  ===================  ===================  ====================
Ci            SUM                  OUT                  the field
Cs            B                    A                    middle of the field
Dummy         VSS                  VSS                  middle row and ring
============  ===================  ===================  ====================

Each unit has one via to its top plate at its centre, under a 1.64 um
TopMetal1 strip. The Ci units share one Metal5 bottom plate, so neighbouring Ci
units are 0.6 um apart (MIM.b) and the pitch is 3.6 um. The Cs core, each group
of middle-row dummies and the ring have plates of their own. Where plates
differ, the gap between units is wider, and it is widened over the whole
column or row so that the grid stays regular and symmetric about the centre.

===========================  =========  =============================================
Gap                          Width, um  What it holds
===========================  =========  =============================================
Between units of one plate   0.6        nothing
Either side of the Cs core   4.0        the B island, 1.5 um clear of the A plate
Ci to a dummy group          2.7        the group's TopVia1 and Via4 ties to VSS
Above and below middle row   2.0        the A tab and its Via4, below the core
Field to ring                2.8        the SUM island, the OUT tab, the ring's Via4
===========================  =========  =============================================

A TopMetal1 strip runs over every column and joins the Ci top plates. The
strips of the hole's columns are broken at the middle row and joined again by
straps over the first and last rows. B is a horizontal strip over the Cs core
that leaves the core on its left, crosses the A plate's border once and drops
through TopVia1, a Metal5 island and Via4 onto Metal4. A leaves the core plate
through a tab below it. Both run left on Metal4: B under the dummy plates of
the middle row and A under the gap below it. A VSS lane runs between them and
one on either side, and a Metal3 VSS floor under A and the middle lane closes
the path below the shield. No Metal4 of A or B runs under a plate of the other.
B's lane is 0.3 um wide, because every femtofarad on B adds to Cs in the offset
term. SUM and OUT
leave the field in the left ring gap, several rows away from A and B. Every
TopMetal1 edge outside a MIM stays at least 0.6 um from it (MIM.e), and every
Via4 and TopVia1 stays at least 0.81 um and 0.9 um from a MIM.

All pins are on Metal4 at the left edge, where the switches and the amplifier of
the ramp will be placed.

=====  =====================================================
Pin    Net
=====  =====================================================
A      Cs bottom plate
B      Cs top plate
SUM    Ci top plates, the amplifier's summing node
OUT    Ci bottom plates, the amplifier's output
VSS    dummies, the ring and the shields
=====  =====================================================

The gaps are drawn for units from 3 um. A smaller unit widens the TopMetal1
reach into the gaps, because its strip has less inset, and the B island would
come closer than 1.5 um to the A plate. Units of 3, 3.5, 4 and 5 um on a 5 x 6
field have passed the kit's DRC and LVS in runs outside signoff. Each unit is written as
its own cap_cmim in the netlist, top plate first, and the dummies as devices
with both plates on VSS.

The ramp's array takes its unit size and counts from the sizing study
(``sizing::ramp()``, see ``doc/sizing.rst``): 512 Ci and 2 Cs units of 3 um.
The pair of Cs units needs an even number of columns. Of the fields that hold
512 Ci units and the hole, the generator takes the one with the fewest dummies
in the middle row whose sides differ by less than a factor of 2, which is 29
rows by 18 columns with 4 dummies on each side of the pair. Its middle row
reads, from the left::

    Ci Ci Ci Ci  D D D D  Cs Cs  D D D D  Ci Ci Ci Ci

============================  ===========  ====  =====  ========  ===========
Cell                          Field        Ci    Cs     Dummies   Area, um2
============================  ===========  ====  =====  ========  ===========
cap_array_u3_29x18_cs2_d8     29 x 18      512   2      8 + 98    11017
cap_array_u3_3x3_cs1_d0       3 x 3        8     1      0 + 16    908
cap_array_u3_7x8_cs2_d2       7 x 8        52    2      2 + 34    2317
============================  ===========  ====  =====  ========  ===========

The dummies are given as those in the middle row plus those of the ring. The
areas are bounding boxes, the Metal4 pin stubs and the ring's ties included,
from the LVS check of ``signoff run signoff/primitives.toml``
(signoff 1.6c, commit b2f667d, 2026-12-22). The extracted capacitances are in the last section
of ``doc/sizing.rst``.

The extraction leaves each MIM unit to its model (``kpex --blackbox``), so the
capacitance between its plates is counted once, in the device. A p-tap under a
via stack at each end of the middle VSS lane ties the substrate to VSS, so the
extracted netlist has no floating substrate node.

The bench ``benches/cap_array.sp`` holds every terminal of the ramp's array at
0 V, drives A and then OUT with an AC source, and reads the currents into B and
SUM. It therefore measures Cs and Ci together with the wiring capacitance that
joins their own plates, and prints ``cs_ff``, ``ci_ff`` and
``ratio_error_pct``, which is 100 (256 Cs / Ci - 1). The row array_ratio holds
that error within 0.36 % at every corner, the share of swing that the plan
gives the array's parasitics. The stretch row array_ratio_mc gives its sigma
over 40 mismatch samples. The figures below are from ``signoff run
signoff/primitives.toml`` (signoff 1.6c, commit b2f667d, 2026-12-22) on the KLayout-extracted
netlist.

=========================  =================
Corner                     Cs/Ci error, %
=========================  =================
tt                         -0.097
ss_hot                     -0.089
ff_cold                    -0.107
ff_hot                     -0.107
Sigma of 40 samples, tt    0.226
Limit                      within 0.36
=========================  =================

The extracted Cs of 28.40 fF at tt is the 27.96 fF of two units plus the
0.44 fF of C(A,B), and Ci of 7277.1 fF is 512 units plus 119.3 fF of
C(SUM,OUT). The sigma of 0.226 % over 40 samples compares with 0.236 % from
equation (19) of the ramp paper in ``doc/sizing.rst``. With 40 samples a
sampled sigma has a relative spread of about 11 %, so the two agree. The test
``ratio_of_the_schematic_is_that_of_the_units`` in
``tests/cap_array_bench.rs`` runs the bench on the schematic and finds the
13.98 fF unit of the hand calculation.

Matched rows
------------

``Mirror`` and ``Pair`` are drawn from rows of units. A unit is two fingers
around its own drain column, so every drain is inner and every source column
is shared with the next unit. The fingers keep the pitch, contacts, thick
oxide, pSD and n-well of ``Mos``. A dummy finger closes each end of a row, with
its gate contacted below the Activ and tied with both its sides to the source
strap. The dummies are written into the netlist as shorted kit devices, which
LVS drops on both sides.

The sources join on a Metal1 strap below the row. Above the row, each drain
net has its own horizontal Metal2 track, and each drain column rises on Metal1
to a Via1 on the track of its own net only. The gates of a unit join in a poly
bar above the drain tracks. Where every unit has the same gate, one bar and one
Metal1 strap join them all. Otherwise each unit has a Metal1 riser from its bar
to a Via1 on the Metal2 track of its gate net.

Every row lies inside a guard ring on the port B, placed as a subcell of its
own: a p-tap ring for NMOS and an n-tap ring for PMOS. The n-tap ring is the
only tie of the PMOS well, so a cell without its ring fails LVS. The built
cell (``MirrorCell``, ``PairCell``) gives its bounding box, its pins and the
centre of every unit in its own coordinates, so that a larger cell can place
it and route to it.

Counts are in units of two fingers, and W is the width of one finger. Bad
input stops the generator with an error that names the parameter: W or L off
the grid, W under 0.3 um, L under the HV minimum, zero units, a ratio of 0, an
empty list of outputs, an odd count for the common centroid, or more than 64
units in a cell.

Mirror
------

``Mirror`` draws a reference of r units and one or more outputs of n units
each in one row. The reference is diode-connected in the cell: its drain
columns rise past the IN track into the gate strap. Each output has its own
drain track.

=========  ===================================================Parameter  Meaning
=========  ==========================================================
device     sg13_hv_nmos or sg13_hv_pmos
W          width of one finger, um
L          channel length, um
ref        units of the reference
outputs    units of each output, so OUTk carries n_k / r times IN
=========  ==========================================================

=====  =============  ==============================================
Port   Layer          Net
=====  =============  ==============================================
IN     Metal2         reference drain and the common gate
OUTk   Metal2         drain of output k
S      Metal1         shared source
B      Metal1         the ring, which is the body
=====  =============  ==============================================

The units are placed so that each device's centroid lies on the centre of the
row. A device with an odd count puts one unit on the positions nearest the
centre, the smallest device nearest. The other units go in pairs of positions
mirrored about the centre, from the ends inwards, each pair to the device with
the most pairs left. Every centroid is then exact unless more than one device
has an odd count. The test ``outputs_share_the_reference_centroid`` checks on
the drawn units that each output's centroid lies within one finger pitch of
the reference's.

The name lists the output counts joined by x, so
``mirror_pmos_w2_l0p5_r2_o2x4`` has outputs of 2 and 4 units. You can build
one mirror with::

    target/release/gropa mirror --device sg13_hv_nmos --w 2 --l 4 --ref 1 --outputs 1,2 --out build

Pair
----

``Pair`` draws two devices A and B of the same number of units with a shared
source. In the pattern ``abba`` they share one row, read A B B A A B B A from
the left. In the pattern ``cc`` (common centroid) half of each device is in
each of two rows, A B B A over B A A B, so the count must be even. The rows
are joined on Metal1 at the ends: the sources on the left and the four tracks
on the right. With an even count the centroids of A and B coincide, and with an
odd count u in ``abba`` they lie 1/u of a unit apart (the test
``a_and_b_share_a_centroid``).

=====  =============  ==============================================
Port   Layer          Net
=====  =============  ==============================================
DA     Metal2         drain of A
DB     Metal2         drain of B
GA     Metal2         gate of A
GB     Metal2         gate of B
S      Metal1         shared source
B      Metal1         the ring, which is the body
=====  =============  ==============================================

The pins of a ``cc`` pair are on its lower row. You can build one pair with::

    target/release/gropa pair --device sg13_hv_pmos --w 4 --l 5 --units 4 --pattern cc --out build

Matched cells of the gallery
----------------------------

The gallery draws the matched cells at sizes that the amplifier of the ramp
does not use. Each pattern is drawn at two sizes, and with NMOS and PMOS. The
order gives the units from the left, between the dummies (D).

=============================  ==========  ===================================  =========  ==========
Cell                           W / L, um   Order                                Area, um2  Wiring, fF
=============================  ==========  ===================================  =========  ==========
mirror_nmos_w1_l1_r1_o2        1 / 1       D OUT1 IN OUT1 D                     61.54      6.81
mirror_pmos_w2_l0p5_r2_o2x4    2 / 0.5     D OUT2 IN OUT1 OUT2 OUT2 OUT1 IN     121.24     16.71
                                           OUT2 D
pair_nmos_w1_l0p5_u2_abba      1 / 0.5     D A B B A D                          61.49      8.00
pair_pmos_w2_l2_u4_abba        2 / 2       D A B B A A B B A D                  319.44     39.49
pair_nmos_w2_l2_u4_cc          2 / 2       D A B B A D over D B A A B D         337.80     42.59
pair_pmos_w1_l0p5_u2_cc        1 / 0.5     D A B D over D B A D                 104.42     14.29
=============================  ==========  ===================================  =========  ==========

The areas are those of the LVS check and the wiring capacitance that of the
KLayout extraction, both from ``signoff run signoff/primitives.toml`` (signoff
1.6c, base commit 55a5bad with these primitives, 2026-12-22), which ended in
SIGNOFF PASS with every cell clean in DRC, LVS, LEF and extraction.
=======
Poly resistor
-------------

``Resistor`` draws the kit's rppd as straight segments of width w and length l,
side by side at a pitch of w + 0.18 um (Gat.b). Segment i is joined to segment
i + 1 on Metal1 at the top for even i and at the bottom for odd i, so no body is
ever bent and each segment is one rppd in the netlist. Every body is drawn on
PolyRes (128/0), exactly w by l, under one SalBlock that reaches 0.2 um beyond
the outer bodies (Sal.c). The GatPoly heads are 0.43 um long and hold a row of
contacts exactly 0.2 um from the SalBlock edge (Rppd.c). One rectangle of pSD
and one of EXTBlock (111/0) cover the device with 0.2 um of margin, which meets
Rppd.b and Rppd.d. Both the kit's LVS deck and Magic need all five layers to
recognise the device. A p-tap ring, its own subcell, lies 0.4 um outside the
implant, so that its pSD keeps 0.37 um from the resistor's pSD and EXTBlock
(pSD.b, EXTB.c). The ring is the bulk node of every segment.

=====  ===========================================================
Pin    Where
=====  ===========================================================
A      Metal1 over the lower head of the first segment
B      Metal1 over the free head of the last segment, at the top for an odd
       count and at the bottom for an even one
SUB    Metal1 of the ring's lower side
=====  ===========================================================

The least w is 0.5 um (Rppd.a) and the least l is 0.5 um (Rppd.e). At tt, a
segment has

    R = 260 l / (w + 0.012) + 2 x 35 / w   (ohm, w and l in um)

from rsh_rppd of ``cornerRES.lib`` and rzspec of ``resistors_mod.lib``. The
width grows by 6 nm in the rppd subcircuit and by another 6 nm (xw) in r3_cmc.
The unit test ``segment_resistance_by_hand`` computes this from the netlist's
parameters, and ``tests/resistor_model.rs`` runs the committed netlists in
ngspice at tt and 27 C.

=====================  ========  ===========  ===========  ==========  ===========
Cell                   Segments  Per segment  Formula      ngspice     Area, um2
=====================  ========  ===========  ===========  ==========  ===========
rppd_w0p5_l5_s2        2         2679.1       5358.1       5358.2      23.47
rppd_w1_l10_s5         5         2639.2       13195.8      13195.9     96.42
rppd_w0p505_l5p005_s2  2         2655.6       5311.3       5311.3      23.56
=====================  ========  ===========  ===========  ==========  ===========

Resistances are in ohm. Note that signoff's LVS merges the series segments into
one resistor and does not compare resistor bodies. It therefore holds the ports,
the path from A to B through rppd devices and the ring on SUB, but not w, l,
the number of segments or the bulk terminal. These are held by the unit test
``segments_agree_in_shapes_and_netlist``. In the sign-off run, Magic's
extraction also lists each segment as its own rppd with the drawn w and l, as
does the KLayout extraction in ``build/pex``.

The rppd model holds the capacitance of each body to its bulk (0.58 fF for a
0.5 um by 5 um segment in ngspice), and KLayout-PEX leaves that to the model.
Magic puts the same capacitance on a floating node of each body and counts it
as wiring, so the KLayout netlist holds under half of Magic's wiring and
signoff's pex check refuses it. The three resistors therefore stay open in
``signoff/pending`` on rows marked as a fault of the tool, and the gallery's
run ends in SIGNOFF OPEN. In their place the test
``klayout_netlists_keep_every_segment_as_the_model_draws_it`` checks that the
KLayout netlist of each resistor holds one rppd a segment at the drawn w and l,
so that the body capacitance is the model's.

MIM capacitor
-------------

``MimCap`` draws one cap_cmim of width w and length l. TopMetal1 covers the MIM
exactly and reaches the top plate through an array of 0.42 um Vmim cuts at
0.42 um space, 0.42 um inside the plate edge (TV1.d, which is stricter there
than MIM.d). The Metal5 bottom plate encloses the MIM by 0.6 um (MIM.c) and
runs on 1.2 um to the left as a tab. Two columns of Via4 take the tab down to
Metal4, at least 0.81 um from the MIM. On the right a TopMetal1 strip takes the
top plate past the bottom plate to a 1.2 um island of Metal5 and Metal4,
0.6 um from the plate, through one TopVia1 and a 3 x 3 array of Via4 (a larger
array needs the wider space of V4.b1). The least w and l are 1.64 um, so that
the TopMetal1 over the plate meets TM1.a, and the area may not exceed
5625 um2 (MIM.g). The netlist holds one cap_cmim with the top plate first.

=====  =================================================================
Pin    Where
=====  =================================================================
TOP    Metal4 island on the right, and TopMetal1 over the whole plate
BOT    Metal4 under the tab on the left, and the Metal5 plate with its tab
=====  =================================================================

A larger cell can reach both plates from below on Metal4, or TOP on TopMetal1
and BOT on Metal5. The Metal4 pins come first, so a router that takes the first
pin of a name it can reach uses them. The model capacitance at tt is 1.5 fF/um2 of
area plus 0.04 fF/um of edge.

=============  ============  ==========  ==========  ===========
Cell           W x L, um     Model, fF   Wiring, fF  Area, um2
=============  ============  ==========  ==========  ===========
mim_w10_l10    10 x 10       151.6       6.02        159.38
mim_w20_l30    20 x 30       904.0       16.56       755.98
=============  ============  ==========  ==========  ===========

The wiring is the KLayout-PEX capacitance outside the device, and the area that
of the LVS check, both from ``signoff run signoff/primitives.toml`` (signoff
1.6c, commit f06c92b, 2026-12-23). For mim_w10_l10, 3.0 fF runs from BOT to the
substrate, which the extracted netlist names ``sub!``, 1.7 fF from TOP to the
substrate, most of it under the island, and 1.3 fF from TOP to BOT around the
plate edge.

Cells at odd sizes
------------------

A length that is an odd multiple of the kit's 5 nm grid has no half on the
grid. ``Rect::centre`` therefore gives the grid point at or below the middle,
and ``Rect::centred`` puts a rectangle's lower left corner on the grid and keeps
its size, so the odd 5 nm goes above and to the right. A pin's label sits at
that centre, so it is on the grid by construction. The GDS and LEF writers
refuse a cell with any shape, pin or placement off the grid, whatever the
parameters that made it. The test
``tests/grid.rs`` draws every primitive at such sizes and checks the same.
Before the change, a MIM of 10 x 10.005 um put its top-plate island, TopVia1,
Via4 and strip 2.5 nm off the grid, which the kit's DRC flags (rule 3.1,
Offgrid), and odd widths put pin labels of transistors, gates and resistors
2 to 3 nm off, which the deck does not flag. A KLayout read of the GDS of the
MIMs of 10 x 10.005 um and 9.355 x 28.525 um, the NMOS of 1.005 / 0.455 um,
the gate of n 0.425 / 0.455 um and p 1.005 / 0.405 um, and the resistor of
0.505 x 5.005 um found 44 shapes and labels off the grid when built at commit
9b35879 and none when built at 8455792.

The gallery draws a cell of each primitive that centres anything at such a
size, so that signoff's DRC and LEF checks guard the grid:

====================================  ============================  =========  ==========
Cell                                  Sizes, um                     Area, um2  Wiring, fF
====================================  ============================  =========  ==========
nmos_hv_w1p005_l0p455_f1_ring         W 1.005, L 0.455, 1 finger    11.85      0.66
pmos_hv_w1p275_l0p405_f3_ring         W 1.275, L 0.405, 3 fingers   18.43      1.88
tgate_hv_n0p425x0p455_p1p005x0p405    n 0.425 / 0.455,              33.66      2.65
                                      p 1.005 / 0.405
mirror_nmos_w1p005_l0p455_r1_o3       W 1.005, L 0.455, 1:3         49.02      5.64
pair_pmos_w0p425_l1p005_u2_abba       W 0.425, L 1.005, 2 units     88.67      12.61
rppd_w0p505_l5p005_s2                 w 0.505, l 5.005, 2 segments  23.56      (Magic)
mim_w10_l10p005                       10 x 10.005                   159.45     6.02
mim_w9p355_l28p525                    9.355 x 28.525                403.81     11.93
====================================  ============================  =========  ==========

The areas are those of the LVS check and the wiring capacitance that of the
KLayout extraction, from ``signoff run signoff/primitives.toml`` (signoff
1.6c, commit 8455792, 2026-12-23). Every cell passed DRC, LVS and the LEF
check. The resistor's extraction stays open for the reason given under Poly
resistor; in ngspice it measures 5311.3 ohm against 5311.3 ohm from the
formula (``tests/resistor_model.rs``). The mirror's order is D OUT1 IN OUT1
OUT1 D, since a 1:3 mirror cannot be symmetric. The capacitor array takes no
odd unit: it refuses a unit that is not a multiple of 10 nm, so no half of a
unit falls off the grid.

3.3 V gates
-----------

The gates of ``src/logic.rs`` are drawn from ``Mos`` with two fingers a
device. A gate, or a row of them, places every NMOS in one p-tap ring and
every PMOS in one n-tap ring above it, and joins them on Metal1 tracks in the
channel between the rings. Each strap reaches its track through a Metal2 drop.
An NMOS source on VSS and a PMOS source on VDD run straight to their ring on
Metal1. Drops from the two rows that would meet at one place are moved along
their straps, and nets whose tracks do not overlap share a line of the
channel. The gates are cells of the ramp and are signed off in
``signoff/ramp_gen.toml``.

=========  ===========================  ===========================  =========
Cell       NMOS W / L, um               PMOS W / L, um               Area, um2
=========  ===========================  ===========================  =========
inv_x1     0.6 / 0.45                   1.2 / 0.45                   32.55
inv_x2     1.2 / 0.45                   2.4 / 0.45                   35.91
inv_delay  0.6 / 1.8                    0.6 / 1.8                    52.13
nand2      1.2 / 0.45, two in series    1.2 / 0.45, two              56.54
nor2       0.6 / 0.45, two              2.4 / 0.45, two in series    59.88
dff_set    12 devices                   12 devices                   386.77
=========  ===========================  ===========================  =========

``dff_set`` takes D on the falling edge of CK and has an asynchronous set,
which the clock generator's reset needs. Its master is a transmission gate
and a NOR2 that SET forces low, and its slave a transmission gate and a NAND2
that SET forces high. The areas are from the LVS check of the CI run of
commit 7f3635b (signoff 1.6c).
