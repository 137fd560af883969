* Amplifier loop gain in the reset phase

Xbias IBIAS PD PDB VDD VSS bias
Xamp INP INN OUT IBIAS PD PDB VDD VSS amplifier
Xarray VL VL SUM OUT VSS cap_array_u3_29x18_cs2_d8
Xreset SUM OUT EN ENB VDD VSS tgate_hv_n1x0p45_p1x0p45

VVDD VDD 0 {vdd}
VVSS VSS 0 0
VPD PD 0 0
VPDB PDB 0 {vdd}
VEN EN 0 {vdd}
VENB ENB 0 0
VVL VL 0 1.00
VINP INP VL 0
CLOAD OUT VSS {cload}

* break the loop at the inverting input
VTIAN SUM INN dc 0 ac 1
ITIAN 0 INN dc 0 ac 0

.control
set num_threads=1

* refuse a reset switch that does not hold SUM at OUT
* An open switch leaves SUM floating, and ngspice then takes the transient operating point without an error.
op
let held_mv = 1e3 * abs(v(OUT) - v(SUM))
if held_mv > 1
  echo "error: the reset switch does not hold SUM at OUT, $&held_mv mV apart"
  quit 1
end
echo "SUM is held at OUT within $&held_mv mV"

* inject a series voltage
ac dec 100 10 10g
let vx = v(INN)

* inject a shunt current
alter VTIAN ac = 0
alter ITIAN ac = 1
ac dec 100 10 10g
let vx = ac1.vx
let ix = i(VTIAN)

* combine both runs into the loop gain
* With vx from the first run and ix from the second, (Tv Ti - 1) / (Tv + Ti + 2) reduces to this.
let loop = (ix - vx) / (vx - ix - 1)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let first_db = loop_db[0]
let last_db = loop_db[length(loop_db) - 1]
let first_real = real(loop[0])

* refuse a loop with positive feedback or without a unity crossing
if first_real <= 0
  echo "error: the reset loop gain is not negative feedback at 10 Hz"
  quit 1
end
if first_db <= 0 | last_db >= 0
  echo "error: the reset loop gain never crosses unity between 10 Hz and 10 GHz"
  quit 1
end

* read the crossing and the gain at 100 Hz
meas ac crossing_hz when loop_db=0 fall=last
meas ac crossing_deg find loop_deg at=crossing_hz
meas ac low_db find loop_db at=100
let reset_ugf_mhz = crossing_hz / 1e6
let reset_pm_deg = 180 + crossing_deg
let reset_gain_db = low_db
echo "reset_ugf_mhz = $&reset_ugf_mhz"
echo "reset_pm_deg = $&reset_pm_deg"
echo "reset_gain_db = $&reset_gain_db"
.endc

.end
