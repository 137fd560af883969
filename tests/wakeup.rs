//! Measurement of the wake-up bench (benches/wakeup.py) on waveforms written here: the settling
//! time from PD falling, the first ramp against the settled one, and every refusal

mod common;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const VDD: f64 = 3.3;
const VL: f64 = 1.0;
const LSB: f64 = 0.25 / 256.0;
/// Steps of each ramp, so 65 reads
const STEPS: usize = 64;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("gropa_wakeup_{}_{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// A ramp of 64 steps of `step` LSB from a first read 0.25 LSB above a level
fn ramp(level: f64, step: f64) -> Vec<f64> {
    (0..=STEPS).map(|k| level + (0.25 + k as f64 * step) * LSB).collect()
}

/// A bump of `amplitude` LSB centred on read `centre`, spread over 7 reads so that no step of
/// the ramp changes by more than a quarter of it
fn add_bump(reads: &mut [f64], centre: usize, amplitude: f64) {
    for (offset, weight) in [0.25, 0.5, 0.75, 1.0, 0.75, 0.5, 0.25].iter().enumerate() {
        reads[centre + offset - 3] += amplitude * weight * LSB;
    }
}

/// A run as benches/wakeup.sp makes it at 10 MHz, in whole nanoseconds. Every edge of CLK, PD and
/// RST takes 1 ns from the instant given, as the deck's pulse and pwl sources do, so each crosses
/// VDD/2 half a nanosecond after it. CLK rises at 50 ns into each period and falls at its start;
/// the reads are at 49.5 ns into each period.
struct Plan {
    pd1: i64,
    rst1: i64,
    rst_rise: i64,
    pd_rise: i64,
    pd2: i64,
    rst2: i64,
    end: i64,
    /// the level that OUT settles to in the long reset, and how far above it OUT starts when PD
    /// falls, relaxing with a time constant in ns
    level: f64,
    start: f64,
    tau: f64,
    /// reads of the long reset, counted from the first after PD falls, moved by some LSB
    excursions: Vec<(usize, f64)>,
    settled: Vec<f64>,
    first: Vec<f64>,
}

impl Plan {
    /// The deck's timing: PD falls at 5075 ns, RST 20 us later at 25075 ns (25 ns into the high
    /// phase from 25050 ns), the release at 25100 ns, 65 reads from 25149.5 ns to 31549.5 ns, RST
    /// up at 31575 ns, PD up at 31625 ns and down at 36675 ns, RST down 2 us later at 38675 ns,
    /// the release at 38700 ns, 65 reads from 38749.5 ns to 45149.5 ns, and the end at 45200 ns
    fn deck() -> Plan {
        let level = 1.002;
        Plan {
            pd1: 5075,
            rst1: 25075,
            rst_rise: 31575,
            pd_rise: 31625,
            pd2: 36675,
            rst2: 38675,
            end: 45200,
            level,
            start: 0.05,
            tau: 1000.0,
            excursions: Vec::new(),
            settled: ramp(level, 1.0),
            first: ramp(level, 1.0),
        }
    }

    /// Moves RST's fall before a ramp to `phase` ns into CLK's high phase, and PD's fall with it
    fn release_phase(&mut self, first: bool, phase: i64) {
        if first {
            self.rst2 = 38650 + phase;
            self.pd2 = self.rst2 - 2000;
        } else {
            self.rst1 = 25050 + phase;
            self.pd1 = self.rst1 - 20000;
        }
    }

    fn waveform(&self) -> String {
        let edge = |t: i64, start: bool, edges: &[(i64, bool)]| -> bool {
            edges.iter().filter(|(at, _)| *at < t).last().map_or(start, |(_, high)| *high)
        };
        let volts = |high: bool| if high { VDD } else { 0.0 };
        // the release is the next falling edge of CLK, at a whole period
        let release = |rst: i64| (rst / 100 + 1) * 100;
        let (release1, release2) = (release(self.rst1), release(self.rst2));
        let read_of = |reads: &Vec<f64>, t: i64, release: i64| {
            let index = ((t - release - 75) as f64 / 100.0).floor() + 1.0;
            reads[(index.max(0.0) as usize).min(reads.len() - 1)]
        };
        let pd_fall = self.pd1 as f64 + 0.5;
        // the first read of the long reset after PD falls
        let first_read = ((pd_fall - 49.5) / 100.0).floor() as i64 + 1;
        let reset = |t: i64| -> f64 {
            let mut value = self.level + self.start * (-(t as f64 - pd_fall) / self.tau).exp();
            for (read, lsb) in &self.excursions {
                let centre = (first_read + *read as i64) * 100 + 50;
                if (centre - 25..=centre + 25).contains(&t) {
                    value += lsb * LSB;
                }
            }
            value
        };
        let mut text = String::from("time v(out) v(clk) v(rst) v(pd)\n");
        for t in 0..=self.end {
            let phase = t % 100;
            let clk = phase >= 51 || (phase == 0 && t > 0);
            let pd = edge(t, true, &[(self.pd1, false), (self.pd_rise, true), (self.pd2, false)]);
            let rst = edge(t, true, &[(self.rst1, false), (self.rst_rise, true), (self.rst2, false)]);
            let out = if t <= self.pd1 {
                0.0
            } else if t < release1 {
                reset(t)
            } else if t <= self.rst_rise {
                read_of(&self.settled, t, release1)
            } else if t <= self.pd_rise {
                self.level
            } else if t <= self.pd2 {
                0.0
            } else if t < release2 {
                // still settling after the short power-down: never read
                self.level + 3.0 * LSB
            } else {
                read_of(&self.first, t, release2)
            };
            text += &format!("{:.9e} {:.12e} {:.3} {:.3} {:.3}\n", t as f64 * 1e-9, out, volts(clk), volts(rst), volts(pd));
        }
        text
    }
}

/// Measures a waveform file; the figures it printed
fn measure_file(path: &Path) -> (Output, BTreeMap<String, f64>) {
    let output = Command::new("python3")
        .arg(root().join("benches/wakeup.py"))
        .arg("--measure")
        .arg(path)
        .args(["--vdd", &VDD.to_string()])
        .output()
        .expect("python3 must be on the PATH");
    println!("{}", String::from_utf8_lossy(&output.stdout).trim());
    println!("{}", String::from_utf8_lossy(&output.stderr).trim());
    let figures = common::parse_figures(&String::from_utf8_lossy(&output.stdout));
    (output, figures)
}

fn measure(name: &str, plan: &Plan) -> (Output, BTreeMap<String, f64>) {
    let dir = scratch(name);
    let path = dir.join("wakeup.txt");
    std::fs::write(&path, plan.waveform()).unwrap();
    measure_file(&path)
}

fn refused(output: &Output, words: &str) {
    assert!(!output.status.success(), "the run must be refused for '{words}'");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.starts_with("wakeup: error: "), "{stderr}");
    assert!(stderr.contains(words), "refusal '{}' does not say '{}'", stderr.trim(), words);
}

fn passes(output: &Output, what: &str) {
    assert!(output.status.success(), "{what} must pass: {}", String::from_utf8_lossy(&output.stderr));
}

#[test]
fn settling_and_first_ramp_error_match_a_hand_calculation() {
    // OUT relaxes from 50 mV above 1.002 V with a time constant of 1 us from PD falling at
    // 5075.5 ns. The reads of the reset are at 5149.5 + 100 j ns, 74 + 100 j ns after PD falls;
    // the band of 1 LSB (0.9765625 mV) is 0.05 exp(-x) <= 0.9765625e-3, x >= ln 51.2 = 3.9357 us.
    // Read 38 (3.874 us) lies 1.0639 LSB off, read 39 (3.974 us) 0.9627 LSB, so settle is 3.974 us.
    // The first ramp has a bump of +0.6 LSB at step 10 and one of -0.4 LSB at step 50.
    let mut plan = Plan::deck();
    add_bump(&mut plan.first, 10, 0.6);
    add_bump(&mut plan.first, 50, -0.4);
    let (output, figures) = measure("hand", &plan);
    passes(&output, "the hand case");
    assert!((figures["settle_us"] - 3.974).abs() < 1e-9, "{}", figures["settle_us"]);
    assert!((figures["first_ramp_error_lsb"] - 0.6).abs() < 1e-6, "{}", figures["first_ramp_error_lsb"]);
    assert_eq!(figures["first_ramp_worst_step"], 10.0);
    assert!((figures["settled_level_v"] - 1.002).abs() < 1e-9, "{}", figures["settled_level_v"]);
    assert!((figures["settled_rise_lsb"] - 64.0).abs() < 1e-6, "{}", figures["settled_rise_lsb"]);
}

#[test]
fn settling_counts_from_the_first_fall_of_pd() {
    // PD falling 100 ns later (a hold of 19.9 us is refused, so the rest of the run moves too) moves
    // the reads with it: the same decay reaches the band at the same read after PD, still 3.974 us
    let mut plan = Plan::deck();
    plan.pd1 += 100;
    plan.rst1 += 100;
    plan.rst_rise += 100;
    plan.pd_rise += 100;
    plan.pd2 += 100;
    plan.rst2 += 100;
    plan.end += 100;
    let (output, figures) = measure("pd_later", &plan);
    passes(&output, "PD a period later");
    assert!((figures["settle_us"] - 3.974).abs() < 1e-9, "{}", figures["settle_us"]);

    // a time constant of 1.5 us: 0.05 exp(-x / 1.5) <= 0.9765625e-3 from x = 1.5 ln 51.2 = 5.9036 us;
    // read 58 at 5.874 us lies 1.0199 LSB off and read 59 at 5.974 us 0.9541 LSB (the settled level
    // itself still 0.0001 LSB above 1.002 V)
    let mut plan = Plan::deck();
    plan.tau = 1500.0;
    let (output, figures) = measure("tau", &plan);
    passes(&output, "a slower decay");
    assert!((figures["settle_us"] - 5.974).abs() < 1e-9, "{}", figures["settle_us"]);
}

#[test]
fn settled_level_just_inside_and_just_past_10_mv_from_vl() {
    for (offset, pass, shown) in [(9.5e-3, true, ""), (-9.5e-3, true, ""), (10.5e-3, false, "+10.5"), (-10.5e-3, false, "-10.5")] {
        let mut plan = Plan::deck();
        plan.level = VL + offset;
        plan.settled = ramp(plan.level, 1.0);
        plan.first = ramp(plan.level, 1.0);
        let (output, figures) = measure("level", &plan);
        if pass {
            passes(&output, &format!("a level {offset} V from VL"));
            assert!((figures["settled_level_v"] - (VL + offset)).abs() < 1e-9, "{}", figures["settled_level_v"]);
            assert!(figures["first_ramp_error_lsb"].abs() < 1e-6);
        } else {
            refused(&output, &format!("{shown} mV from VL, beyond 10 mV"));
        }
    }
}

#[test]
fn settled_rise_just_inside_and_just_past_32_steps() {
    // 64 equal steps of 32.1 / 64 = 0.5016 LSB, each counted; then of 31.9 / 64
    for (rise, pass) in [(32.1, true), (31.9, false)] {
        let mut plan = Plan::deck();
        plan.settled = ramp(plan.level, rise / STEPS as f64);
        plan.first = plan.settled.clone();
        let (output, figures) = measure("rise", &plan);
        if pass {
            passes(&output, "a rise of 32.1 steps");
            assert!((figures["settled_rise_lsb"] - rise).abs() < 1e-4, "{}", figures["settled_rise_lsb"]);
        } else {
            refused(&output, "the settled ramp rises 31.9 ideal steps, short of 32");
        }
    }
}

#[test]
fn a_step_under_half_an_ideal_step_is_refused_in_either_ramp() {
    for first in [false, true] {
        for (fraction, pass) in [(0.55, true), (0.45, false)] {
            let mut plan = Plan::deck();
            let reads = if first { &mut plan.first } else { &mut plan.settled };
            for read in reads.iter_mut().skip(21) {
                *read -= (1.0 - fraction) * LSB;
            }
            let (output, _) = measure("stalled", &plan);
            let name = if first { "first" } else { "settled" };
            if pass {
                passes(&output, &format!("a step of {fraction} in the {name} ramp"));
            } else {
                refused(&output, &format!("the {name} ramp counts 63 of its 64 steps"));
            }
        }
    }
}

#[test]
fn each_ramp_needs_65_reads() {
    // RST rising a period earlier or later around the settled ramp (the rest of the run following
    // it, so that the second power-down keeps its 5 us), the run ending a period earlier or later
    // for the first ramp
    for (shift, reads) in [(-100, 64), (100, 66)] {
        let mut plan = Plan::deck();
        plan.rst_rise += shift;
        plan.pd_rise += shift;
        plan.pd2 += shift;
        plan.rst2 += shift;
        plan.end += shift;
        let (output, _) = measure("settled_reads", &plan);
        refused(&output, &format!("the settled ramp has {reads} reads, where 64 steps need 65"));

        let mut plan = Plan::deck();
        plan.end += shift;
        let (output, _) = measure("first_reads", &plan);
        refused(&output, &format!("the first ramp has {reads} reads, where 64 steps need 65"));
    }
}

#[test]
fn rst_must_fall_25_ns_into_a_high_phase_before_each_ramp() {
    for first in [false, true] {
        let name = if first { "first" } else { "settled" };
        for (phase, pass) in [(25, true), (24, true), (26, true), (5, false), (22, false), (28, false)] {
            let mut plan = Plan::deck();
            plan.release_phase(first, phase);
            let (output, _) = measure("phase", &plan);
            if pass {
                passes(&output, &format!("RST {phase} ns into the phase before the {name} ramp"));
            } else {
                refused(&output, &format!("RST falls {phase} ns into a high phase of CLK for the {name} ramp"));
            }
        }
    }
}

#[test]
fn the_first_ramp_starts_2_us_after_pd() {
    // PD falling earlier by 10, 3 and 1 ns and later by 3 ns, RST staying 25 ns into its phase
    for (earlier, pass, shown) in [(0, true, ""), (1, true, ""), (10, false, "2.01 us"), (3, false, "2.003 us"), (-3, false, "1.997 us")] {
        let mut plan = Plan::deck();
        plan.pd2 -= earlier;
        let (output, _) = measure("wake", &plan);
        if pass {
            passes(&output, &format!("PD {earlier} ns early"));
        } else {
            refused(&output, &format!("the first ramp's RST falls {shown} after PD, not 2 us"));
        }
    }
}

#[test]
fn the_reset_before_the_settled_ramp_lasts_20_us() {
    // PD falling later by 100 and 3 ns, and by 1 ns, RST staying where it was; PD cannot fall
    // earlier without cutting the first power-down
    for (later, pass, shown) in [(100, false, "19.9 us"), (3, false, "19.997 us"), (1, true, "")] {
        let mut plan = Plan::deck();
        plan.pd1 += later;
        let (output, _) = measure("hold", &plan);
        if pass {
            passes(&output, &format!("PD {later} ns later"));
        } else {
            refused(&output, &format!("the reset before the settled ramp lasts {shown}, short of 20 us"));
        }
    }
}

#[test]
fn each_power_down_lasts_5_us() {
    // the first from the start of the run to PD falling, the second from PD rising to PD falling
    let cases: [(&str, i64, i64, &str); 4] = [
        ("first_short", 4990, 31625, "the first power-down lasts 4.9905 us, short of 5 us"),
        ("first_long", 5002, 31625, ""),
        ("second_short", 5075, 31680, "the second power-down lasts 4.995 us, short of 5 us"),
        ("second_long", 5075, 31670, ""),
    ];
    for (name, pd1, pd_rise, words) in cases {
        let mut plan = Plan::deck();
        plan.pd1 = pd1;
        plan.pd_rise = pd_rise;
        let (output, _) = measure(name, &plan);
        if words.is_empty() {
            passes(&output, name);
        } else {
            refused(&output, words);
        }
    }
}

#[test]
fn the_larger_error_is_picked_in_either_order() {
    // +0.7 LSB at step 8 and -0.45 at step 55; then +0.45 at step 8 and -0.7 at step 55
    for (early, late, worst) in [(0.7, -0.45, 8.0), (0.45, -0.7, 55.0)] {
        let mut plan = Plan::deck();
        add_bump(&mut plan.first, 8, early);
        add_bump(&mut plan.first, 55, late);
        let (output, figures) = measure("order", &plan);
        passes(&output, "two bumps");
        assert!((figures["first_ramp_error_lsb"] - 0.7).abs() < 1e-6, "{early} {late}: {}", figures["first_ramp_error_lsb"]);
        assert_eq!(figures["first_ramp_worst_step"], worst, "{early} {late}");
    }
}

#[test]
fn settling_ends_after_the_last_excursion_in_either_order() {
    // on the decay of the hand case, reads 80 and 120 of the reset leave the band, one by 1.5 LSB
    // and the other by 1.2 LSB below, and read 150 moves 0.9 LSB, inside it: OUT stays within
    // the band from read 121, 74 + 12100 ns after PD falls
    for (first, second) in [(1.5, -1.2), (-1.2, 1.5)] {
        let mut plan = Plan::deck();
        plan.excursions = vec![(80, first), (120, second), (150, 0.9)];
        let (output, figures) = measure("excursions", &plan);
        passes(&output, "two excursions");
        assert!((figures["settle_us"] - 12.174).abs() < 1e-9, "{first} {second}: {}", figures["settle_us"]);
    }
    // a single excursion of 1.05 LSB at read 199, the last before RST falls, sets the settled
    // level itself, so every read before it lies 1.05 LSB off and only that read is in the band
    let mut plan = Plan::deck();
    plan.excursions = vec![(199, 1.05)];
    let (output, figures) = measure("last_read", &plan);
    passes(&output, "an excursion at the last read");
    assert!((figures["settle_us"] - 19.974).abs() < 1e-9, "{}", figures["settle_us"]);
}

#[test]
fn a_missing_or_garbled_waveform_is_refused() {
    let dir = scratch("garbled");
    let (output, _) = measure_file(&dir.join("none.txt"));
    refused(&output, "no waveform at");

    let good = Plan::deck().waveform();
    let lines: Vec<&str> = good.lines().collect();
    let with_line = |index: usize, line: &str| {
        let mut copy = lines.clone();
        copy[index] = line;
        copy.join("\n")
    };
    // line k + 1 holds t = k ns; the first ramp runs from 38700 to 45200 ns, the settled one from
    // 25100 to 31575 ns
    let cut_mid_line = {
        let mut text = lines[..42001].join("\n");
        text += "\n4.2001e-05 1.0";
        text
    };
    let cases = [
        ("empty", String::new(), "is empty"),
        ("header_only", lines[0].to_string(), "fewer than two points"),
        ("staircase_columns", with_line(0, "time v(out) v(clk) v(rst) i(vvdd)"), "has columns"),
        ("swapped_columns", with_line(0, "time v(clk) v(out) v(rst) v(pd)"), "has columns"),
        ("garbled", with_line(20001, "2.0000e-05 1.0O2e+00 3.300 3.300 0.000"), "line 20002 is not numeric"),
        ("nan", with_line(20001, "2.0000e-05 nan 3.300 3.300 0.000"), "not finite"),
        ("truncated_first", lines[..42001].join("\n"), "the first ramp has 33 reads"),
        ("truncated_settled", lines[..28001].join("\n"), "PD falls 1 times and RST 1 times"),
        ("cut_mid_line", cut_mid_line, "has 2 values"),
    ];
    for (name, text, words) in cases {
        let path = dir.join(format!("{name}.txt"));
        std::fs::write(&path, text).unwrap();
        let (output, _) = measure_file(&path);
        refused(&output, words);
    }
}
