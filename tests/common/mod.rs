//! Shared ngspice harness of the bench tests

#![allow(dead_code)]

use std::collections::BTreeMap;
use std::env;
use std::ops::{Add, Div, Mul};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

pub const KIT: &str = "ihp-sg13g2";

/// One finished ngspice run
pub struct Run {
    pub exited_cleanly: bool,
    pub log: String,
    pub figures: BTreeMap<String, f64>,
}

impl Run {
    /// True only when ngspice exited cleanly and printed every figure named
    pub fn printed(&self, names: &[&str]) -> bool {
        self.exited_cleanly && names.iter().all(|name| self.figures.contains_key(*name))
    }

    pub fn figure(&self, name: &str) -> f64 {
        match self.figures.get(name) {
            Some(value) => *value,
            None => panic!("no figure {name} in the run's log:\n{}", self.log),
        }
    }
}

pub fn project(path: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
}

pub fn read(path: &Path) -> String {
    fs::read_to_string(path).unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()))
}

pub fn pdk_root() -> PathBuf {
    PathBuf::from(env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string()))
}

/// The kit's ngspice folder, checked so that a missing kit fails the test
pub fn kit_ngspice() -> PathBuf {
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

/// Parse every "name = number" line that holds a finite number
pub fn parse_figures(log: &str) -> BTreeMap<String, f64> {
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
pub fn simulate(label: &str, deck: &str, header: &str) -> Run {
    let ngspice_folder = kit_ngspice();
    let folder = env::temp_dir().join(format!("gropa-bench-{label}-{}", std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).expect("cannot create the run folder");

    // copy the kit's init, which loads the OSDI models
    fs::copy(ngspice_folder.join(".spiceinit"), folder.join(".spiceinit")).expect("cannot copy .spiceinit");

    // put the header below the deck's title line
    let (title, body) = deck.split_once('\n').unwrap_or((deck, ""));
    let text = format!("{title}\n{header}{body}");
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

pub fn assert_close(measured: f64, expected: f64, tolerance: f64, what: &str) {
    let error = (measured - expected).abs() / expected;
    assert!(
        error <= tolerance,
        "{what}: {measured} against {expected}, off by {:.2} %",
        error * 100.0
    );
}

/// The first half of a deck's lines, as a run cut short would leave it
pub fn first_half(deck: &str) -> String {
    let lines: Vec<&str> = deck.lines().collect();
    lines[..lines.len() / 2].join("\n")
}

/// Value of a SPICE number with its scale suffix
pub fn spice_number(text: &str) -> f64 {
    let lower = text.trim().to_ascii_lowercase();
    let split = lower
        .find(|c: char| c.is_ascii_alphabetic() && c != 'e')
        .unwrap_or(lower.len());
    let (mantissa, suffix) = lower.split_at(split);
    let scale = if suffix.starts_with("meg") {
        1e6
    } else {
        match suffix.chars().next() {
            None => 1.0,
            Some('t') => 1e12,
            Some('g') => 1e9,
            Some('k') => 1e3,
            Some('m') => 1e-3,
            Some('u') => 1e-6,
            Some('n') => 1e-9,
            Some('p') => 1e-12,
            Some('f') => 1e-15,
            Some(other) => panic!("unknown scale {other} in {text}"),
        }
    };
    let value: f64 = mantissa
        .parse()
        .unwrap_or_else(|_| panic!("{text} is not a SPICE number"));
    value * scale
}

/// Every name=value pair on the lines that match
pub fn pairs<'a>(lines: impl Iterator<Item = &'a str>) -> BTreeMap<String, f64> {
    lines
        .flat_map(str::split_whitespace)
        .filter_map(|word| word.split_once('='))
        .map(|(name, value)| (name.to_string(), spice_number(value)))
        .collect()
}

/// A complex number for hand calculations of loop gains
#[derive(Clone, Copy, Debug)]
pub struct Complex {
    pub re: f64,
    pub im: f64,
}

impl Complex {
    pub fn new(re: f64, im: f64) -> Self {
        Complex { re, im }
    }

    pub fn abs(self) -> f64 {
        self.re.hypot(self.im)
    }

    pub fn degrees(self) -> f64 {
        self.im.atan2(self.re).to_degrees()
    }

    pub fn inverse(self) -> Self {
        let norm = self.re * self.re + self.im * self.im;
        Complex::new(self.re / norm, -self.im / norm)
    }
}

impl Add for Complex {
    type Output = Complex;
    fn add(self, other: Complex) -> Complex {
        Complex::new(self.re + other.re, self.im + other.im)
    }
}

impl Mul for Complex {
    type Output = Complex;
    fn mul(self, other: Complex) -> Complex {
        Complex::new(
            self.re * other.re - self.im * other.im,
            self.re * other.im + self.im * other.re,
        )
    }
}

impl Div for Complex {
    type Output = Complex;
    fn div(self, other: Complex) -> Complex {
        self * other.inverse()
    }
}

pub fn real(value: f64) -> Complex {
    Complex::new(value, 0.0)
}

/// Check that a run failed, printed none of the named figures and gave the reason
pub fn assert_refused(label: &str, run: &Run, figures: &[&str], reason: &str) {
    assert!(!run.exited_cleanly, "{label}: ngspice exited cleanly:\n{}", run.log);
    for name in figures {
        assert!(
            !run.figures.contains_key(*name),
            "{label}: printed {name} although it failed:\n{}",
            run.log
        );
    }
    assert!(run.log.contains(reason), "{label}: failed for another reason:\n{}", run.log);
    println!("{label}: refused with \"{reason}\"");
}

/// Models, seed and temperature of the typical corner, the parameters given, then the cells
pub fn typical_header(parameters: &str, cells: &[&str]) -> String {
    let models = kit_ngspice().join("models");
    let mut text = String::new();
    for (library, section) in [
        ("cornerMOShv.lib", "mos_tt"),
        ("cornerCAP.lib", "cap_typ"),
        ("cornerRES.lib", "res_typ"),
    ] {
        text.push_str(&format!(".lib {} {section}\n", models.join(library).display()));
    }
    text.push_str(&format!(".option seed=1\n.temp 27\n.param {parameters}\n"));
    for cell in cells {
        text.push_str(&format!(".include {}\n", project(cell).display()));
    }
    text
}

/// The frequency at which a falling magnitude crosses unity between 1 kHz and 10 GHz, bisected on
/// a log scale
pub fn unity_crossing(magnitude: impl Fn(f64) -> f64, what: &str) -> f64 {
    let (mut low, mut high) = (1e3_f64, 1e10_f64);
    assert!(magnitude(low) > 1.0 && magnitude(high) < 1.0, "{what} does not cross unity");
    for _ in 0..200 {
        let middle = (low * high).sqrt();
        if magnitude(middle) > 1.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    low
}
