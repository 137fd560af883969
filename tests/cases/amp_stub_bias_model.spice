* Behavioural bias for the bench tests

.subckt bias_stub IBIAS PD PDB VDD VSS
+ isink=10u icore=10u rdelay=1k cdelay=1f cglitch=0

* follow PDB through rdelay and cdelay, so 90 % of the current flows after RC ln 10
RDELAY PDB START {rdelay}
CDELAY START VSS {cdelay}
BON ON VSS V = v(START) / v(VDD)

* sink from the amplifier's bias diode, and the core's own current
BSINK IBIAS VSS I = {isink} * v(ON)

* charge that the PD edge couples into the bias line
BGLITCH IBIAS VSS I = -{cglitch} * ddt(v(PD))
BCORE VDD VSS I = {icore} * v(ON)
.ends bias_stub
