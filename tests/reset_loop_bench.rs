//! Reset-phase loop bench

mod common;

use std::collections::BTreeMap;
use std::f64::consts::PI;

use common::{assert_close, assert_refused, first_half, pairs, project, read, real, spice_number, Complex, Run};

const VDD: f64 = 3.3;
const CLOAD: f64 = 5.2e-12;
const PM_MIN_DEG: f64 = 60.0;

const BENCH: &str = "benches/reset_loop.sp";
const FIGURES: [&str; 3] = ["reset_ugf_mhz", "reset_pm_deg", "reset_gain_db"];

const AMP_MODEL: &str = "tests/cases/amp_stub_model.spice";
const TWO_POLE: &str = "tests/cases/amp_stub_two_pole.spice";
const NO_CROSSING: &str = "tests/cases/amp_stub_no_crossing.spice";
const BIAS: &str = "tests/cases/amp_stub_bias.spice";
const ARRAY: &str = "tests/cases/amp_stub_array.spice";
const ARRAY_LARGE_CS: &str = "tests/cases/reset_loop_array_large_cs.spice";
const SWITCH: &str = "tests/cases/reset_loop_switch.spice";
const SWITCH_OPEN: &str = "tests/cases/reset_loop_switch_open.spice";
const PM_SHORT: &str = "tests/cases/reset_loop_stub_pm_short.spice";
const PM_OVER: &str = "tests/cases/reset_loop_stub_pm_over.spice";
const POSITIVE: &str = "tests/cases/reset_loop_stub_positive.spice";

/// Models, seed, temperature and parameters of the typical corner, then the cells
fn header(cells: &[&str]) -> String {
    common::typical_header(&format!("vdd={VDD} cload={CLOAD}"), cells)
}

/// Run the bench, or the given text of it, on stubs of the amplifier, the array and the switch
fn simulate(label: &str, deck: Option<&str>, amplifier: &str, array: &str, switch: &str) -> Run {
    let text = match deck {
        Some(text) => text.to_string(),
        None => read(&project(BENCH)),
    };
    common::simulate(label, &text, &header(&[amplifier, BIAS, array, switch]))
}

/// Run the bench where it must pass and print every figure without an error
fn passing(label: &str, amplifier: &str, array: &str) -> Run {
    let run = simulate(label, None, amplifier, array, SWITCH);
    assert!(run.printed(&FIGURES), "{label}: {BENCH} did not print its figures:\n{}", run.log);
    assert!(
        !run.log.contains("Error") && !run.log.contains("error:"),
        "{label}: {BENCH} printed an error:\n{}",
        run.log
    );
    run
}


/// Parameters of a stub: the model's defaults, overridden on the stub's instance line
fn amplifier_parameters(stub: &str) -> BTreeMap<String, f64> {
    let mut parameters = subckt_defaults(AMP_MODEL, "amp_stub");
    let stub_text = read(&project(stub));
    let instance = stub_text
        .lines()
        .filter(|line| line.starts_with('X') && line.contains("amp_stub"));
    parameters.extend(pairs(instance));
    parameters
}

/// Parameters on the continuation lines of a subcircuit's header
fn subckt_defaults(file: &str, name: &str) -> BTreeMap<String, f64> {
    let text = read(&project(file));
    let start = format!(".subckt {name} ");
    let defaults = text
        .lines()
        .skip_while(|line| !line.starts_with(&start))
        .skip(1)
        .take_while(|line| line.starts_with('+'));
    let parameters = pairs(defaults);
    assert!(!parameters.is_empty(), "{file} gives {name} no parameters");
    parameters
}

/// Value of a two-terminal element of an array stub, such as "CI"
fn element(array: &str, name: &str) -> f64 {
    let text = read(&project(array));
    let line = text
        .lines()
        .find(|line| line.split_whitespace().next() == Some(name))
        .unwrap_or_else(|| panic!("{array} has no element {name}"));
    spice_number(line.split_whitespace().nth(3).expect("element without a value"))
}


/// Return ratio of the stub's first stage in the reset loop
///
/// Both plates of Cs sit on VL, so only CSUM and the stub's input capacitance load SUM, and
/// Ci in parallel with the switch feeds OUT back to it.
fn return_ratio(parameters: &BTreeMap<String, f64>, array: &str, switch_ohm: f64, frequency: f64) -> Complex {
    let p = |name: &str| parameters[name];
    let s = Complex::new(0.0, 2.0 * PI * frequency);

    // first stage
    let z1 = real(p("r1")) / (real(1.0) + s * real(p("r1") * p("c1")));

    // feedback from OUT to SUM
    let feedback = s * real(element(array, "CI")) + real(1.0 / switch_ohm);
    let shunt = s * real(element(array, "CSUM") + p("cin"));
    let network = feedback * shunt / (feedback + shunt);
    let beta = feedback / (feedback + shunt);

    // output node
    let load = real(CLOAD + element(array, "COUT"));
    let z_out = (real(1.0 / p("r2")) + s * load + network).inverse();

    real(p("gm1")) * z1 * real(p("gm2")) * z_out * beta
}

/// Unity crossing in MHz, phase margin in degrees and gain at 100 Hz in dB
fn hand_loop(stub: &str, array: &str) -> (f64, f64, f64) {
    let parameters = amplifier_parameters(stub);
    let switch_ohm = subckt_defaults(SWITCH, "tgate_hv_n1x0p45_p1x0p45")["ron"];
    let magnitude = |frequency: f64| return_ratio(&parameters, array, switch_ohm, frequency).abs();

    let low = common::unity_crossing(magnitude, stub);
    let phase_margin = 180.0 + return_ratio(&parameters, array, switch_ohm, low).degrees();
    let low_frequency_db = 20.0 * magnitude(100.0).log10();
    (low / 1e6, phase_margin, low_frequency_db)
}

/// Check the run's three figures against the hand calculation
fn assert_matches_hand(label: &str, run: &Run, stub: &str, array: &str) {
    let (ugf, pm, low_db) = hand_loop(stub, array);
    let (measured_ugf, measured_pm, measured_db) =
        (run.figure("reset_ugf_mhz"), run.figure("reset_pm_deg"), run.figure("reset_gain_db"));
    println!("{label}: bench {measured_ugf:.4} MHz, {measured_pm:.3} deg, {measured_db:.3} dB at 100 Hz");
    println!("{label}: hand  {ugf:.4} MHz, {pm:.3} deg, {low_db:.3} dB at 100 Hz");
    assert_close(measured_ugf, ugf, 0.01, "reset_ugf_mhz");
    assert!((measured_pm - pm).abs() < 0.2, "{label}: reset_pm_deg off by {} deg", measured_pm - pm);
    assert!((measured_db - low_db).abs() < 0.05, "{label}: reset_gain_db off by {} dB", measured_db - low_db);
}

/// Check that a phase margin is on the named side of the limit, and close to it
fn assert_near_limit(label: &str, measured: f64, below: bool) {
    println!("{label}: {measured} deg against the limit of {PM_MIN_DEG} deg");
    let side = if below { measured < PM_MIN_DEG } else { measured > PM_MIN_DEG };
    assert!(side, "{label}: {measured} deg is on the wrong side of {PM_MIN_DEG} deg");
    assert!((measured - PM_MIN_DEG).abs() < 1.0, "{label}: {measured} deg is not close to {PM_MIN_DEG} deg");
}

#[test]
fn reset_loop_matches_hand_calculation() {
    let run = passing("reset-hand", TWO_POLE, ARRAY);
    assert_matches_hand("reset-hand", &run, TWO_POLE, ARRAY);

    // the switch closes the loop at DC, so the gain at 100 Hz is the stub's own
    let p = amplifier_parameters(TWO_POLE);
    let open_loop_db = 20.0 * (p["gm1"] * p["r1"] * p["gm2"] * p["r2"]).log10();
    let low_error = run.figure("reset_gain_db") - open_loop_db;
    assert!(low_error.abs() < 0.05, "reset_gain_db is {low_error} dB off the stub's {open_loop_db} dB");
}

#[test]
fn cs_stays_off_the_summing_node() {
    let run = passing("reset-large-cs", TWO_POLE, ARRAY_LARGE_CS);
    assert_matches_hand("reset-large-cs", &run, TWO_POLE, ARRAY_LARGE_CS);
}

#[test]
fn reset_pm_just_under_its_limit() {
    let run = passing("reset-pm-short", PM_SHORT, ARRAY);
    assert_matches_hand("reset-pm-short", &run, PM_SHORT, ARRAY);
    assert_near_limit("reset-pm-short", run.figure("reset_pm_deg"), true);
}

#[test]
fn reset_pm_just_over_its_limit() {
    let run = passing("reset-pm-over", PM_OVER, ARRAY);
    assert_matches_hand("reset-pm-over", &run, PM_OVER, ARRAY);
    assert_near_limit("reset-pm-over", run.figure("reset_pm_deg"), false);
}

#[test]
fn positive_feedback_is_refused() {
    let run = simulate("reset-positive", None, POSITIVE, ARRAY, SWITCH);
    assert_refused("reset-positive", &run, &FIGURES, "error: the reset loop gain is not negative feedback");
}

#[test]
fn loop_without_unity_crossing_is_refused() {
    let run = simulate("reset-no-crossing", None, NO_CROSSING, ARRAY, SWITCH);
    assert_refused("reset-no-crossing", &run, &FIGURES, "error: the reset loop gain never crosses unity");
}

#[test]
fn open_switch_is_refused() {
    let run = simulate("reset-switch-open", None, TWO_POLE, ARRAY, SWITCH_OPEN);
    assert_refused("reset-switch-open", &run, &FIGURES, "error: the reset switch does not hold SUM at OUT");
}

#[test]
fn switch_turned_off_is_refused() {
    let swapped = [("VEN EN 0 {vdd}", "VEN EN 0 0"), ("VENB ENB 0 0", "VENB ENB 0 {vdd}")];
    let mut text = read(&project(BENCH));
    for (from, to) in swapped {
        assert!(text.contains(from), "{BENCH} no longer holds '{from}'");
        text = text.replace(from, to);
    }
    let run = simulate("reset-switch-off", Some(&text), TWO_POLE, ARRAY, SWITCH);
    assert_refused("reset-switch-off", &run, &FIGURES, "error: the reset switch does not hold SUM at OUT");
}

#[test]
fn truncated_deck_prints_no_figures() {
    let deck = first_half(&read(&project(BENCH)));
    let run = simulate("reset-truncated", Some(&deck), TWO_POLE, ARRAY, SWITCH);
    for name in FIGURES {
        assert!(
            !run.figures.contains_key(name),
            "reset-truncated: a truncated bench printed {name}:\n{}",
            run.log
        );
    }
    println!("reset-truncated: no figures, as expected");
}
