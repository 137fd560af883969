* Ramp generator probe, one whole ramp at tt

* Include from the run folder, where ramp_probe.py puts the corner, the block and its wrapper
.include models.spice
.include ramp_gen.spice
.include ramp_dut.spice

.param vlow = 1.0
.param vhigh = 1.25
.param fclk = 10e6
.param period = {1 / fclk}
.param steps = 1024
.param resets = 25
.param cload = 5p
* Cap the time step at a hundredth of the clock period, 1 ns, which is the CLK edge and the grid
* that OUT is read on. A cap of a twentieth saved only 6 % of the time on a 64-step ramp.
.param tmax = {period / 100}
.param ideal_step = {2 / 512 * (vhigh - vlow)}
.csparam period = {period}
.csparam steps = {steps}
.csparam resets = {resets}
.csparam tmax = {tmax}
.csparam ideal_step = {ideal_step}

* solver options
* Integrate with Gear at the default reltol of 1e-3. On a 64-step ramp, trapezoidal integration
* scattered the steps by 3 % and lost 0.8 % of the swing, where Gear stayed within 0.15 % of a
* run at reltol 1e-4 in half its time. The seed is fixed although the tt models draw nothing.
.option klu
.option method = gear
.option seed = 1

Xdut VL VH CLK RST PD OUT VDD VSS ramp_probe_dut

VVDD VDD 0 {vdd}
VVSS VSS 0 0
VVL VL 0 {vlow}
VVH VH 0 {vhigh}
VPD PD 0 0
CLOAD OUT VSS {cload}

* CLK falls at every whole period and rises at every half, with 1 ns edges
VCLK CLK 0 pulse(0 {vdd} {period / 2} 1n 1n {period / 2 - 1n} {period})

* Drop RST 25 ns into a high phase, so that RSTI falls at the next falling edge of CLK.
* The reset lasts 2.6 us, five times the minimum RST width.
VRST RST 0 pwl(0 {vdd} {(resets + 0.5) * period + 25n} {vdd} {(resets + 0.5) * period + 26n} 0)

.control
set num_threads=1
set noinit
save v(out)

* run from reset to the read after the last step
let release = resets * period + period
let run_end = release + (steps + 0.5) * period
echo "probe: tran to $&run_end s with a maximum step of $&tmax s"
tran 1n $&run_end 0 $&tmax

* refuse a run that stopped early
let finished = vecmax(time)
if finished < run_end - 1n
  echo "error: the transient stopped at $&finished s"
  quit 1
end

* report the run statistics
let time_points = length(time)
echo "time_points = $&time_points"
rusage
rusage tranpoints accept rejected totiter traniter trantime equations

* read OUT 1 ns before each rising edge of CLK, on a 1 ns grid
linearize v(out)
let grid = time[1] - time[0]
let reads = steps + 1
let level = vector(reads)
let k = 0
while k < reads
  let index = floor((release + (k + 0.5) * period - 1n) / grid + 0.5)
  let level[k] = v(out)[index]
  let k = k + 1
end

* count the steps that rose by half the ideal step or more
let rise = level[1, steps] - level[0, steps - 1]
let risen = rise ge ideal_step / 2
let steps_risen = mean(risen) * length(risen)
let first_read_v = level[0]
let last_read_v = level[steps]
let swing_v = last_read_v - first_read_v
let ideal_step_mv = ideal_step * 1e3
let smallest_step_mv = vecmin(rise) * 1e3
let largest_step_mv = vecmax(rise) * 1e3

echo "reads = $&reads"
echo "first_read_v = $&first_read_v"
echo "last_read_v = $&last_read_v"
echo "swing_v = $&swing_v"
echo "ideal_step_mv = $&ideal_step_mv"
echo "steps_risen = $&steps_risen"
echo "smallest_step_mv = $&smallest_step_mv"
echo "largest_step_mv = $&largest_step_mv"
.endc

.end
