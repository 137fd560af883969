* Amplifier offset as a follower at VL

Xbias IBIAS PD PDB VDD VSS bias
Xamp INP INN OUT IBIAS PD PDB VDD VSS amplifier

VVDD VDD 0 {vdd}
VVSS VSS 0 0
VPD PD 0 0
VPDB PDB 0 {vdd}
VINP INP 0 1.00
CLOAD OUT VSS {cload}

* close the follower
VFOLLOW OUT INN 0

.control
set num_threads=1
op
let offset_mv = (v(OUT) - v(INP)) * 1e3

* refuse a follower that does not follow
if abs(offset_mv) < 100
  echo "offset_mv = $&offset_mv"
else
  echo "error: OUT is $&offset_mv mV from INP, so the follower does not follow"
  quit 1
end
.endc

.end
