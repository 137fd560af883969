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
* settling, then the window that the current is averaged over
.param settle = 2u
.param window = 10u
.param stop = {settle + window}
.csparam stop = {stop}
.csparam period = {period}
.csparam half = {period / 2}
.csparam width = {period / 2 - edge}
.csparam edge = {edge}
.csparam supply = {vdd}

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
set wr_singlescale
set wr_vecnames
save v(clk) i(vvdd) i(vvh) i(vvl)
* branch currents

* each branch at DC with CLK low and then high, for the device that leaks most
op
* static branches, CLK low

alter @vclk[pulse] = [ $&supply $&supply $&half $&edge $&edge $&width $&period ]
op
* static branches, CLK high
alter @vclk[pulse] = [ 0 $&supply $&half $&edge $&edge $&width $&period ]

tran 1n $&stop 0 $&tmax
rusage tranpoints accept rejected totiter trantime equations
* the currents for benches/powerdown.py, which averages them and prints the figures
wrdata powerdown.txt v(clk) i(vvdd) i(vvh) i(vvl)
.endc

.end
