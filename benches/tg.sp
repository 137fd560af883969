* Transmission gate on-resistance and off current

Xdut A B EN ENB VDD VSS tgate_hv_n0p3x0p45_p0p3x0p45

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

* sweep the common level with the gate on
dc VCM 1.0 1.25 0.25
let current_on = abs(i(VA))

* refuse a gate that carries no current
if vecmin(current_on) > 0
  echo "gate conducts at both levels"
else
  echo "error: no finite on-resistance, the gate carries no current"
  quit 1
end

* report both levels and the larger
let ron = (v(A) - v(B)) / current_on / 1k
let ron_1v00_kohm = ron[0]
let ron_1v25_kohm = ron[1]
let ron_kohm = vecmax(ron)
echo "ron_1v00_kohm = $&ron_1v00_kohm"
echo "ron_1v25_kohm = $&ron_1v25_kohm"
echo "ron_kohm = $&ron_kohm"

* turn the gate off with A at 2.0 V and B at 1.0 V
* The supply is read back from VVDD, because a control script cannot see .param values.
let supply = @VVDD[dc]
alter VEN dc = 0
alter VENB dc = $&supply
alter VCM dc = 1.0
alter VA dc = 1.0
alter VB dc = 0
op

* take the larger of the currents into A and B
let leak_a_pa = abs(i(VA)) * 1e12
let leak_b_pa = abs(i(VB)) * 1e12
let leak_pa = leak_a_pa
if leak_b_pa > leak_a_pa
  let leak_pa = leak_b_pa
end

* refuse a leakage that is not a number
if leak_pa >= 0
  echo "leak_a_pa = $&leak_a_pa"
  echo "leak_b_pa = $&leak_b_pa"
  echo "leak_pa = $&leak_pa"
else
  echo "error: the off current is not a number"
  quit 1
end
.endc

.end
