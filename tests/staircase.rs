//! Measurement of the staircase bench (benches/staircase.py) on waveforms written here, and its
//! combining of parallel devices

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const T: f64 = 100e-9;
const VDD: f64 = 3.3;
const LSB: f64 = 0.25 / 256.0;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("gropa_staircase_{}_{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(name)
}

/// A run as the deck makes it: a settled reset level, the ramp's reads, the reads of the three
/// short ramps, and the current that VDD's source carries
struct Plan {
    reset: f64,
    main: Vec<f64>,
    shorts: [Vec<f64>; 3],
    current: f64,
}

impl Plan {
    /// A ramp of ideal steps from a first read 0.25 LSB above a reset level of 1.0 V
    fn ideal(steps: usize) -> Plan {
        let first = 1.0 + 0.25 * LSB;
        let ramp = |n: usize| (0..=n).map(|k| first + k as f64 * LSB).collect::<Vec<_>>();
        Plan { reset: 1.0, main: ramp(steps), shorts: [ramp(4), ramp(4), ramp(4)], current: -200e-6 }
    }

    /// The waveform on a 1 ns grid, with the deck's timing: 3 periods of reset, RST falling 25 ns
    /// into a high phase, CLK stopped low for the minimum-width reset, then releases 5 ns and
    /// 45 ns into a high phase
    fn waveform(&self) -> String {
        let steps = self.main.len() - 1;
        let fall1 = 3.5 * T + 25e-9;
        let stop1 = (3 + steps + 2) as f64 * T;
        let rise2 = stop1 + T;
        let fall2 = rise2 + 0.5e-6;
        let end2 = fall2 + 6.0 * T;
        let (rise3, fall3, end3) = (end2 + 0.25 * T, end2 + 6.5 * T + 5e-9, end2 + 12.0 * T);
        let (rise4, fall4, end4) = (end3 + 0.25 * T, end3 + 6.5 * T + 45e-9, end3 + 12.0 * T);
        // each ramp: its release and its reads, which change 25 ns into the high phase after each read
        let ramps = [
            (4.0 * T, &self.main, fall1),
            (fall2 + T, &self.shorts[0], rise2),
            (end2 + 7.0 * T, &self.shorts[1], rise3),
            (end3 + 7.0 * T, &self.shorts[2], rise4),
        ];
        let level = |t: f64| -> f64 {
            let mut value = self.reset;
            for (release, reads, reset_from) in ramps {
                if t < reset_from {
                    break;
                }
                value = self.reset;
                if t >= release {
                    let since = ((t - release - 0.75 * T) / T).floor();
                    let index = if since < 0.0 { 0 } else { (since as usize + 1).min(reads.len() - 1) };
                    value = reads[index];
                }
            }
            value
        };
        let mut text = String::from("time v(out) v(clk) v(rst) i(vvdd)\n");
        let points = (end4 / 1e-9).round() as usize;
        for n in 0..=points {
            let t = n as f64 * 1e-9;
            let phase = (t / T).fract();
            let running = !(t > stop1 + 10e-9 && t < fall2 + 10e-9);
            let clk = if running && phase >= 0.5 - 1e-9 && phase < 1.0 - 1e-9 { VDD } else { 0.0 };
            let rst_high = t < fall1 || (rise2..fall2).contains(&t) || (rise3..fall3).contains(&t)
                || (rise4..fall4).contains(&t);
            let rst = if rst_high { VDD } else { 0.0 };
            text += &format!("{:.9e} {:.9e} {:.3} {:.3} {:.6e}\n", t, level(t), clk, rst, self.current);
        }
        text
    }
}

/// Measures a waveform file; the figures it printed, and the reads file with the signed DNL and INL
fn measure_file(path: &Path, steps: usize) -> (Output, BTreeMap<String, f64>, Vec<Vec<f64>>) {
    let reads = path.with_extension("reads");
    let output = Command::new("python3")
        .arg(root().join("benches/staircase.py"))
        .args(["--measure"])
        .arg(path)
        .args(["--vdd", &VDD.to_string(), "--steps", &steps.to_string(), "--reads"])
        .arg(&reads)
        .output()
        .expect("python3 must be on the PATH");
    println!("{}", String::from_utf8_lossy(&output.stdout).trim());
    println!("{}", String::from_utf8_lossy(&output.stderr).trim());
    let figures = String::from_utf8_lossy(&output.stdout)
        .lines()
        .filter_map(|line| {
            let (name, value) = line.trim().split_once(" = ")?;
            Some((name.to_string(), value.trim().parse::<f64>().ok()?))
        })
        .collect();
    let table = std::fs::read_to_string(&reads)
        .map(|text| {
            text.lines()
                .skip(1)
                .map(|line| line.split_whitespace().map(|word| word.parse().unwrap()).collect())
                .collect()
        })
        .unwrap_or_default();
    (output, figures, table)
}

fn measure(name: &str, plan: &Plan) -> (Output, BTreeMap<String, f64>, Vec<Vec<f64>>) {
    let dir = scratch(name);
    let path = dir.join("staircase.txt");
    std::fs::write(&path, plan.waveform()).unwrap();
    measure_file(&path, plan.main.len() - 1)
}

fn refused(output: &Output, words: &str) {
    assert!(!output.status.success(), "the run must be refused");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.contains(words), "refusal '{}' does not say '{}'", stderr.trim(), words);
}

#[test]
fn step_dnl_and_inl_match_a_hand_calculation() {
    // Reads of 4 steps written here, in volts. From the definitions: swing 3.9 mV, average step 0.975 mV,
    // steps 1.0, 0.8, 1.1 and 1.0 mV, so DNL +0.02564, -0.17949, +0.12821, +0.02564 LSB
    // (peak 0.17949), and INL at codes 1 to 3 +0.02564, -0.15385, -0.02564 LSB (peak 0.15385).
    let mut plan = Plan::ideal(4);
    plan.main = vec![1.0002, 1.0012, 1.0020, 1.0031, 1.0041];
    let (output, figures, table) = measure("hand", &plan);
    assert!(output.status.success());
    assert_eq!(figures["steps"], 4.0);
    assert!((figures["swing_v"] - 0.0039).abs() < 1e-9);
    assert!((figures["average_step_mv"] - 0.975).abs() < 1e-6);
    assert!((figures["dnl_peak_lsb"] - 0.179487).abs() < 1e-5, "{}", figures["dnl_peak_lsb"]);
    assert!((figures["inl_peak_lsb"] - 0.153846).abs() < 1e-5, "{}", figures["inl_peak_lsb"]);
    // the sign and the code of each: the short step is code 2, the low point of INL is code 2
    assert!((table[2][2] - -0.179487).abs() < 1e-5, "DNL at code 2: {:?}", table[2]);
    assert!((table[2][3] - -0.153846).abs() < 1e-5, "INL at code 2: {:?}", table[2]);
    assert!((table[3][2] - 0.128205).abs() < 1e-5, "DNL at code 3: {:?}", table[3]);
    // first read against the reset level: 0.2 mV over 1.0 V is 0.2048 LSB
    assert!((figures["first_read_lsb"] - 0.2048).abs() < 1e-3);
}

#[test]
fn current_is_the_mean_drawn_from_vdd() {
    // a constant 200 uA into the supply's source reads 200 uA drawn
    let (output, figures, _) = measure("current", &Plan::ideal(8));
    assert!(output.status.success());
    assert!((figures["active_current_ua"] - 200.0).abs() < 1e-6);
}

#[test]
fn swing_just_past_each_limit_reads_past_it() {
    // 1024 steps of 0.9565 mV and of 0.9962 mV: swings of 0.97946 V and 1.02011 V
    for (step, low, high) in [(0.9565e-3, 0.9794, 0.9795), (0.9962e-3, 1.0201, 1.0202)] {
        let mut plan = Plan::ideal(1024);
        plan.main = (0..=1024).map(|k| 1.0002 + k as f64 * step).collect();
        let (output, figures, _) = measure("swing", &plan);
        assert!(output.status.success());
        assert_eq!(figures["steps"], 1024.0);
        assert!(figures["swing_v"] > low && figures["swing_v"] < high, "{}", figures["swing_v"]);
    }

    // 1024 ideal steps but one that stalls at 0.45 of a step: 1023 counted, just under the row's 1024
    let mut plan = Plan::ideal(1024);
    for level in plan.main.iter_mut().skip(501) {
        *level -= 0.55 * LSB;
    }
    let (output, figures, _) = measure("steps_limit", &plan);
    assert!(output.status.success());
    assert_eq!(figures["steps"], 1023.0);
}

#[test]
fn dnl_and_inl_just_past_their_limits_read_past_them() {
    // one step of 1.76 average steps in 64 reads DNL just over 0.75; a bow of 1.01 LSB, INL just over 1
    let steps = 64;
    let mut plan = Plan::ideal(steps);
    let mut rises = vec![1.0; steps];
    rises[10] = 1.77;
    rises[11] = 1.0 - 0.77;
    let mut level = 1.0002;
    plan.main = std::iter::once(level)
        .chain(rises.iter().map(|rise| {
            level += rise * LSB;
            level
        }))
        .collect();
    let (output, figures, _) = measure("dnl_limit", &plan);
    assert!(output.status.success());
    assert!(figures["dnl_peak_lsb"] > 0.75 && figures["dnl_peak_lsb"] < 0.78, "{}", figures["dnl_peak_lsb"]);

    // a parabola whose middle lies 1.01 average steps above the end-point line
    plan.main = (0..=steps)
        .map(|k| {
            let x = k as f64 / steps as f64;
            1.0002 + k as f64 * LSB + 4.0 * 1.01 * LSB * x * (1.0 - x)
        })
        .collect();
    let (output, figures, _) = measure("inl_limit", &plan);
    assert!(output.status.success());
    assert!(figures["inl_peak_lsb"] > 1.0 && figures["inl_peak_lsb"] < 1.02, "{}", figures["inl_peak_lsb"]);
}

#[test]
fn the_larger_of_two_peaks_is_picked_in_either_order() {
    // a wide step of +0.3 LSB and a narrow one of -0.5 LSB, then the two swapped
    for (first, second) in [(0.3, -0.5), (-0.5, 0.3)] {
        let steps = 16;
        let mut rises = vec![1.0; steps];
        rises[3] += first;
        rises[4] -= first;
        rises[9] += second;
        rises[10] -= second;
        let mut level = 1.0002;
        let mut plan = Plan::ideal(steps);
        plan.main = std::iter::once(level)
            .chain(rises.iter().map(|rise| {
                level += rise * LSB;
                level
            }))
            .collect();
        let (output, figures, _) = measure("order", &plan);
        assert!(output.status.success());
        // the swing is unchanged, so the average step is one LSB and the peaks are exact
        assert!((figures["dnl_peak_lsb"] - 0.5).abs() < 1e-6, "{first} {second}: {}", figures["dnl_peak_lsb"]);
        assert!((figures["inl_peak_lsb"] - 0.5).abs() < 1e-6, "{first} {second}: {}", figures["inl_peak_lsb"]);
    }
}

#[test]
fn a_stalled_step_is_not_counted() {
    // a step of 0.45 of the ideal one, and one of 0.55, among 8
    for (fraction, counted) in [(0.45, 7.0), (0.55, 8.0)] {
        let mut plan = Plan::ideal(8);
        let mut rises = vec![1.0; 8];
        rises[5] = fraction;
        let mut level = plan.main[0];
        plan.main = std::iter::once(level)
            .chain(rises.iter().map(|rise| {
                level += rise * LSB;
                level
            }))
            .collect();
        let (output, figures, _) = measure("stalled", &plan);
        assert!(output.status.success());
        assert_eq!(figures["steps"], counted, "step of {fraction}");
    }
}

#[test]
fn a_ramp_that_starts_away_from_the_reset_level_is_refused() {
    // first reads 0.9 and 1.1 LSB above the reset level
    for (offset, passes) in [(0.9, true), (1.1, false)] {
        let mut plan = Plan::ideal(8);
        plan.main = (0..=8).map(|k| 1.0 + (offset + k as f64) * LSB).collect();
        plan.shorts = std::array::from_fn(|_| (0..=4).map(|k| 1.0 + (offset + k as f64) * LSB).collect());
        let (output, _, _) = measure("first_read", &plan);
        if passes {
            assert!(output.status.success());
        } else {
            refused(&output, "from the settled reset level");
        }
    }
}

#[test]
fn the_minimum_width_reset_must_start_where_the_long_one_did() {
    // the first read after the minimum-width reset 0.09 and 0.11 LSB above the ramp's own
    for (offset, passes) in [(0.09, true), (0.11, false)] {
        let mut plan = Plan::ideal(8);
        plan.shorts[0] = (0..=4).map(|k| plan.main[0] + (offset + k as f64) * LSB).collect();
        let (output, _, _) = measure("min_width", &plan);
        if passes {
            assert!(output.status.success());
        } else {
            refused(&output, "minimum-width reset");
        }
    }
}

#[test]
fn a_short_ramp_whose_first_step_comes_late_is_refused() {
    // each short ramp in turn holds its first read for one period, as a release one edge late would
    for ramp in 0..3 {
        let mut plan = Plan::ideal(8);
        let first = plan.shorts[ramp][0];
        plan.shorts[ramp] = vec![first, first, first + LSB, first + 2.0 * LSB, first + 3.0 * LSB];
        let (output, _, _) = measure("late", &plan);
        refused(&output, "does not follow the release");
    }
}

#[test]
fn a_missing_or_garbled_waveform_is_refused() {
    let dir = scratch("garbled");
    let good = Plan::ideal(8).waveform();
    let (output, _, _) = measure_file(&dir.join("none.txt"), 8);
    refused(&output, "no waveform");

    let mut lines: Vec<&str> = good.lines().collect();
    let cases = [
        ("header", {
            let mut copy = lines.clone();
            copy[0] = "time v(out) v(clk)";
            copy.join("\n")
        }, "columns"),
        ("word", {
            let mut copy = lines.clone();
            copy[500] = "5.0e-07 1.0 nan? 0 0";
            copy.join("\n")
        }, "not numeric"),
        ("short", {
            let mut copy = lines.clone();
            copy[500] = "5.0e-07 1.0 0";
            copy.join("\n")
        }, "has 3 values"),
        ("truncated", {
            lines.truncate(lines.len() / 2);
            lines.join("\n")
        }, "RST falls"),
        ("empty", String::new(), "empty"),
    ];
    for (name, text, words) in cases {
        let path = dir.join(format!("{name}.txt"));
        std::fs::write(&path, text).unwrap();
        let (output, _, _) = measure_file(&path, 8);
        refused(&output, words);
    }
    let (output, _, _) = measure_file(&case("staircase_nan.txt"), 8);
    refused(&output, "not finite");
}

#[test]
fn a_ramp_with_too_few_reads_is_refused() {
    // 8 steps measured as if the corner asked for 9
    let dir = scratch("count");
    let path = dir.join("staircase.txt");
    std::fs::write(&path, Plan::ideal(8).waveform()).unwrap();
    let (output, _, _) = measure_file(&path, 9);
    refused(&output, "9 steps need 10");
}

/// The netlist that the bench writes from one given to it, after a line of its counts: MOS devices
/// before, after and left out, then MIM units before, after and left out
fn combined(input: &Path, name: &str) -> (Output, String) {
    let script = format!(
        "text, counts = staircase.combine_devices(open({:?}).read())\n\
         print(counts.mos_before, counts.mos_after, counts.mos_dropped, counts.mim_before, counts.mim_after, counts.mim_dropped)\n\
         print(text)",
        input.display().to_string()
    );
    python(&script, &format!("combine_{name}"))
}

/// Runs lines of Python with benches/staircase.py imported as staircase; a refusal exits non-zero
fn python(body: &str, name: &str) -> (Output, String) {
    let dir = scratch(name);
    let indented: String = body.lines().map(|line| format!("    {line}\n")).collect();
    let script = format!(
        "import sys; sys.path.insert(0, {:?}); import staircase\n\
         try:\n{indented}\
         except staircase.Refused as refusal:\n    sys.exit(f'refused: {{refusal}}')\n",
        root().join("benches").display().to_string()
    );
    let output = Command::new("python3").args(["-c", &script]).current_dir(&dir).output().unwrap();
    println!("{}", String::from_utf8_lossy(&output.stderr).trim());
    (output.clone(), String::from_utf8_lossy(&output.stdout).to_string())
}

#[test]
fn parallel_fingers_become_one_device_with_their_areas_on_each_net() {
    let (output, text) = combined(&case("staircase_parallel.spice"), "parallel");
    assert!(output.status.success());
    println!("{text}");
    let mut lines = text.lines();
    assert_eq!(lines.next(), Some("5 3 0 0 0 0"));
    // three fingers of A, two facing each way: drain side on OUT holds ad, ad and as of the flipped one
    let finger = text.lines().find(|line| line.starts_with("XA1 ")).expect("combined finger");
    assert!(finger.starts_with("XA1 OUT G VSS VSS sg13_hv_nmos"), "{finger}");
    assert!(finger.contains(" m=3"), "{finger}");
    // on OUT: 1e-13, 1e-13 and 3e-13 (the flipped finger's as), mean 1.66667e-13; on VSS 2e-13, 2e-13 and 4e-13
    assert!(finger.contains(" ad=1.66667e-13"), "{finger}");
    assert!(finger.contains(" as=2.66667e-13"), "{finger}");
    // a different width and a different gate stay apart, with no m
    assert!(text.lines().any(|line| line.starts_with("XB ") && !line.contains("m=")));
    assert!(text.lines().any(|line| line.starts_with("XC ") && !line.contains("m=")));
    // everything else is passed through
    assert!(text.contains("C1 OUT VSS 1e-15"));

    // a device with a multiplier of its own stays as it was written
    let (output, text) = combined(&case("staircase_has_m.spice"), "has_m");
    assert!(output.status.success());
    assert!(text.lines().any(|line| line == "XB OUT G VSS VSS sg13_hv_nmos w=2e-06 l=5e-07 m=2 as=2e-13 ad=1e-13"), "{text}");
    assert!(text.starts_with("5 3 0 0 0 0\n"), "{text}");
}

#[test]
fn a_netlist_that_cannot_be_read_is_refused() {
    for (name, words) in [
        ("staircase_garbled_param.spice", "not a number"),
        ("staircase_open_subckt.spice", "ends inside"),
    ] {
        let (output, _) = combined(&case(name), name);
        assert!(!output.status.success(), "{name}");
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(stderr.contains(words), "{name}: {stderr}");
    }
}

/// Width and length of a combined unit's line
fn sides(text: &str, name: &str) -> (f64, f64) {
    let line = text.lines().find(|line| line.starts_with(&format!("{name} "))).expect("combined unit");
    let value = |key: &str| -> f64 {
        line.split_whitespace()
            .find_map(|word| word.strip_prefix(key))
            .unwrap_or_else(|| panic!("{line} has no {key}"))
            .parse()
            .unwrap()
    };
    (value("w="), value("l="))
}

#[test]
fn mim_units_on_each_net_pair_become_one_with_their_area_and_perimeter() {
    let (output, text) = combined(&case("staircase_units.spice"), "units");
    assert!(output.status.success());
    println!("{text}");
    // 3 MOS into 1, the one with every terminal on VSS left out; 7 units into 3, the one with both
    // plates on VSS left out
    assert_eq!(text.lines().next(), Some("3 1 1 7 3 1"));
    assert!(!text.contains("XC4") && !text.contains("XM3"), "{text}");

    // A to B: three 3 x 3 um units, 27 um2 and a half perimeter of 18 um
    let (w, l) = sides(&text, "XC1");
    assert!((w * l - 27e-12).abs() < 27e-12 * 1e-9, "area {}", w * l);
    assert!((w + l - 18e-6).abs() < 18e-6 * 1e-9, "half perimeter {}", w + l);
    assert!(w < l);

    // SUM to OUT: 3 x 3 and 2 x 5 um, 19 um2 and a half perimeter of 6 + 7 = 13 um
    let (w, l) = sides(&text, "XC2");
    assert!((w * l - 19e-12).abs() < 19e-12 * 1e-9, "area {}", w * l);
    assert!((w + l - 13e-6).abs() < 13e-6 * 1e-9, "half perimeter {}", w + l);

    // the unit that faces the other way stays as written, and nothing else joins the groups
    assert!(text.lines().any(|line| line == "XC7 B A cap_cmim w=3e-06 l=3e-06 m=1"), "{text}");
    assert!(!text.contains("XC3") && !text.contains("XC5") && !text.contains("XC6"), "{text}");

    // the MOS devices come before the units, after the other lines
    let position = |start: &str| text.lines().position(|line| line.starts_with(start)).unwrap();
    assert!(position("C1 ") < position("XM1 ") && position("XM1 ") < position("XC1 "), "{text}");
}

#[test]
fn mim_units_can_be_kept_apart() {
    let script = format!(
        "text, counts = staircase.combine_devices(open({:?}).read(), units=False)\nprint(counts.describe(True, False))\nprint(text)",
        case("staircase_units.spice").display().to_string()
    );
    let (output, text) = python(&script, "units_apart");
    assert!(output.status.success());
    assert!(text.starts_with("3 MOS devices combined into 1 with 1 whose terminals share one net left out, 7 cap_cmim units kept apart\n"), "{text}");
    for unit in ["XC1 ", "XC2 ", "XC3 ", "XC4 ", "XC5 ", "XC6 ", "XC7 "] {
        assert!(text.lines().any(|line| line.starts_with(unit)), "{unit} missing: {text}");
    }
}

#[test]
fn a_rectangle_whose_perimeter_is_too_small_for_its_area_is_refused() {
    // a 5 x 5 um square is the least perimeter for 25 um2: a half perimeter of 10 um gives it exactly
    let (output, text) = python("print(*staircase.equivalent_rectangle(25e-12, 10e-6))", "square");
    assert!(output.status.success());
    let sides: Vec<f64> = text.split_whitespace().map(|word| word.parse().unwrap()).collect();
    assert!(sides.iter().all(|side| (side - 5e-6).abs() < 1e-12), "{sides:?}");

    // 9.9 um is too little
    let (output, _) = python("print(*staircase.equivalent_rectangle(25e-12, 9.9e-6))", "too_small");
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("too small for the area"));
}

#[test]
fn a_garbled_mim_unit_is_refused() {
    for (name, words) in [
        ("staircase_unit_one_net.spice", "has 1 nets"),
        ("staircase_unit_exponent.spice", "l is not a number: '3e'"),
        ("staircase_unit_multiplier.spice", "m other than 1"),
    ] {
        let (output, _) = combined(&case(name), name);
        assert!(!output.status.success(), "{name}");
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(stderr.contains(words), "{name}: {stderr}");
    }
}

#[test]
fn an_exponent_marker_without_digits_is_not_a_number() {
    let (output, text) = python(
        "for word in ['1e', '2.5e', '3ef', '1e-', '1e3', '2meg', '0.45u', '5e-07']:\n    print(word, staircase.spice_number(word))",
        "numbers",
    );
    assert!(output.status.success());
    let read: BTreeMap<&str, &str> = text.lines().filter_map(|line| line.split_once(' ')).collect();
    for word in ["1e", "2.5e", "3ef", "1e-"] {
        assert_eq!(read[word], "None", "{word}");
    }
    for (word, value) in [("1e3", 1e3), ("2meg", 2e6), ("0.45u", 0.45e-6), ("5e-07", 5e-7)] {
        let number: f64 = read[word].parse().unwrap();
        assert!((number - value).abs() < value * 1e-12, "{word}: {number}");
    }
}

#[test]
fn ideal_switches_replace_only_the_instances_named() {
    let netlist = case("staircase_switches.spice").display().to_string();
    let (output, text) = python(&format!("print(staircase.ideal_switches(open({netlist:?}).read(), ['s3']))"), "ideal_s3");
    assert!(output.status.success());
    assert!(text.lines().any(|line| line == "Xs3 VL B P1E P1EB VDD VSS tgate_ideal"), "{text}");
    for other in ["Xs1 ", "Xs2 ", "Xs4 "] {
        let line = text.lines().find(|line| line.starts_with(other)).unwrap();
        assert!(line.ends_with(" tgate_hv_n0p3x0p45_p0p3x0p45"), "{line}");
    }
    assert!(text.contains(".subckt tgate_ideal A B EN ENB VDD VSS"), "{text}");

    // all four, as the option gives them by default
    let (output, text) =
        python(&format!("print(staircase.ideal_switches(open({netlist:?}).read(), staircase.SWITCHES))"), "ideal_all");
    assert!(output.status.success());
    assert_eq!(text.lines().filter(|line| line.starts_with("Xs") && line.ends_with(" tgate_ideal")).count(), 4, "{text}");

    // a name that is no switch, the reset switch, and a netlist where the switches are not instances
    for (names, words) in [("['s5']", "no switch s5"), ("['reset']", "no switch reset")] {
        let (output, _) = python(&format!("staircase.ideal_switches(open({netlist:?}).read(), {names})"), "ideal_bad");
        assert!(String::from_utf8_lossy(&output.stderr).contains(words), "{names}");
    }
    let flat = case("staircase_stub_block.spice").display().to_string();
    let (output, _) = python(&format!("staircase.ideal_switches(open({flat:?}).read(), ['s1'])"), "ideal_flat");
    assert!(String::from_utf8_lossy(&output.stderr).contains("need a schematic netlist"));
}

/// Runs the bench outside signoff on the stand-in block with a fake ngspice that behaves as told for
/// each integration method
fn fake_run(name: &str, trap: &str, gear: &str) -> (Output, PathBuf) {
    fake_run_with(name, trap, gear, &[])
}

fn fake_run_with(name: &str, trap: &str, gear: &str, extra: &[&str]) -> (Output, PathBuf) {
    let dir = scratch(&format!("fake_{name}"));
    let bin = dir.join("bin");
    std::fs::create_dir_all(&bin).unwrap();
    std::fs::copy(case("staircase_fake_ngspice.sh"), bin.join("ngspice")).unwrap();
    let waveform = dir.join("waveform.txt");
    std::fs::write(&waveform, Plan::ideal(8).waveform()).unwrap();
    let out = dir.join("run");
    let path = format!("{}:{}", bin.display(), std::env::var("PATH").unwrap_or_default());
    let output = Command::new("python3")
        .arg(root().join("benches/staircase.py"))
        .arg("--netlist")
        .arg(case("staircase_stub_block.spice"))
        .args(["--corner", "tt", "--steps", "8", "--out"])
        .arg(&out)
        .args(extra)
        .env("PATH", path)
        .env("PDK", "ihp-sg13g2")
        .env("FAKE_TRAP", trap)
        .env("FAKE_GEAR", gear)
        .env("FAKE_WAVEFORM", &waveform)
        .output()
        .expect("python3 must be on the PATH");
    println!("{}", String::from_utf8_lossy(&output.stdout).trim());
    println!("{}", String::from_utf8_lossy(&output.stderr).trim());
    (output, out)
}

#[test]
fn gear_runs_only_where_trapezoidal_integration_stops() {
    let (output, out) = fake_run("trap_ok", "pass", "fail");
    assert!(output.status.success());
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(stdout.contains("integration trap") && stdout.contains("steps = 8"), "{stdout}");
    assert!(std::fs::read_to_string(out.join("staircase.sp")).unwrap().contains(".option method = trap"));

    let (output, out) = fake_run("trap_stops", "fail", "pass");
    assert!(output.status.success());
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(stdout.contains("again with Gear") && stdout.contains("integration gear"), "{stdout}");
    assert!(stdout.contains("steps = 8"), "{stdout}");
    assert!(std::fs::read_to_string(out.join("staircase.sp")).unwrap().contains(".option method = gear"));
    // the stand-in's two fingers were combined
    let dut = std::fs::read_to_string(out.join("staircase_dut.spice")).unwrap();
    assert!(dut.contains("2 MOS devices combined into 1 with 0") && dut.contains(" m=2"), "{dut}");

    // both logs stay, and the time where the trapezoidal run stopped is printed
    let trap = std::fs::read_to_string(out.join("staircase_trap.log")).unwrap();
    assert!(trap.contains("Timestep too small; time = 1e-06"), "{trap}");
    assert!(std::fs::read_to_string(out.join("staircase_gear.log")).unwrap().contains("analysis time"));
    assert!(stdout.contains("stopped on a time step too small at 1 us; running the deck again"), "{stdout}");
    // ngspice's own error text would void the run in signoff, though the rerun passed
    assert!(!stdout.contains("Timestep too small") && !stdout.contains("doAnalyses"), "{stdout}");
}

#[test]
fn the_run_folder_says_what_was_combined() {
    let (output, out) = fake_run_with("keep_parallel", "pass", "pass", &["--keep-parallel"]);
    assert!(output.status.success());
    let dut = std::fs::read_to_string(out.join("staircase_dut.spice")).unwrap();
    let header = dut.lines().next().unwrap();
    assert!(header.contains("2 MOS devices kept apart, 0 cap_cmim units kept apart"), "{header}");
    assert!(!header.contains("combined"), "{header}");
    assert!(!dut.contains(" m=2"), "{dut}");

    let (output, out) = fake_run_with("keep_units", "pass", "pass", &["--keep-units"]);
    assert!(output.status.success());
    let header = std::fs::read_to_string(out.join("staircase_dut.spice")).unwrap().lines().next().unwrap().to_string();
    assert!(header.contains("2 MOS devices combined into 1 with 0 whose terminals share one net left out, 0 cap_cmim units kept apart"), "{header}");
}

#[test]
fn a_run_that_fails_both_ways_or_otherwise_is_refused() {
    let (output, _) = fake_run("both_stop", "fail", "fail");
    refused(&output, "ngspice failed");
    // an error other than the time step is not retried
    let (output, _) = fake_run("other_error", "error", "pass");
    refused(&output, "ngspice failed");
    assert!(!String::from_utf8_lossy(&output.stdout).contains("again with Gear"));
}

/// The samples' table of scripts/staircase_plot.py on a run folder written here
fn sample_table(name: &str, samples: &[&str]) -> (Output, String) {
    let dir = scratch(&format!("table_{name}"));
    for (index, text) in samples.iter().enumerate() {
        let folder = dir.join(format!("spec/staircase/tt_sample_{}", index + 1));
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join("command.log"), text).unwrap();
    }
    let page = dir.join("samples.rst");
    let output = Command::new("python3")
        .arg(root().join("scripts/staircase_plot.py"))
        .arg("--run-dir")
        .arg(&dir)
        .args(["--run", "a test run", "--samples"])
        .arg(&page)
        .output()
        .unwrap();
    println!("{}", String::from_utf8_lossy(&output.stderr).trim());
    (output, std::fs::read_to_string(&page).unwrap_or_default())
}

fn sample_log(swing: f64, dnl: f64, steps: u32) -> String {
    format!(
        "staircase: integration trap\nsteps = {steps}\nswing_v = {swing}\ndnl_peak_lsb = {dnl}\n\
         inl_peak_lsb = 0.2\nactive_current_ua = 200\n"
    )
}

#[test]
fn the_samples_table_gives_mean_sigma_and_the_worst_either_way_round() {
    // swings of 0.99, 1.015 and 0.986 V: mean 0.997 and sigma 0.015716 from the definitions; 1.015 lies 5 mV
    // from 1.02 and 0.986 lies 6 mV from 0.98, so 1.015 is the worst
    let logs = [sample_log(0.99, 0.1, 1024), sample_log(1.015, 0.3, 1024), sample_log(0.986, 0.2, 1023)];
    let (output, page) = sample_table("samples", &[&logs[0], &logs[1], &logs[2]]);
    assert!(output.status.success());
    println!("{page}");
    let row = |name: &str| page.lines().find(|line| line.starts_with(name)).unwrap().to_string();
    let swing: Vec<String> = row("swing_v").split_whitespace().map(String::from).collect();
    assert_eq!(&swing[2..6], ["0.997", "0.01572", "1.015", "tt_sample_2"], "{swing:?}");
    let dnl: Vec<String> = row("dnl_peak_lsb").split_whitespace().map(String::from).collect();
    assert_eq!(&dnl[4..6], ["0.3", "tt_sample_2"], "{dnl:?}");
    let steps: Vec<String> = row("steps").split_whitespace().map(String::from).collect();
    assert_eq!(&steps[2..7], ["1023.67", "0.5774", "1023", "tt_sample_3", "-1"], "{steps:?}");
    assert!(page.contains("Over 3 Monte Carlo samples") && page.contains("a test run"));

    // the same figures in the other order pick the same worst, now in the first sample
    let (output, page) = sample_table("samples_swapped", &[&logs[1], &logs[2], &logs[0]]);
    assert!(output.status.success());
    let swing = page.lines().find(|line| line.starts_with("swing_v")).unwrap();
    assert!(swing.contains("1.015") && swing.contains("tt_sample_1"), "{swing}");
}

#[test]
fn a_samples_table_from_a_partial_or_garbled_run_is_refused() {
    let good = sample_log(0.99, 0.1, 1024);
    for (name, logs, words) in [
        ("one", vec![good.clone()], "too few"),
        ("missing", vec![good.clone(), good.replace("dnl_peak_lsb = 0.1\n", "")], "prints no dnl_peak_lsb"),
        ("garbled", vec![good.clone(), good.replace("swing_v = 0.99", "swing_v = 0.9x9")], "not a number"),
        ("nan", vec![good.clone(), good.replace("swing_v = 0.99", "swing_v = nan")], "not finite"),
    ] {
        let texts: Vec<&str> = logs.iter().map(String::as_str).collect();
        let (output, _) = sample_table(name, &texts);
        assert!(!output.status.success(), "{name}");
        assert!(String::from_utf8_lossy(&output.stderr).contains(words), "{name}");
    }
}
