* Ramp generator wake-up: power-down, a long reset, a settled ramp, power-down again and a ramp 2 us after PD falls

* benches/wakeup.py runs this deck in its run folder, where it writes the corner's models and
* parameters (fclk, cload, vdd) and the block's netlist with its parallel devices combined
.include wakeup_models.spice
.include wakeup_dut.spice

.param vlow = 1.0
.param vhigh = 1.25
.param period = {1 / fclk}
.param edge = 1n
* steps of each ramp, power-down time, reset time before the settled ramp, and the time from PD
* falling to RST falling before the first ramp
.param ramp_steps = 64
.param off = 5u
.param hold = 20u
.param wake = 2u

* CLK runs throughout, falling at every whole period and rising at every half. PD falls, and RST
* falls before each ramp, 25 ns into a high phase of CLK, so the release follows at the next
* falling edge. RST rises again a quarter period after the rising edge of the ramp's last read,
* and PD half a period after RST, in a low phase.
.param pd1 = {(floor(off * fclk + 0.5) + 0.5) * period + 25n}
.param rst1 = {pd1 + hold}
.param rise1 = {rst1 - 25n + (ramp_steps + 1.25) * period}
.param on2 = {rise1 + 0.5 * period}
.param pd2 = {on2 + 0.25 * period + 25n + floor(off * fclk + 0.5) * period}
.param rst2 = {pd2 + wake}
.param end2 = {rst2 - 25n + (ramp_steps + 1.5) * period}
.csparam end2 = {end2}

* Solver: as in benches/staircase.sp, whose settings were chosen by comparison on the whole ramp
.param tmax = 5n
.csparam tmax = {tmax}
.option klu
.option method = trap
.option vntol = 1e-5 abstol = 1e-10 trtol = 10

Xdut VL VH CLK RST PD OUT VDD VSS ramp_gen
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VVL VL 0 {vlow}
VVH VH 0 {vhigh}
CLOAD OUT VSS {cload}

VCLK CLK 0 pulse(0 {vdd} {period / 2} {edge} {edge} {period / 2 - edge} {period})
VPD PD 0 pwl(0 {vdd} {pd1} {vdd} {pd1 + edge} 0 {on2} 0 {on2 + edge} {vdd} {pd2} {vdd} {pd2 + edge} 0)
VRST RST 0 pwl(0 {vdd} {rst1} {vdd} {rst1 + edge} 0 {rise1} 0 {rise1 + edge} {vdd} {rst2} {vdd} {rst2 + edge} 0)

.control
set num_threads=1
set noinit
save v(out) v(clk) v(rst) v(pd)
tran 1n $&end2 0 $&tmax
rusage tranpoints accept rejected totiter trantime equations
* the waveform for benches/wakeup.py, which reads it and prints the figures
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt v(out) v(clk) v(rst) v(pd)
.endc

.end
