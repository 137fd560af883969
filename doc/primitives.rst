Primitive gallery
=================

The gallery signs off the primitives at sizes that the ramp does not use, plus
the minimum transmission gate and the capacitor array that it does. Every cell passes the kit's DRC,
LVS against the netlist written from its parameters, the LEF check and the
KLayout extraction in ``signoff run signoff/primitives.toml``.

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

All areas are from the LVS check of the run below.

===============================  =============  =========  =======  ===========
Cell                             Device         W / L, um  Fingers  Area, um2
===============================  =============  =========  =======  ===========
nmos_hv_w0p3_l0p45_f1_ring       sg13_hv_nmos   0.3 / 0.45 1        9.75
nmos_hv_w4_l0p45_f4_ring         sg13_hv_nmos   4 / 0.45   4        21.62
nmos_hv_w1_l5_f1_ring            sg13_hv_nmos   1 / 5      1        29.71
pmos_hv_w0p3_l0p4_f1_ring        sg13_hv_pmos   0.3 / 0.4  1        12.37
pmos_hv_w4_l0p4_f4_ring          sg13_hv_pmos   4 / 0.4    4        24.88
pmos_hv_w1_l5_f1_ring            sg13_hv_pmos   1 / 5      1        34.71
tgate_hv_n0p3x0p45_p0p3x0p45     both           0.3 / 0.45 1 each   25.03
===============================  =============  =========  =======  ===========

Transmission gate
-----------------

``tgate_hv_n0p3x0p45_p0p3x0p45`` has the ports A, B, EN (NMOS gate), ENB
(PMOS gate), VDD (n-tap ring) and VSS (p-tap ring). A and B are on Metal2, the
others on Metal1. The bench ``benches/tg.sp`` places A and B 2.5 mV either
side of a common level of 1.00 V and of 1.25 V with the gate on and reports the
larger resistance, then turns the gate off with A at 2.0 V and B at 1.0 V and
reports the larger of the currents into A and B.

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
field have passed the kit's DRC and LVS in hand runs. Each unit is written as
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
