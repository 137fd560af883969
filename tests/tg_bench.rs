//! Transmission gate bench

use std::collections::BTreeMap;
use std::env;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

const KIT: &str = "ihp-sg13g2";
const CELL_NETLIST: &str = "spice/tgate_hv_n0p3x0p45_p0p3x0p45.spice";
const BENCH: &str = "benches/tg.sp";

/// One finished ngspice run
struct Run {
    exited_cleanly: bool,
    log: String,
    figures: BTreeMap<String, f64>,
}

impl Run {
    /// True only when ngspice exited cleanly and printed both judged figures
    fn passed(&self) -> bool {
        self.exited_cleanly && self.figures.contains_key("ron_kohm") && self.figures.contains_key("leak_pa")
    }

    fn figure(&self, name: &str) -> f64 {
        match self.figures.get(name) {
            Some(value) => *value,
            None => panic!("no figure {name} in the run's log:\n{}", self.log),
        }
    }
}

fn project(path: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
}

fn read(path: &Path) -> String {
    fs::read_to_string(path).unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()))
}

fn pdk_root() -> PathBuf {
    PathBuf::from(env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string()))
}

/// The kit's ngspice folder, checked so that a missing kit fails the test
fn kit_ngspice() -> PathBuf {
    let folder = pdk_root().join(KIT).join("libs.tech/ngspice");
    for needed in [".spiceinit", "models/cornerMOShv.lib", "osdi/psp103.osdi"] {
        let path = folder.join(needed);
        assert!(
            path.is_file(),
            "{KIT} is incomplete: {} is missing",
            path.display()
        );
    }
    folder
}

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

/// Parse every "name = number" line that holds a finite number
fn parse_figures(log: &str) -> BTreeMap<String, f64> {
    let mut figures = BTreeMap::new();
    for line in log.lines() {
        let Some((name, value)) = line.trim().split_once(" = ") else {
            continue;
        };
        let is_name = !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
        if let (true, Ok(value)) = (is_name, value.trim().parse::<f64>()) {
            if value.is_finite() {
                figures.insert(name.to_string(), value);
            }
        }
    }
    figures
}

/// Run a deck in its own folder, with the header after its title line
fn simulate(label: &str, deck: &str, cell: Option<&Path>) -> Run {
    let ngspice_folder = kit_ngspice();
    let folder = env::temp_dir().join(format!("gropa-tg-{label}-{}", std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).expect("cannot create the run folder");

    // copy the kit's init, which loads the OSDI models
    fs::copy(ngspice_folder.join(".spiceinit"), folder.join(".spiceinit")).expect("cannot copy .spiceinit");

    // put the header below the deck's title line
    let (title, body) = deck.split_once('\n').unwrap_or((deck, ""));
    let text = format!("{title}\n{}{body}", header(cell));
    fs::write(folder.join("run.sp"), text).expect("cannot write run.sp");

    println!("{label}: running ngspice in {}", folder.display());
    let output = Command::new("ngspice")
        .args(["-b", "run.sp"])
        .current_dir(&folder)
        .env("PDK_ROOT", pdk_root())
        .env("PDK", KIT)
        .stdin(Stdio::null())
        .output();
    let _ = fs::remove_dir_all(&folder);
    let output = output.unwrap_or_else(|error| panic!("ngspice could not be started: {error}"));
    let log = format!(
        "{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );

    let figures = parse_figures(&log);
    println!("{label}: {}, figures {figures:?}", output.status);
    Run {
        exited_cleanly: output.status.success(),
        log,
        figures,
    }
}

fn bench() -> String {
    read(&project(BENCH))
}

fn assert_close(measured: f64, expected: f64, tolerance: f64, what: &str) {
    let error = (measured - expected).abs() / expected;
    assert!(
        error <= tolerance,
        "{what}: {measured} against {expected}, off by {:.2} %",
        error * 100.0
    );
}

/// Run the bench on a stub and check that ron_kohm is the larger level
fn check_pick(label: &str, stub: &str, at_1v00: f64, at_1v25: f64) {
    let run = simulate(label, &bench(), Some(&project(stub)));
    assert!(run.passed(), "{label} did not pass:\n{}", run.log);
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
    assert!(!run.passed(), "a bench without its cell passed:\n{}", run.log);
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
    assert!(!run.passed(), "a gate that conducts nothing passed:\n{}", run.log);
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
    let deck = bench();
    let lines: Vec<&str> = deck.lines().collect();
    let truncated = lines[..lines.len() / 2].join("\n");
    let run = simulate("truncated", &truncated, Some(&project(CELL_NETLIST)));
    assert!(!run.passed(), "a truncated bench passed:\n{}", run.log);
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
    assert!(run.passed(), "the bench failed on the schematic:\n{}", run.log);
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
    assert!(run.passed(), "{label} did not pass:\n{}", run.log);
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
