* Reset switch on-resistance across the ramp's range

Xreset A B EN ENB VDD VSS tgate_hv_n1x0p45_p1x0p45

VVDD VDD 0 {vdd}
VVSS VSS 0 0
VEN EN 0 {vdd}
VENB ENB 0 0

* A and B sit 2.5 mV either side of the common level CM
VCM CM 0 1.0
VA A CM 2.5m
VB B CM -2.5m

.control
set num_threads=1

* sweep the common level over the ramp's range with the gate on
dc VCM 1.0 2.0 0.25
let current = abs(i(VA))
if vecmin(current) > 0
  echo "gate conducts at every level"
else
  echo "error: no finite on-resistance, the gate carries no current"
  quit 1
end
let ron = (v(A) - v(B)) / current / 1k
let reset_ron_1v00_kohm = ron[0]
let reset_ron_2v00_kohm = ron[4]
echo "reset_ron_1v00_kohm = $&reset_ron_1v00_kohm"
echo "reset_ron_2v00_kohm = $&reset_ron_2v00_kohm"
.endc

.end
