* Probe stub: a reset through 100 kOhm, too slow for the reset window

* While RST is low a constant current charges CINT by 1.0 V over the 12.925 us that the reset
* deck holds RST low. While it is high the node falls to VL with a time constant of 100 ns,
* so it comes within 1 LSB 100 ns ln(1024) = 693 ns after RST rises. A buffer drives OUT.
.subckt ramp_gen VL VH CLK RST PD OUT VDD VSS
.param cint = 10p
.param resistance = 100k
.param current = {cint * 1.0 / 12.925u}
CINT INT VSS {cint}
BCHARGE VSS INT I = {current} * (v(RST, VSS) < v(VDD, VSS) / 2 ? 1 : 0)
BRESET INT VL I = (v(RST, VSS) > v(VDD, VSS) / 2 ? 1 : 0) * v(INT, VL) / {resistance}
EOUT OUT VSS INT VSS 1
.ends ramp_gen
