* Ramp generator power-down current with CLK running

* benches/powerdown.py runs this deck in its run folder, where it writes the corner's models and
* parameters (fclk, cload, vdd) and the block's netlist, its parallel devices combined and an
* ammeter (VBRANCH...) in series with every device terminal on VDD, VH or VL
.include powerdown_models.spice
.include powerdown_dut.spice

.param vlow = 1.0
.param vhigh = 1.25
.param period = {1 / fclk}
.param edge = 1n
* settling, then the window that the current is averaged over, which starts at a rising edge of
* CLK, so the run lasts one period longer
.param settle = 2u
.param window = 10u
.param stop = {settle + window + period}
.csparam stop = {stop}
* the branches are averaged over the last 40 ns before the last rising and the last falling edge
* of CLK, where the trapezoidal rule's ringing of some nA cancels
.csparam low_from = {stop - period / 2 - 42n}
.csparam low_to = {stop - period / 2 - 2n}
.csparam high_from = {stop - period - 42n}
.csparam high_to = {stop - period - 2n}

* Solver: reltol 1e-5, since at the default 1e-3 the charge that the edges of CLK move through
* VDD is integrated with errors of some nA, which at ff_hot gave -9.5 nA against the 2.3 nA that
* reltol 1e-6 and the DC leakage agree on; 1e-5 reads within 0.1 nA of 1e-6 there. The step is
* capped at 5 ns as in the staircase bench.
.param tmax = 5n
.csparam tmax = {tmax}
.option klu
.option method = trap
.option reltol = 1e-5

Xdut VL VH CLK RST PD OUT VDD VSS ramp_gen
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VVL VL 0 {vlow}
VVH VH 0 {vhigh}
VPD PD 0 {vdd}
VRST RST 0 0
CLOAD OUT VSS {cload}
VCLK CLK 0 pulse(0 {vdd} {period / 2} {edge} {edge} {period / 2 - edge} {period})

.control
set num_threads=1
set noinit
save v(clk) i(vvdd) i(vvh) i(vvl)
* branch currents
tran 1n $&stop 0 $&tmax
rusage tranpoints accept rejected totiter trantime equations

* The operating point with CLK low failed with gmin and source stepping at ss, -40 C and 3.0 V,
* and the transient fallback left some uA flowing into the inputs, so each branch is taken from
* the end of the last low and high phase of the run instead.
meas tran low_clk avg v(clk) from=$&low_from to=$&low_to
meas tran high_clk avg v(clk) from=$&high_from to=$&high_to
* branches at the ends of the phases

* the currents for benches/powerdown.py, which averages them and prints the figures
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt v(clk) i(vvdd) i(vvh) i(vvl)
.endc

.end
