//! Ramp probe and reset decks on stubs

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("gropa_probe_{}_{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

/// Runs the probe's runner on a netlist with the options given
fn probe(netlist: &Path, options: &[&str], out: &Path) -> Output {
    let output = Command::new("python3")
        .arg(root().join("benches/ramp_probe.py"))
        .arg(netlist)
        .args(options)
        .arg("--out")
        .arg(out)
        .env("PDK", "ihp-sg13g2")
        .output()
        .expect("python3 must be on the PATH");
    println!("{}", String::from_utf8_lossy(&output.stdout).trim());
    println!("{}", String::from_utf8_lossy(&output.stderr).trim());
    output
}

/// The figures that a run printed as "name = value"
fn figures(output: &Output) -> BTreeMap<String, f64> {
    String::from_utf8_lossy(&output.stdout)
        .lines()
        .filter_map(|line| {
            let (name, value) = line.trim().split_once(" = ")?;
            Some((name.to_string(), value.trim().parse::<f64>().ok()?))
        })
        .collect()
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(name)
}

#[test]
fn steps_count_from_half_the_ideal_step() {
    // A ramp of ideal steps, one of steps just over half and one just under
    for (stub, risen, step_mv) in [
        ("probe_stub_ramp.spice", 8.0, 0.9766),
        ("probe_stub_ramp_above_half.spice", 8.0, 0.52 * 0.9766),
        ("probe_stub_ramp_below_half.spice", 0.0, 0.48 * 0.9766),
    ] {
        let out = scratch(stub);
        let output = probe(&case(stub), &["--steps", "8"], &out);
        assert!(output.status.success(), "{stub}");
        let found = figures(&output);
        assert_eq!(found["reads"], 9.0, "{stub}");
        assert_eq!(found["steps_risen"], risen, "{stub}");
        assert!((found["swing_v"] * 1e3 - 8.0 * step_mv).abs() < 0.01 * 8.0 * step_mv, "{stub}: swing");
        assert!((found["smallest_step_mv"] - step_mv).abs() < 0.01 * step_mv, "{stub}: smallest step");
        std::fs::remove_dir_all(&out).unwrap();
    }
}

#[test]
fn reset_settles_as_the_hand_calculation_says() {
    // 100 ns ln(1.0 V / 0.9766 mV) = 693.1 ns
    let out = scratch("reset");
    let output = probe(&case("probe_stub_reset.spice"), &["--deck", "reset"], &out);
    assert!(output.status.success());
    let found = figures(&output);
    println!("settled in {} ns, expected 693.1 ns", found["reset_settle_ns"]);
    assert!((found["reset_settle_ns"] - 693.1).abs() < 3.0);
    assert!((found["start_v"] - 2.0).abs() < 0.01);
    assert!((found["reset_level_v"] - 1.0).abs() < 1e-4);
    std::fs::remove_dir_all(&out).unwrap();

    // Ten times slower, OUT still moves at the end of the window, and the run is refused
    let out = scratch("reset_slow");
    let output = probe(&case("probe_stub_reset_slow.spice"), &["--deck", "reset"], &out);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stdout).contains("still moves"));
    std::fs::remove_dir_all(&out).unwrap();
}

#[test]
fn bad_netlists_and_options_are_refused() {
    let out = scratch("bad");
    std::fs::create_dir_all(&out).unwrap();
    let write = |name: &str, text: &str| -> PathBuf {
        let path = out.join(name);
        std::fs::write(&path, text).unwrap();
        path
    };
    let cases: Vec<(PathBuf, Vec<&str>, &str)> = vec![
        (out.join("none.spice"), vec![], "no netlist"),
        (write("other.spice", ".subckt other A B\nR1 A B 1k\n.ends\n"), vec![], "no subcircuit ramp_gen"),
        (
            write("ports.spice", ".subckt ramp_gen VL VH CLK RST PD OUT VDD\nR1 VL VH 1k\n.ends\n"),
            vec![],
            "the probe needs exactly",
        ),
        (
            write("broken.spice", ".subckt ramp_gen VL VH CLK RST PD OUT VDD VSS\nX1 VL VH nosuchcell\n.ends\n"),
            vec!["--steps", "2"],
            "ngspice exited",
        ),
        (case("probe_stub_ramp.spice"), vec!["--steps", "1"], "--steps must be 2 or more"),
    ];
    for (netlist, options, message) in cases {
        let run = out.join("run");
        let output = probe(&netlist, &options, &run);
        assert!(!output.status.success(), "{message}");
        assert!(String::from_utf8_lossy(&output.stderr).contains(message), "expected '{message}'");
    }
    std::fs::remove_dir_all(&out).unwrap();
}
