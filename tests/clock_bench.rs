//! Clock generator bench

mod common;

use std::collections::BTreeMap;

use common::{assert_refused, first_half, kit_ngspice, pairs, project, read, Run};

const BENCH: &str = "benches/clock.sp";
const GATE: &str = "spice/tgate_hv_n0p3x0p45_p0p3x0p45.spice";
const MODEL: &str = "tests/cases/clock_stub_model.spice";
const STUB: &str = "tests/cases/clock_stub.spice";

const VDD: f64 = 3.3;
const FCLK: f64 = 10e6;
const EDGE_NS: f64 = 1.0;

// limits of the clock generator's rows
const DEAD_MIN_NS: f64 = 1.0;
const LEAD_MIN_NS: f64 = 0.5;
const P2_MIN_NS: f64 = 40.0;
const RESET_MAX_NS: f64 = 10.0;
const RELEASE_MAX_NS: f64 = 10.0;
const PD_OFF_MAX_NS: f64 = 10.0;
const PD_PEAK_MAX_V: f64 = 0.33;

const TOLERANCE_NS: f64 = 0.05;
const TOLERANCE_V: f64 = 1e-3;

const FIGURES: [&str; 13] = [
    "dead_rise_ns",
    "dead_fall_ns",
    "lead_p1e_ns",
    "lead_p2e_ns",
    "p2_min_ns",
    "reset_low_ns",
    "reset_high_ns",
    "reset_p2_off_ns",
    "release_min_ns",
    "release_max_ns",
    "p2_release_min_ns",
    "pd_p2_off_ns",
    "pd_p2_peak_v",
];

/// The deck's transient, and the same with the step capped at 0.1 ns
///
/// The stub's edges are straight ramps with sharp corners, which the truncation error cannot see,
/// so at a 1 ns step a corner that a delay line puts 10 ns or more after a source's edge falls
/// between two time points and moves a crossing by up to 0.1 ns. Every test but the passing stub's
/// runs the finer step.
const DECK_STEP: &str = "tran 0.1n $&run_end 0 1n";
const FINE_STEP: &str = "tran 0.1n $&run_end 0 0.1n";

/// Models, seed, temperature and parameters of the typical corner, then the cells
fn header(fclk: f64, cells: &[&str]) -> String {
    let models = kit_ngspice().join("models/cornerMOShv.lib");
    let mut text = format!(
        ".lib {} mos_tt\n.option seed=1\n.temp 27\n.param vdd={VDD} cload=5e-12 fclk={fclk} steps=1024\n",
        models.display()
    );
    for cell in cells {
        text.push_str(&format!(".include {}\n", project(cell).display()));
    }
    text
}

/// The bench as committed, or with the finer step
fn deck(fine: bool) -> String {
    let text = read(&project(BENCH));
    assert!(text.contains(DECK_STEP), "{BENCH} no longer holds '{DECK_STEP}'");
    if fine {
        text.replace(DECK_STEP, FINE_STEP)
    } else {
        text
    }
}

/// Run the bench at the finer step on a stub and the gallery's transmission gate
fn simulate(label: &str, stub: &str, fclk: f64) -> Run {
    common::simulate(label, &deck(true), &header(fclk, &[GATE, stub]))
}

/// Parameters of a stub: the model's defaults, overridden on the stub's instance line
fn parameters(stub: &str) -> BTreeMap<String, f64> {
    let model = read(&project(MODEL));
    let defaults = model
        .lines()
        .skip_while(|line| !line.starts_with(".subckt clock_stub "))
        .skip(1)
        .take_while(|line| line.starts_with('+'));
    let mut parameters = pairs(defaults);
    assert!(parameters.len() > 20, "{MODEL} lost its parameters");
    let text = read(&project(stub));
    let instance = text
        .lines()
        .filter(|line| line.starts_with('X') && line.contains("clock_stub"));
    parameters.extend(pairs(instance));
    parameters
}

/// Figures that the bench must print for a retimed stub, from its delays
fn hand(stub: &str, fclk: f64) -> BTreeMap<&'static str, f64> {
    let p = parameters(stub);
    let ns = |name: &str| p[name] * 1e9;
    let least = |names: &[&str]| names.iter().map(|name| ns(name)).fold(f64::INFINITY, f64::min);
    let most = |names: &[&str]| names.iter().map(|name| ns(name)).fold(f64::NEG_INFINITY, f64::max);
    let half_period = 0.5e9 / fclk;

    // phases, each group closing after the last of the other group opened
    let p1_closed = least(&["p1_on", "p1b_on", "p1e_on", "p1eb_on"]);
    let p1_opened = most(&["p1_off", "p1b_off", "p1e_off", "p1eb_off"]);
    let p2_closed = least(&["p2_on", "p2b_on", "p2e_on", "p2eb_on"]);
    let p2_opened = most(&["p2_off", "p2b_off", "p2e_off", "p2eb_off"]);
    let p2_width = half_period - ns("p2_on") + ns("p2_off");
    let mut figures = BTreeMap::from([
        ("dead_rise_ns", p2_closed - p1_opened),
        ("dead_fall_ns", p1_closed - p2_opened),
        ("lead_p1e_ns", least(&["p1_off", "p1b_off"]) - most(&["p1e_off", "p1eb_off"])),
        ("lead_p2e_ns", least(&["p2_off", "p2b_off"]) - most(&["p2e_off", "p2eb_off"])),
        ("p2_min_ns", p2_width),
    ]);

    // reset, and its release on the falling ramp, early / (2 vdd) of an edge ahead of the crossing
    let release = ns("rsti_release") - p["early"] / (2.0 * VDD) * EDGE_NS;
    figures.insert("reset_low_ns", ns("rsti_set"));
    figures.insert("reset_high_ns", ns("rsti_set"));
    figures.insert("reset_p2_off_ns", ns("hold_set"));
    figures.insert("release_min_ns", release);
    figures.insert("release_max_ns", release);

    // the first P2 after a release starts when both the clock and the hold allow it
    let first = 2.0 * half_period + ns("p2_off") - (half_period + ns("p2_on")).max(ns("hold_release"));
    let runt = p["runt"] > 0.1 && p["runt"] < 0.5;
    figures.insert("p2_release_min_ns", if runt { 0.0 } else { first.min(p2_width) });

    // PD stops the clock and sets the hold pd_delay after it rises, and P2 opens on the earlier
    let hold = |name: &str| if p["pd_reset"] > 0.5 { ns(name).min(ns("hold_set")) } else { ns(name) };
    figures.insert("pd_p2_off_ns", ns("pd_delay") + hold("p2_off").max(hold("p2e_off")));

    // a reset from PD that ends with PD lets P2 close again before CLK falls
    let released_early = p["pd_retime"] < 0.5;
    figures.insert("pd_p2_peak_v", if released_early { VDD } else { p["pd_leak"] });
    figures
}

/// Check that the bench printed every figure, each equal to the stub's
fn assert_figures(label: &str, run: &Run, expected: &BTreeMap<&'static str, f64>) {
    assert!(run.printed(&FIGURES), "{label}: the bench did not print its figures:\n{}", run.log);
    assert!(!run.log.contains("error:"), "{label}: the bench printed an error:\n{}", run.log);
    for (name, value) in expected {
        let measured = run.figure(name);
        let tolerance = if name.ends_with("_v") { TOLERANCE_V } else { TOLERANCE_NS };
        println!("{label}: {name} {measured} against {value:.4}");
        assert!(
            (measured - value).abs() <= tolerance,
            "{label}: {name} is {measured}, the stub sets {value:.4}"
        );
    }
}

/// Run a stub, check its figures and return the run
fn matching(label: &str, stub: &str) -> Run {
    let run = simulate(label, stub, FCLK);
    assert_figures(label, &run, &hand(stub, FCLK));
    run
}

/// Check that a figure lies past its limit, by no more than a margin
fn assert_past(label: &str, run: &Run, name: &str, limit: f64, below: bool, margin: f64) {
    let measured = run.figure(name);
    let past = if below { limit - measured } else { measured - limit };
    println!("{label}: {name} {measured} against the limit of {limit}");
    assert!(past > 0.0, "{label}: {name} {measured} does not pass the limit of {limit}");
    assert!(past <= margin, "{label}: {name} {measured} is not just past {limit}");
}

/// Check a stub past one limit, with all its figures as set
fn check_past(label: &str, stub: &str, name: &str, limit: f64, below: bool, margin: f64) {
    let run = matching(label, stub);
    assert_past(label, &run, name, limit, below, margin);
}

#[test]
fn passing_stub_matches_its_delays() {
    // run the deck exactly as committed
    let run = common::simulate("passing", &deck(false), &header(FCLK, &[GATE, STUB]));
    assert_figures("passing", &run, &hand(STUB, FCLK));

    // check that it meets every limit
    for name in ["dead_rise_ns", "dead_fall_ns"] {
        assert!(run.figure(name) >= DEAD_MIN_NS, "passing: {name}");
    }
    for name in ["lead_p1e_ns", "lead_p2e_ns"] {
        assert!(run.figure(name) >= LEAD_MIN_NS, "passing: {name}");
    }
    for name in ["p2_min_ns", "p2_release_min_ns"] {
        assert!(run.figure(name) >= P2_MIN_NS, "passing: {name}");
    }
    for name in ["reset_low_ns", "reset_high_ns", "reset_p2_off_ns"] {
        assert!(run.figure(name) <= RESET_MAX_NS, "passing: {name}");
    }
    assert!(run.figure("release_min_ns") >= 0.0, "passing: release_min_ns");
    assert!(run.figure("release_max_ns") <= RELEASE_MAX_NS, "passing: release_max_ns");
    assert!(run.figure("pd_p2_off_ns") <= PD_OFF_MAX_NS, "passing: pd_p2_off_ns");
    assert!(run.figure("pd_p2_peak_v") <= PD_PEAK_MAX_V, "passing: pd_p2_peak_v");
}

#[test]
fn stimulus_scales_with_the_clock() {
    let fclk = 12.5e6;
    let run = simulate("fclk-12m5", STUB, fclk);
    assert_figures("fclk-12m5", &run, &hand(STUB, fclk));
}

#[test]
fn dead_rise_is_the_smaller() {
    let run = matching("rise-small", "tests/cases/clock_stub_rise_small.spice");
    assert!(run.figure("dead_rise_ns") + 0.25 < run.figure("dead_fall_ns"));
}

#[test]
fn dead_fall_is_the_smaller() {
    let run = matching("fall-small", "tests/cases/clock_stub_fall_small.spice");
    assert!(run.figure("dead_fall_ns") + 0.25 < run.figure("dead_rise_ns"));
}

#[test]
fn dead_rise_takes_the_later_of_p1_and_p1b() {
    // P1B opens last in the default stub, P1 in the other
    let p1_last = "tests/cases/clock_stub_p1_last.spice";
    for (stub, last, other) in [(STUB, "p1b_off", "p1_off"), (p1_last, "p1_off", "p1b_off")] {
        let p = parameters(stub);
        assert!(p[last] > p[other] + 0.05e-9, "{stub}: {last} does not open last");
        let first_on = ["p2_on", "p2b_on", "p2e_on", "p2eb_on"]
            .map(|name| p[name])
            .into_iter()
            .fold(f64::INFINITY, f64::min);
        let expected = (first_on - p[last]) * 1e9;
        let label = format!("last-{last}");
        let run = matching(&label, stub);
        assert!((run.figure("dead_rise_ns") - expected).abs() <= TOLERANCE_NS, "{label}: dead_rise_ns");
    }
}

#[test]
fn dead_rise_just_under_its_limit() {
    let stub = "tests/cases/clock_stub_dead_rise_short.spice";
    check_past("dead-rise-short", stub, "dead_rise_ns", DEAD_MIN_NS, true, 0.1);
}

#[test]
fn dead_fall_just_under_its_limit() {
    let stub = "tests/cases/clock_stub_dead_fall_short.spice";
    check_past("dead-fall-short", stub, "dead_fall_ns", DEAD_MIN_NS, true, 0.1);
}

#[test]
fn lead_p1e_just_under_its_limit() {
    let stub = "tests/cases/clock_stub_lead_p1e_short.spice";
    check_past("lead-p1e-short", stub, "lead_p1e_ns", LEAD_MIN_NS, true, 0.1);
}

#[test]
fn lead_p2e_just_under_its_limit() {
    let stub = "tests/cases/clock_stub_lead_p2e_short.spice";
    check_past("lead-p2e-short", stub, "lead_p2e_ns", LEAD_MIN_NS, true, 0.1);
}

#[test]
fn p2_just_under_its_limit() {
    let stub = "tests/cases/clock_stub_p2_short.spice";
    check_past("p2-short", stub, "p2_min_ns", P2_MIN_NS, true, 0.2);
}

#[test]
fn reset_just_over_its_limit() {
    let stub = "tests/cases/clock_stub_reset_slow.spice";
    let run = matching("reset-slow", stub);
    for name in ["reset_low_ns", "reset_high_ns"] {
        assert_past("reset-slow", &run, name, RESET_MAX_NS, false, 0.2);
    }
}

#[test]
fn reset_p2_off_just_over_its_limit() {
    let stub = "tests/cases/clock_stub_hold_slow.spice";
    check_past("hold-slow", stub, "reset_p2_off_ns", RESET_MAX_NS, false, 0.2);
}

#[test]
fn release_just_over_its_limit() {
    let stub = "tests/cases/clock_stub_release_late.spice";
    check_past("release-late", stub, "release_max_ns", RELEASE_MAX_NS, false, 0.2);
}

#[test]
fn release_just_before_the_clock_edge() {
    let stub = "tests/cases/clock_stub_release_early.spice";
    check_past("release-early", stub, "release_min_ns", 0.0, true, 0.2);
}

#[test]
fn first_p2_after_release_just_under_its_limit() {
    let stub = "tests/cases/clock_stub_first_p2_short.spice";
    let run = matching("first-p2-short", stub);
    assert_past("first-p2-short", &run, "p2_release_min_ns", P2_MIN_NS, true, 0.2);
    assert!(run.figure("p2_min_ns") >= P2_MIN_NS, "first-p2-short: the clocked P2 is short too");
}

#[test]
fn pd_peak_just_over_its_limit() {
    let stub = "tests/cases/clock_stub_pd_leak.spice";
    check_past("pd-leak", stub, "pd_p2_peak_v", PD_PEAK_MAX_V, false, 0.02);
}

#[test]
fn pd_p2_off_just_over_its_limit() {
    let stub = "tests/cases/clock_stub_pd_slow.spice";
    check_past("pd-slow", stub, "pd_p2_off_ns", PD_OFF_MAX_NS, false, 0.2);
}

#[test]
fn p2_before_the_clock_edge_after_power_down_reads_high() {
    let stub = "tests/cases/clock_stub_pd_early_release.spice";
    let run = matching("pd-early-release", stub);
    assert_past("pd-early-release", &run, "pd_p2_peak_v", PD_PEAK_MAX_V, false, VDD);
}

#[test]
fn runt_after_release_counts_as_zero() {
    let run = matching("runt", "tests/cases/clock_stub_runt.spice");
    assert_eq!(run.figure("p2_release_min_ns"), 0.0, "runt: the runt was not counted");
}

#[test]
fn release_that_is_not_retimed_reads_negative() {
    let stub = "tests/cases/clock_stub_not_retimed.spice";
    let run = simulate("not-retimed", stub, FCLK);
    assert!(run.printed(&FIGURES), "not-retimed: no figures:\n{}", run.log);

    // RSTI falls with RST, 5 % to 95 % of a period ahead of the next falling CLK edge
    let period_ns = 1e9 / FCLK;
    let delay_ns = parameters(stub)["rsti_release"] * 1e9;
    let (least, most) = (run.figure("release_min_ns"), run.figure("release_max_ns"));
    println!("not-retimed: release from {least} ns to {most} ns");
    assert!(least < 0.0 && most < 0.0, "not-retimed: a release reads positive");
    assert!((least - (delay_ns - 0.95 * period_ns)).abs() <= TOLERANCE_NS, "not-retimed: release_min_ns");
    assert!((most - (delay_ns - 0.05 * period_ns)).abs() <= TOLERANCE_NS, "not-retimed: release_max_ns");
}

#[test]
fn phase_stuck_low_fails() {
    let run = simulate("p1e-stuck", "tests/cases/clock_stub_p1e_stuck.spice", FCLK);
    assert_refused("p1e-stuck", &run, &FIGURES, "error: p1e does not close its switch");
}

#[test]
fn early_copy_that_never_falls_fails() {
    let run = simulate("p2e-latched", "tests/cases/clock_stub_p2e_latched.spice", FCLK);
    assert_refused("p2e-latched", &run, &FIGURES, "error: p2e does not");
}

#[test]
fn reset_that_never_rises_fails() {
    let run = simulate("rsti-stuck", "tests/cases/clock_stub_rsti_stuck.spice", FCLK);
    assert_refused("rsti-stuck", &run, &FIGURES, "error: RSTI does not");
}

#[test]
fn pdb_that_stays_high_fails() {
    let run = simulate("pdb-stuck", "tests/cases/clock_stub_pdb_stuck.spice", FCLK);
    assert_refused("pdb-stuck", &run, &FIGURES, "error: PDB rises");
}

#[test]
fn power_down_without_reset_fails() {
    let run = simulate("pd-no-reset", "tests/cases/clock_stub_pd_no_reset.spice", FCLK);
    assert_refused("pd-no-reset", &run, &FIGURES, "error: RSTI falls");
}

#[test]
fn p2_low_when_pd_rises_fails() {
    let run = simulate("p2-late", "tests/cases/clock_stub_p2_late.spice", FCLK);
    assert_refused("p2-late", &run, &FIGURES, "error: P2 is not high when PD rises");
}

#[test]
fn missing_clock_generator_fails() {
    let run = common::simulate("missing-clock", &deck(true), &header(FCLK, &[GATE]));
    assert_refused("missing-clock", &run, &FIGURES, "unknown subckt");
}

#[test]
fn truncated_deck_fails() {
    let deck = first_half(&deck(true));
    let run = common::simulate("truncated", &deck, &header(FCLK, &[GATE, STUB]));
    for name in FIGURES {
        assert!(!run.figures.contains_key(name), "truncated: printed {name}:\n{}", run.log);
    }
    println!("truncated: no figures, as expected");
}
