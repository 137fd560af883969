//! Measurement of the power-down bench (benches/powerdown.py) on waveforms and branch tables
//! written here, and the ammeters that it puts in the block's netlist

mod common;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const VDD: f64 = 3.3;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("gropa_powerdown_{}_{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(name)
}

/// What one source delivers: a constant current, and a charge each period in a spike of 1 ns
/// either side of its peak, 1 ns after CLK starts to fall (at each whole period) or to rise
/// (50 ns into each period)
#[derive(Clone, Copy)]
struct Supply {
    current: f64,
    charge: f64,
    on_rise: bool,
}

impl Supply {
    fn dc(current: f64) -> Supply {
        Supply { current, charge: 0.0, on_rise: false }
    }

    fn delivered(&self, t: i64) -> f64 {
        let offset = if self.on_rise { 50 } else { 0 };
        let spike = if (t - offset).rem_euclid(100) == 1 { self.charge / 1e-9 } else { 0.0 };
        self.current + spike
    }
}

/// A run as benches/powerdown.sp makes it at 10 MHz on a 1 ns grid to 12.1 us, CLK rising across
/// 50.5 ns into each period. The window is then 2050.5 ns to 12050.5 ns, 100 whole periods.
/// Before 2 us, VDD delivers a settling current.
struct Plan {
    vdd: Supply,
    vh: Supply,
    vl: Supply,
    settling: f64,
    end: i64,
}

impl Plan {
    fn new(vdd: Supply, vh: Supply, vl: Supply) -> Plan {
        Plan { vdd, vh, vl, settling: 50e-6, end: 12100 }
    }

    fn waveform(&self) -> String {
        let mut text = String::from("time v(clk) i(vvdd) i(vvh) i(vvl)\n");
        for t in 0..=self.end {
            let phase = t % 100;
            let clk = if phase >= 51 || (phase == 0 && t > 0) { VDD } else { 0.0 };
            let vdd = if t < 2000 { self.settling } else { self.vdd.delivered(t) };
            // ngspice gives the current into each source's positive end
            text += &format!(
                "{:.9e} {:.3} {:.12e} {:.12e} {:.12e}\n",
                t as f64 * 1e-9,
                clk,
                -vdd,
                -self.vh.delivered(t),
                -self.vl.delivered(t)
            );
        }
        text
    }
}

/// The figures printed, and the line that names the largest branch
fn run(args: &[&Path], vdd: f64) -> (Output, BTreeMap<String, f64>, String) {
    let mut command = Command::new("python3");
    command.arg(root().join("benches/powerdown.py")).arg("--measure").arg(args[0]);
    if args.len() == 3 {
        command.arg("--log").arg(args[1]).arg("--netlist").arg(args[2]);
    }
    let output = command.args(["--vdd", &vdd.to_string()]).output().expect("python3 must be on the PATH");
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    println!("{}", stdout.trim());
    println!("{}", String::from_utf8_lossy(&output.stderr).trim());
    let figures = common::parse_figures(&stdout);
    let largest = stdout.lines().find(|line| line.starts_with("powerdown: largest branch")).unwrap_or("").to_string();
    (output, figures, largest)
}

fn measure(name: &str, plan: &Plan) -> (Output, BTreeMap<String, f64>) {
    let dir = scratch(name);
    let path = dir.join("powerdown.txt");
    std::fs::write(&path, plan.waveform()).unwrap();
    let (output, figures, _) = run(&[&path], VDD);
    (output, figures)
}

fn refused(output: &Output, words: &str) {
    assert!(!output.status.success(), "the run must be refused for '{words}'");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.contains(words), "refusal '{}' does not say '{}'", stderr.trim(), words);
}

fn close(figures: &BTreeMap<String, f64>, name: &str, value: f64, tolerance: f64) {
    let read = figures[name];
    assert!((read - value).abs() <= tolerance, "{name} = {read}, not {value}");
}

/// The hand case: VDD delivers 0.2 uA and 0.1 pC each period (1 uA), 1.2 uA; VH sinks 0.05 uA;
/// VL delivers 0.05 uA and 5 fC each period at CLK's rising edge, whose spike the window cuts at
/// both ends (7/8 of one at the start, 1/8 at the end), 0.1 uA
fn hand() -> Plan {
    Plan::new(
        Supply { current: 0.2e-6, charge: 1e-13, on_rise: false },
        Supply::dc(-0.05e-6),
        Supply { current: 0.05e-6, charge: 5e-15, on_rise: true },
    )
}

#[test]
fn averages_match_a_hand_calculation() {
    let (output, figures) = measure("hand", &hand());
    assert!(output.status.success());
    // 1.2 + 0.05 + 0.1: the sinking VH counts by its magnitude, and the settling current of 50 uA
    // before 2 us not at all
    close(&figures, "current_ua", 1.35, 1e-5);
    close(&figures, "vdd_ua", 1.2, 1e-5);
    close(&figures, "vh_ua", -0.05, 1e-7);
    close(&figures, "vl_ua", 0.1, 1e-6);
    assert!(!figures.contains_key("static_ua") && !figures.contains_key("branch_max_ua"));
}

#[test]
fn a_source_that_sinks_counts_by_its_magnitude() {
    // every source reversed: the same 1.35 uA, the signs turned over
    let mut plan = hand();
    for supply in [&mut plan.vdd, &mut plan.vh, &mut plan.vl] {
        supply.current = -supply.current;
        supply.charge = -supply.charge;
    }
    let (output, figures) = measure("reversed", &plan);
    assert!(output.status.success());
    close(&figures, "current_ua", 1.35, 1e-5);
    close(&figures, "vdd_ua", -1.2, 1e-5);
    close(&figures, "vh_ua", 0.05, 1e-7);
    close(&figures, "vl_ua", -0.1, 1e-6);
}

#[test]
fn currents_just_past_and_just_under_1_ua_read_so() {
    // VDD 0.3 uA and 0.05 pC each period (0.5 uA), VH sinking 0.1 uA, VL 0.102 or 0.098 uA
    for (vl, total) in [(0.102e-6, 1.002), (0.098e-6, 0.998)] {
        let plan = Plan::new(
            Supply { current: 0.3e-6, charge: 5e-14, on_rise: false },
            Supply::dc(-0.1e-6),
            Supply::dc(vl),
        );
        let (output, figures) = measure("limit", &plan);
        assert!(output.status.success());
        let read = figures["current_ua"];
        assert!((read - total).abs() < 1e-3 * total, "{read} against {total}");
        assert_eq!(read > 1.0, total > 1.0, "{read}");
    }
}

#[test]
fn a_waveform_that_cannot_be_averaged_is_refused() {
    let dir = scratch("garbled");
    let (output, _, _) = run(&[&dir.join("none.txt")], VDD);
    refused(&output, "no waveform at");

    let good = hand().waveform();
    let lines: Vec<&str> = good.lines().collect();
    let with_line = |index: usize, line: &str| {
        let mut copy = lines.clone();
        copy[index] = line;
        copy.join("\n")
    };
    let cases = [
        ("empty", String::new(), "is empty"),
        ("columns", with_line(0, "time v(clk) i(vvdd) i(vvl) i(vvh)"), "has columns"),
        ("garbled", with_line(5001, "5.0e-06 3.3 -2.0e-O7 5e-08 -5e-08"), "line 5002 is not numeric"),
        // ending at 12 us, one edge short of the 100 periods of the window
        ("one_period_short", lines[..12001].join("\n"), "CLK runs for 9.9 us of the 10 us window"),
        // ending at 8 us, CLK runs for 59 periods of the window
        ("short", lines[..8001].join("\n"), "CLK runs for 5.9 us of the 10 us window"),
        // ending at 2.1 us, one edge after 2 us
        ("shorter", lines[..2101].join("\n"), "CLK does not run through the averaging window"),
    ];
    for (name, text, words) in cases {
        let path = dir.join(format!("{name}.txt"));
        std::fs::write(&path, text).unwrap();
        let (output, _, _) = run(&[&path], VDD);
        refused(&output, words);
    }
}

/// A log with the lines that the deck's measurements print: CLK and each ammeter's current at
/// the end of the last low and high phase. The ammeters of powerdown_block.spice, after combining,
/// are XMP1's source and bulk on VDD, XR1 on VH, XMN1 on VL and XC2 on VH.
fn log_text(low_clk: f64, low: [f64; 5], high_clk: f64, high: [f64; 5]) -> String {
    let mut text = String::from("Note: Simulation executed from .control section\n");
    for (level, clk, values) in [("low", low_clk, low), ("high", high_clk, high)] {
        text += &format!("{level}_clk             =  {clk:.6e}\n");
        for (index, value) in values.iter().enumerate() {
            text += &format!("{level}_vbranch{}        =  {value:.6e}\n", index + 1);
        }
    }
    text
}

/// Measures the hand waveform with the given log and the stand-in block
fn with_log(name: &str, log: &str) -> (Output, BTreeMap<String, f64>, String) {
    let dir = scratch(name);
    let (wave, log_path) = (dir.join("powerdown.txt"), dir.join("powerdown_trap.log"));
    std::fs::write(&wave, hand().waveform()).unwrap();
    std::fs::write(&log_path, log).unwrap();
    run(&[&wave, &log_path, &case("powerdown_block.spice")], VDD)
}

#[test]
fn the_larger_branch_is_picked_in_either_order_and_either_clk_state() {
    // -5 nA against 3 nA on XMP1 and XMN1, with 1 and 2 nA in the other state, each device and
    // state in turn; per net the larger state gives 5 + 3 nA
    let small = [1e-9, 0.0, 0.0, 2e-9, 0.0];
    let cases = [
        ([-5e-9, 0.0, 0.0, 3e-9, 0.0], small, "XMP1", "low"),
        ([3e-9, 0.0, 0.0, -5e-9, 0.0], small, "XMN1", "low"),
        (small, [-5e-9, 0.0, 0.0, 3e-9, 0.0], "XMP1", "high"),
        (small, [3e-9, 0.0, 0.0, -5e-9, 0.0], "XMN1", "high"),
    ];
    for (low, high, device, state) in cases {
        let (output, figures, largest) = with_log("order", &log_text(0.0, low, VDD, high));
        assert!(output.status.success());
        close(&figures, "branch_max_ua", 0.005, 1e-9);
        close(&figures, "static_ua", 0.008, 1e-9);
        assert!(
            largest.starts_with(&format!("powerdown: largest branch {device} ")) && largest.ends_with(&format!("with CLK {state}")),
            "{largest}"
        );
        // the averaged figures stay those of the waveform
        close(&figures, "current_ua", 1.35, 1e-5);
    }
}

#[test]
fn terminals_of_one_device_are_summed_and_nets_kept_apart() {
    // With CLK low, XMP1's source and bulk carry 4 and 3 nA, XR1 0.25 nA, XMN1 -5 nA and XC2 0.5
    // nA: each terminal alone would name XMN1, the device sum is XMP1 with 7 nA. Per net: VDD 7,
    // VL 5 and VH 0.75 nA, 12.75 nA in all. With CLK high, 1 nA each: 2 + 1 + 2 = 5 nA.
    let log = log_text(0.0, [4e-9, 3e-9, 0.25e-9, -5e-9, 0.5e-9], VDD, [1e-9; 5]);
    let (output, figures, largest) = with_log("known", &log);
    assert!(output.status.success());
    close(&figures, "static_ua", 0.01275, 1e-9);
    close(&figures, "branch_max_ua", 0.007, 1e-9);
    assert_eq!(largest, "powerdown: largest branch XMP1 sg13_hv_pmos w=1u l=0.45u ng=1 m=1 on OUT CLK VDD VDD with CLK low");

    // 50 nA into VH's branch and back out of VL's count on both nets, not as a sum of zero
    let (_, figures, _) = with_log("nets", &log_text(0.0, [0.0, 0.0, 50e-9, -50e-9, 0.0], VDD, [0.0; 5]));
    close(&figures, "static_ua", 0.1, 1e-9);
}

#[test]
fn a_log_with_clk_at_the_wrong_level_is_refused() {
    // 1 % of 3.3 V is 33 mV
    let values = [1e-9; 5];
    for (low, high, words) in [
        (0.032, VDD, ""),
        (0.0, 3.27, ""),
        (0.034, VDD, "has CLK at 0.034 V where it must be low"),
        (0.0, 3.26, "has CLK at 3.26 V where it must be high"),
        (VDD, 0.0, "has CLK at 3.3 V where it must be low"),
    ] {
        let (output, _, _) = with_log("clk", &log_text(low, values, high, values));
        if words.is_empty() {
            assert!(output.status.success(), "CLK at {low} and {high} V");
        } else {
            refused(&output, words);
        }
    }
}

#[test]
fn a_garbled_or_missing_log_is_refused() {
    let good = log_text(0.0, [1e-9; 5], VDD, [2e-9; 5]);
    let without = |name: &str| good.lines().filter(|line| !line.starts_with(name)).collect::<Vec<_>>().join("\n");
    for (name, text, words) in [
        ("missing_branch", without("low_vbranch3 "), "gives low_vbranch3 0 times, not once"),
        ("missing_clk", without("high_clk "), "gives high_clk 0 times, not once"),
        ("twice", format!("{good}low_vbranch2 = 1e-9\n"), "gives low_vbranch2 2 times, not once"),
        ("garbled", good.replace("high_vbranch5        =  2.000000e-9", "high_vbranch5        =  2.0000O0e-9"), "gives high_vbranch5 as 2.0000O0e-9, not a number"),
        ("nan", good.replace("low_vbranch1        =  1.000000e-9", "low_vbranch1        =  nan"), "gives low_vbranch1 as nan"),
        ("empty", String::new(), "gives low_clk 0 times, not once"),
    ] {
        let (output, _, _) = with_log(&format!("log_{name}"), &text);
        refused(&output, words);
    }

    // a log that is not there, and a log without the netlist that names its branches
    let dir = scratch("missing_log");
    let wave = dir.join("powerdown.txt");
    std::fs::write(&wave, hand().waveform()).unwrap();
    let (output, _, _) = run(&[&wave, &dir.join("powerdown_trap.log"), &case("powerdown_block.spice")], VDD);
    refused(&output, "no log at");
    let output = Command::new("python3")
        .arg(root().join("benches/powerdown.py"))
        .args(["--measure"])
        .arg(&wave)
        .args(["--vdd", "3.3", "--log"])
        .arg(dir.join("powerdown_trap.log"))
        .output()
        .unwrap();
    refused(&output, "--log needs the --netlist that the run used");
}

/// Runs lines of Python with benches/powerdown.py imported as powerdown; a refusal exits non-zero
fn python(body: &str, name: &str) -> (Output, String) {
    let dir = scratch(name);
    let indented: String = body.lines().map(|line| format!("    {line}\n")).collect();
    let script = format!(
        "import sys; sys.path.insert(0, {:?}); import powerdown\nfrom pathlib import Path\n\
         try:\n{indented}\
         except powerdown.Refused as refusal:\n    sys.exit(f'refused: {{refusal}}')\n",
        root().join("benches").display().to_string()
    );
    let output = Command::new("python3").args(["-c", &script]).current_dir(&dir).output().unwrap();
    println!("{}", String::from_utf8_lossy(&output.stderr).trim());
    (output.clone(), String::from_utf8_lossy(&output.stdout).to_string())
}

/// The netlist with its ammeters after a line for each branch: ammeter, device, model, terminal,
/// net and the path of its current
fn ammeters(netlist: &Path, name: &str) -> (Output, String) {
    let script = format!(
        "text, branches = powerdown.add_ammeters(open({:?}).read())\n\
         for branch in branches:\n    print(branch.ammeter, branch.device, branch.model, branch.terminal, branch.net, branch.path)\n\
         print(text)",
        netlist.display().to_string()
    );
    python(&script, &format!("ammeters_{name}"))
}

#[test]
fn ammeters_go_in_series_with_each_supply_terminal_of_the_block() {
    let (output, text) = ammeters(&case("powerdown_block.spice"), "block");
    assert!(output.status.success());
    println!("{text}");
    let lines: Vec<&str> = text.lines().collect();
    assert_eq!(
        &lines[..5],
        [
            "VBRANCH1 XMP1 sg13_hv_pmos 3 VDD v.xdut.vbranch1",
            "VBRANCH2 XMP1 sg13_hv_pmos 4 VDD v.xdut.vbranch2",
            "VBRANCH3 XMN1 sg13_hv_nmos 3 VL v.xdut.vbranch3",
            "VBRANCH4 XC2 cap_cmim 1 VH v.xdut.vbranch4",
            "VBRANCH5 XR1 rppd 1 VH v.xdut.vbranch5",
        ]
    );
    let netlist = &lines[5..];
    let has = |line: &str| netlist.contains(&line);
    // the PMOS's source and bulk each on an ammeter of their own, its continuation line joined
    assert!(has("VBRANCH1 VDD VDD_branch1 0") && has("VBRANCH2 VDD VDD_branch2 0"), "{text}");
    assert!(has("XMP1 OUT CLK VDD_branch1 VDD_branch2 sg13_hv_pmos w=1u l=0.45u ng=1 m=1"), "{text}");
    // the net keeps its spelling; the branch names it in capitals
    assert!(has("VBRANCH3 vl vl_branch3 0") && has("XMN1 OUT CLK vl_branch3 VSS sg13_hv_nmos w=0.5u l=0.45u"), "{text}");
    assert!(has("VBRANCH4 VH VH_branch4 0") && has("XC2 VH_branch4 OUT cap_cmim w=4u l=4u"), "{text}");
    assert!(has("VBRANCH5 VH VH_branch5 0") && has("XR1 VH_branch5 N1 VSS rppd w=0.5u l=2u"), "{text}");
    // each ammeter just before its device
    let position = |line: &str| netlist.iter().position(|l| *l == line).unwrap();
    assert_eq!(position("VBRANCH3 vl vl_branch3 0") + 1, position("XMN1 OUT CLK vl_branch3 VSS sg13_hv_nmos w=0.5u l=0.45u"));
    // off the supplies, the parasitic capacitor, and the subcircuit outside the block: as written
    assert!(has("XC1 OUT VSS cap_cmim w=5u l=5u") && has("C1 OUT VDD 1.5f"), "{text}");
    assert!(has("XMP Y A VDD VDD sg13_hv_pmos w=1u l=0.45u"), "{text}");
    assert_eq!(netlist.iter().filter(|line| line.starts_with("VBRANCH")).count(), 5, "{text}");

    // the deck saves every branch and averages each at the end of both phases
    let script = format!(
        "text, branches = powerdown.add_ammeters(open({:?}).read())\nprint(powerdown.branch_deck(powerdown.DECK.read_text(), branches))",
        case("powerdown_block.spice").display().to_string()
    );
    let (output, deck) = python(&script, "branch_deck");
    assert!(output.status.success());
    let names = (1..=5).map(|n| format!("i(v.xdut.vbranch{n})")).collect::<Vec<_>>().join(" ");
    let mut lines = vec![format!("save {names}")];
    for level in ["low", "high"] {
        for n in 1..=5 {
            lines.push(format!("meas tran {level}_vbranch{n} avg i(v.xdut.vbranch{n}) from=$&{level}_from to=$&{level}_to"));
        }
    }
    for line in lines {
        assert!(deck.lines().any(|l| l == line), "no '{line}' in the deck");
    }
}

#[test]
fn an_extraction_wrapped_in_the_block_gets_its_ammeters_under_xlayout() {
    let (output, text) = ammeters(&case("powerdown_layout.spice"), "layout");
    assert!(output.status.success());
    let lines: Vec<&str> = text.lines().collect();
    assert_eq!(
        &lines[..3],
        [
            "VBRANCH1 XM1 sg13_hv_pmos 3 VDD v.xdut.xlayout.vbranch1",
            "VBRANCH2 XM1 sg13_hv_pmos 4 VDD v.xdut.xlayout.vbranch2",
            "VBRANCH3 XM2 sg13_hv_nmos 3 VH v.xdut.xlayout.vbranch3",
        ]
    );
    // the instance of the extraction on the supplies is no device of its own
    assert!(lines.contains(&"Xlayout VDD VSS VL VH CLK RST PD OUT ramp_gen_layout"), "{text}");
    assert!(lines.contains(&"C5 VDD VSS 2f"), "{text}");
}

#[test]
fn a_supply_terminal_that_cannot_be_measured_is_refused() {
    for (name, words) in [
        ("powerdown_unknown.spice", "Xinv is on a supply net but is not a device that the bench knows"),
        ("powerdown_three_terminals.spice", "XMP1 has 3 terminals before its model, not 4"),
        ("powerdown_off_supplies.spice", "no device of ramp_gen is on VDD, VH or VL"),
    ] {
        let (output, _) = ammeters(&case(name), name);
        assert!(!output.status.success(), "{name}");
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(stderr.contains(words), "{name}: {stderr}");
    }
}

