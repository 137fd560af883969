Amplifier and bias
==================

The ramp's integrator is built around a two-stage Miller amplifier and a
self-biased beta multiplier, each a cell of its own. The schematics are drawn
in xschem (``design/amplifier.sch`` and ``design/bias.sch``), and make
netlists them into ``build/schematic/``. The layouts are generated from the
library's primitives by ``src/ramp/``, and signoff holds each layout to its
schematic.

Amplifier
---------

The input pair is a PMOS common-centroid ``Pair`` in its own n-well, which its
n-tap ring ties to the tail node. An NMOS ``Mirror`` loads the pair, and an NMOS
common-source stage with a PMOS current source drives OUT. The Miller capacitor
is one ``MimCap`` of 30 um x 30 um (1.355 pF from the kit's area and edge
terms), behind a zero-nulling resistor of four rppd segments of 1 um x 11 um
(11.6 kOhm at tt). The bottom plate of the capacitor is on OUT, so its
capacitance to the substrate loads the output and not the first stage.

=====  ==========  ====================  ========  =========  ======================
Name   Device      W / L (um)            Fingers   Current    Role
=====  ==========  ====================  ========  =========  ======================
MB     hv PMOS     4 / 1                 2         9.5 uA     bias diode on IBIAS
M5     hv PMOS     12 / 1                6         28.5 uA    tail source
M7     hv PMOS     52 / 1                26        124 uA     second-stage source
M1 M2  hv PMOS     150 / 1.5 each        8 each    14.3 uA    input pair (INN, INP)
M3 M4  hv NMOS     36 / 6 each           4 each    14.3 uA    mirror load
M6     hv NMOS     26 / 0.5              4         124 uA     second stage
MSP    hv PMOS     1 / 0.5               2         off        pulls IBIAS to VDD in power-down
MSN    hv NMOS     1 / 0.5               2         off        pulls the first stage's output low
=====  ==========  ====================  ========  =========  ======================

The pair and the load set the offset. Each pair device is 225 um2, so the kit's
4.5 mV um gives 0.30 mV a device and 0.42 mV between the two. The load runs at a
low gm/Id with a long channel, and its 0.67 mV between M3 and M4 enters the
input at 0.54 of its value (gm of 112 uS against the pair's 208 uS at tt),
where the plan asks for under 0.4, so 0.36 mV. Together that is 0.56 mV sigma,
which the Monte Carlo runs below confirm. M6 runs at the same current density
as M3 and M4, so the first stage's output sits at the load's gate voltage and
the systematic offset stays under 0.1 mV at every corner.

The current is split 28.5 uA in the first stage and 124 uA in the second at tt,
where the plan gives about 20 uA and 180 uA. The first stage needs the larger share
for 20 MHz of loop bandwidth with a 225 um2 pair, and the second stage then
holds the phase margin at 60 degrees or more. The bias's current rises by a
third from tt to ff_hot, so the amplifier and its bias draw 172 uA at tt to keep
within 250 uA at ff_hot.

Power-down
~~~~~~~~~~

PD and PDB both come from the block's logic. With PD high, MSP pulls IBIAS to
VDD, which turns off M5 and M7, and MSN pulls the first stage's output to VSS,
which turns off M6. While the logic switches, PD and PDB may both be low for a
moment; the bias's start-up path is enabled by PDB, so in that state nothing
fights and both cells draw only leakage. OUT is not driven by the amplifier in power-down; the block
pulls it to VSS through its own NMOS.

Both cells are rows of primitives routed on Metal4 tracks. The amplifier's INP,
INN and OUT have their pins at its right end, which faces the switches and the
array in the block, and IBIAS, PD and PDB at its left end, which faces the
bias. The bias has every pin at its right end. VDD and VSS run through both
cells with a pin at each end.

Bias
----

The beta multiplier runs N1 (8 um / 2 um) against N2 of four times its width,
with a source resistor of four rppd segments of 0.5 um x 9 um (19 kOhm) under
N2, and a 1:1 PMOS mirror on top. The core runs near weak inversion at 4.4 uA
a branch at tt. An NMOS of twice N1's width sinks 9.5 uA from the amplifier's
IBIAS.

The start-up branch is a weak PMOS (0.3 um / 20 um) that pulls node SX high,
against an NMOS of N1's size that mirrors the core's current. While the core is
off, SX is high and an NMOS pulls the PMOS gates down, which starts the core.
Once the core runs, SX falls under 50 mV (28 mV at tt) and the start-up NMOS
is off, while the weak PMOS draws 1.5 uA. A second NMOS, gated by PDB, is in
series with the start-up NMOS. In
power-down PMOS and NMOS switches pull the PMOS gates to VDD and the NMOS gates
and SX to VSS, and the weak PMOS is off, so the core is in its zero-current
state and draws only leakage.

Layout
------

Both cells place their primitives in one row, each device group in its own
guard ring: the pair's n-tap ring on the tail, the mirrors' and devices' rings
on VDD or VSS. A Metal4 track a net runs in a channel above the row (signals)
and below it (VDD, VSS and the tail), and a Metal3 riser joins each pin to its
track at the point of the pin nearest the middle of its net's pins
(``src/route.rs``). The primitives draw nothing on Metal3 or Metal4, so a riser
may cross any device. Ports are Metal4 pins at the left end of their tracks.

The amplifier is 12,617 um2 and the bias 3,068 um2 (the run below). With the
capacitor array of 11,017 um2 that is already over the block's stretch area of
15,000 um2. The row leaves most of the area under the tall input pair unused,
so a second row is the first step to a smaller cell.

The layouts are extracted flat, from a GDS that the generator writes with
every subcell's shapes copied into the top cell. A hierarchical KLayout-PEX
netlist puts the coupling to a subcell's inner nets on loose nodes of the top
cell, which float at DC and kept the bias from starting in the supply bench,
and it orders a shared subcell's pins afresh for each top cell, so the
amplifier's and the bias's netlists disagreed in one deck. A GDS flattened by
KLayout came out with its shapes in another order on every run, and so did the
extracted devices, which moved the Monte Carlo draws from device to device
between runs. The generator's flat GDS is the same on every run.

Benches
-------

Every bench instantiates the extracted bias and amplifier, with VL at 1.00 V.

============  ==========================================================================
Bench         What it measures
============  ==========================================================================
amp_loop      Loop gain in the integrate phase: the extracted capacitor array (Cs from VL to the
              summing node, Ci from the summing node to OUT), cload on OUT, and a 1e9 H (1 GH)
              inductor from OUT to the summing node for the operating point only. At 10 Hz,
              where the sweep starts, its reactance is 63 GOhm against Ci's 2.2 GOhm, and it
              resonates with Ci near 1.9 Hz, below the sweep. Tian's method, with a series
              voltage and a shunt current injected at INN, gives the unity loop-gain frequency
              and the phase margin.
amp_gain      Open-loop DC gain with OUT held at 0.8, 1.0, 1.5, 2.0 and 2.2 V by a level shift and a
              1e9 H inductor, and the least of the five.
amp_supply    Current from VDD with the amplifier as a follower at VL, the same with PD high
              and with PD and PDB both low, and a transient from power-down: the bias's
              start-up (the last time its current is below half its final value) and OUT's
              settling to 1 LSB. A bias under 4 uA is refused.
amp_offset    OUT - INP of the follower at VL, at the corners and over 40 and 200 Monte Carlo
              samples.
============  ==========================================================================

The loop's rows are run with cload at 5.2 pF, the plan's load for the bandwidth
target. The gain and offset rows are run at the corners' supply, and the gain
also at 3.0 V. The gain bench refuses a level that OUT misses by 10 mV, so the
gain row at 3.0 V also holds the output range of 0.8 V to 2.2 V. The supply
bench uses Gear integration with a 1 ns step: with the trapezoidal rule the
current in the bias line rang by about half its value from one step to the
next at ff_cold.

The bench's measurements are tested on behavioural stubs in
``tests/amplifier_bench.rs``. The phase margin and unity-gain frequency of Tian's
method agree with the closed form of a two-pole stub within 0.01 %, a start-up
spike at the PD edge is ignored, and each limit has a stub just past it. The
test ``loop_broken_at_out_agrees_with_the_bench`` breaks the real amplifier's
loop at OUT as well as at INN, on the schematic netlists at tt; both give
29.83 MHz and 75.67 degrees, against 27.7 MHz and 69.2 degrees on the extracted
netlists.

Figures
-------

The figures below are from the extracted netlists at the six corners of the
lock. Every target of the plan is met at every corner. A sigma taken from 40
samples is uncertain by about 11 %, so the offset is also taken over 200
samples. The capacitor sizing study (``doc/sizing.rst``) uses the 95 % upper
bound of that figure in place of the 0.8 mV target. No auto-zero is needed,
and the loop is fast enough with the pair's capacitance on the summing node.
The loop's bandwidth falls as the load on OUT grows, so the block's own load
beyond the plan's 5.2 pF must stay under about 1.3 pF (``doc/design_review.rst``,
row 37).

.. include:: amplifier_figures.rst
