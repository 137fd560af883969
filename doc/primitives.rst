Primitive gallery
=================

The gallery signs off the primitives at sizes that the ramp does not use, plus
the minimum transmission gate that it does. Every cell passes the kit's DRC,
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
