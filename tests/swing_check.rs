//! Projected swing check

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const PHRASE: &str = "projected swing outside the specification";
const STEPS: usize = 64;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("gropa_swing_check_{}_{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// Reads from 1.0 V rising by each step, in volts, as benches/staircase.py writes them
fn reads_text(rises: &[f64]) -> String {
    let mut text = String::from("code read_v dnl_lsb inl_lsb\n");
    let mut level = 1.0;
    text += &format!("0 {level:.9} 0 0\n");
    for (index, rise) in rises.iter().enumerate() {
        level += rise;
        text += &format!("{} {level:.9} 0 0\n", index + 1);
    }
    text
}

/// Steps that project to each swing given, in volts over 1024 steps, one run of steps each
fn rises(runs: &[(usize, f64)]) -> Vec<f64> {
    runs.iter().flat_map(|&(count, swing)| std::iter::repeat(swing / 1024.0).take(count)).collect()
}

fn check(name: &str, reads: &str, config: Option<&Path>) -> Output {
    let dir = scratch(name);
    let path = dir.join("staircase_reads.txt");
    std::fs::write(&path, reads).unwrap();
    check_file(&path, config)
}

fn check_file(reads: &Path, config: Option<&Path>) -> Output {
    let mut command = Command::new("python3");
    command.arg(root().join("benches/swing_check.py")).arg("--reads").arg(reads);
    if let Some(config) = config {
        command.arg("--config").arg(config);
    }
    let output = command.env("PDK", "ihp-sg13g2").output().expect("python3 must be on the PATH");
    println!("{}", String::from_utf8_lossy(&output.stdout).trim());
    println!("{}", String::from_utf8_lossy(&output.stderr).trim());
    output
}

fn projected(output: &Output) -> f64 {
    String::from_utf8_lossy(&output.stdout)
        .lines()
        .find_map(|line| line.strip_prefix("projected_swing_v = "))
        .expect("a projected swing")
        .trim()
        .parse()
        .unwrap()
}

fn passes(output: &Output, swing: f64) {
    assert!(output.status.success(), "the check must pass");
    assert!((projected(output) - swing).abs() < 1e-6, "{}", projected(output));
    assert!(!String::from_utf8_lossy(&output.stdout).contains(PHRASE));
}

fn outside(output: &Output, swing: f64) {
    assert_eq!(output.status.code(), Some(1), "the check must fail");
    assert!((projected(output) - swing).abs() < 1e-6, "{}", projected(output));
    assert!(String::from_utf8_lossy(&output.stdout).contains(PHRASE));
}

fn refused(output: &Output, words: &str) {
    assert!(!output.status.success(), "the check must fail");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.contains(words), "'{}' does not say '{}'", stderr.trim(), words);
    assert!(!String::from_utf8_lossy(&output.stdout).contains("projected_swing_v"));
}

/// A configuration in the scratch folder that includes a limits file written beside it
fn config_with_limits(dir: &Path, limits: Option<&str>) -> PathBuf {
    let limits_path = dir.join("limits.toml");
    if let Some(text) = limits {
        std::fs::write(&limits_path, text).unwrap();
    }
    let config = dir.join("config.toml");
    std::fs::write(&config, format!("include = [{:?}]\n", limits_path.display().to_string())).unwrap();
    config
}

fn locked_limits() -> String {
    std::fs::read_to_string(root().join("signoff/ramp_gen.limits.toml")).unwrap()
}

#[test]
fn swing_just_past_or_inside_each_limit() {
    // The locked row allows 0.98 V to 1.02 V. 64 steps of S / 1024 rise by S / 16, so 0.9799 V
    // reads 61.24375 mV, 0.9801 V reads 61.25625 mV, 1.0199 V reads 63.74375 mV and 1.0201 V
    // reads 63.75625 mV from the first read to the last.
    for (swing, inside) in [(0.9799, false), (0.9801, true), (1.0199, true), (1.0201, false)] {
        println!("swing {swing} V");
        let output = check("limits", &reads_text(&rises(&[(STEPS, swing)])), None);
        if inside {
            passes(&output, swing);
        } else {
            outside(&output, swing);
        }
    }
}

#[test]
fn the_mean_step_passes_where_the_end_steps_alone_would_fail() {
    // 32 steps that alone project 1.1 V and 32 that alone project 0.9 V, in both orders. The mean
    // step of 0.9765625 mV projects 1.0 V, inside, while either end step alone lies outside.
    for order in [[(32, 1.1), (32, 0.9)], [(32, 0.9), (32, 1.1)]] {
        println!("steps {order:?}");
        let output = check("mean_passes", &reads_text(&rises(&order)), None);
        passes(&output, 1.0);
    }
}

#[test]
fn the_mean_step_fails_where_an_end_step_alone_would_pass() {
    // 32 steps that alone project 1.01 V and 32 that alone project 0.94 V, in both orders. The mean
    // step of 0.9521484375 mV projects 0.975 V, under 0.98 V, while the first step (large ones
    // first) or the last step (small ones first) alone projects 1.01 V, inside.
    for order in [[(32, 1.01), (32, 0.94)], [(32, 0.94), (32, 1.01)]] {
        println!("steps {order:?}");
        let output = check("mean_fails", &reads_text(&rises(&order)), None);
        outside(&output, 0.975);
    }
}

#[test]
fn a_limits_file_given_as_a_list_is_read() {
    let dir = scratch("list");
    let config = config_with_limits(&dir, Some(&locked_limits()));
    let output = check("list_reads", &reads_text(&rises(&[(STEPS, 1.0)])), Some(&config));
    passes(&output, 1.0);
}

#[test]
fn a_missing_or_garbled_configuration_fails() {
    let good = reads_text(&rises(&[(STEPS, 1.0)]));
    let dir = scratch("config");

    let output = check("config_missing", &good, Some(&dir.join("none.toml")));
    refused(&output, "no configuration at");

    let garbled = dir.join("garbled.toml");
    std::fs::write(&garbled, "include = \"signoff/ramp_gen.limits.toml\n").unwrap();
    let output = check("config_garbled", &good, Some(&garbled));
    refused(&output, "is not valid TOML");

    let bare = dir.join("bare.toml");
    std::fs::write(&bare, "name = \"ramp_gen\"\n").unwrap();
    let output = check("config_bare", &good, Some(&bare));
    refused(&output, "includes no limits file");
}

#[test]
fn a_missing_limits_file_fails() {
    let dir = scratch("limits_missing");
    let config = config_with_limits(&dir, None);
    let output = check("limits_missing_reads", &reads_text(&rises(&[(STEPS, 1.0)])), Some(&config));
    refused(&output, "no limits file at");
}

#[test]
fn a_garbled_limits_file_fails() {
    let dir = scratch("limits_garbled");
    let config = config_with_limits(&dir, Some(&(locked_limits() + "\n[[spec]\nname = \"broken\"\n")));
    let output = check("limits_garbled_reads", &reads_text(&rises(&[(STEPS, 1.0)])), Some(&config));
    refused(&output, "is not valid TOML");
}

#[test]
fn a_limits_file_without_the_swing_row_fails() {
    let dir = scratch("limits_no_row");
    let limits = locked_limits().replacen("name = \"swing\"\n", "name = \"swing_full\"\n", 1);
    assert_ne!(limits, locked_limits());
    let config = config_with_limits(&dir, Some(&limits));
    let output = check("limits_no_row_reads", &reads_text(&rises(&[(STEPS, 1.0)])), Some(&config));
    refused(&output, "0 [[spec]] rows named swing");
}

#[test]
fn a_swing_row_without_a_numeric_bound_fails() {
    // the swing row's bounds come first in the file, ahead of swing_mc's
    for (name, from, to, words) in [
        ("no_min", "min = 0.98\n", "", "has no min"),
        ("no_max", "max = 1.02\n", "", "has no max"),
        ("text_max", "max = 1.02\n", "max = \"1.02\"\n", "max that is not a number"),
        ("nan_min", "min = 0.98\n", "min = nan\n", "min that is not a number"),
    ] {
        let dir = scratch(name);
        let limits = locked_limits().replacen(from, to, 1);
        assert_ne!(limits, locked_limits());
        let config = config_with_limits(&dir, Some(&limits));
        let output = check(&format!("{name}_reads"), &reads_text(&rises(&[(STEPS, 1.0)])), Some(&config));
        refused(&output, words);
    }
}

#[test]
fn a_missing_or_garbled_reads_file_fails() {
    let dir = scratch("reads");
    let output = check_file(&dir.join("none.txt"), None);
    refused(&output, "no reads file at");

    let good = reads_text(&rises(&[(STEPS, 1.0)]));
    let lines: Vec<&str> = good.lines().collect();
    let edited = |index: usize, line: &str| {
        let mut copy = lines.clone();
        copy[index] = line;
        copy.join("\n") + "\n"
    };
    let cases = [
        ("word", edited(20, "19 1.01855x 0 0"), "line 21 is not numeric"),
        ("nan", edited(20, "19 nan 0 0"), "line 21 holds a value that is not finite"),
        ("short", edited(20, "19 1.0185546875"), "line 21 has 2 values"),
        ("header", edited(0, "code read_v"), "has columns code read_v"),
        ("code", edited(20, "20 1.0185546875 0 0"), "line 21 gives code 20, where 19 is due"),
        ("fewer", lines[..lines.len() - 1].join("\n") + "\n", "holds 64 reads, where 64 steps give 65"),
        ("more", good.clone() + "65 1.0634765625 0 0\n", "holds 66 reads"),
        ("empty", String::new(), "is empty"),
    ];
    for (name, text, words) in cases {
        println!("reads file: {name}");
        let output = check(&format!("reads_{name}"), &text, None);
        refused(&output, words);
    }
}
