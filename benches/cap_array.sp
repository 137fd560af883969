* Capacitor array ratio

Xdut A B SUM OUT VSS cap_array_u3_29x18_cs2_d8

* Every terminal is held at 0 V, so each current counts only the direct capacitance to the driven one
VA A 0 dc 0 ac 1
VB B 0 dc 0
VSUM SUM 0 dc 0
VOUT OUT 0 dc 0
VVSS VSS 0 0

.control
set num_threads=1

* Ci over Cs by design, 512 units over 2
let units_ratio = 256

* measure Cs from A into B, then Ci from OUT into SUM
ac lin 1 1meg 1meg
let cs_ff = abs(imag(i(VB))) / (2 * pi * 1e6) * 1e15
alter VA ac = 0
alter VOUT ac = 1
ac lin 1 1meg 1meg
let ci_ff = abs(imag(i(VSUM))) / (2 * pi * 1e6) * 1e15

* The first result lives in the plot of the first analysis.
let cs_ff = ac1.cs_ff

* refuse a run in which either capacitor is missing
if cs_ff > 1 & ci_ff > 100
  let ratio_error_pct = 100 * (units_ratio * cs_ff / ci_ff - 1)
  echo "cs_ff = $&cs_ff"
  echo "ci_ff = $&ci_ff"
  echo "ratio_error_pct = $&ratio_error_pct"
else
  echo "error: no capacitance between A and B or between OUT and SUM"
  quit 1
end
.endc

.end
