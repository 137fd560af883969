//! Generator help and error text

use std::process::{Command, Output};

fn run(args: &[&str]) -> Output {
    let output = Command::new(env!("CARGO_BIN_EXE_gropa")).args(args).output().unwrap();
    println!(
        "gropa {}: exit {:?}, {}",
        args.join(" "),
        output.status.code(),
        String::from_utf8_lossy(&output.stderr).lines().next().unwrap_or("no error line")
    );
    output
}

/// Checks that the run failed and that its first line on stderr names the program exactly once
fn assert_one_prefix(args: &[&str], expected: &str) {
    let output = run(args);
    assert!(!output.status.success(), "{args:?} should fail");
    let stderr = String::from_utf8_lossy(&output.stderr);
    let line = stderr.lines().next().unwrap_or_else(|| panic!("{args:?} printed no error"));
    assert!(line.starts_with("gropa: "), "{args:?}: '{line}' does not name the program");
    assert_eq!(line.matches("gropa:").count(), 1, "{args:?}: '{line}' names the program twice");
    assert!(line.contains(expected), "{args:?}: '{line}' does not say '{expected}'");
}

#[test]
fn help_prints_the_usage_and_succeeds() {
    for args in [vec!["--help"], vec!["-h"], vec!["help"], vec!["mos", "--help"], vec!["tgate", "-h"]] {
        let output = run(&args);
        assert!(output.status.success(), "{args:?} should succeed");
        let stdout = String::from_utf8_lossy(&output.stdout);
        assert!(stdout.starts_with("usage:"), "{args:?}: no usage on stdout:\n{stdout}");
        assert!(stdout.contains("gropa tgate --nw UM"), "{args:?}: the usage is cut short");
        assert!(output.stderr.is_empty(), "{args:?} wrote to stderr");
    }
}

#[test]
fn command_line_errors_name_the_program_once() {
    assert_one_prefix(&[], "no command given");
    assert_one_prefix(&["bogus"], "unknown command 'bogus'");
    assert_one_prefix(&["bogus", "--kit", "nokit"], "unknown command 'bogus'");
    assert_one_prefix(&["mos", "--device", "sg13_hv_nmos", "--w"], "--w needs a value");
    assert_one_prefix(&["mos", "--w", "--l", "0.45"], "--w needs a value");
    assert_one_prefix(&["mos", "--bogus", "1"], "unknown option --bogus");
    assert_one_prefix(&["sizing", "--rst"], "--rst needs a value");
    assert_one_prefix(&["array-report", "--rst", "x"], "unknown option --rst");
    assert_one_prefix(&["rppd", "--w", "1", "--w", "2", "--l", "5"], "--w is given twice");
    assert_one_prefix(&["rppd", "w", "1"], "unexpected argument 'w'");
}

#[test]
fn usage_errors_exit_with_two() {
    for args in [vec!["bogus"], vec!["mim", "--w"], vec!["mim", "--side", "10"]] {
        assert_eq!(run(&args).status.code(), Some(2), "{args:?}");
    }
}

#[test]
fn generator_errors_name_the_program_once() {
    assert_one_prefix(&["tgate", "--nw", "0.3", "--nl", "0.45", "--pw", "0.3"], "tgate: parameter pl: missing");
    assert_one_prefix(&["gallery", "--kit", "nokit"], "unknown process kit 'nokit'");
    assert_one_prefix(&["mos", "--device", "nfet_hv", "--w", "1", "--l", "0.45"], "unknown device 'nfet_hv'");
    assert_one_prefix(&["sizing", "--offset-mv", "abc"], "is not a number");
}
