* Probe stub: a ramp of ideal steps

* Each high phase of CLK charges CINT by the ideal step, 0.977 mV, scaled by the fraction.
* The charge of a phase is I0 times 50 ns, since CLK averages half the supply over each
* 1 ns edge. RST high holds the node at VL through 1 kOhm, and a buffer drives OUT, so the
* deck's load does not change the step.
.subckt ramp_gen VL VH CLK RST PD OUT VDD VSS
.param fraction = 1.0
.param cint = 10p
.param step = {0.25 / 256}
.param current = {fraction * step * cint / 50n}
CINT INT VSS {cint}
BSTEP VSS INT I = {current} * v(CLK, VSS) / v(VDD, VSS) * (v(RST, VSS) < v(VDD, VSS) / 2 ? 1 : 0)
BRESET INT VL I = (v(RST, VSS) > v(VDD, VSS) / 2 ? 1 : 0) * v(INT, VL) / 1k
EOUT OUT VSS INT VSS 1
.ends ramp_gen
