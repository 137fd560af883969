Ramp generator
==============

The ramp generator is the charge-integral ramp of a column-parallel single-slope ADC.
It is a switched-capacitor integrator: in every period of CLK the charge
Cs (VH - VL) is moved onto Ci, so the output climbs from VL in steps of
(Cs / Ci)(VH - VL). With Cs / Ci = 1/256 and VH - VL = 0.25 V, one step is
0.977 mV and 1024 steps give a swing of 1.00 V.

The capacitors are sized in ``doc/sizing.rst`` and drawn as the array
``cap_array_u3_29x18_cs2_d8`` (``doc/primitives.rst``), which is signed off in
the gallery. The amplifier and its bias are cells of their own
(``doc/amplifier.rst``), and so are the clock generator and the switches below.
The block ``ramp_gen`` places them all, and ``signoff/ramp_gen.toml`` signs off
the block and each of its cells. This page describes the block and holds the
rules that its logic and benches follow. Every row of the specification that is
still open is listed in ``signoff/pending``.

Capacitor array
---------------

The array differs from the plan's sizing table. The plan gives 23 x 23 units
with 15 inner dummies at a uniform 3.6 um pitch. The two Cs units sit side by
side across the centre, so the field needs an even number of columns. The
field is 29 rows by 18 columns, whose middle row holds the Cs pair between two
groups of four dummies. Cs, the dummy groups and the ring have Metal5 plates of
their own, which must lie 0.6 um apart (Mn.f), so the gaps around them are
wider than 0.6 um. They are widened over whole rows and columns, symmetric
about the centre, so Cs and Ci keep one centroid. The extracted array and its
figures are in ``doc/sizing.rst``, and the review of this change is in
``doc/design_review.rst``.

Amplifier and bias
------------------

The amplifier follows the plan's topology and targets, with two differences.
Its current is split about 28.5 uA in the first stage and 124 uA in the second
at tt, where the plan gives 20 uA and 180 uA, and its input devices are 225 um2
each where the plan gives about 150 um2. The larger pair and the larger share
of the first stage buy 20 MHz of loop bandwidth at ss_hot, and the second stage
still holds 60 degrees of phase margin at ff_cold. The bias is a cell of its
own, to be placed at the block's far left, and feeds the amplifier a current of
about 9.5 uA into its bias diode rather than a voltage. Both take PD and PDB
from the block's logic. The review of these cells is in
``doc/design_review.rst``.

Ports
-----

======  =========  ===============  ==================================================
Port    Direction  Level            Function
======  =========  ===============  ==================================================
VDD     supply     3.0 V to 3.6 V   Analog and logic supply
VSS     supply     0 V              Ground and substrate
VL      input      1.00 V           Ramp start and amplifier reference
VH      input      VL + 0.25 V      Upper sampling reference
CLK     input      3.3 V CMOS       Step clock, 10 MHz, one step for each period
RST     input      3.3 V CMOS       Returns the output to VL while high
PD      input      3.3 V CMOS       Power-down while high
OUT     output     1.0 V to 2.0 V   Ramp into the 5 pF column load
======  =========  ===============  ==================================================

Schematic
---------

The top-level schematic is ``design/ramp_gen.sch``, with a symbol for each
cell. make netlists it into ``build/schematic/ramp_gen.spice``, and LVS holds
the generated layout to it. The symbols of the generated cells (the array, the
transmission gates, the clamp and the clock generator) write only an instance
line, and signoff takes their subcircuits from the cells' own netlists.

========  ===============================  ================================================
Instance  Cell                             Function
========  ===============================  ================================================
amp       amplifier                        INP on VL, INN on the summing node SUM, drives OUT
bias      bias                             Bias current IBIAS for the amplifier
array     cap_array_u3_29x18_cs2_d8        Cs from B to A, Ci from SUM to OUT
clock     clock_generator                  Phases, internal reset RSTI and PDB
s1        tgate_hv_n0p3x0p45_p0p3x0p45     A to VH while P1 is high
s2        tgate_hv_n0p3x0p45_p0p3x0p45     A to VL while P2 is high
s3        tgate_hv_n0p3x0p45_p0p3x0p45     B to VL while P1E is high
s4        tgate_hv_n0p3x0p45_p0p3x0p45     B to SUM while P2E is high
reset     tgate_hv_n1x0p45_p1x0p45         SUM to OUT while RSTI is high
clamp     nmos_hv_w1_l0p5_f2_ring          OUT to VSS while PD is high
========  ===============================  ================================================

Each switch meets its node (A or B) on the drain side of its transmission gate
and the other net on the source side. S3 and S4 are therefore one cell at one
size, placed in the same orientation, meeting B the same way, and driven by
inverters of the same size (``inv_x2``) in the clock generator, so their charge
injection cancels as far as they match.

Layout
------

The generator draws the block in ``src/ramp/block.rs``. It writes the block's
top cell alone to ``build/top/ramp_gen.gds``, and make merges it with the files
of the cells that it places into ``build/gds/ramp_gen.gds``
(``scripts/merge_gds.py``). The merge drops the pins and labels that each
cell's file carries as its own top, so that only the block's ports are
labelled, and it fails unless every layer of the merged block equals the flat
view that the generator writes for extraction. The block is 452.9 um by
129.3 um.

The floorplan is the plan's:

* The array takes the right of the block.
* The amplifier sits at the array's left edge, placed so that its INN track
  lies level with the array's SUM lane. The summing node runs straight from the
  input pair, through the 4.5 um gap, into the array.
* The switches sit in one row above the right end of the amplifier: the clamp,
  the reset switch, S1, S2, S3 and S4 from left to right, S4 nearest the array.
* The bias and the clock generator sit at the far left, their right edges in
  line, 6 um from the amplifier.

A, the VSS shield and B leave the array on its own Metal4 lanes, at the array's
widths, and run left under the switch row: B as far as S3, A and the shield on
to S1 and S2. Every switch reaches its node with a Metal3 riser that crosses no
other lane. A Metal3 floor tied to the shield runs under A and the shield for
the whole length where B lies beside them, as in the array, with a window round
every riser of another net that passes through it.

The gates of the switches come up on Metal2 stubs to a bus of 13 Metal4 tracks
above the OUT track, which carries the phases, the internal reset, PD, CLK and
RST from the clock generator. The bus lies clear of the amplifier and the
array, and no clock line crosses B or SUM. The other side of each switch and
its supplies drop to tracks below the row: VH and VDD above the amplifier, and
VL and SUM on the amplifier's own INP and INN tracks. OUT, VDD and VSS rise in
the gap between the amplifier and the array, and PDB, PD, VDD and VSS join the
bias, the clock generator and the amplifier in the gap at the far left.

=======  =======  ==========================================================
Port     Layer    Place
=======  =======  ==========================================================
CLK      Metal4   Left edge, on its bus track
RST      Metal4   Left edge, on its bus track
PD       Metal4   Left edge, on its bus track
VH       Metal4   Left end of its track above the amplifier
VL       Metal4   Right end of the amplifier's INP track, beside the array
OUT      Metal4   OUT track, beside the array
VDD      Metal4   Lower left corner of the amplifier
VSS      Metal4   Lower left corner of the amplifier
=======  =======  ==========================================================

Two cells were changed for the block. The amplifier now has INP, INN and OUT at
its right end and VDD and VSS at both ends, and the bias has every port at its
right end. The transmission gate brings its gates up on Metal2 stubs over its
rings, where a riser can reach them (``doc/primitives.rst``).

``make pex`` extracts the block from its flat GDS in KLayout with the MIM units
left to their model, and ``signoff/ramp_gen.toml`` names
``build/pex/ramp_gen.spice`` as its extracted netlist. ``make block-report``
writes the figures below from the last signoff run of the ramp.

.. include:: ramp_gen_layout.rst

Simulation time
---------------

``benches/ramp_probe.py`` times one whole ramp at tt on one core with Gear at
the default tolerances and a 1 ns cap (``benches/ramp_probe.sp``). On the
extracted block of commit 59e76e1 it took 1542 s, with 2817 equations,
226,765 accepted and 59,674 rejected time points, for a swing of 1.00039 V. The
staircase bench below takes about a fifth of that.

Reset and clock
---------------

The sample phase P1 runs while CLK is low and the integrate phase P2 while CLK
is high, with 2 ns of dead time and early copies P1E and P2E that open the
top-plate switches first.

RST acts at once and is released in step with the clock. A high level on RST
sets the internal reset asynchronously, closes the reset switch across Ci and
holds P2 and P2E low. The release of the internal reset is retimed to the
falling edge of CLK, so the first integrate phase after reset is always a whole
step. A controller may therefore stop CLK low after the last step of a row,
pulse RST, and restart CLK.

RST must stay high long enough for Ci to discharge from full swing to within
1 LSB, that is R Ci ln(1024) with R the reset switch's on-resistance at the
slowest corner, plus margin. The reset switch is a transmission gate of 1 um by
0.45 um devices (``tgate_hv_n1x0p45_p1x0p45``). At ss_hot its extracted
on-resistance is 3.43 kOhm with both ends at 1.00 V, where the last of the
discharge happens, and 12.4 kOhm with both ends at 2.00 V. These come from
``signoff sim signoff/ramp_gen.toml reset_switch --corner ss_hot``
(``benches/reset_switch.sp``) on commit 9e54680, whose extracted switch is the
one placed since commit 59e76e1; no row judges that bench, so a sign-off run
leaves it out. Ci is 7.85 pF at
ss_hot, since the wcs corner raises the MIM's area term by 10 %. R Ci ln(1024)
is therefore 187 ns, and 675 ns even if the switch kept its 2.00 V resistance
throughout.

The minimum RST width is 0.5 us. A transient of the extracted block
(``benches/ramp_reset.sp``, run by ``python3 benches/ramp_probe.py
build/pex/ramp_gen.spice --deck reset --corner ss_hot``) charges OUT to 2.0 V,
stops CLK low and raises RST. On the extracted block of commit 59e76e1, OUT
came within 1 LSB of its reset level 236 ns after RST rose at ss_hot and 138 ns
at tt. The width of 0.5 us leaves about a factor of two over
the simulated figure. A wider switch would shorten it, but it would also inject
more charge onto the summing node when RSTI falls, which shifts the start of
the ramp, and leak more from OUT into Ci during the ramp.

The first counted step follows the first falling edge of CLK after RST falls.
With CLK stopped low that edge comes one period later than with CLK running,
so the staircase bench counts steps from that edge and applies 1025 periods in
the stopped-low case.

The staircase bench refuses its figures unless the first read after release
lies within 1 LSB of the same run's settled reset level. It includes a reset
from 2.0 V with CLK stopped low, run with exactly the minimum RST pulse width,
because swing, DNL and INL are taken from the end points and cannot see a ramp
that starts high. The 1 LSB rule alone cannot catch a reset that is too short.
When RSTI falls, the reset switch leaves a pedestal of charge on Ci, which puts
the first read 0.19 LSB (ss_hot) to 0.36 LSB (ff_hot) above the settled reset
level, so a ramp that starts 0.8 LSB high still passes it. The first read after
the minimum-width reset must therefore also lie within 0.1 LSB of the first
read after a long reset at the same corner.

Clock generator
---------------

The clock generator makes the two phases and the internal reset from CLK, RST
and PD. It is one row of 28 gates from the 3.3 V library (``src/logic.rs``),
with every NMOS in one p-tap ring and every PMOS in one n-tap ring, and takes
136 um by 12.4 um.

=====================  =========  ====================================================
Port                   Direction  Function
=====================  =========  ====================================================
CLK, RST, PD           input      The block's inputs
P1, P1B                output     Sample phase for S1, high while CLK is low
P1E, P1EB              output     Early sample phase for S3
P2, P2B                output     Integrate phase for S2, high while CLK is high
P2E, P2EB              output     Early integrate phase for S4
RSTI, RSTIB            output     Internal reset for the reset switch
PDB                    output     Complement of PD for the amplifier and the bias
VDD, VSS               supply     Supply and ground
=====================  =========  ====================================================

CLK first meets PDB in a NAND2, so nothing behind it switches in power-down and
the gated clock CKI reads low, which keeps the sample phase on. The integrate request X is CKI with
RSTI low, from a NOR2 of CKI's complement and RSTI. Each phase is a NOR2 with
a chain of inverters behind it. The chain gives the early copy first (P1EB,
then P1E), then two delay inverters, then the phase (P1B, then P1). The other
side's NOR2 waits for P1 itself, after two more delay inverters, so a phase
turns on only once the last signal of the other phase has fallen. The dead
time is therefore two delay inverters, the NOR2 and one driver, and the lead of
an early copy is two delay inverters and one driver. The delay inverter has
0.6 um devices of 1.8 um length, which gives 2.3 ns at tt on the extracted
layout. That is a little over the plan's 2 ns, so that ff_cold keeps half a
nanosecond over its 1 ns limit. The junctions and wiring of the row add about
two thirds to the schematic's delays, and the cell alone sets them, since a
tenth of the bench's load on every output (5 fF) moved the dead time at
ff_cold by only 0.13 ns (1.55 ns to 1.42 ns) in a probe on the extracted netlist.

The internal reset is a flip-flop (``dff_set``) that takes its D input on the
falling edge of CKI and is set asynchronously. RST or PD drives both its set
and its D input, so RSTI rises at once, even with CLK stopped. It falls at the
first falling edge of CLK that follows a high phase of CLK with RST low. RST
must fall at least 0.5 ns before a falling edge to be released at it. Closer
than that, the release moves to the next falling edge, one period later. A
bisection on the schematic at tt, ss_hot and ff_cold put the edge of that
window between 0.07 ns before and 0.01 ns after the falling edge. A probe of the
first revision, whose flip-flop is the same, found it resolving within 0.8 ns
at that edge, far from cutting a P2.
The master latch is a transmission gate and a NOR2 that the set forces low, and
the slave a transmission gate and a NAND2 that the set forces high, so both
latches agree when the set is released.

Every output drives one gate of a minimum transmission gate and the route to
it. The clock bench loads each with the extracted gallery gate and 50 fF, an
estimate of 300 um of Metal4 until the block is laid out.

The clock bench (``benches/clock.sp``) runs one transient of 46 clock periods
with the time step capped at 1 ns. It reads every edge at half the supply and
counts a transmission gate as on while either of its gates is, so a dead time
runs from the last gate of one phase turning off to the first gate of the other
turning on. RST is released 5, 25 and 45 ns into a high and into a low phase of
CLK, and is pulsed once with CLK stopped low and once with CLK stopped high. PD
then rises in the middle of a P2 and falls six periods later while CLK is high,
and P2 must stay low until the falling edge of CLK that releases the internal
reset. A reset or power-down delay of 10 ns is a tenth of a clock period, and a
P2 under 0.33 V in power-down is a tenth of the supply, well below the
threshold of the switches.

The fault ``release_not_retimed`` (``tests/faults/release_not_retimed.patch``)
replaces the retiming flip-flop with an inverter, so RSTI falls with RST. The
sign-off run applies it to a copy, rebuilds and extracts the clock generator,
and must see the row clock_release_early fail.

The figures below are from the KLayout-extracted clock generator at every
corner. The dead time's least margin is at ff_cold. The junctions and wiring
of the row add about two thirds to the schematic's dead time (1.40 ns at tt on
the schematic, 2.33 ns extracted). The test
``dead_time_at_the_rising_edge_is_the_sum_of_its_gate_delays`` runs the bench
on the schematic and sums the delays of the path's five gates, simulated one by
one with their loads. The two gave 1.399 ns and 1.400 ns at tt in a run of the
test on commit 7f3635b.

.. include:: clock_figures.rst


Staircase
---------

The staircase bench (``benches/staircase.sp``) measures the rows steps, swing,
DNL and INL and the stretch row power on the extracted block, at every corner
of the specification and over 40 Monte Carlo samples at tt. signoff runs it
through ``benches/staircase.py``, which writes the deck's run folder, runs
ngspice on one thread and measures the waveform that the deck writes.

One run holds four resets:

#. RST high for 3 periods with CLK running, released 25 ns into a high phase
   of CLK; then the whole ramp of ``steps`` steps (1024 at every corner) into
   the 5 pF load. CLK stops low after the rising edge of the last read.
#. A reset from the end of the ramp, near 2.0 V, with CLK stopped low and RST
   high for exactly the minimum width of 0.5 us; CLK restarts 10 ns after RST
   falls, and 4 steps follow.
#. RST high for 0.63 us with CLK running, released 5 ns into a high phase, and 4
   steps.
#. The same, released 45 ns into a high phase, and 4 steps.

Each ramp starts at its release, the first falling edge of CLK after RST falls,
and its reads are OUT 1 ns before every rising edge of CLK that follows, up to
the next rise of RST. With CLK stopped low, that edge comes a period after CLK
restarts, which the read count holds: the ramp has 1025 reads and each short
ramp 5. The settled reset level is OUT read the same way before the first
release.

From the ramp's reads, by the rules above:

* a step is counted when OUT rises by at least half the ideal step of
  (Cs/Ci)(VH - VL) = 0.977 mV; ``steps`` counts them;
* ``swing_v`` is the last read less the first;
* the LSB is the average step, swing / 1024; DNL of each step is its rise in
  LSB less one, and INL of each code is its distance from the line through the
  first and last reads, in LSB; ``dnl_peak_lsb`` and ``inl_peak_lsb`` are the
  largest magnitudes;
* ``active_current_ua`` is the mean current from VDD from the release to the
  last read.

The run is refused, and its figures are not given, unless

* the first read of every ramp lies within 1 LSB (of the ideal step) of the
  settled reset level,
* the first read after the minimum-width reset lies within 0.1 LSB of the
  ramp's own first read (design review row 45), and
* each short ramp counts all 4 of its steps, so that its first step follows
  the release at the falling edge, with CLK running or restarted.

Design review row 45 plants a reset of 0.2 us at ss_hot, which the bench
should refuse. It was run as a recorded run rather than a test, because one
run of the extracted block at ss_hot takes over five minutes. Each patch below
was applied to a copy of ``benches/`` and the bench run from that copy on
``build/pex/ramp_gen.spice`` at ss_hot (commit 872d4e5):

.. code-block:: sh

   mkdir copy && cp -r benches copy/
   cd copy && patch -p1 < ../tests/cases/staircase_short_reset.patch
   PDK=ihp-sg13g2 python3 benches/staircase.py --netlist ../build/pex/ramp_gen.spice --corner ss_hot

=====================================  ===========  =========================================================
Patch (``tests/cases/``)               RST width    Outcome
=====================================  ===========  =========================================================
``staircase_short_reset.patch``        0.2 us       Not refused: first read 0.044 LSB from the ramp's own
``staircase_reset_one_period.patch``   0.1 us       Refused: first read 2.195 LSB from the settled reset level
``staircase_shorter_reset.patch``      0.05 us      Refused on the count of reads (6 where 5 are due)
=====================================  ===========  =========================================================

The 0.2 us reset is a miss of the planted case, not of the bench. The
internal reset stays high until the falling edge of CLK a period after RST
falls, so Ci discharges for about 0.3 us, longer than the 236 ns that OUT
needed at ss_hot in the reset probe, and the block recovers. The case stays
listed as a miss (review row 63). One period of RST leaves about 0.2 us of
internal reset, and the bench refuses it on its 1 LSB rule. Half a period
restarts CLK in a high phase, so that run tests the deck's timing rather than
the reset rule.

The tests in ``tests/staircase.rs`` feed the measurement waveforms written in
the test: a four-step ramp whose step, DNL and INL are written in the test from the definitions above
(0.975 mV, -0.17949 LSB at code 2, -0.15385 LSB at code 2), staircases just
past each limit, two unequal DNL and INL peaks in both orders, a stalled step,
first reads just inside and just outside each rule, a short ramp whose first
step comes a period late, and missing, truncated and garbled waveforms.

Swing check of the Cs fault
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fault ``cs_unit_dropped`` leaves one of the two Cs units out of the layout.
signoff will not simulate the swing row on that extraction, because it no
longer matches the schematic, so the row stays open with a ``tool:`` reason in
``signoff/pending`` and an own check stands in for it.
``benches/swing_check.py`` runs 64 steps of the staircase at tt on
``build/pex/ramp_gen.spice``, takes the mean step from the first and last
reads, and projects it over 1024 steps. It fails with "projected swing outside
the specification" when the projection lies outside the limits of the swing
row, which it reads from the limits file that ``signoff/ramp_gen.toml``
includes. The sign-off run plants the fault and runs the check as the entry
``cs_unit_dropped_swing``.

In the sign-off run on commit 0a7b528 the check projected 0.998607 V on the
clean copy, 0.016 % above the whole ramp at tt in the same run (0.998448 V),
and 0.519655 V on the faulted copy, whose steps are 0.52 of an ideal step. One
run of the check takes about 26 s of analysis. ``tests/swing_check.rs`` holds
its judgement to projections just past and just inside each limit, unequal
steps in both orders, and missing or garbled configuration, limits and reads
files.

Combined devices and the solver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extracted block lists every finger and every capacitor unit as a device of
its own. ``benches/staircase.py`` writes a smaller netlist of the same circuit
into the run folder, and its first line says what was combined:

==================================  ========  =======================================
Devices                             Before    Written
==================================  ========  =======================================
MOS fingers                         297       121, 12 dummy fingers left out
cap_cmim units                      621       3, 106 dummy units left out
Circuit equations                   2817      971
==================================  ========  =======================================

Each set of MOS fingers that share gate, bulk, model, size and both channel
nets becomes one device with ``m`` set to their count, with the drain and
source areas and perimeters summed on each net and divided by ``m``. The kit
scales the HV devices' threshold and mobility mismatch by 1/sqrt(m w l), so a
combined device draws the spread of the mean of its fingers. Its width and
length mismatch, a few nm, is drawn once for all its fingers. A dummy finger
with all four terminals on one net carries no current and no charge, so it is
left out.

Each set of cap_cmim units between the same two nets, in the same
orientation, becomes one unit with the same total area and the same total
perimeter: the 512 Ci units between SUM and OUT, and the two Cs units between
A and B. The compensation capacitor stays as it is, and the 106 dummy units,
whose plates are both on VSS, are left out. The kit draws each unit as the
subcircuit ``cap_cmim`` of its capacitor mismatch library
(``capacitors_mod_mismatch.lib``): a 55 mOhm resistor in series with a
capacitor of CJ w l + CJSW 2 (w + l), so every unit adds a node. The
capacitance is linear in area and perimeter, so the combined unit keeps the
nominal value with its perimeter term. Its spread is kept too. The library
scales each unit by 1 + (g - 1)/sqrt(w l), w and l in um, with a draw g of its
own (sigma 1 %). N units of area a then spread by sigma C/sqrt(N a) in sum,
which is what one unit of area N a draws. The combined rectangle is the one
whose area and half perimeter are the sums, so it is long and narrow (the Ci
unit is 1.50 um by 3070 um), and a set whose perimeter is too small for its
area would be refused. The series resistance of Ci becomes 55 mOhm in place of
0.1 mOhm, which moves its time constant by under 1 ps.

The combined devices are written after the other lines of each subcircuit, the
MOS devices first, so that the MOS devices draw the same mismatch whether or
not the units are combined. ``tests/staircase.rs`` holds the combining to
fingers that face both ways, units on two net pairs with one of unequal size,
units and devices with every terminal on one net, a rectangle that cannot
exist and garbled unit lines.

Combining the units shortens a run by about 14 % (see Run time). Most of what
is left is the PSP evaluation of the 121 MOS devices in the matrix load.

The units apart and combined were compared on the whole ramp at tt and on
Monte Carlo sample 1 (seed 1), in runs of ``benches/staircase.py`` outside
signoff on commit 872d4e5 with the deck's settings, the units kept apart with
``--keep-units``. In sample 1 the combined Cs draws once where the two units
drew twice, so the ratio Cs/Ci that ngspice gives for the two netlists
(``show c`` after an operating point of the same deck and seed) is set beside
the swing:

=========================  ==========  ==========  =======  =======  ==========
Run                        Cs/Ci       Swing V     DNL      INL      Time
=========================  ==========  ==========  =======  =======  ==========
tt, units apart            1/256       0.997438    0.0050   0.0306   447 s
tt, units combined         1/256       0.998448    0.0050   0.0221   408 s
Sample 1, units apart      0.00389462  1.000160    0.0053   0.0419   451 s
Sample 1, units combined   0.00390048  1.002550    0.0047   0.0349   411 s
=========================  ==========  ==========  =======  =======  ==========

At tt the capacitors are the same and the combined netlist reads 0.10 % more
swing. In sample 1 the ratio of the two draws accounts for 0.15 % of its
0.24 %, which leaves 0.09 %. DNL moves by under 0.001 LSB and INL by up to
0.009 LSB. Both
reset levels agree to 10 uV, so the MOS devices drew alike. The times are
analysis times on one core with seven other runs on the machine.

The 0.1 % is the solver's. On 16 steps at tt the deck's settings give the
combined netlist a mean step 0.11 % above the netlist with the units apart
(0.975417 mV against 0.974350 mV), while Gear at reltol 1e-5 and a 1 ns cap
gives the two within 0.027 % (0.974515 mV against 0.974250 mV). Over the whole
ramp the same Gear setting gives swings within 0.032 % (0.998038 V combined,
0.997716 V apart), DNL within 0.0001 LSB and INL within 0.0002 LSB, and the
deck's settings read the swing 0.041 % high with the units combined and 0.028 %
low with them apart. Those Gear runs are on commit f2a4349, whose netlist still
held the 12 dummy fingers. What is left between the two netlists lies within
the reference's own error: with every device apart, Gear at reltol 1e-6 and a
0.5 ns cap reads the 16-step staircase's step 0.040 % above Gear at 1e-5 and
1 ns.

The deck integrates with the trapezoidal rule at the default reltol, trtol 10,
node and current tolerances of 10 uV and 0.1 nA, and a maximum time step of
5 ns, which still resolves the charge that the reset switch leaves on Ci.
Where the trapezoidal rule stops on a time step too small, the runner runs the
deck again with Gear, keeps each method's log (``staircase_trap.log`` and
``staircase_gear.log``) and prints the time and node where the first stopped.
It words them itself, because signoff voids a run whose output carries
ngspice's error text. KLayout-PEX numbers the internal nets and orders the
parasitic capacitors differently from build to build, so a run near that
limit can stop in one build and not in another: sample 32 ran through in the
sign-off run on commit 0a7b528 and stopped at 85.25 us in the CI run on
d9d8282, where Gear finished it. On 16
steps at tt, compared step by step with Gear at reltol 1e-5 and a 1 ns cap
(runs outside signoff on commit 872d4e5, units combined unless stated):

==============================================  ========  ========================  ==========
Setting (16 steps, tt)                          Points    Largest step error        First read
==============================================  ========  ========================  ==========
Gear, reltol 1e-5, cap 1 ns (reference)         46,280    --                        --
Gear, reltol 1e-5, cap 1 ns, units apart        46,267    -0.3 uV (mean -0.3 uV)    -0.3 uV
The deck: trapezoidal, trtol 10, cap 5 ns       5,447     +3.3 uV (mean +0.9 uV)    -0.9 uV
The deck, units apart                           5,450     +2.4 uV (mean -0.2 uV)    -1.8 uV
The deck with a 4 ns cap                        5,679     +5.2 uV (mean +2.2 uV)    -0.3 uV
The deck at reltol 1e-4 (ran with Gear)         19,879    -5.7 uV (mean -0.3 uV)    +6.4 uV
==============================================  ========  ========================  ==========

At reltol 1e-4 the trapezoidal rule stopped on a time step too small and the
runner finished with Gear. Gear at reltol 1e-6 stopped on a time step too small
at the first edge of CLK, 0.2 us into the run, with the units combined (at a
0.5 ns and at a 1 ns cap) and with them apart (at 0.5 ns). The reference is
therefore checked only with every device kept apart (``--keep-parallel``),
where Gear at 1e-6 and 0.5 ns ran and read the step 0.040 % (0.39 uV) above
Gear at 1e-5 and 1 ns on the same netlist.

On the whole ramp at tt (runs outside signoff; commit named in each row):

=================================================  ========  =======  =======  ========  =======
Run of the whole ramp at tt                        Swing V   DNL      INL      Time      Commit
=================================================  ========  =======  =======  ========  =======
Gear, reltol 1e-5, cap 1 ns, units combined        0.998038  0.0038   0.0260   2502 s    f2a4349
Gear, reltol 1e-5, cap 1 ns, units apart           0.997716  0.0037   0.0262   2805 s    f2a4349
The deck, units combined                           0.998448  0.0050   0.0221   408 s     872d4e5
The deck, units apart                              0.997438  0.0050   0.0306   447 s     872d4e5
The deck, every device apart                       0.989009  0.0194   0.2896   876 s     872d4e5
The deck, the sign-off run's tt                    0.998448  0.0050   0.0221   317 s     0a7b528
=================================================  ========  =======  =======  ========  =======

The times are ngspice's analysis times on one core while other runs shared the
machine's eight. With the deck's settings the swing moves by 0.95 % and INL by
0.27 LSB between two netlists of the same circuit, every device apart and
combined, where Gear at reltol 1e-5 puts the two within 0.10 % on 16 steps
(0.973507 mV and 0.974515 mV). The swing, DNL and INL of the sign-off run
therefore carry up to about that much of the solver, and the settings are to
be chosen again by a comparison at every corner.

Run time
~~~~~~~~

One run of the bench on the extracted block took 317 s of analysis at tt and
297 s to 352 s at the other corners and samples (median 326 s) in the sign-off
run on commit 0a7b528, eight runs at a time on eight cores, and no run needed
Gear there. Before the MIM units were combined, the same runs took 350 s to 419
s (median 379 s) in the CI run on commit a61adf0. The spec group of the ramp's
sign-off took 1979 s against 2324 s then, and the whole sign-off run of the
ramp 2132 s. On an otherwise idle machine, 16 steps at tt took 11.9 s to 12.1 s
of analysis with the units combined and 13.5 s to 15.1 s with them apart (three
runs each, commit 0a7b528).

The matrix load is 83 % of a run's analysis time (``rusage all`` on 16 steps at
tt on an idle machine, commit 0a7b528: 9.58 s of 11.55 s over 21,098
iterations), and it is the PSP evaluation of the 121 MOS devices, about 4 us a
device and Newton iteration. A period of CLK costs about 100 accepted and 25
rejected time points at the edges of the clock generator's chain of gates, each
of about four Newton iterations. The plan's 60 s is not met. Four attempts are
recorded: tolerances and the time-step cap, the combining of fingers (2.1 times
faster), the integration method with its local error tolerance (together about
4.6 times faster than the probe's 1542 s), and the combining of MIM units with
the dummies left out (about 14 % on an idle core and by the median run of the
sign-off).

In the CI run on a clean clone of commit 8f4e5d0, with other simulations
sharing the machine, one staircase run took 346 s to 443 s of analysis (median
373 s), one wakeup run 65 s to 91 s (median 77 s) and one powerdown run 21 s to
34 s (median 24 s). The spec group of the ramp's sign-off took 2897 s and the
whole job 3455 s, against the plan's 45 minutes, and the staircase is three
quarters of the spec group's work. On commit ec21597, alone on the machine,
the medians were 390 s, 88 s and 27 s, one staircase sample needed Gear, and
the job took 3695 s, so ``make test`` now runs the unit tests and the
gallery's sign-off beside the ramp's (review row 78).

Charge injection
~~~~~~~~~~~~~~~~

S1 to S4 open while their nodes sit at VL, VH or the virtual VL, so the charge
that they inject is the same in every period and changes the step by a fixed
fraction. The plan budgets 0.2 % of the step for S3 and S4. The staircase was
run on the block's schematic netlist, the one that signoff writes for the
bench, once with the drawn switches and once with ideal ones in their place
(``--ideal-switches``, a voltage-controlled switch of 1 kOhm with no charge or
capacitance). Runs outside signoff:

=========  ====================================  ====================================
Corner     Whole ramp, the deck's settings       64 steps, Gear at 1e-5 and 1 ns
           (drawn, ideal, difference)            (drawn, ideal, difference)
=========  ====================================  ====================================
tt         0.98613, 0.97655 mV, +0.981 %         0.976203, 0.976614 mV, -0.042 %
ss_hot     0.97332, 0.97675 mV, -0.351 %         0.976765, 0.976819 mV, -0.006 %
ff_cold    stopped, 0.97631 mV                   0.975571, 0.976392 mV, -0.084 %
=========  ====================================  ====================================

The whole ramps ran on commit f2a4349 and the 64-step runs on 872d4e5; the
figure is the mean step. With the deck's settings the drawn switches differ
from the ideal ones by up to 1 %, and at ff_cold the drawn switches stop on a
time step too small at 0.95 us with both methods (node ``xdut.pdb``). With Gear
at reltol 1e-5 every corner lies within the budget, and the charge is the same
in every period, so 64 steps give it. The whole ramp at tt with the same Gear
setting agrees: 0.976145 mV drawn against 0.976551 mV ideal, -0.042 % (commit
872d4e5). The whole-ramp differences are therefore the deck's solver error on
the schematic netlist, not charge injection, and no budget row is needed. The
schematic's solver error is larger than the extracted block's (0.04 % of the
swing at tt, above).

Figures
~~~~~~~

.. include:: ramp_gen_staircase.rst

.. include:: ramp_gen_samples.rst

.. image:: ramp_gen_staircase.png
   :alt: OUT at each read, DNL and INL against code, at tt

Power-down and wake
-------------------

PD gates CLK, turns off the bias core, closes the reset switch and pulls OUT to
VSS. When PD falls with RST high, the bias starts and OUT settles to its reset
level, VL plus the amplifier's offset.

Wake-up
~~~~~~~

The wakeup bench (``benches/wakeup.sp``, run by ``benches/wakeup.py``, which
combines the block's parallel devices as the staircase's runner does) runs
CLK at 10 MHz throughout:

#. PD high for 5 us with RST high.
#. PD falls 25 ns into a high phase of CLK, and RST stays high for 20 us. OUT
   at the last read before RST falls is the settled reset level.
#. RST falls 25 ns into a high phase, and a settled ramp of 64 steps follows.
#. PD high again for 5 us, with RST high.
#. RST falls exactly 2 us after PD falls, 25 ns into a high phase, and the
   first ramp of 64 steps follows.

Reads are taken as in the staircase bench, 1 ns before each rising edge of CLK.
``settle_us`` is the time from the first fall of PD to the first read from
which OUT stays within 1 LSB of the settled reset level until RST falls, so it
moves in steps of one period. ``first_ramp_error_lsb`` is the largest
difference between the first and the settled ramp at the same read index,
their first reads included, in ideal steps.

Both figures are refused, and the run fails, unless

* the settled reset level lies within 10 mV of VL,
* the settled ramp rises by at least 32 ideal steps (31.3 mV) from its first
  read after release,
* each of the two ramps has 65 reads and counts 64 steps by the staircase
  rule, and
* the deck's timing holds: both power-downs last 5 us, the reset before the
  settled ramp 20 us, RST falls 2 us after PD before the first ramp and 25 ns
  into a high phase before each ramp, within 2 ns.

The deck uses the staircase bench's solver settings. At tt, Gear at reltol
1e-5 with a 1 ns cap gave the same ``settle_us`` and settled level and a
``first_ramp_error_lsb`` of 0.00005 LSB against the deck's 0.0047 LSB, in
548 s against 78 s of analysis (runs outside signoff on the working tree of
commit 811d6e8).

A sample whose bias never leaves its zero-current state gives a flat output
near VSS, which would otherwise read as settled at once. The rise is bounded
below only, because a tolerance as tight as the swing row's would refuse a
good sample at the edge of the swing. With 64 counted steps the rise cannot be
under 32 steps, so that gate is the one that catches a ramp whose steps are
all too small by the same amount. A first ramp that loses one step is refused
even though its error would read 1.0 LSB.

Power-down current
~~~~~~~~~~~~~~~~~~

The powerdown bench (``benches/powerdown.sp``, run by
``benches/powerdown.py``) holds PD high and RST low with CLK running at 10 MHz,
and averages the current of each of VDD, VH and VL from the first rising edge
of CLK after 2 us over 100 whole periods, 10 us. ``current_ua`` is the sum of
the three averages' magnitudes, so a current that flows in at VH and out at VL
counts twice. A run with RST high in place of RST low read 2.32 nA against
2.18 nA at ff_hot (outside signoff, on the working tree of commit 811d6e8),
because PD closes the reset switch and gates CLK whatever RST does.

The runner puts a 0 V source in series with every device terminal on VDD, VH
and VL of the extracted block, after combining, and averages each over the
last 40 ns of the run's last low and last high phase of CLK. ``static_ua`` is
the larger of the two sums over the three nets, and ``branch_max_ua`` the
largest current of one device, its terminals summed; the run's output names
that device. The currents are averaged because the trapezoidal rule rings by
about 2 nA from one time point to the next on the CLK input's nodes long after
an edge. The DC operating point is not used for this, because with CLK low it
fails at ss, -40 C and 3.0 V and ngspice's transient fallback then leaves some
uA flowing into the inputs.

The deck runs at reltol 1e-5. At the default 1e-3 the charge that the edges of
CLK move through VDD is integrated with errors of some nA: at ff_hot the
average read -9.5 nA from VDD against +2.18 nA at 1e-5 and +2.27 nA at 1e-6,
and the DC leakage of the operating point is 2.27 nA. At tt the figures are
at the solver's floor, -10 pA at 1e-5 and +35 pA at 1e-6 from VDD against 22
pA of leakage (runs outside signoff on the working tree of commit 811d6e8).

Reset-phase loop
~~~~~~~~~~~~~~~~

In reset the amplifier is a follower through the closed reset switch, with
Ci shorted and S4 open, so Cs is off the summing node. Wake-up settles through
this loop, which the specification's loop rows do not cover, so the own row
``reset_pm`` holds it to the 60 degrees of amp_pm with 5.2 pF on OUT.
``benches/reset_loop.sp`` places the extracted bias, amplifier, array and reset
switch, breaks the loop at INN with Tian's injection as the integrate-phase
bench does, and refuses a switch that does not hold SUM at OUT at the
operating point, because an open switch leaves SUM floating and ngspice then
finds an operating point without an error.

Wake and power-down figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below are from the sign-off run of the CI job on a clean clone of
commit 8f4e5d0 (signoff 1.6c, 2026-12-24), on the extracted block. No run
needed Gear.

=========  =========  ===========  ============  ===========  ===========  ============  ========
Corner     settle_us  first ramp   settled       current_ua   static_ua    largest       reset_pm
                      error (LSB)  level (V)     (pA)         (pA)         branch (pA)   (deg)
=========  =========  ===========  ============  ===========  ===========  ============  ========
tt         0.174      0.0047       1.00003       15           38           15 (a)        68.1
ss_hot     0.274      0.0119       1.00010       81           124          33 (b)        72.4
ff_cold    0.174      0.0078       0.99997       120          177          92 (b)        62.4
ff_hot     0.174      0.0044       1.00003       2175         2294         692 (b)       65.4
sf         0.174      0.0086       1.00004       46           90           38 (b)        67.5
fs         0.174      0.0013       1.00002       11           24           15 (a)        68.7
=========  =========  ===========  ============  ===========  ===========  ============  ========

The largest branch is (a) the PMOS of the clock generator's input NAND (two
fingers of 0.6 um by 0.45 um) whose gate is PDB, low in power-down, which
holds the NAND's output at VDD while CLK toggles the other input, or (b) the
amplifier's output PMOS M7, 52 um wide. Both draw from VDD. Over 40 samples at tt, settle_us is 0.174
us in every sample, first_ramp_error_lsb lies between 0.0007 and 0.094 LSB
(mean 0.020, sample 37 the largest), and current_ua between 2.3 pA and 83 pA.
The rows wake, wake_mc, wake_ramp, wake_ramp_mc, pd_current, pd_current_mc
and reset_pm are met with margins of 1.7 us, 0.9 LSB and 0.998 uA, and 2.4
degrees at ff_cold. At tt the power-down figures lie at the solver's floor of
some tens of pA, so current_ua and static_ua there say only that the leakage
is that small.

Two second simulations hold the figures that the benches compute. The
amplifier's own supply bench closes the follower with an ideal source and
reads its settling continuously (amp_settle). At every corner the block's
settle_us is the first read at or after that time, reads falling 0.074 us,
0.174 us and 0.274 us after PD:

=========  ====================  ==================
Corner     amp_settle (us)       settle_us (us)
=========  ====================  ==================
tt         0.130                 0.174
ss_hot     0.193                 0.274
ff_cold    0.080                 0.174
ff_hot     0.095                 0.174
sf         0.119                 0.174
fs         0.138                 0.174
=========  ====================  ==================

The amp_settle column is from signoff sim on the working tree of commit
811d6e8. The averaged power-down current is held by the branches at the end of
the phases, a separate measurement of the same run that sums every device's
terminals instead of the sources' currents: 2175 pA against 2294 pA at ff_hot,
where the leakage lies well above the solver's floor. At ff_hot the DC
operating point, where it converges, gave 2268 pA and the same device, 692 pA
(runs outside signoff on the working tree of commit 811d6e8). The amplifier and
bias alone draw 968 pA there in power-down (amp_pd_current), so the rest of
the block adds about as much again.

Crossing corners
----------------

The ranges of the specification allow four crossings of process, supply,
temperature and passives that none of its six corners runs. They are run
outside CI from ``signoff/crossings.toml``, which holds the same cells and
benches as ``signoff/ramp_gen.toml`` without its fault entries and includes a
copy of the specification's limits with these corners added
(``signoff/crossings.limits.toml``). Every corner carries the parameters of the
specification's own corners: a 10 MHz clock, 1024 steps and 5 pF on OUT.

===========  ===  =====  ===========  =================
Corner       MOS  VDD    Temperature  MIM and resistors
===========  ===  =====  ===========  =================
ss_cold_3v0  ss   3.0 V  -40 C        wcs
ff_hot_3v0   ff   3.0 V  85 C         bcs
ss_bcs       ss   3.3 V  27 C         bcs
ff_wcs       ff   3.3 V  27 C         wcs
===========  ===  =====  ===========  =================

The figures below are from signoff sim on commit 73d9409 with the benches of
commit 811d6e8 in its working tree, on the extracted netlists, one run of each bench at each
corner without Monte Carlo samples. The loop benches ran with 5.2 pF on OUT, as
their rows ask. The staircase ran in its short form of 64 steps, so its swing
is the mean step times 1024, as in the swing check of the Cs fault, and its DNL
and INL peaks cover 64 codes. You can repeat a run from the project's root:

.. code-block:: sh

   PDK=ihp-sg13g2 signoff sim signoff/crossings.toml reset_loop --corner ss_bcs --samples 0 --at cload=5.2p -j 1
   PDK=ihp-sg13g2 signoff sim signoff/crossings.toml staircase --corner ss_bcs --samples 0 --at steps=64 -j 1

===================  ===============================  =============  =====  ===========  ==========  =======  =======
Row                  Figure                           Limit          Unit   ss_cold_3v0  ff_hot_3v0  ss_bcs   ff_wcs
===================  ===============================  =============  =====  ===========  ==========  =======  =======
amp_ugf              ``amp_loop.loop_ugf_mhz``        20 or more     MHz    27.09        27.42       29.50    26.41
amp_pm               ``amp_loop.pm_deg``              60 or more     deg    70.52        67.31       66.68    71.07
reset_pm             ``reset_loop.reset_pm_deg``      60 or more     deg    69.49        66.27       65.53    69.96
clock_dead_rise      ``clock.dead_rise_ns``           1 or more      ns     2.280        2.850       2.562    2.146
clock_dead_fall      ``clock.dead_fall_ns``           1 or more      ns     2.590        3.243       2.920    2.436
clock_lead_p1e       ``clock.lead_p1e_ns``            0.5 or more    ns     2.221        2.826       2.507    2.108
clock_lead_p2e       ``clock.lead_p2e_ns``            0.5 or more    ns     2.222        2.834       2.516    2.118
clock_p2_width       ``clock.p2_min_ns``              40 or more     ns     45.31        44.20       44.73    45.68
clock_reset_low      ``clock.reset_low_ns``           10 or less     ns     1.557        1.516       1.625    1.235
clock_reset_high     ``clock.reset_high_ns``          10 or less     ns     1.708        1.674       1.798    1.366
clock_reset_p2_off   ``clock.reset_p2_off_ns``        10 or less     ns     5.592        6.108       6.058    4.778
clock_release_early  ``clock.release_min_ns``         0 or more      ns     1.896        1.849       1.988    1.519
clock_release_late   ``clock.release_max_ns``         10 or less     ns     1.899        1.850       1.993    1.522
clock_release_p2     ``clock.p2_release_min_ns``      40 or more     ns     45.31        44.20       44.73    45.68
clock_pd_p2_off      ``clock.pd_p2_off_ns``           10 or less     ns     4.425        4.968       4.834    3.846
clock_pd_p2          ``clock.pd_p2_peak_v``           -0.33 to 0.33  V      7.16e-6      8.04e-6     8.19e-6  8.07e-6
steps                ``staircase.steps``              all 64         steps  64           64          64       64
swing                mean step x 1024                 0.98 to 1.02   V      0.999494     1.00194     1.00034  1.00357
dnl                  ``staircase.dnl_peak_lsb``       0.75 or less   LSB    3.54e-3      3.99e-3     9.90e-3  7.49e-3
inl                  ``staircase.inl_peak_lsb``       1 or less      LSB    3.63e-3      0.01037     0.02180  8.78e-3
                     ``staircase.first_read_lsb``     1 or less      LSB    0.1867       0.2570      0.2723   0.2538
                     ``staircase.reset_level_v``                     V      1.00003      1.00003     1.00005  1.00001
power                ``staircase.active_current_ua``  250 or less    uA     152.0        243.9       227.1    180.0
wake                 ``wakeup.settle_us``             2 or less      us     0.174        0.174       0.174    0.174
wake_ramp            ``wakeup.first_ramp_error_lsb``  1 or less      LSB    0.01693      3.61e-3     0.02929  6.79e-3
pd_current           ``powerdown.current_ua``         1 or less      uA     1.67e-3      1.47e-3     2.66e-5  3.07e-4
===================  ===============================  =============  =====  ===========  ==========  =======  =======

The pd_current row comes from runs of the bench of commit 8f4e5d0 at the same
corners, since the bench was mended after the crossing run (review row 67).

No row is missed at any crossing. The smallest margins are those of the two
loops at ss_bcs, 5.5 degrees for reset_pm and 6.7 degrees for amp_pm, and
6.4 MHz for amp_ugf at ff_wcs. The stretch row power comes within 6.0 uA of its
limit at ff_hot_3v0. The supply current follows the resistors more than the
transistors, so ss_bcs draws 227 uA while ramping and ff_wcs 180 uA, against
199 uA at tt in the sign-off run on commit 0a7b528.

signoff judges the rows steps and swing on the whole ramp, so it reports the
short form as missing them. The short form counts all 64 of its steps, and its
projected swing lies within the swing row at every crossing. The DNL and INL
of 64 codes do not show the bow of the whole ramp (0.286 LSB of INL at ff_cold
over 1024 codes), so the rows dnl and inl still need whole ramps at these
corners. The first read of every ramp lies within the staircase bench's limit
of 1 LSB from the settled reset level.

The wakeup bench reads OUT every 100 ns, so 0.174 us is its first read after
PD falls. The waveform itself stays within 1 LSB of the settled level from
0.12 us to 0.14 us after PD falls.

The power-down currents are a few pA to a few nA. At ss_bcs the current from
VDD reads -25 pA, which lies at the solver's floor of some tens of pA. At
ss_cold_3v0 the first version of the bench took its branches from the DC
operating point, which ngspice found there only by its transient fallback, and
read 2.09 uA with 1.65 uA flowing into PD (review row 67). With the branches
taken from the transient, the same corner reads 1.62 nA in ``static_ua``
against 1.67 nA in ``current_ua``, and its largest branch is the gate of the
input device on VL, 0.38 nA. At ff_hot_3v0 and ff_wcs the largest branch is
the amplifier's output PMOS, as at the specification's corners.

The amplifier's gain, supply and offset benches and the Monte Carlo rows were
not run at these corners. Each run took 4 s to 97 s, two at a time on one core
each, and the wakeup bench took longest.

Noise
-----

The noise bench runs ``.noise`` with CLK held in each phase. Switch and
sampling (kT/C) noise is independent from step to step, so its variance after
N steps is N times the variance that one step adds, taken from the switch
devices only.

The amplifier's noise is not independent: noise slower than the 102 us ramp
is nearly the same in every step and adds in amplitude. Its contribution is
the noise of the summing node in the P2 configuration from the amplifier's own
devices, which the loop already limits in bandwidth. The output read at step N
carries that noise once in the hold state and once through every step, so its
density is weighted by

.. math::

   \left| 1 + \frac{C_s}{C_i} \sum_{k=1}^{N} e^{j 2 \pi f (k T - t_N)} \right|^2

with T the clock period and t_N the read instant. Away from the hold term this
is (Cs/Ci)^2 sin^2(pi f N T) / sin^2(pi f T). For slow noise e it gives
(1 + N Cs / Ci) e = 5 e after 1024 steps, where an N-times sum would give
e / 8. The weight is narrow near every multiple of the clock frequency, so the
bench computes the variance in the time domain, from the autocorrelation R of
that noise, as N R(0) + 2 sum over m of (N - m) R(mT), and states its lowest
and highest frequency with a check that halving the grid step moves the figure
by less than 1 %.

The 1 MH inductor that closes the loop at DC resonates with Ci near 59 Hz,
where the weight is largest. The amplifier's density is therefore taken from
its device contributions, not from the input-referred noise of the inductor
deck, and the inductor deck serves only the operating point and the switch
noise.
