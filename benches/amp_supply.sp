* Amplifier supply current, power-down current and start-up

* The bias sits behind VIBIAS, so that its current can be read.
Xbias SINK PD PDB VDD VSS bias
Xamp INP INN OUT IBIAS PD PDB VDD VSS amplifier
VIBIAS IBIAS SINK 0

VVDD VDD 0 {vdd}
VVSS VSS 0 0
VINP INP 0 1.00
CLOAD OUT VSS {cload}

* close the follower
VFOLLOW OUT INN 0

* hold PD high until 1 us in the transient
VPD PD 0 dc 0 pulse({vdd} 0 1u 1n 1n 1 2)
VPDB PDB 0 dc {vdd} pulse(0 {vdd} 1u 1n 1n 1 2)

* pull OUT to VSS in power-down, as the block does
BPULL OUT VSS I = v(OUT) * v(PD) / v(VDD) / 10k

.control
set num_threads=1
let supply = @VVDD[dc]
let lsb = 1 / 1024
let supply_ua = 0
let pd_ua = 0
let skew_ua = 0

* supply current with the amplifier on, refused unless the bias runs and OUT follows
op
let const.supply_ua = -i(VVDD) * 1e6
let running_ua = i(VIBIAS) * 1e6
let follower_v = v(OUT)
* The bias sinks 9 uA to 13 uA at the corners, so under 4 uA it is dead or starved
if running_ua < 4
  echo "error: the bias never starts or is starved, $&running_ua uA with PD low"
  quit 1
end
if abs(follower_v - v(INP)) > 10m
  echo "error: OUT sits at $&follower_v V, more than 10 mV from VL"
  quit 1
end

* supply current in power-down
alter VPD dc = $&supply
alter VPDB dc = 0
op
let const.pd_ua = -i(VVDD) * 1e6

* supply current with PD and PDB both low, which the block's logic passes through between states
alter VPD dc = 0
op
let const.skew_ua = -i(VVDD) * 1e6

* release PD and read the bias current and OUT at the end
* Use Gear integration: the trapezoidal rule rings on the current of VIBIAS, which has capacitance
* on both sides, by about 50 % from one step to the next at ff_cold. The step is capped at 1 ns,
* against start-up times of some 20 ns.
option method=gear
tran 1n 11u 0 1n
let pd_fraction = v(PD) / v(VDD)
let bias_ua = i(VIBIAS) * 1e6
let last = length(bias_ua) - 1
let settled_ua = bias_ua[last]
let final_v = v(OUT)[last]
let vl = v(INP)[last]

* refuse a bias that never starts or an output that does not reach VL
if settled_ua < 4
  echo "error: the bias never starts or is starved, $&settled_ua uA at the end"
  quit 1
end
if abs(final_v - vl) > 10m
  echo "error: OUT ends at $&final_v V, more than 10 mV from VL"
  quit 1
end

* time the bias and OUT from the PD edge
let bias_fraction = bias_ua / settled_ua
let error_lsb = abs(v(OUT) - final_v) / lsb
meas tran edge_s when pd_fraction=0.5 fall=1
* The bias counts as started at half its final current, where the core has left its zero-current
* state. The start overshoots and rings, and the PD edge couples a spike into the bias line, so
* the last instant below half is taken, and the same for OUT outside 1 LSB.
let index = vector(length(time))
let below = bias_fraction lt 0.5
let j = vecmax(below * index)
let bias_s = time[j] + (0.5 - bias_fraction[j]) / (bias_fraction[j + 1] - bias_fraction[j]) * (time[j + 1] - time[j])
let outside = error_lsb gt 1
let j = vecmax(outside * index)
let out_s = time[j] + (error_lsb[j] - 1) / (error_lsb[j] - error_lsb[j + 1]) * (time[j + 1] - time[j])
let startup_us = (bias_s - edge_s) * 1e6
let settle_us = (out_s - edge_s) * 1e6
if startup_us > 0 & settle_us > 0
  echo "supply_ua = $&const.supply_ua"
  echo "pd_ua = $&const.pd_ua"
  echo "skew_ua = $&const.skew_ua"
  echo "startup_us = $&startup_us"
  echo "settle_us = $&settle_us"
else
  echo "error: the bias or OUT was settled before PD fell"
  quit 1
end
.endc

.end
