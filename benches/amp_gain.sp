* Amplifier open-loop gain over the output range

Xbias IBIAS PD PDB VDD VSS bias
Xamp INP INN OUT IBIAS PD PDB VDD VSS amplifier

VVDD VDD 0 {vdd}
VVSS VSS 0 0
VPD PD 0 0
VPDB PDB 0 {vdd}
VINP INP 0 1.00
CLOAD OUT VSS {cload}

* hold OUT at VL plus the shift through the inductor
VSHIFT OUT SHIFT dc 0
LDC SHIFT INN 1e9

* drive INN through the capacitor
VAC DRIVE 0 dc 0 ac 1
CAC DRIVE INN 1

.control
set num_threads=1

* output levels, in the order of the names at the end
compose levels values 0.8 1.0 1.5 2.0 2.2
compose gains values 0 0 0 0 0
let vl = @VINP[dc]
let index = 0
let out_low_v = 0
let out_high_v = 0

while const.index < length(const.levels)
  let level = const.levels[const.index]

  * set the level and refuse it unless OUT reaches it
  alter VSHIFT dc = level - const.vl
  op
  let reached = v(OUT)
  if abs(reached - level) > 10m
    echo "error: OUT reached $&reached V against the level of $&level V"
    quit 1
  end
  if const.index = 0
    let const.out_low_v = reached
  end
  let const.out_high_v = reached

  * take the gain at 1 Hz, well below the dominant pole
  ac lin 1 1 1
  let const.gains[const.index] = real(db(v(OUT) / (v(INP) - v(INN))))
  let const.index = const.index + 1
end
setplot const

* report every level, the least gain and the ends of the range
let index = 0
foreach name 0v8 1v0 1v5 2v0 2v2
  let gain = gains[index]
  echo "gain_{$name}_db = $&gain"
  let index = index + 1
end
let gain_min_db = vecmin(gains)
echo "gain_min_db = $&gain_min_db"
echo "out_low_v = $&out_low_v"
echo "out_high_v = $&out_high_v"
.endc

.end
