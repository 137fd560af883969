//! Capacitor array bench

mod common;

use std::path::Path;

use common::{assert_close, first_half, kit_ngspice, project, read, Run};

const CELL_NETLIST: &str = "spice/cap_array_u3_29x18_cs2_d8.spice";
const BENCH: &str = "benches/cap_array.sp";
const FIGURES: [&str; 3] = ["cs_ff", "ci_ff", "ratio_error_pct"];

/// Capacitor models of the typical corner and the cell under test
fn header(cell: Option<&Path>) -> String {
    let models = kit_ngspice().join("models/cornerCAP.lib");
    let mut text = format!(".lib {} cap_typ\n.temp 27\n", models.display());
    if let Some(cell) = cell {
        text.push_str(&format!(".include {}\n", cell.display()));
    }
    text
}

fn simulate(label: &str, deck: &str, cell: Option<&Path>) -> Run {
    common::simulate(label, deck, &header(cell))
}

fn bench() -> String {
    read(&project(BENCH))
}

/// Lower and upper limit of the array_ratio row of the gallery's configuration
fn ratio_limits() -> (f64, f64) {
    let config = read(&project("signoff/primitives.toml"));
    let row = config
        .split("[[spec]]")
        .find(|block| block.contains("name = \"array_ratio\""))
        .expect("signoff/primitives.toml has no array_ratio row");
    let value = |key: &str| -> f64 {
        let line = row
            .lines()
            .find(|line| line.trim_start().starts_with(&format!("{key} =")))
            .unwrap_or_else(|| panic!("the array_ratio row has no {key}"));
        line.split('=').nth(1).unwrap().trim().parse().unwrap()
    };
    (value("min"), value("max"))
}

#[test]
fn ratio_matches_hand_calculation() {
    let run = simulate("hand", &bench(), Some(&project("tests/cases/cap_array_stub_hand.spice")));
    assert!(run.printed(&FIGURES), "the bench failed on the stub:\n{}", run.log);

    // Cs is 20 fF and 8 fF written in both orders; capacitors to other nets see no drive
    let expected = 100.0 * (256.0 * 28.0 / 7200.0 - 1.0);
    println!("hand: Cs 28 fF, Ci 7200 fF, ratio error {expected:.4} %");
    assert_close(run.figure("cs_ff"), 28.0, 1e-3, "cs_ff");
    assert_close(run.figure("ci_ff"), 7200.0, 1e-3, "ci_ff");
    assert!((run.figure("ratio_error_pct") - expected).abs() < 1e-3);
}

#[test]
fn ratio_of_the_schematic_is_that_of_the_units() {
    let run = simulate("schematic", &bench(), Some(&project(CELL_NETLIST)));
    assert!(run.printed(&FIGURES), "the bench failed on the schematic:\n{}", run.log);

    // two and 512 units of 1.5 fF/um2 times 9 um2 plus 0.04 fF/um times 12 um
    let unit = 1.5 * 9.0 + 0.04 * 12.0;
    println!("hand: unit {unit:.2} fF, Cs {:.2} fF, Ci {:.2} fF", 2.0 * unit, 512.0 * unit);
    assert_close(run.figure("cs_ff"), 2.0 * unit, 1e-3, "cs_ff");
    assert_close(run.figure("ci_ff"), 512.0 * unit, 1e-3, "ci_ff");
    assert!(run.figure("ratio_error_pct").abs() < 1e-3);
}

#[test]
fn ratio_just_past_each_limit() {
    let (low, high) = ratio_limits();
    for (label, stub, expected) in [
        ("high", "tests/cases/cap_array_stub_high.spice", 0.37),
        ("low", "tests/cases/cap_array_stub_low.spice", -0.37),
    ] {
        let run = simulate(label, &bench(), Some(&project(stub)));
        assert!(run.printed(&FIGURES), "{label} failed:\n{}", run.log);
        let ratio = run.figure("ratio_error_pct");
        println!("{label}: ratio error {ratio:.4} % against the row's {low} % to {high} %");
        assert!((ratio - expected).abs() < 1e-3, "{label}: {ratio}");
        assert!(ratio < low || ratio > high, "{label} lies inside the limits");
        assert!((ratio - low).abs() < 0.02 || (ratio - high).abs() < 0.02, "{label} is not just past a limit");
    }
}

#[test]
fn missing_cs_fails() {
    let run = simulate("open", &bench(), Some(&project("tests/cases/cap_array_stub_open.spice")));
    assert!(!run.exited_cleanly, "ngspice exited cleanly without Cs:\n{}", run.log);
    assert!(!run.figures.contains_key("ratio_error_pct"), "a ratio was printed without Cs");
    assert!(run.log.contains("error: no capacitance"), "failed for another reason:\n{}", run.log);
    println!("open: refused as expected");
}

#[test]
fn missing_cell_fails() {
    let run = simulate("missing-cell", &bench(), None);
    assert!(!run.printed(&FIGURES), "a bench without its cell passed:\n{}", run.log);
    assert!(run.log.contains("unknown subckt"), "failed for another reason:\n{}", run.log);
    println!("missing-cell: refused as expected");
}

#[test]
fn truncated_deck_fails() {
    let run = simulate("truncated", &first_half(&bench()), Some(&project(CELL_NETLIST)));
    assert!(!run.figures.contains_key("ratio_error_pct"), "a truncated bench printed a ratio");
    println!("truncated: no ratio, as expected");
}
