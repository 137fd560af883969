* Ramp generator reset from about 2 V with CLK stopped low

* Include from the run folder, where ramp_probe.py puts the corner, the block and its wrapper
.include models.spice
.include ramp_gen.spice
.include ramp_dut.spice

.param vlow = 1.0
* VH lies 2 V above VL, so that 128 steps of 7.8 mV charge Ci to about 2 V in 12.8 us
.param vhigh = {vlow + 2.0}
.param fclk = 10e6
.param period = {1 / fclk}
.param resets = 25
.param charges = 128
.param cload = 5p
.param tmax = {period / 100}
.param lsb = {1.0 / 1024}
.param window = 3u

* CLK stops low at the falling edge that ends the last charging step, and RST rises 100 ns later
.param stop = {(resets + 1 + charges) * period}
.param reset_at = {stop + 100n}
.param run_end = {reset_at + window}
.csparam reset_at = {reset_at}
.csparam run_end = {run_end}
.csparam tmax = {tmax}
.csparam lsb = {lsb}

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

* The hold flag drops while CLK is already low, so the clock keeps its 1 ns edges
VFREE FREE 0 pulse(0 {vdd} {period / 2} 1n 1n {period / 2 - 1n} {period})
VRUN RUN 0 pwl(0 1 {stop + 10n} 1 {stop + 11n} 0)
BCLK CLK 0 V = v(FREE) * v(RUN)

* RST releases 25 ns into the high phase of period 25 and rises again with CLK stopped
VRST RST 0 pwl(0 {vdd} {(resets + 0.5) * period + 25n} {vdd} {(resets + 0.5) * period + 26n} 0
+ {reset_at} 0 {reset_at + 1n} {vdd})

.control
set num_threads=1
set noinit
save v(out)

echo "probe: tran to $&run_end s with a maximum step of $&tmax s"
tran 1n $&run_end 0 $&tmax

* refuse a run that stopped early
let finished = vecmax(time)
if finished < run_end - 1n
  echo "error: the transient stopped at $&finished s"
  quit 1
end
let time_points = length(time)
echo "time_points = $&time_points"
rusage

* OUT on a 1 ns grid, the reset level at the end of the window
linearize v(out)
let grid = time[1] - time[0]
let last = length(time) - 1
let start_index = floor(reset_at / grid + 0.5)
let start_v = v(out)[start_index]
let reset_level_v = v(out)[last]

* refuse a level that still moves by a tenth of an LSB over the last 0.5 us
let early = v(out)[last - floor(500n / grid + 0.5)]
if abs(early - reset_level_v) > lsb / 10
  echo "error: OUT still moves at the end of the reset window"
  quit 1
end

* find the last read that lies more than 1 LSB from the reset level
let k = last
while k > start_index
  if abs(v(out)[k] - reset_level_v) > lsb
    break
  end
  let k = k - 1
end
let reset_settle_ns = (k - start_index) * grid * 1e9
echo "start_v = $&start_v"
echo "reset_level_v = $&reset_level_v"
echo "reset_settle_ns = $&reset_settle_ns"
.endc

.end
