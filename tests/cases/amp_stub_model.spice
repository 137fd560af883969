* Behavioural two-pole amplifier for the bench tests

.subckt amp_stub INP INN OUT IBIAS PD PDB VDD VSS
+ gm1=100u r1=1meg c1=50p gm2=0.24 r2=400 cin=0.5p vos=0
+ gain_low=1 gain_high=1 level=1.5 swing=1k iamp=200u ipd=0 iskew=0

* bias diode, 1 V at the 10 uA of the bias stub
RDIODE VDD IBIAS 100k
BON ON VSS V = v(VDD) - v(IBIAS)

* first stage, with its input offset
B1 VSS N1 I = {gm1} * v(ON) * (v(INP) - v(INN) + {vos})
R1 N1 VSS {r1}
C1 N1 VSS {c1}
CIN INN VSS {cin}

* second stage, which clips at gm2 r2 swing
* Its gain steps from gain_low to gain_high times gm2 r2 at OUT = level, and is flat 10 widths away.
B2 VSS OUT I = {gm2} * {swing} * tanh(v(N1) / {swing}) * ({gain_low} + ({gain_high} - {gain_low}) * (1 + tanh((v(OUT) - {level}) / 10m)) / 2)
R2 OUT VSS {r2}

* supply current in proportion to the bias, and the leakage in power-down
BSUPPLY VDD VSS I = {iamp} * v(ON)
IPD VDD VSS {ipd}

* current that flows only while PD and PDB are both low
BSKEW VDD VSS I = {iskew} * (1 - v(PD) / v(VDD)) * (1 - v(PDB) / v(VDD))
.ends amp_stub
