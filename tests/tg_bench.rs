//! Transmission gate bench

mod common;

use std::path::Path;

use common::{assert_close, first_half, kit_ngspice, project, read, Run};

const CELL_NETLIST: &str = "spice/tgate_hv_n0p3x0p45_p0p3x0p45.spice";
const BENCH: &str = "benches/tg.sp";

/// Model section, supply and temperature of the typical corner
fn header(cell: Option<&Path>) -> String {
    let models = kit_ngspice().join("models/cornerMOShv.lib");
    let mut text = format!(
        ".lib {} mos_tt\n.option seed=1\n.temp 27\n.param vdd=3.3\n",
        models.display()
    );
    if let Some(cell) = cell {
        text.push_str(&format!(".include {}\n", cell.display()));
    }
    text
}

/// True only when both judged figures were printed
fn passed(run: &Run) -> bool {
    run.printed(&["ron_kohm", "leak_pa"])
}

fn simulate(label: &str, deck: &str, cell: Option<&Path>) -> Run {
    common::simulate(label, deck, &header(cell))
}

fn bench() -> String {
    read(&project(BENCH))
}

/// Run the bench on a stub and check that ron_kohm is the larger level
fn check_pick(label: &str, stub: &str, at_1v00: f64, at_1v25: f64) {
    let run = simulate(label, &bench(), Some(&project(stub)));
    assert!(passed(&run), "{label} did not pass:\n{}", run.log);
    assert_close(run.figure("ron_1v00_kohm"), at_1v00, 1e-3, "ron at 1.00 V");
    assert_close(run.figure("ron_1v25_kohm"), at_1v25, 1e-3, "ron at 1.25 V");
    assert_close(run.figure("ron_kohm"), at_1v00.max(at_1v25), 1e-3, "ron_kohm");
    println!("{label}: ron_kohm {} is the larger level", run.figure("ron_kohm"));
}

#[test]
fn ron_picks_the_1v00_level_when_larger() {
    check_pick(
        "pick-1v00",
        "tests/cases/tg_stub_larger_at_1v00.spice",
        30.0,
        20.0,
    );
}

#[test]
fn ron_picks_the_1v25_level_when_larger() {
    check_pick(
        "pick-1v25",
        "tests/cases/tg_stub_larger_at_1v25.spice",
        12.0,
        27.0,
    );
}

#[test]
fn missing_cell_fails() {
    let run = simulate("missing-cell", &bench(), None);
    assert!(!passed(&run), "a bench without its cell passed:\n{}", run.log);
    assert!(!run.exited_cleanly, "ngspice exited cleanly without the cell");
    assert!(
        run.log.contains("unknown subckt"),
        "failed for another reason:\n{}",
        run.log
    );
    println!("missing-cell: refused as expected");
}

#[test]
fn open_gate_fails() {
    let run = simulate(
        "open-gate",
        &bench(),
        Some(&project("tests/cases/tg_stub_open.spice")),
    );
    assert!(!passed(&run), "a gate that conducts nothing passed:\n{}", run.log);
    assert!(!run.exited_cleanly, "ngspice exited cleanly on an open gate");
    assert!(
        !run.figures.contains_key("ron_kohm"),
        "an open gate printed ron_kohm"
    );
    assert!(
        run.log.contains("error: no finite on-resistance"),
        "failed for another reason:\n{}",
        run.log
    );
    println!("open-gate: refused as expected");
}

#[test]
fn truncated_deck_fails() {
    let run = simulate("truncated", &first_half(&bench()), Some(&project(CELL_NETLIST)));
    assert!(!passed(&run), "a truncated bench passed:\n{}", run.log);
    assert!(
        !run.figures.contains_key("ron_kohm"),
        "a truncated bench printed ron_kohm"
    );
    assert!(
        !run.figures.contains_key("leak_pa"),
        "a truncated bench printed leak_pa"
    );
    println!("truncated: no figures, as expected");
}

#[test]
fn ron_matches_hand_calculation_at_tt() {
    let nmos = simulate("hand-nmos", &read(&project("tests/cases/tg_nmos_alone.sp")), None);
    let pmos = simulate("hand-pmos", &read(&project("tests/cases/tg_pmos_alone.sp")), None);
    assert!(
        nmos.exited_cleanly && pmos.exited_cleanly,
        "a device run failed:\n{}\n{}",
        nmos.log,
        pmos.log
    );

    // combine the two channels in parallel at each level
    let mut expected_kohm: f64 = 0.0;
    for level in ["1v00", "1v25"] {
        let key = format!("id_{level}_a");
        let r_n = nmos.figure("vds_v") / nmos.figure(&key);
        let r_p = pmos.figure("vds_v") / pmos.figure(&key);
        let r = r_n * r_p / (r_n + r_p) / 1e3;
        println!(
            "hand: {level} R_n {:.3} kOhm, R_p {:.3} kOhm, parallel {r:.3} kOhm",
            r_n / 1e3,
            r_p / 1e3
        );
        expected_kohm = expected_kohm.max(r);
    }

    let run = simulate("hand-bench", &bench(), Some(&project(CELL_NETLIST)));
    assert!(passed(&run), "the bench failed on the schematic:\n{}", run.log);
    let measured = run.figure("ron_kohm");
    println!("hand: bench ron_kohm {measured:.3} kOhm, hand {expected_kohm:.3} kOhm");
    assert_close(
        measured,
        expected_kohm,
        0.10,
        "ron_kohm against the hand calculation",
    );
}

/// Run the bench on a stub and check that leak_pa is the larger of the two currents
fn check_leak_pick(label: &str, stub: &str, into_a: f64, into_b: f64) {
    let run = simulate(label, &bench(), Some(&project(stub)));
    assert!(passed(&run), "{label} did not pass:\n{}", run.log);
    assert_close(run.figure("leak_a_pa"), into_a, 1e-2, "current into A");
    assert_close(run.figure("leak_b_pa"), into_b, 1e-2, "current into B");
    assert_close(run.figure("leak_pa"), into_a.max(into_b), 1e-2, "leak_pa");
    println!("{label}: leak_pa {} is the larger current", run.figure("leak_pa"));
}

#[test]
fn leak_picks_the_a_side_when_larger() {
    check_leak_pick("leak-a", "tests/cases/tg_stub_leak_larger_at_a.spice", 8.0, 1.0);
}

#[test]
fn leak_picks_the_b_side_when_larger() {
    check_leak_pick("leak-b", "tests/cases/tg_stub_leak_larger_at_b.spice", 2.0, 4.0);
}

const RESET_BENCH: &str = "benches/reset_switch.sp";

#[test]
fn reset_switch_reads_both_ends_of_the_range() {
    let run = simulate("reset-switch", &read(&project(RESET_BENCH)), Some(&project("tests/cases/reset_switch_stub.spice")));
    assert!(run.printed(&["reset_ron_1v00_kohm", "reset_ron_2v00_kohm"]), "{}", run.log);
    assert_close(run.figure("reset_ron_1v00_kohm"), 3.4, 1e-3, "ron at 1.00 V");
    assert_close(run.figure("reset_ron_2v00_kohm"), 12.4, 1e-3, "ron at 2.00 V");
    println!("reset-switch: 3.4 and 12.4 kOhm read back");
}

#[test]
fn reset_switch_that_conducts_nothing_or_is_missing_fails() {
    for (label, cell) in [("reset-open", Some(project("tests/cases/reset_switch_stub_open.spice"))), ("reset-missing", None)] {
        let run = simulate(label, &read(&project(RESET_BENCH)), cell.as_deref());
        assert!(!run.printed(&["reset_ron_1v00_kohm"]), "{label} printed a figure:\n{}", run.log);
        assert!(!run.exited_cleanly, "{label}: ngspice exited cleanly");
        println!("{label}: refused as expected");
    }
}
