//! Clock generator's dead time against its gate delays

mod common;

use common::{kit_ngspice, project, read};

const VDD: f64 = 3.3;
const CLOCK: &str = "spice/clock_generator.spice";
const GATE: &str = "spice/tgate_hv_n0p3x0p45_p0p3x0p45.spice";

/// Typical corner and the schematic netlists of the clock generator and its load
fn header() -> String {
    let models = kit_ngspice().join("models");
    let mut text = format!(
        ".lib {} mos_tt\n.temp 27\n.param vdd={VDD} cload=5e-12 fclk=10e6 steps=1024\n",
        models.join("cornerMOShv.lib").display()
    );
    for cell in [CLOCK, GATE] {
        text.push_str(&format!(".include {}\n", project(cell).display()));
    }
    text
}

/// The path of the dead time at the rising edge of CLK, gate by gate: P1's driver with its load,
/// two delay inverters, the integrate side's NOR2 and the driver of P2EB, which turns on first.
/// The NOR2's other input is held low, as XN is by then, and P2EB carries its bench load.
const CHAIN: &str = "* Dead time at the rising edge from the gate delays
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VMID MID 0 {vdd / 2}
VXN XN 0 0
VP1B P1B 0 pwl(0 0 20n 0 21n {vdd})
VP2E P2E 0 0

X1 P1B P1 VDD VSS inv_x2
XS1 MID MID P1 P1B VDD VSS tgate_hv_n0p3x0p45_p0p3x0p45
CP1 P1 VSS 50f
X2 P1 E1 VDD VSS inv_delay
X3 E1 F1 VDD VSS inv_delay
X4 XN F1 N2 VDD VSS nor2
X5 N2 P2EB VDD VSS inv_x2
X6 P2EB P2EX VDD VSS inv_x2
XS2 MID MID P2E P2EB VDD VSS tgate_hv_n0p3x0p45_p0p3x0p45
CP2EB P2EB VSS 50f

.option klu
.control
set num_threads=1
tran 10p 60n
let half = v(vdd)[0] / 2
meas tran p1_fall when v(p1)=half fall=1
meas tran p2eb_fall when v(p2eb)=half fall=1
let chain_ns = (p2eb_fall - p1_fall) * 1e9
echo \"chain_ns = $&chain_ns\"
.endc
.end
";

#[test]
fn dead_time_at_the_rising_edge_is_the_sum_of_its_gate_delays() {
    let header = header();

    // the bench on the schematic netlist
    let bench = common::simulate("clock-schematic", &read(&project("benches/clock.sp")), &header);
    let dead = bench.figure("dead_rise_ns");
    assert!(bench.exited_cleanly, "the clock bench failed:\n{}", bench.log);

    // the same path, gate by gate
    let chain = common::simulate("clock-chain", CHAIN, &header);
    let sum = chain.figure("chain_ns");
    println!("dead_rise_ns {dead:.3} from the bench, {sum:.3} ns from the gate chain");

    // Inside the clock generator F1 and XN come from the real gates, so the two differ by the
    // edge rates at the NOR2 only; a factor of 2 or a wrong edge moves the bench by a nanosecond.
    common::assert_close(dead, sum, 0.1, "dead_rise_ns against the gate chain");
}
