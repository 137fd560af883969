* Ramp generator staircase: one whole ramp into the column load, then the reset cases

* benches/staircase.py runs this deck in its run folder, where it writes the corner's models and
* parameters (fclk, steps, cload, vdd) and the block's netlist with its parallel devices combined
.include staircase_models.spice
.include staircase_dut.spice

.param vlow = 1.0
.param vhigh = 1.25
.param period = {1 / fclk}
.param edge = 1n
* periods of reset before the ramp, steps of each short ramp, and the minimum RST width
.param lead = 3
.param shorts = 4
.param min_rst = 0.5u

* The ramp: RST falls 25 ns into a high phase of CLK, the release follows at the next falling
* edge, and CLK stops low after the rising edge of the last read
.param fall1 = {(lead + 0.5) * period + 25n}
.param stop1 = {(lead + steps + 2) * period}

* A reset from the ramp's end, near 2.0 V, with CLK stopped low and RST high for exactly the
* minimum width; CLK restarts 10 ns after RST falls
.param rise2 = {stop1 + period}
.param fall2 = {rise2 + min_rst}
.param end2 = {fall2 + (shorts + 2) * period}

* Two resets with CLK running, released 5 ns and then 45 ns into a high phase
.param rise3 = {end2 + 0.25 * period}
.param fall3 = {end2 + 6.5 * period + 5n}
.param end3 = {end2 + (shorts + 8) * period}
.param rise4 = {end3 + 0.25 * period}
.param fall4 = {end3 + 6.5 * period + 45n}
.param end4 = {end3 + (shorts + 8) * period}
.csparam end4 = {end4}

* Solver: trapezoidal integration at the default reltol with the local error tolerance widened
* from trtol 7 to 10, node and current tolerances of 10 uV and 0.1 nA, and the time step capped at
* 5 ns, which still resolves the charge that the reset switch leaves on Ci. On a 16-step staircase
* at tt the steps agree with a run of Gear at reltol 1e-5 and a 1 ns cap within 2.7 uV (0.003 LSB,
* mean +0.2 uV) and the first read within 1.6 uV, with 11 % of its time points. Where trapezoidal
* integration stops on a time step too small, benches/staircase.py runs the deck again with Gear.
* The whole ramp at reltol 1e-5 and 1e-6 is compared in doc/ramp_gen.rst (Staircase).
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
VPD PD 0 0
CLOAD OUT VSS {cload}

* CLK falls at every whole period and rises at every half, and is gated while RUN is low; RUN
* changes only while FREE is low, so every edge of CLK keeps its 1 ns ramp
VFREE FREE 0 pulse(0 {vdd} {period / 2} {edge} {edge} {period / 2 - edge} {period})
VRUN RUN 0 pwl(0 1 {stop1 + 10n} 1 {stop1 + 11n} 0 {fall2 + 10n} 0 {fall2 + 11n} 1)
BCLK CLK 0 V = v(FREE) * v(RUN)

VRST RST 0 pwl(0 {vdd} {fall1} {vdd} {fall1 + edge} 0
+ {rise2} 0 {rise2 + edge} {vdd} {fall2} {vdd} {fall2 + edge} 0
+ {rise3} 0 {rise3 + edge} {vdd} {fall3} {vdd} {fall3 + edge} 0
+ {rise4} 0 {rise4 + edge} {vdd} {fall4} {vdd} {fall4 + edge} 0)

.control
set num_threads=1
set noinit
save v(out) v(clk) v(rst) i(vvdd)
tran 1n $&end4 0 $&tmax
rusage tranpoints accept rejected totiter trantime equations
* the waveform for benches/staircase.py, which reads it and prints the figures
set wr_singlescale
set wr_vecnames
wrdata staircase.txt v(out) v(clk) v(rst) i(vvdd)
.endc

.end
