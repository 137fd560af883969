Design review
=============

Each row is a failing case found in the plan of the ramp generator or in its
later changes, with its severity, the fix or the reason for none, and the test
or run that covers it. A cover marked *not yet run* names the part of the work
that will provide it; until then the case stands in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The swing budget left out the amplifier's offset. Every step carries
       Cs (VH - VL + Vos), so 0.4 % of swing per mV; a 40 um2 pair with a
       20 um2 load gives 1.83 mV sigma and 2.3 % of swing at 3 sigma.
     - blocker
     - Offset targets of 0.8 mV sigma and 0.5 mV systematic, a pair of about
       150 um2 a device with a long low-gm NMOS load, auto-zero in reset as
       the fallback, and the offset in the swing budget.
     - The amplifier's offset rows over 40 and 200 samples on its extracted
       netlist (``doc/amplifier.rst``) and the swing_mc row (not yet run);
       the offset term of the study is in
       ``doc/sizing.rst``, which shows variant B within 2 % at 3 sigma up to
       1.56 mV of offset sigma.
   * - 2
     - With the same amplifier the offset reverses the study's trade: 1.0 V
       of VH - VL gives 0.51 % swing sigma, 0.25 V gives 0.77 %; 0.25 V wins
       only below 1.05 mV sigma.
     - blocker for the study
     - The study reports the offset term beside the capacitor term for every
       variant.
     - ``make sizing`` (``doc/sizing.rst``) gives the offset term of A, M
       and B and the crossover of 1.078 mV; ``src/sizing.rs`` tests it against
       a hand calculation.
   * - 3
     - Top-plate switch injection cancels only when S3 and S4 match: a 1 um
       S4 beside a 0.3 um S3 moved the step by -7.3 %, a matched 0.3 um pair
       by -0.15 %.
     - serious
     - S3 and S4 are one TransmissionGate cell at one size, orientation and
       driver; 0.2 % of swing is budgeted.
     - The minimum gate tgate_hv_n0p3x0p45_p0p3x0p45 is signed off in the
       gallery with tg_ron and tg_leak; a staircase with real against ideal
       switches at every corner (staircase bench, not yet run).
   * - 4
     - The parasitic rule guarded the wrong nodes. C(A, summing node) of
       1 fF moves the step by 0.000 %, C(A,B) of 0.28 fF by +1.00 %, and
       parallel routes of 55 um give 0.55 fF to 1.1 fF.
     - serious
     - A and B routed apart with a VSS shield; extracted C(A,B) of 0.1 fF or
       less.
     - ``make array-report`` (``doc/sizing_layout.rst``) gives the ramp
       array's C(A,B) as 0.44 fF in KLayout, 0.42 fF in Magic and 0.32 fF by
       hand, over the 0.1 fF budget and listed in ``signoff/pending``. The
       7 x 8 array with the same Cs core gives the same figure, so the
       shielded routes add nothing measurable, and C(SUM,OUT) matches it in
       proportion (unmatched -0.028 fF). The gallery row array_ratio measures
       Cs/Ci on the extracted array at every corner; the swing row on the
       extracted block is not yet run.
   * - 5
     - The CI time breaks on 2 cores: a toy staircase took 175 s, so about
       68 staircase runs take 71 min to 164 min.
     - serious
     - 60 s a staircase run on one core, maximum step from the clock edges,
       KLU, tolerances chosen by comparison, timed on the first extracted
       netlist.
     - The timed probe of one whole ramp on the extracted block, 1542 s at tt
       on one core (``doc/ramp_gen.rst``, Simulation time), and row 47; the
       staircase bench's own run is not yet timed. The CI time of each run is
       given in its closing note.
   * - 6
     - An asynchronous RST release inside P2 cuts step 1 anywhere from 0 to
       1 LSB, so DNL(1) reaches -1 LSB and steps can read 1023.
     - serious
     - The release of RST is retimed to the falling edge of CLK and P2 is
       held low in reset.
     - Staircase cases with RST released 5 ns, 25 ns and 45 ns into P2
       (staircase bench, not yet run).
   * - 7
     - settle_us measured against VL fails on offset: with 1.8 mV sigma about
       24 of 40 samples never come within 1 LSB of VL.
     - serious
     - settle_us is measured against the same sample's settled reset level;
       wake_ramp covers the offset.
     - The wakeup bench at every corner and over 40 samples in the sign-off
       run; ``settling_and_first_ramp_error_match_a_hand_calculation``.
   * - 8
     - The noise bench has no DC operating point: with the reset switch open
       the summing node floats and an operating point put OUT at -0.49 V.
     - serious for the study
     - A 1 MH inductor from OUT to the summing node in the noise deck only,
       with OUT at VL within 10 mV asserted.
     - Noise bench, compared once with kT/Cs (not yet run).
   * - 9
     - cs_unit_dropped needs a rebuild: without one the fault's copy
       simulates the old netlist and the swing passes.
     - minor
     - The fault's build step regenerates and extracts the layout.
     - The patch ``tests/faults/cs_unit_dropped.patch`` drops a Cs unit from
       every array layout. The gallery's entry catches it by lvs in
       ``signoff run signoff/primitives.toml``; the block's entry, with
       ``make views pex`` as its build step, waits for the staircase bench.
   * - 10
     - The study's units ignored the edge capacitance: 1.5 um units give
       7.23 fF for 7.00 fF (+3.3 %), 2.12 um units +1.2 %.
     - minor
     - Units of about 1.475 um and 2.10 um from the full cap_cmim model.
     - ``src/sizing.rs`` solves the units from area and edge (1.475 um and
       2.105 um, step errors +0.127 % and -0.095 % after rounding to the grid)
       and tests the unit capacitance against a hand calculation.
   * - 11
     - The area budget was short: separate Metal5 plates make the pitch
       4.44 um and the array 12,321 um2.
     - minor (stretch row)
     - Ci units share one Metal5 bottom plate at a 3.6 um pitch; the left
       column's area is measured early.
     - The ramp's array shares one Ci plate at a 3.6 um pitch and measures
       11,017 um2 in the gallery's LVS (``doc/primitives.rst``), which leaves
       about 4,000 um2 for the rest of the block. The block's area row waits
       for its layout.

Second review of the plan
-------------------------

These cases were found by reading the plan and the specification. Each held
for the plan as written. The parts they concern are not built yet, so each
rule is written into the block description (``doc/ramp_gen.rst``) and each
case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A block whose bias never leaves its zero-current state passes both
       wake rows: OUT stays near VSS, the settled reference is also near VSS,
       so settle_us and first_ramp_error_lsb read about 0.
     - serious
     - Both wakeup figures are refused unless the settled reset level lies
       within 10 mV of VL, the settled ramp rises by at least 32 ideal steps
       and both ramps have 64 steps (the 2 % tolerance first proposed was
       replaced after row 20).
     - ``a_bias_without_start_up_is_refused_at_the_reset_level``, which
       applies ``tests/cases/wake_dead_bias.patch`` to a copy and runs the
       bench on it, and ``the_same_assembly_unpatched_passes``; the gates'
       own cases in ``tests/wakeup.rs``.
   * - 13
     - RST does nothing while CLK is stopped. After 1024 steps OUT is at
       2.0 V; a RST pulse with CLK stopped low never closes the reset switch,
       and the next row integrates upward from 2.0 V and clips.
     - serious
     - RST sets the internal reset asynchronously; only its release is
       retimed to the falling edge of CLK.
     - Staircase case resetting from 2.0 V with CLK stopped (not yet run);
       pending row case:reset_clock_stopped.
   * - 14
     - The noise bench adds slow amplifier noise as if each step were
       independent. Slow input noise e gives 1024/256 e = 4 e at the output,
       where the N-times sum gives e / 8, a factor of 32. With 35 uV of slow
       noise the figure is about 0.16 LSB against the 0.15 LSB row, while the
       bench would report about 0.08 LSB.
     - serious (stretch row)
     - The amplifier's input noise density is weighted by
       (Cs/Ci)^2 sin^2(pi f N T) / sin^2(pi f T) before it is integrated;
       the N-times sum is kept for switch noise only.
     - Noise bench (not yet run); pending row case:noise_slow_amplifier.

Review of the amended rules
---------------------------

The rules written for rows 12 to 14 were read against the plan and the
specification alone, with hand calculations and small ngspice decks of ideal
elements. Every case below holds for the amended rules; the rules in
``doc/ramp_gen.rst`` now carry the fixes, and the parts are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - A RST pulse too short to discharge Ci is never caught: with a
       14.1 kOhm reset switch OUT is still 412 LSB high 100 ns after a reset
       from 2.0 V, and swing, DNL and INL, taken from the end points, pass a
       ramp that starts up to 0.2 V high.
     - serious
     - A minimum RST high time of R Ci ln(1024) at the slowest corner plus
       margin; the clock-stopped case runs at that width; staircase figures
       are refused unless the first read after release is within 1 LSB of the
       run's reset level.
     - Staircase bench (not yet run); pending row case:reset_pulse_width.
   * - 16
     - With CLK stopped low, the retimed release waits for the first falling
       edge after restart, so 1024 periods give 1023 steps and the latency
       depends on where CLK stopped.
     - serious
     - The first counted step follows the first falling CLK edge after RST
       falls; the stopped-low case applies 1025 periods.
     - Staircase bench (not yet run); pending row case:first_step_latency.
   * - 17
     - The noise weight applied to a raw input-referred density has no band
       limit: a flat 20 nV/rtHz density gives 0.026, 0.081 and 0.256 LSB up
       to 0.1, 1 and 10 GHz, and a log sweep returns 0.007 to 0.044 LSB
       depending on where its points fall.
     - serious (stretch row)
     - Weight the summing-node noise of the amplifier's devices in P2,
       compute the variance in the time domain from the autocorrelation, and
       state the frequency limits with a convergence check.
     - Noise bench (not yet run); pending row case:noise_band_limit.
   * - 18
     - The 1 MH inductor resonates with Ci at 59.5 Hz, where the weight is
       16; a 2 mHz window there alone gives 0.22 LSB, and a 200 points per
       decade sweep misses it.
     - serious (stretch row)
     - Take the amplifier's density from its device contributions, not from
       the inductor deck.
     - Noise bench (not yet run); pending row case:noise_inductor_resonance.
   * - 19
     - Hold-state noise is correlated with the step sum: slow noise e gives
       (1 + N Cs/Ci) e = 5 e, where adding the hold term in power gives
       4.12 e, 18 % low.
     - minor
     - Weight by the magnitude squared of the hold term plus the step sum;
       the N-times sum takes the switch devices only.
     - Noise bench (not yet run); pending row case:noise_hold_correlation.
   * - 20
     - A 2 % gate on the wake ramp refuses good samples at the edge of the
       swing (0.06 mV left at a 1.019 V swing) and passes a 63-step ramp
       (1.56 % off).
     - minor
     - A rise of at least 32 ideal steps from the first read after release,
       and 64 steps counted by the staircase rule on both ramps.
     - ``settled_rise_just_inside_and_just_past_32_steps``,
       ``a_step_under_half_an_ideal_step_is_refused_in_either_ramp`` and
       ``each_ramp_needs_65_reads``.
   * - 21
     - The phase of the RST release for the wakeup ramps is not defined; a
       release at a falling edge may land a period early or late at some
       corners, which reads as 1 LSB at every level when ramps are compared
       by time.
     - minor
     - Release RST 25 ns into a high phase for both ramps and compare them
       by step index.
     - ``rst_must_fall_25_ns_into_a_high_phase_before_each_ramp``,
       ``the_first_ramp_starts_2_us_after_pd`` and
       ``the_larger_error_is_picked_in_either_order``.

Not checked in that review: transistor-level behaviour, metastability of the
retiming flop, runt P2 pulses near RST edges, the reset switch's size, the
kit's flicker noise figures, and the hold-state noise of the inductor deck.

Review of the capacitor array
-----------------------------

The array departs from the plan's sizing table (``doc/ramp_gen.rst``, section
Capacitor array). Its description was read against the plan and the
specification alone, with a three-dimensional field solve of the Cs core, a
two-dimensional solve of the lanes and of the unit edges, and a small ngspice
deck. The KLayout and Magic figures below are from the gallery's sign-off run
in ``doc/sizing.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - C(A,B) is far over the 0.1 fF budget: the field solve gives 0.33 fF,
       KLayout 0.44 fF, Magic 0.42 fF and the hand estimate 0.32 fF. Two bare
       1.64 um TopMetal1 pads already give 0.17 fF, so no pair of units
       contacted on TopMetal1 meets 0.1 fF. The field solve also finds only
       58 aF of C(SUM,OUT) a Ci unit, where KLayout gives 233 aF and Magic
       216 aF, so the swing may move by +0.8 % on silicon where the
       extraction gives -0.09 %.
     - blocker
     - None in this change. The figure stands in ``signoff/pending`` with
       both readings. A TopMetal2 exit over the core would give about
       0.21 fF by the field solve; the budget itself cannot be met by two
       contacted units.
     - ``make array-report``, the gallery row array_ratio, and the swing row
       on the extracted block (not yet run).
   * - 23
     - The A and B lanes couple below their VSS shield, where nothing lies:
       1 aF to 2 aF a micron by the two-dimensional solve, up to 85 aF over
       the 40 um run.
     - serious
     - A Metal3 VSS floor under A and the middle shield, stitched to it.
     - Not shown by either extraction, which finds the same C(A,B) on the
       ramp's array and on the 7 x 8 array with short lanes.
   * - 24
     - The capacitance of node B to anything but SUM adds to Cs in the offset
       term: the step carries Cs (VH - VL + Vos) + C_B Vos. KLayout gives
       C_B = 7.0 fF (B to VSS, OUT and A), so the offset term grows by 1.25
       and the random total from 0.40 % to about 0.47 % sigma.
     - serious
     - B's lane is 0.3 um wide. The rest is the block's: S3 and S4 close to
       the core, or an offset target near 0.65 mV.
     - ``doc/sizing.rst`` states the term; the swing_mc row on the block
       (not yet run).
   * - 25
     - Each Cs unit has open edges where most Ci units share 0.6 um gaps. The
       edge solve gives Cs 0.54 % and Ci 0.18 % larger, +0.36 % of swing on
       silicon, which the kit's fixed edge term and the black-box extraction
       cannot show.
     - serious
     - None in this change. A white-box KLayout extraction of the 7 x 8 array
       gives Cs/Ci within 0.03 % of the black-box one, so the kit's tools do
       not model the term. Shorted dummy units on the A plate around the core
       would give Cs the Ci units' surroundings.
     - Not covered.
   * - 26
     - The sizing page used a 1.8 mV offset and a 3-sigma test, where the plan
       targets 0.8 mV and holds 4 sigma plus the systematic terms to 2 %, and
       it called B both the design and a failure.
     - serious
     - ``make sizing`` ran at the 0.8 mV target and gave the 4-sigma error
       and the 0.41 % it left for the systematic terms. It now runs at the
       amplifier's measured offset (row 33), and leaves 0.69 %.
     - ``doc/sizing.rst`` and the tests of ``src/sizing.rs``.
   * - 27
     - C(SUM,OUT), about -0.4 % of swing by the field solve, has no line in the
       budget.
     - minor
     - The gallery row array_ratio holds the extracted Cs/Ci error, both
       parasitics together, within 0.36 %.
     - array_ratio at every corner.
   * - 28
     - The 29 x 18 field is 34 % more sensitive to a bowl-shaped gradient than
       the plan's 23 x 23 array.
     - minor
     - None: there is no gradient data. A squarer field with dummies outside
       the middle row is the fix if such data asks for one.
     - Not covered.
   * - 29
     - The description of the A route contradicted itself.
     - minor
     - Reworded in ``doc/primitives.rst``.
     - The page.
   * - 30
     - The array's area did not follow from the gaps given.
     - minor
     - The area is the bounding box with the pin stubs and the ring's ties;
       the page now says so.
     - The area figure of every gallery run.
   * - 31
     - The area was quoted from the gallery, and the plan's array row was not
       updated.
     - minor
     - The ramp's array is signed off as a gallery cell until the block
       exists; ``doc/ramp_gen.rst`` gives the array that replaces the plan's
       row.
     - The block's area row (not yet run).
   * - 32
     - TM1.b alone does not set the 3 um unit.
     - minor
     - The generator refuses units under 3 um with the real reason, the
       B island's clearance to the A plate.
     - The test ``smallest_unit_is_3_um``.

Not checked in that review: an extraction by KLayout-PEX, etch bias, gradient
data, the amplifier's offset, the parasitics of S3 and S4, and the 0.81 um and
0.9 um clearances of Via4 and TopVia1 to the MIMs, which the kit's KLayout deck
does not hold (the test ``vias_keep_clear_of_every_mim`` checks them).

Review of the amplifier and bias
--------------------------------

The amplifier and its bias (``doc/amplifier.rst``) were read against the plan
and the specification alone, with the schematic netlists, the four benches and
the figures of a sign-off run. The review ran small ngspice decks on the
schematic netlists with an ideal Ci of 7.16 pF and Cs of 28 fF. Rows 33 to 39
are its findings; the figures after "now" are from the run named in
``doc/amplifier_figures.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - The random offset was understated. 200 mismatch seeds gave 0.62 mV
       sigma on the schematic, and groups of 40 of them gave 0.52 mV to
       0.77 mV, so the 0.49 mV of one 40-sample run was a low draw. The pair's
       term is 0.42 mV and the load's 0.36 mV (gm3/gm1 of 0.54, where the plan
       wants under 0.4). At 0.62 mV, with the plan's other budgets and the
       measured systematic offset, 4 sigma of swing error is 2.03 %.
     - serious
     - The offset is now also taken over 200 samples (0.52 mV on the
       extracted netlist), and the sizing study uses the 95 % upper bound of
       that figure, 0.57 mV, in place of the 0.8 mV target. The description
       is corrected. Auto-zero in reset stays the fallback if the block's
       swing_mc row fails.
     - The row amp_offset_mc200; the swing_mc row on the extracted block
       (not yet run).
   * - 34
     - With PD and PDB both low, the start-up NMOS fought the PMOS switch
       that holds VP high: 137 uA at tt and 221 uA at ff_cold, with the
       amplifier off. A PDB that lags PD delays the wake by the lag.
     - minor
     - An NMOS gated by PDB in series with the start-up NMOS. Now 2.6 pA to
       0.73 nA in that state at the six corners.
     - The row amp_skew_current, and its stub test.
   * - 35
     - The supply bench refused only a bias under 1 uA, so a bias settling
       at a fifth of its 9 uA to 13 uA passed, and the start-up was timed
       against it.
     - minor
     - The bench refuses under 4 uA at its operating point and at the end of
       its transient.
     - The test ``starved_bias_fails``.
   * - 36
     - The rows amp_out_low and amp_out_high echoed the levels that the gain
       bench sets, and the bench already refuses a level missed by 10 mV, so
       neither could fail on its own.
     - minor
     - Both rows are dropped. The output range is held by amp_gain_3v0,
       whose bench refuses a clipped output.
     - The test with an output clipping at 2.15 V.
   * - 37
     - The zero of the nulling resistor sits near 11 MHz, below the loop's
       crossing, so the bandwidth follows the load on OUT: 26.6 MHz at 4 pF
       and 17.5 MHz at 10 pF at ss_hot. The extracted 22.3 MHz leaves about
       1.3 pF for the block's own load on OUT. A 1 LSB step overshoots by
       14 % to 30 %, and 45 ns after the edge it is within 1.7 % of a step.
     - minor
     - None in this change. The bench uses the plan's 5.2 pF.
     - The staircase bench on the extracted block (not yet run).
   * - 38
     - amp_settle and amp_startup close the follower with an ideal source,
       where the ramp closes it through the reset switch and Ci, and the 5 ns
       step was coarse against start-up times of 11 ns to 63 ns.
     - minor
     - The step is now 1 ns. The wake through the reset switch is the
       block's wakeup bench.
     - The wakeup bench at every corner and over 40 samples; its settle_us
       is the first read after amp_settle at each corner
       (``doc/ramp_gen.rst``, Power-down and wake).
   * - 39
     - The amplifier and bias draw 228.8 uA at ff_hot, which leaves 21 uA of
       the block's 250 uA stretch for the clock generator and the switch
       drivers, and with the array the area is already 26,702 um2 against
       15,000 um2.
     - minor (stretch)
     - None in this change; the power and area rows of the block hold it.
     - The staircase bench's active current and the block's area row (not
       yet run).

Checked and found sound in that review: the loop in the integrate, sample and
reset phases with OUT at 1.0 V, 1.5 V and 2.0 V (23.8 MHz to 39.9 MHz, 70.7 to
79.4 degrees, 17 dB to 22 dB of gain margin), the gain over 0.8 V to 2.2 V, the
systematic offset from 3.0 V to 3.6 V and over the output range, the bias's
start from its zero-current state at every corner and on supply ramps from
10 ns to 2 ms, and power-down with PD and PDB both high. Not checked: the
extracted netlists, supply rejection and substrate coupling, Monte Carlo of the
loop and of the start-up, and the block's benches.

Review of the clock generator
-----------------------------

The clock generator and its gates (``doc/ramp_gen.rst``, Clock generator) were
read against the plan and the specification alone, with the netlist, the
proposed rows and the clock bench. The review ran ngspice on the schematic
netlist and on a KLayout-extracted netlist of that revision, whose delay
inverters were 1.6 um long and whose first gate was an ungated inverter. Rows
40 to 43 are its findings; the figures after "now" are from the run named in
``doc/clock_figures.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - The dead time was set by two delay inverters and the cell's own
       parasitics: 0.83 ns at ff_cold on the schematic, 1.34 ns extracted
       against the 1 ns limit, with the early copies' lead alike.
     - serious
     - The delay inverters are now 1.8 um long. The extracted dead time is
       2.3 ns at tt and at least 1.5 ns at ff_cold, and a tenth of the
       bench's load on every output moves it by 0.13 ns, so the cell sets
       it. The tt figure is a little over the plan's 2 ns to keep that
       margin, and P2 still lasts at least 43.0 ns at ss_hot.
     - The rows clock_dead_rise, clock_dead_fall, clock_lead_p1e and
       clock_lead_p2e at six corners, and the test
       ``dead_time_at_the_rising_edge_is_the_sum_of_its_gate_delays``.
   * - 41
     - CLK reached an ungated inverter first, which kept switching in
       power-down: 0.83 uA at ff_hot on the extracted netlist, most of the
       block's 1 uA power-down budget.
     - minor
     - CLK now meets PDB in a NAND2, the first gate. The review measured
       0.0015 uA at ff_hot with that fix on the schematic.
     - The block's powerdown bench (not yet run).
   * - 42
     - RST falling within about 0.1 ns of a falling CLK edge is released one
       period later, so a bench that counts periods from that edge loses a
       step; the rules said the release came at the first falling edge.
     - minor
     - ``doc/ramp_gen.rst`` now states that RST must fall at least 0.5 ns
       before the edge that releases it. The clock bench releases RST 5 ns
       or more from any edge.
     - The staircase bench's release cases (not yet run).
   * - 43
     - PD rose and fell only while CLK was low, so no row saw PD rising in
       the middle of a P2, and the peak row, read from PD's rise, would have
       read the full supply on a good design.
     - minor
     - PD now rises in the middle of a P2 and falls while CLK is high. A new
       row times P2's fall after PD rises, and the peak is read from a fifth
       of a period later until the falling edge that releases the reset.
     - The rows clock_pd_p2_off and clock_pd_p2, and the stubs
       ``clock_stub_pd_slow`` and ``clock_stub_pd_early_release``.

Checked and found sound in that review: no overlap of the phases at any run,
counting both gates of every transmission gate; RST falling from 2 ns before
to 1 ns after either CLK edge at all six corners, where the first two P2
pulses were always whole (45.7 ns to 48.1 ns); the retiming flip-flop's
metastability, with a time constant of 26 ps to 59 ps, which adds at most
0.8 ns to RSTI against the 49 ns that would cut a P2; RST rising near the
rising CLK edge and in the middle of a P2, which cuts that P2 with P2E still
opening first; PD edges at eight phases of CLK with RST low, high and moving
with PD; the flip-flop's set and D input on one net; and power-on with supply
ramps of 1 us and 0.1 us. Not checked: Monte Carlo, including the power-on
state of the flip-flop with RST low, the real loads of the laid-out block,
slow or uneven CLK edges, supply bounce, PDB's timing against the amplifier
and bias, and the minimum RST pulse width.

Review of the assembled block
-----------------------------

The assembled block (``doc/ramp_gen.rst``, Schematic and Layout) was read
against the plan and the specification alone, with the block's netlist, its
schematic, the layout generator and the KLayout-extracted netlist of commit
59e76e1. The review ran ngspice on that extracted netlist: eight steps at
every corner, the reset at ss_hot with shortened pulses, power-down at ff_hot
with CLK running, and a wake at every corner. Rows 44 to 47 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 44
     - The reset switch was sized but the page gave no minimum RST width. On
       the extracted block at ss_hot an internal reset of 225 ns from 2.0 V
       left the ramp starting 0.8 LSB high, and one of 525 ns matched a long
       reset to 0.1 uV.
     - minor
     - ``doc/ramp_gen.rst`` states 0.5 us, from R Ci ln(1024) of 187 ns and a
       reset transient that settled to 1 LSB in 236 ns at ss_hot.
     - ``benches/ramp_reset.sp``; the staircase case at exactly the minimum
       width (``case:reset_pulse_width``, not yet run).
   * - 45
     - The first read after release carries the reset switch's charge
       pedestal, 0.19 LSB at ss_hot to 0.36 LSB at ff_hot above the settled
       reset level. A reset too short by half still read 0.99 LSB from that
       level, so the 1 LSB rule passed a ramp that started 0.8 LSB high.
     - minor
     - The staircase rule now also holds the first read after the
       minimum-width reset within 0.1 LSB of the first read after a long
       reset at the same corner.
     - The staircase bench at every corner and sample; the planted 0.2 us
       pulse at ss_hot was run and not refused (row 63).
   * - 46
     - Node B carries 10.4 fF of wiring besides its 1.0 fF to SUM, where the
       array alone has 7.0 fF. Each step carries (Cs + C_B) Vos rather than
       Cs Vos, so a 1 mV offset moved the step by 0.53 % at tt, where the
       swing budget assumes 0.40 %. At 0.57 mV of offset sigma the random
       total is then 1.54 % at 4 sigma, which leaves 0.46 % for the
       systematic terms.
     - minor
     - None in this layout: two thirds of C_B lies in the array, and the
       block's routes add 3.4 fF. The swing_mc row on the extracted block
       includes the term. A shorter B lane or a tighter offset target is the
       fix if that row fails.
     - The swing_mc row (not yet run).
   * - 47
     - The extracted block simulates at 8.7 s a microsecond at tt and
       12.1 s at ss_hot, so one staircase run takes 15 to 26 minutes against
       the plan's 60 s, and the 68 staircase runs of CI would take about 20
       CPU hours.
     - serious
     - The staircase bench must cut the time points or their cost, and decide
       which runs need the full extracted ramp, before the other benches are
       written.
     - The timed probe (``benches/ramp_probe.sp``, 1542 s at tt) and the
       staircase bench's own timing (not yet run).

Checked and found sound in that review: every switch, its phases and the early
copies on S3 and S4, the reset switch and the clamp, and the polarity of the
amplifier's inputs, traced on the extracted netlist from the array's units;
C(A,B) of 0.440 fF in the block against 0.439 fF in the array alone; B coupled
only to the gates of its own two switches, about 0.1 fF each, and SUM to the
gates of S4 and the reset switch only; the step within -0.28 % to +0.03 % of the
ideal over eight steps at every corner, and alike near 1.0 V and 2.0 V, so the
bow stays under 0.02 LSB; the dead times with the block's own loads at ff_cold
(1.48 ns and 1.70 ns); the off reset switch at ff_hot (2.05 pA, 29 uV over a
ramp); power-down at ff_hot with CLK running (4.2 nA from VDD, 42 pA from VH,
28 pA from VL); and the wake at every corner. The review left one question
open, whether the supply routes carry their current, and it was answered
afterwards from the kit's technology LEF: the routes are 0.3 um of Metal3 or
Metal4 with one Via3 at each end, and they carry at most the 229 uA of the
amplifier and bias at ff_hot against the 0.6 mA that such a wire and the
0.4 mA that one Via3 cut may carry. Not checked: Monte Carlo, whole ramps at the other corners, the release cases,
noise, the active current, the references' source impedance and substrate
coupling.

Review of the staircase bench
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 48
     - One staircase run on the extracted block takes about 330 s at tt, not
       the plan's 60 s, and CI holds 46 of them.
     - serious
     - Fingers combined (2.1 times), trapezoidal rule with widened
       tolerances and a 5 ns cap; 60 s stays out of reach (about 100 time
       points a period at the clock generator's edges).
     - The run-time figures in ``doc/ramp_gen.rst`` (Staircase) and the CI
       time of every closing note.
   * - 49
     - The trapezoidal rule stops on a time step too small: on the schematic
       at ff_cold, and on the extracted block at ss_hot at 100.7 us.
     - minor
     - The runner reruns the deck with Gear; a run that fails both ways, or
       fails otherwise, is refused.
     - ``gear_runs_only_where_trapezoidal_integration_stops`` and
       ``a_run_that_fails_both_ways_or_otherwise_is_refused``.
   * - 50
     - Combining fingers that face both ways put the flipped fingers'
       source area on the drain net.
     - minor
     - Areas summed on each net by the side that meets it.
     - ``parallel_fingers_become_one_device_with_their_areas_on_each_net``.
   * - 51
     - Settings of equal accuracy on 16 steps scatter by up to 0.4 % of the
       swing and 0.2 LSB of INL over the whole ramp.
     - minor
     - Stated beside the figures; the margins are 0.68 % of swing (samples)
       and 0.62 LSB of INL.
     - The whole-ramp comparison in ``doc/ramp_gen.rst``.
   * - 52
     - signoff cannot judge spec:swing under cs_unit_dropped, because the
       fault's extraction no longer matches the schematic.
     - minor
     - A ``tool:`` row in ``signoff/pending``, and an own check that stands
       in for the row (row 57).
     - The gallery's run of the same patch, caught by LVS, and the fault
       entry cs_unit_dropped_swing.

Review of the grid at odd sizes
-------------------------------

A random draw of sizes found shapes and labels off the kit's 5 nm grid
wherever a length that is an odd multiple of 5 nm was halved.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 53
     - ``Rect::centre`` and ``Rect::centred`` halved lengths in whole nm, so
       a MIM of 10 x 10.005 um or 9.355 x 28.525 um put its top-plate
       island, vias and strip 2.5 nm off the grid (DRC rule 3.1, Offgrid),
       and pin labels of transistors, gates and resistors at odd widths
       sat 2 to 3 nm off. The block's clock generator carried 11 such
       labels and its set flip-flop one (a KLayout read of the GDS built
       at 9b35879).
     - serious
     - Both snap to the grid point at or below the centre and keep the
       size, and labels sit at that centre; the GDS and LEF writers refuse
       any shape, pin or placement off the grid. The shapes of every existing cell and their
       extracted netlists are unchanged; only labels moved.
     - ``tests/grid.rs`` (every primitive at odd sizes, and the writers'
       refusal), ``centres_stay_on_the_grid_at_odd_sides``, and eight
       gallery cells at odd sizes through drc, lvs, lef and pex in
       ``signoff/primitives.toml``.
   * - 54
     - The capacitor array cannot be drawn at a unit that is an odd
       multiple of 5 nm.
     - minor
     - None: the array refuses such a unit with a message, so no odd half
       can arise from it.
     - ``capacitor_arrays_at_units_of_10_nm``.
   * - 55
     - ``gropa sizing`` with no option used an offset sigma of 1.8 mV and
       chose M, where ``doc/sizing.rst`` is written at the measured 0.57 mV
       and chooses B.
     - serious
     - The default is the measured figure, printed with the run that made
       it; ``make sizing`` uses the same default, and a source given
       without a figure is refused.
     - ``sizing_without_options_writes_the_committed_page``.
   * - 56
     - ``doc/amplifier.rst`` said the loop bench breaks the loop with a
       1 MH inductor; the bench uses 1e9 H.
     - minor
     - The page gives 1e9 H, its reactance at the sweep's start and its
       resonance with Ci.
     - None: a description.

Review of the sign-off time and the staircase's open items
----------------------------------------------------------

These rows cover the staircase bench's cost and open items, and what the
sign-off run leaves to the project's own checks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 57
     - The fault cs_unit_dropped had no check of the swing. signoff will not
       simulate spec:swing on the faulted extraction, because its layout
       holds one Cs unit where the schematic holds two, so a halved step
       could pass unseen.
     - serious
     - A second fault entry, cs_unit_dropped_swing, plants the same patch
       and build and runs ``benches/swing_check.py``. The script runs 64
       steps of the staircase at tt on the extracted block, projects the
       mean step over 1024 steps, and fails with "projected swing outside
       the specification" when the projection lies outside the swing row's
       limits. A reads file, limits file or staircase run that it cannot
       use fails it too. Under the fault each step is 0.52 of an ideal
       step, just above the half step below which the staircase stops
       counting, so a larger loss of Cs would make the staircase refuse the
       run and the entry would fail without its phrase.
     - ``tests/swing_check.rs`` (projections just past and just inside
       each limit, unequal steps in both orders, missing and garbled
       configuration, limits and reads files) and the fault entry
       cs_unit_dropped_swing in the sign-off run of
       ``signoff/ramp_gen.toml``.
   * - 58
     - The staircase bench wrote each of the block's 621 cap_cmim units as
       the kit's subcircuit, a 55 mOhm resistor and a capacitor with a node
       between, 106 of them dummies with both plates on VSS, and 12 dummy
       MOS fingers with every terminal on one net, all simulated in each of
       the 46 runs of a sign-off.
     - minor
     - Units between the same two nets are written as one unit of the same
       total area and perimeter, which keeps the kit's spread, and dummies
       are left out; the equations fall from 1624 to 971. Over the whole
       ramp at tt the deck's error on the swing moves from -0.03 % with the
       units apart to +0.04 % with them combined, against Gear at reltol
       1e-5 (``doc/ramp_gen.rst``, Combined devices and the solver).
     - ``mim_units_on_each_net_pair_become_one_with_their_area_and_perimeter``,
       ``mim_units_can_be_kept_apart``,
       ``a_rectangle_whose_perimeter_is_too_small_for_its_area_is_refused``,
       ``a_garbled_mim_unit_is_refused``; runs with the units apart and
       combined at tt and in sample 1 on commits f2a4349 and 872d4e5.
   * - 59
     - Where the trapezoidal rule stopped, the Gear rerun wrote over its log,
       so the time and node of the stop were lost.
     - minor
     - Each method keeps its log, and the run's output gives the time and
       node of the stop in words of its own. A first version echoed
       ngspice's error line, and signoff voided a sample whose Gear rerun
       had passed (sample 32 of the CI run on d9d8282).
     - ``gear_runs_only_where_trapezoidal_integration_stops``, which also
       holds ngspice's error text out of the output.
   * - 60
     - The netlist reader read ``1e`` as 1.0.
     - minor
     - An exponent marker with no digits after it is refused.
     - ``an_exponent_marker_without_digits_is_not_a_number``,
       ``a_garbled_mim_unit_is_refused``.
   * - 61
     - The run folder's netlist said that devices were combined in a run
       with ``--keep-parallel``, where none were.
     - minor
     - Its first line gives what was combined, kept apart and left out.
     - ``the_run_folder_says_what_was_combined``.
   * - 62
     - With the deck's settings, the whole ramp on the schematic steps
       +0.98 % at tt and -0.35 % at ss_hot away from the same ramp
       with ideal switches in place of S1 to S4, against the plan's 0.2 %
       for charge injection; the drawn switches at ff_cold stop on a time
       step too small with both methods.
     - minor
     - None in the design: with Gear at reltol 1e-5 and a 1 ns cap, 64
       steps differ by -0.04 %, -0.01 % and -0.08 % at tt, ss_hot and
       ff_cold, and the whole ramp at tt by -0.04 %, within the budget. The
       whole-ramp difference is the deck's solver error on the schematic
       netlist, and the deck's settings are to be chosen again.
     - Runs outside signoff on commits f2a4349 and 872d4e5
       (``doc/ramp_gen.rst``, Charge injection).
   * - 63
     - Row 45's planted reset of 0.2 us at ss_hot was never run.
     - minor
     - Run as a recorded run on a copy of the bench
       (``tests/cases/staircase_short_reset.patch``). The bench did not
       refuse it: the first read after it lay 0.044 LSB from the ramp's
       own, because the internal reset lasts until the falling edge of CLK
       a period after RST falls, so Ci discharges for about 0.3 us. The case
       stays as a listed miss. A reset of one period (0.1 us) was refused
       on the 1 LSB rule, and one of 0.05 us on the count of reads, because
       half a period restarts CLK in a high phase.
     - Recorded runs on commit 872d4e5 (``doc/ramp_gen.rst``, Staircase).
   * - 64
     - KLayout-PEX numbers the block's internal nets and orders its
       parasitic capacitors differently from build to build (the same 666
       capacitors and 1101.116 fF in all), so ngspice meets the same
       circuit in another order, and a run near the trapezoidal rule's
       limit can stop in one build and not in another. Sample 32 ran
       through with the trapezoidal rule in the sign-off run on 0a7b528 and
       stopped at 85.25 us in the CI run on d9d8282.
     - minor
     - None in the extraction. The Gear rerun finishes such a run, and its
       figures move by the solver's scatter.
     - The two runs; ``make pex`` says it beside the extraction.

Review of the wake-up and power-down benches
--------------------------------------------

The wakeup, powerdown and reset-loop benches of commit 811d6e8 were read
against the specification's rows and the plan alone, with synthetic waveforms
and tables run through their measurement code and small ngspice stand-ins.
Rows 65 to 69 were found while the benches were written and run at the corners
and crossings, and rows 70 to 77 in that review; the measurement's tests found
row 70 as well. Row 78 is the CI time that followed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 65
     - At the default reltol of 1e-3 the power-down average carried errors of
       some nA from the charge that the edges of CLK move through VDD: -9.5 nA
       at ff_hot against 2.27 nA at reltol 1e-6 and 2.27 nA of DC leakage.
     - minor
     - The deck runs at reltol 1e-5, which reads 2.18 nA there.
     - Runs outside signoff on the working tree of commit 811d6e8
       (``doc/ramp_gen.rst``, Power-down and wake).
   * - 66
     - The largest branch averaged over the whole run named the CLK input's
       PMOS with 7.3 nA at tt, charge that its neighbour returns to VDD each
       period, while the block drew 1.1 nA.
     - minor
     - Branches are taken at the end of a low and a high phase of CLK.
     - ``terminals_of_one_device_are_summed_and_nets_kept_apart``.
   * - 67
     - The DC operating point with CLK low, first used for the branches,
       failed with gmin and source stepping at ss, -40 C and 3.0 V, and the
       transient fallback left 1.65 uA flowing into PD, so static_ua read
       2.09 uA. A current sampled at one instant of the transient rang by
       about 2 nA from one time point to the next.
     - minor
     - Each branch is averaged over the last 40 ns of the run's last low and
       high phase. The same crossing then reads 1.62 nA against 1.67 nA
       averaged over the window.
     - The crossing run (``doc/ramp_gen.rst``, Crossing corners).
   * - 68
     - The reset phase closes the amplifier as a follower through the reset
       switch with Ci shorted, and no row covered its loop: 62.4 degrees of
       phase margin at ff_cold on the extracted cells.
     - minor
     - The own row reset_pm holds it to 60 degrees with 5.2 pF on OUT at the
       six corners.
     - The row reset_pm; ``tests/reset_loop_bench.rs``.
   * - 69
     - An open reset switch passed the reset-loop deck: SUM floated, ngspice
       found an operating point without an error and the figures looked
       plausible (68.9 degrees).
     - minor
     - The deck refuses a switch that leaves SUM more than 1 mV from OUT at
       the operating point.
     - ``open_switch_is_refused``, ``switch_turned_off_is_refused``.
   * - 70
     - The power-down average covered 99 periods, 9.9 us, because the run
       stopped at 12 us, and the window's gate took 90 % of 10 us.
     - minor
     - The run lasts one period longer and the window must span 10 us less
       half a period.
     - ``a_waveform_that_cannot_be_averaged_is_refused`` (a run one period
       short).
   * - 71
     - The wakeup measurement did not check how long PD stays high, so a
       second power-down of 150 ns was measured as a wake.
     - minor
     - Both power-downs must last 5 us within 2 ns.
     - ``each_power_down_lasts_5_us``.
   * - 72
     - pd_current is measured with RST low only, while the wakeup bench holds
       RST high in power-down.
     - minor
     - None: PD closes the reset switch and gates CLK whatever RST does. With
       RST high the figure read 2.32 nA against 2.18 nA at ff_hot.
     - A run outside signoff on the working tree of commit 811d6e8.
   * - 73
     - A first ramp whose first step is under half an ideal step is refused,
       although its error against the settled ramp would read about 0.6 LSB.
     - minor
     - None: a lost step must not pass, and one lost step reads exactly 1.0
       LSB, which meets the row's limit.
     - ``a_step_under_half_an_ideal_step_is_refused_in_either_ramp``.
   * - 74
     - current_ua sums the magnitudes of the three supplies' currents, so a
       current that flows in at VH and out at VL counts twice.
     - minor
     - None: the figure errs on the safe side, and the page says so.
     - ``a_source_that_sinks_counts_by_its_magnitude``.
   * - 75
     - The powerdown runner refuses a hierarchical netlist, since a
       subcircuit instance on a supply would hide its devices' currents.
     - minor
     - None: signoff gives it the flat extraction. The configuration says so.
     - ``a_supply_terminal_that_cannot_be_measured_is_refused``.
   * - 76
     - The 10 mV gate on the settled level would refuse a good sample whose
       offset exceeded 10 mV.
     - minor
     - None: the offset rows hold 0.5 mV systematic and 0.8 mV sigma, so
       10 mV lies beyond 12 sigma.
     - The offset rows over 40 and 200 samples.
   * - 77
     - The wakeup deck runs at the default reltol, where reltol times 1 V is
       about 1 LSB, the size of both wake limits.
     - minor
     - None: at tt, Gear at reltol 1e-5 with a 1 ns cap gives the same
       settle_us (0.174 us) and settled level (1.000029 V), and a
       first_ramp_error_lsb of 0.00005 against the deck's 0.0047 LSB, so the
       deck's error is under 0.5 % of the limit. The settled ramp's rise
       differs by 0.06 %.
     - A run outside signoff on the working tree of commit 811d6e8.
   * - 78
     - With the wakeup and powerdown benches the CI job took 3455 s on a
       clean clone of commit 8f4e5d0, with other work on the machine, and
       3695 s on commit ec21597 alone, over the 60-minute bound and against
       the plan's 45 minutes. Nothing is left for Phase 2.
     - serious
     - ``make test`` now runs cargo test and the gallery's sign-off beside
       the ramp's, which saves about 200 s. That leaves the job near the
       bound. The staircase takes three quarters of the spec group's time
       (46 runs of 390 s median on ec21597), so a cheaper staircase setting
       is the place to save, and loosening chgtol is not one: at 1e-13 in
       place of 1e-14 the step moved by 1.2 % on 16 steps at tt. The wakeup
       bench's 20 us reset is the plan's definition of the settled level.
     - The CI run's time, given in every closing note.
