//! Amplifier benches

mod common;

use std::collections::BTreeMap;
use std::f64::consts::PI;

use common::{assert_close, assert_refused, first_half, pairs, project, read, real, spice_number, Complex, Run};

const VDD: f64 = 3.3;
const CLOAD: f64 = 5e-12;
const VL: f64 = 1.0;

const LOOP: &str = "benches/amp_loop.sp";
const GAIN: &str = "benches/amp_gain.sp";
const SUPPLY: &str = "benches/amp_supply.sp";
const OFFSET: &str = "benches/amp_offset.sp";
const BENCHES: [&str; 4] = [LOOP, GAIN, SUPPLY, OFFSET];

const AMP_MODEL: &str = "tests/cases/amp_stub_model.spice";
const BIAS_MODEL: &str = "tests/cases/amp_stub_bias_model.spice";
const ARRAY: &str = "tests/cases/amp_stub_array.spice";
const TWO_POLE: &str = "tests/cases/amp_stub_two_pole.spice";
const BIAS: &str = "tests/cases/amp_stub_bias.spice";

// limits of the amplifier's rows
const GAIN_MIN_DB: f64 = 70.0;
const UGF_MIN_MHZ: f64 = 20.0;
const PM_MIN_DEG: f64 = 60.0;
const SUPPLY_MAX_UA: f64 = 250.0;
const PD_MAX_UA: f64 = 1.0;
const SKEW_MAX_UA: f64 = 1.0;
const STARTUP_MAX_US: f64 = 1.0;
const OFFSET_MAX_MV: f64 = 0.5;

/// Figures that each bench must print when it passes
fn figures_of(bench: &str) -> &'static [&'static str] {
    match bench {
        LOOP => &["loop_ugf_mhz", "pm_deg", "loop_gain_db"],
        GAIN => &[
            "gain_0v8_db",
            "gain_1v0_db",
            "gain_1v5_db",
            "gain_2v0_db",
            "gain_2v2_db",
            "gain_min_db",
            "out_low_v",
            "out_high_v",
        ],
        SUPPLY => &["supply_ua", "pd_ua", "skew_ua", "startup_us", "settle_us"],
        OFFSET => &["offset_mv"],
        _ => panic!("unknown bench {bench}"),
    }
}

/// Models, seed, temperature and parameters of the typical corner, then the cells
fn header(cells: &[&str]) -> String {
    common::typical_header(&format!("vdd={VDD} cload={CLOAD} fclk=10e6 steps=1024"), cells)
}

/// Run a bench, or the given text of it, on an amplifier and a bias stub
fn simulate(label: &str, bench: &str, deck: Option<&str>, amplifier: &str, bias: &str) -> Run {
    let text = match deck {
        Some(text) => text.to_string(),
        None => read(&project(bench)),
    };
    let mut cells = vec![amplifier, bias];
    if bench == LOOP {
        cells.push(ARRAY);
    }
    common::simulate(label, &text, &header(&cells))
}

/// Run a bench that must pass and print every figure without an error
fn passing(label: &str, bench: &str, amplifier: &str, bias: &str) -> Run {
    let run = simulate(label, bench, None, amplifier, bias);
    assert!(
        run.printed(figures_of(bench)),
        "{label}: {bench} did not print its figures:\n{}",
        run.log
    );
    assert!(
        !run.log.contains("Error") && !run.log.contains("error:"),
        "{label}: {bench} printed an error:\n{}",
        run.log
    );
    run
}


/// Parameters of a stub: the model's defaults, overridden on the stub's instance line
fn stub_parameters(model: &str, model_name: &str, stub: &str) -> BTreeMap<String, f64> {
    let model_text = read(&project(model));
    let subckt = format!(".subckt {model_name} ");
    let defaults = model_text
        .lines()
        .skip_while(|line| !line.starts_with(&subckt))
        .skip(1)
        .take_while(|line| line.starts_with('+'));
    let mut parameters = pairs(defaults);
    let stub_text = read(&project(stub));
    let instance = stub_text
        .lines()
        .filter(|line| line.starts_with('X') && line.contains(model_name));
    parameters.extend(pairs(instance));
    assert!(!parameters.is_empty(), "{stub} has no parameters");
    parameters
}

fn amplifier_parameters(stub: &str) -> BTreeMap<String, f64> {
    stub_parameters(AMP_MODEL, "amp_stub", stub)
}

fn bias_parameters(stub: &str) -> BTreeMap<String, f64> {
    stub_parameters(BIAS_MODEL, "bias_stub", stub)
}

/// Value of a two-terminal element of a stub, such as "CI"
fn element(stub: &str, name: &str) -> f64 {
    let text = read(&project(stub));
    let line = text
        .lines()
        .find(|line| line.split_whitespace().next() == Some(name))
        .unwrap_or_else(|| panic!("{stub} has no element {name}"));
    spice_number(line.split_whitespace().nth(3).expect("element without a value"))
}


/// Return ratio of the first stage of a stub in the integrate-phase loop
///
/// The stub's two stages are transconductors, so the loop is unilateral and the return ratio
/// is the product gm1 Z1 gm2 Zout beta, with the feedback network loading OUT.
fn return_ratio(parameters: &BTreeMap<String, f64>, frequency: f64) -> Complex {
    let p = |name: &str| parameters[name];
    let s = Complex::new(0.0, 2.0 * PI * frequency);
    let inductor = 1e9;

    // first stage
    let z1 = real(p("r1")) / (real(1.0) + s * real(p("r1") * p("c1")));

    // feedback network from OUT through Ci and the inductor to the summing node
    let feedback = s * real(element(ARRAY, "CI")) + (s * real(inductor)).inverse();
    let shunt = s * real(element(ARRAY, "CS") + element(ARRAY, "CSUM") + p("cin"));
    let network = feedback * shunt / (feedback + shunt);
    let beta = feedback / (feedback + shunt);

    // output node
    let load = real(CLOAD + element(ARRAY, "COUT"));
    let z_out = (real(1.0 / p("r2")) + s * load + network).inverse();

    real(p("gm1")) * z1 * real(p("gm2")) * z_out * beta
}

/// Unity crossing in MHz, phase margin in degrees and gain at 100 Hz in dB
fn hand_loop(stub: &str) -> (f64, f64, f64) {
    let parameters = amplifier_parameters(stub);
    let magnitude = |frequency: f64| return_ratio(&parameters, frequency).abs();

    let low = common::unity_crossing(magnitude, stub);
    let crossing = return_ratio(&parameters, low);
    let phase_margin = 180.0 + crossing.im.atan2(crossing.re).to_degrees();
    let low_frequency_db = 20.0 * magnitude(100.0).log10();
    (low / 1e6, phase_margin, low_frequency_db)
}

/// Open-loop gain of a stub at an output level, in dB
fn hand_gain(stub: &str, level: f64) -> f64 {
    let p = amplifier_parameters(stub);
    let factor = if level < p["level"] { p["gain_low"] } else { p["gain_high"] };
    20.0 * (p["gm1"] * p["r1"] * p["gm2"] * p["r2"] * factor).log10()
}

/// Follower output less VL in mV, with the stub's offset and finite gain
fn hand_offset(stub: &str) -> f64 {
    let p = amplifier_parameters(stub);
    let gain = p["gm1"] * p["r1"] * p["gm2"] * p["r2"];
    (gain * (VL + p["vos"]) / (1.0 + gain) - VL) * 1e3
}

/// Current from VDD in uA of both stubs with PD low
fn hand_supply(amplifier: &str, bias: &str) -> f64 {
    let a = amplifier_parameters(amplifier);
    let b = bias_parameters(bias);

    // the stub's bias diode is 100 kOhm, and its current scales with the diode's drop
    let diode_v = b["isink"] * 100e3;
    (b["isink"] + b["icore"] + a["iamp"] * diode_v + a["ipd"]) * 1e6
}

/// Time in us from PD falling until the bias stub sinks half its current
fn hand_startup(bias: &str) -> f64 {
    let b = bias_parameters(bias);

    // the stub's current follows its RC node, which charges to the supply
    b["rdelay"] * b["cdelay"] * 2.0_f64.ln() * 1e6
}

/// Relative check that also holds for a negative expected value
fn assert_near(measured: f64, expected: f64, tolerance: f64, what: &str) {
    let error = (measured - expected).abs() / expected.abs();
    assert!(error <= tolerance, "{what}: {measured} against {expected}");
}

/// Check that a figure is past its limit, and close to it
fn assert_just_past(label: &str, measured: f64, limit: f64, below: bool) {
    let past = if below { measured < limit } else { measured > limit };
    println!("{label}: {measured} against the limit of {limit}");
    assert!(past, "{label}: {measured} does not pass the limit of {limit}");
    assert!(
        ((measured - limit) / limit).abs() < 0.03,
        "{label}: {measured} is not just past {limit}"
    );
}

#[test]
fn loop_matches_hand_calculation() {
    let run = passing("loop-hand", LOOP, TWO_POLE, BIAS);
    let (ugf, pm, low_db) = hand_loop(TWO_POLE);
    println!("loop-hand: hand {ugf:.4} MHz, {pm:.3} deg, {low_db:.3} dB at 100 Hz");
    assert_close(run.figure("loop_ugf_mhz"), ugf, 0.02, "loop_ugf_mhz");
    let pm_error = run.figure("pm_deg") - pm;
    assert!(pm_error.abs() < 1.0, "pm_deg off by {pm_error} deg");
    let low_error = run.figure("loop_gain_db") - low_db;
    assert!(low_error.abs() < 0.1, "loop_gain_db off by {low_error} dB");
}

#[test]
fn gain_min_picks_the_low_end() {
    check_gain_levels("gain-low-end", "tests/cases/amp_stub_gain_low_end.spice", "gain_0v8_db");
}

#[test]
fn gain_min_picks_the_high_end() {
    check_gain_levels("gain-high-end", "tests/cases/amp_stub_gain_high_end.spice", "gain_2v2_db");
}

/// Check every level against the stub and that gain_min_db is the named, least level
fn check_gain_levels(label: &str, stub: &str, least: &str) {
    let run = passing(label, GAIN, stub, BIAS);
    let mut expected_min = f64::INFINITY;
    for (name, level) in [("0v8", 0.8), ("1v0", 1.0), ("1v5", 1.5), ("2v0", 2.0), ("2v2", 2.2)] {
        let expected = hand_gain(stub, level);
        let measured = run.figure(&format!("gain_{name}_db"));
        println!("{label}: {level} V out, {measured:.4} dB against {expected:.4} dB");
        assert!((measured - expected).abs() < 0.01, "{label}: gain at {level} V");
        expected_min = expected_min.min(expected);
    }
    let gain_min = run.figure("gain_min_db");
    assert!((gain_min - expected_min).abs() < 0.01, "{label}: gain_min_db {gain_min}");
    assert_eq!(gain_min, run.figure(least), "{label}: gain_min_db is not {least}");
    assert!((run.figure("out_low_v") - 0.8).abs() < 0.01);
    assert!((run.figure("out_high_v") - 2.2).abs() < 0.01);
}

#[test]
fn gain_refuses_a_clipped_level() {
    let stub = "tests/cases/amp_stub_clipped.spice";
    let run = simulate("clipped", GAIN, None, stub, BIAS);
    assert_refused("clipped", &run, figures_of(GAIN), "against the level of 2.2 V");
}

#[test]
fn gain_just_under_its_limit() {
    let stub = "tests/cases/amp_stub_gain_short.spice";
    let run = passing("gain-short", GAIN, stub, BIAS);
    let gain_min = run.figure("gain_min_db");
    assert!((gain_min - hand_gain(stub, 1.0)).abs() < 0.01);
    assert_just_past("gain-short", gain_min, GAIN_MIN_DB, true);
}

#[test]
fn ugf_just_under_its_limit() {
    let stub = "tests/cases/amp_stub_ugf_short.spice";
    let run = passing("ugf-short", LOOP, stub, BIAS);
    let (ugf, pm, _) = hand_loop(stub);
    assert_close(run.figure("loop_ugf_mhz"), ugf, 0.02, "loop_ugf_mhz");
    assert!(run.figure("pm_deg") > PM_MIN_DEG && pm > PM_MIN_DEG);
    assert_just_past("ugf-short", run.figure("loop_ugf_mhz"), UGF_MIN_MHZ, true);
}

#[test]
fn pm_just_under_its_limit() {
    let stub = "tests/cases/amp_stub_pm_short.spice";
    let run = passing("pm-short", LOOP, stub, BIAS);
    let (ugf, pm, _) = hand_loop(stub);
    assert!((run.figure("pm_deg") - pm).abs() < 1.0);
    assert!(run.figure("loop_ugf_mhz") > UGF_MIN_MHZ && ugf > UGF_MIN_MHZ);
    assert_just_past("pm-short", run.figure("pm_deg"), PM_MIN_DEG, true);
}

#[test]
fn supply_just_over_its_limit() {
    let stub = "tests/cases/amp_stub_supply_high.spice";
    let run = passing("supply-high", SUPPLY, stub, BIAS);
    assert_close(run.figure("supply_ua"), hand_supply(stub, BIAS), 1e-3, "supply_ua");
    assert_just_past("supply-high", run.figure("supply_ua"), SUPPLY_MAX_UA, false);
}

#[test]
fn skew_current_just_over_its_limit() {
    let stub = "tests/cases/amp_stub_skew_leak.spice";
    let run = passing("skew-leak", SUPPLY, stub, BIAS);
    let expected = amplifier_parameters(stub)["iskew"] * 1e6;
    assert_close(run.figure("skew_ua"), expected, 1e-3, "skew_ua");
    assert!(run.figure("pd_ua").abs() < 1e-3, "the skew current leaks into pd_ua");
    assert_just_past("skew-leak", run.figure("skew_ua"), SKEW_MAX_UA, false);
}

#[test]
fn pd_current_just_over_its_limit() {
    let stub = "tests/cases/amp_stub_pd_leak.spice";
    let run = passing("pd-leak", SUPPLY, stub, BIAS);
    let expected = amplifier_parameters(stub)["ipd"] * 1e6;
    assert_close(run.figure("pd_ua"), expected, 1e-3, "pd_ua");
    assert_close(run.figure("supply_ua"), hand_supply(stub, BIAS), 1e-3, "supply_ua");
    assert_just_past("pd-leak", run.figure("pd_ua"), PD_MAX_UA, false);
}

#[test]
fn startup_just_over_its_limit() {
    let bias = "tests/cases/amp_stub_bias_slow.spice";
    let run = passing("startup-slow", SUPPLY, TWO_POLE, bias);
    assert_close(run.figure("startup_us"), hand_startup(bias), 5e-3, "startup_us");
    assert_just_past("startup-slow", run.figure("startup_us"), STARTUP_MAX_US, false);
}

#[test]
fn offset_just_over_its_limit() {
    let stub = "tests/cases/amp_stub_offset_high.spice";
    let run = passing("offset-high", OFFSET, stub, BIAS);
    assert_near(run.figure("offset_mv"), hand_offset(stub), 1e-3, "offset_mv");
    assert_just_past("offset-high", run.figure("offset_mv"), OFFSET_MAX_MV, false);
}

#[test]
fn startup_ignores_the_spike_of_the_pd_edge() {
    let bias = "tests/cases/amp_stub_bias_glitch.spice";
    let run = passing("startup-glitch", SUPPLY, TWO_POLE, bias);
    let expected = hand_startup(bias);
    println!("startup-glitch: startup {:.4} us against {expected:.4} us", run.figure("startup_us"));
    assert_close(run.figure("startup_us"), expected, 5e-3, "startup_us");
}

#[test]
fn startup_matches_the_stub_delay() {
    let bias = "tests/cases/amp_stub_bias_delay.spice";
    let run = passing("startup-delay", SUPPLY, TWO_POLE, bias);
    let expected = hand_startup(bias);
    let (startup, settle) = (run.figure("startup_us"), run.figure("settle_us"));
    println!("startup-delay: startup {startup:.4} us against {expected:.4} us, settle {settle:.4} us");
    assert_close(startup, expected, 5e-3, "startup_us");

    // the stub's loop is within 1 LSB before its bias reaches 90 %, at RC ln 10
    let ninety = expected * 10.0_f64.ln() / 2.0_f64.ln();
    assert!(settle > 0.0 && settle < ninety, "settle_us {settle} against {ninety}");
    assert_close(run.figure("supply_ua"), hand_supply(TWO_POLE, bias), 1e-3, "supply_ua");
    assert!(run.figure("pd_ua").abs() < 1e-3, "pd_ua of a stub without leakage");
}

#[test]
fn offset_matches_the_stub() {
    let stub = "tests/cases/amp_stub_offset.spice";
    let run = passing("offset", OFFSET, stub, BIAS);
    let expected = hand_offset(stub);
    println!("offset: {} mV against {expected:.5} mV", run.figure("offset_mv"));
    assert_near(run.figure("offset_mv"), expected, 1e-3, "offset_mv");
}

#[test]
fn open_output_fails() {
    let stub = "tests/cases/amp_stub_open.spice";
    for bench in BENCHES {
        let label = format!("open-{}", bench.trim_start_matches("benches/").trim_end_matches(".sp"));
        let run = simulate(&label, bench, None, stub, BIAS);
        assert_refused(&label, &run, figures_of(bench), "error:");
    }
}

#[test]
fn truncated_decks_fail() {
    for bench in BENCHES {
        let label = format!("truncated-{}", bench.trim_start_matches("benches/").trim_end_matches(".sp"));
        let deck = first_half(&read(&project(bench)));
        let run = simulate(&label, bench, Some(&deck), TWO_POLE, BIAS);
        for name in figures_of(bench) {
            assert!(
                !run.figures.contains_key(*name),
                "{label}: a truncated bench printed {name}:\n{}",
                run.log
            );
        }
        println!("{label}: no figures, as expected");
    }
}

#[test]
fn dead_bias_fails() {
    let bias = "tests/cases/amp_stub_bias_dead.spice";
    let run = simulate("dead-bias", SUPPLY, None, TWO_POLE, bias);
    assert_refused("dead-bias", &run, &["startup_us", "settle_us"], "error: the bias never starts");
}

#[test]
fn starved_bias_fails() {
    let bias = "tests/cases/amp_stub_bias_starved.spice";
    let run = simulate("starved-bias", SUPPLY, None, TWO_POLE, bias);
    assert_refused("starved-bias", &run, figures_of(SUPPLY), "error: the bias never starts or is starved");
}

#[test]
fn bias_that_never_leaves_power_down_fails() {
    let bias = "tests/cases/amp_stub_bias_stuck.spice";
    let run = simulate("stuck-bias", SUPPLY, None, TWO_POLE, bias);
    assert_refused(
        "stuck-bias",
        &run,
        figures_of(SUPPLY),
        "error: the bias never starts or is starved, ",
    );
    assert!(run.log.contains("uA at the end"), "refused before the transient:\n{}", run.log);
}

#[test]
fn loop_without_unity_crossing_fails() {
    let stub = "tests/cases/amp_stub_no_crossing.spice";
    let run = simulate("no-crossing", LOOP, None, stub, BIAS);
    assert_refused(
        "no-crossing",
        &run,
        figures_of(LOOP),
        "error: the loop gain never crosses unity",
    );
}

#[test]
fn missing_amplifier_fails() {
    let run = simulate("missing-amplifier", OFFSET, None, ARRAY, BIAS);
    assert_refused("missing-amplifier", &run, figures_of(OFFSET), "unknown subckt");
}

#[test]
fn spice_numbers_scale() {
    for (text, value) in [("1meg", 1e6), ("100k", 1e5), ("0.5p", 0.5e-12), ("1.02u", 1.02e-6), ("-0.3m", -0.3e-3), ("2", 2.0), ("1e9", 1e9)] {
        assert!((spice_number(text) - value).abs() <= 1e-12 * value.abs(), "{text}");
    }
}

/// The bench breaks the loop at INN. Tian's method holds at any break of a single loop, so the
/// same loop broken at OUT must give the same crossing and margin: a second simulation of the
/// real amplifier, on the schematic netlists that `make schematics` writes, at tt.
#[test]
fn loop_broken_at_out_agrees_with_the_bench() {
    let cells = [
        "build/schematic/amplifier.spice",
        "build/schematic/bias.spice",
        "spice/cap_array_u3_29x18_cs2_d8.spice",
    ];
    for cell in &cells[..2] {
        assert!(project(cell).is_file(), "{cell} is missing; run make schematics first");
    }
    let bench = read(&project(LOOP));
    let moved = [
        ("Xamp INP INN OUT IBIAS PD PDB VDD VSS amplifier", "Xamp INP SUM OUTA IBIAS PD PDB VDD VSS amplifier"),
        ("VTIAN SUM INN dc 0 ac 1", "VTIAN OUTA OUT dc 0 ac 1"),
        ("ITIAN 0 INN dc 0 ac 0", "ITIAN 0 OUT dc 0 ac 0"),
        ("let vx = v(INN)", "let vx = v(OUT)"),
    ];
    let mut at_out = bench.clone();
    for (from, to) in moved {
        assert!(at_out.contains(from), "{LOOP} no longer holds '{from}'");
        at_out = at_out.replace(from, to);
    }

    let header = header(&cells).replace(&format!("cload={CLOAD}"), "cload=5.2e-12");
    let names = ["loop_ugf_mhz", "pm_deg"];
    let at_inn = common::simulate("loop-inn", &bench, &header);
    let at_out = common::simulate("loop-out", &at_out, &header);
    assert!(at_inn.printed(&names), "the bench at INN:\n{}", at_inn.log);
    assert!(at_out.printed(&names), "the loop at OUT:\n{}", at_out.log);
    let (ugf_inn, ugf_out) = (at_inn.figure("loop_ugf_mhz"), at_out.figure("loop_ugf_mhz"));
    let (pm_inn, pm_out) = (at_inn.figure("pm_deg"), at_out.figure("pm_deg"));
    println!("loop at INN: {ugf_inn:.3} MHz, {pm_inn:.2} deg; at OUT: {ugf_out:.3} MHz, {pm_out:.2} deg");
    assert_close(ugf_out, ugf_inn, 0.02, "loop_ugf_mhz");
    assert!((pm_out - pm_inn).abs() < 1.0, "pm_deg: {pm_out} at OUT against {pm_inn} at INN");
}
