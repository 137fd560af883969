* Behavioural clock generator for the bench tests

* copy of IN whose rising edges come rise late and whose falling edges come fall late
* IN is buffered, because each matched line loads it with 50 Ohm.
.subckt clock_stub_delay IN OUT VSS rise=1n fall=1n
BDRIVE DRIVE VSS V = v(IN)
TRISE DRIVE VSS ROSE VSS z0=50 td={rise}
RROSE ROSE VSS 50
TFALL DRIVE VSS FELL VSS z0=50 td={fall}
RFELL FELL VSS 50
BOUT OUT VSS V = {rise >= fall} ? min(v(ROSE), v(FELL)) : max(v(ROSE), v(FELL))
.ends clock_stub_delay

* Each phase net closes its switch a delay _on after the CLK edge that starts its phase and opens
* it a delay _off after the next one. Delays must be positive, because a line cannot have none.
.subckt clock_stub CLK RST PD P1 P1B P1E P1EB P2 P2B P2E P2EB RSTI RSTIB PDB VDD VSS
+ p1_on=3.2n p1_off=1.1n p1b_on=3.25n p1b_off=1.2n p1e_on=3.1n p1e_off=0.3n p1eb_on=3.3n p1eb_off=0.4n
+ p2_on=3.3n p2_off=1.0n p2b_on=3.4n p2b_off=1.05n p2e_on=3.2n p2e_off=0.2n p2eb_on=3.5n p2eb_off=0.35n
+ rsti_set=1.5n rsti_release=0.8n hold_set=1.2n hold_release=5n
+ retime=1 early=0 pd_reset=1 runt=0 runt_width=5n pd_leak=0 pd_delay=0.1n pd_retime=1

* power-down as read inside, pd_delay after PD
XPD PD PDI VSS clock_stub_delay rise={pd_delay} fall={pd_delay}

* clock as read inside, held low in power-down
BCLOCK CLOCK VSS V = min(v(CLK), v(VDD) - v(PDI))
BSAMPLE SAMPLE VSS V = v(VDD) - v(CLOCK)

* internal reset before its delays: RST or PD at once, and the release on the falling ramp of the clock
* ARMED holds a reset from RST or PD until a high phase begins. FOLLOW is set on the plateau of that
* phase and cleared on the next low one, so RAW follows the clock down. Both states switch only
* on plateaus, where the terms they select agree, which keeps every edge of RAW on a ramp of RST,
* PD or CLK. A state holds where its current is zero; its resistor only gives it a DC path.
* RAW reads the states as logic levels, because the trapezoidal rule rings around 1 on their 1 ps
* settling when the step is longer, which dipped RAW by 0.12 V as PD fell with CLK high.
* With pd_retime=0 PD does not arm the reset, which then ends as PD falls.
BSET SET VSS V = max(v(RST), {pd_reset} * v(PDI))
BARM ARM VSS V = max(v(RST), {pd_reset * pd_retime} * v(PDI))
BARMED VSS ARMED I = v(ARM) > 0.99 * v(VDD) ? 1 - v(ARMED) : (v(FOLLOW) > 0.99 ? -v(ARMED) : 0)
CARMED ARMED VSS 1p
RARMED ARMED VSS 1T
BFOLLOW VSS FOLLOW I = v(CLOCK) < 0.01 * v(VDD) ? -v(FOLLOW) : (v(CLOCK) > 0.99 * v(VDD) && (v(ARMED) > 0.5 || v(FOLLOW) > 0.5) ? 1 - v(FOLLOW) : 0)
CFOLLOW FOLLOW VSS 1p
RFOLLOW FOLLOW VSS 1T
* early moves the release ahead of the CLK crossing by early / (2 vdd) of the 1 ns edge.
BRAW RAW VSS V = {retime} > 0.5 ? max(max(v(SET), v(ARMED) > 0.5 ? v(VDD) : 0), v(FOLLOW) > 0.5 ? v(VDD) * max(0, v(CLOCK) - {early}) / (v(VDD) - {early}) : 0) : v(SET)

* internal reset and the hold on the P2 group
XRSTI RAW RSTI VSS clock_stub_delay rise={rsti_set} fall={rsti_release}
BRSTIB RSTIB VSS V = v(VDD) - v(RSTI)
XHOLD RAW HOLD VSS clock_stub_delay rise={hold_set} fall={hold_release}
XRUNT RAW RUNT VSS clock_stub_delay rise={hold_set + runt_width} fall={hold_release + runt_width}
BFREE FREE VSS V = v(VDD) - v(HOLD)

* sample group
XP1 SAMPLE P1 VSS clock_stub_delay rise={p1_on} fall={p1_off}
XP1B SAMPLE ON_P1B VSS clock_stub_delay rise={p1b_on} fall={p1b_off}
BP1B P1B VSS V = v(VDD) - v(ON_P1B)
XP1E SAMPLE P1E VSS clock_stub_delay rise={p1e_on} fall={p1e_off}
XP1EB SAMPLE ON_P1EB VSS clock_stub_delay rise={p1eb_on} fall={p1eb_off}
BP1EB P1EB VSS V = v(VDD) - v(ON_P1EB)

* integrate group, held open in reset; runt adds a pulse of that fraction of the supply to P2 after each release
XP2 CLOCK ON_P2 VSS clock_stub_delay rise={p2_on} fall={p2_off}
BP2 P2 VSS V = min(v(ON_P2), v(FREE)) + {runt} * max(0, v(RUNT) - v(HOLD))
XP2B CLOCK ON_P2B VSS clock_stub_delay rise={p2b_on} fall={p2b_off}
BP2B P2B VSS V = v(VDD) - min(v(ON_P2B), v(FREE))
XP2E CLOCK ON_P2E VSS clock_stub_delay rise={p2e_on} fall={p2e_off}
BP2E P2E VSS V = min(v(ON_P2E), v(FREE)) + {pd_leak} * v(PD) / v(VDD)
XP2EB CLOCK ON_P2EB VSS clock_stub_delay rise={p2eb_on} fall={p2eb_off}
BP2EB P2EB VSS V = v(VDD) - min(v(ON_P2EB), v(FREE))

BPDB PDB VSS V = v(VDD) - v(PD)
.ends clock_stub
