//! Extracted array capacitance

use std::path::Path;

use crate::error::{Error, Result};
use crate::primitives::cap_array::CapArray;
use crate::report::{paragraph, Table};
use crate::sizing::CmimModel;
use crate::tech::Tech;

/// Largest wiring capacitance from A to B in fF, which adds straight to Cs
pub const AB_BUDGET_FF: f64 = 0.1;

/// A two-terminal capacitor, its value in fF
#[derive(Clone, Debug, PartialEq)]
pub struct Capacitor {
    pub name: String,
    pub nets: (String, String),
    pub ff: f64,
}

/// A subcircuit call, such as a cap_cmim unit
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub nodes: Vec<String>,
    pub model: String,
    pub params: Vec<(String, String)>,
}

impl Device {
    /// How many devices the line stands for: its m=, or one
    fn multiplier(&self, here: &str) -> Result<usize> {
        match self.params.iter().find(|(key, _)| key == "m") {
            None => Ok(1),
            Some((_, value)) => value
                .parse::<usize>()
                .ok()
                .filter(|&m| m > 0)
                .ok_or_else(|| refuse(here, format!("m={value} is not a count"))),
        }
    }
}

/// The capacitors and devices of one extracted netlist
#[derive(Clone, Debug)]
pub struct Netlist {
    pub source: String,
    pub capacitors: Vec<Capacitor>,
    pub devices: Vec<Device>,
}

fn refuse(source: impl Into<String>, message: impl Into<String>) -> Error {
    Error::Extraction {
        source: source.into(),
        message: message.into(),
    }
}

/// Reads a SPICE number in SI units (1.5f, 2e-15, 3meg); anything else gives None
pub fn parse_value(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();

    // No suffix starts with e, so every e belongs to the exponent
    let split = lower
        .find(|c: char| c.is_ascii_alphabetic() && c != 'e')
        .unwrap_or(lower.len());
    let (number, suffix) = lower.split_at(split);
    let scale = match suffix {
        "" => 1.0,
        "t" => 1e12,
        "g" => 1e9,
        "meg" => 1e6,
        "k" => 1e3,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        "a" => 1e-18,
        _ => return None,
    };
    let value = number.parse::<f64>().ok()? * scale;
    value.is_finite().then_some(value)
}

/// Drops an inline comment, which starts with a $ or ; at the start of a word
fn strip_comment(line: &str) -> &str {
    let mut previous = ' ';
    for (at, c) in line.char_indices() {
        if (c == '$' || c == ';') && previous.is_whitespace() {
            return &line[..at];
        }
        previous = c;
    }
    line
}

impl Netlist {
    pub fn read(path: &Path) -> Result<Netlist> {
        let source = path.display().to_string();
        let text =
            std::fs::read_to_string(path).map_err(|e| refuse(&source, format!("cannot read the netlist: {e}")))?;
        Netlist::parse(&source, &text)
    }

    /// Reads every capacitor and device line; `source` names the text in errors
    pub fn parse(source: &str, text: &str) -> Result<Netlist> {
        let mut capacitors = Vec::new();
        let mut devices = Vec::new();

        // Join continuation lines to the line they continue, which keeps its number
        let mut joined: Vec<(usize, String)> = Vec::new();
        for (index, raw) in text.lines().enumerate() {
            let line = strip_comment(raw).trim();
            if line.is_empty() || line.starts_with('*') {
                continue;
            }
            match (line.strip_prefix('+'), joined.last_mut()) {
                (Some(rest), Some((_, previous))) => {
                    previous.push(' ');
                    previous.push_str(rest.trim());
                }
                (Some(_), None) => {
                    return Err(refuse(format!("{source}:{}", index + 1), "a continuation line continues nothing"));
                }
                (None, _) => joined.push((index, line.to_string())),
            }
        }

        for (index, line) in &joined {
            let at = format!("{source}:{}", index + 1);
            let line = line.as_str();

            // Refuse what would hide capacitors from this reader
            let lower = line.to_ascii_lowercase();
            if lower.starts_with(".include") || lower.starts_with(".lib") {
                return Err(refuse(at, "a netlist that includes another file is not read"));
            }

            let words: Vec<&str> = line.split_whitespace().collect();
            match words[0].chars().next() {
                Some('C') | Some('c') => {
                    if words.len() != 4 {
                        return Err(refuse(
                            at,
                            format!("capacitor line '{line}' does not read NAME NET NET VALUE"),
                        ));
                    }
                    let farads = parse_value(words[3])
                        .ok_or_else(|| refuse(&at, format!("cannot read the value '{}' of {}", words[3], words[0])))?;
                    capacitors.push(Capacitor {
                        name: words[0].to_string(),
                        nets: (words[1].to_string(), words[2].to_string()),
                        ff: farads * 1e15,
                    });
                }
                Some('X') | Some('x') => {
                    let (params, mut nodes): (Vec<&str>, Vec<&str>) =
                        words[1..].iter().partition(|word| word.contains('='));
                    let model = nodes
                        .pop()
                        .ok_or_else(|| refuse(&at, format!("device {} has no model", words[0])))?;
                    devices.push(Device {
                        name: words[0].to_string(),
                        nodes: nodes.iter().map(|node| node.to_string()).collect(),
                        model: model.to_string(),
                        params: params
                            .iter()
                            .map(|param| {
                                let (key, value) = param.split_once('=').unwrap_or((param, ""));
                                (key.to_ascii_lowercase(), value.to_string())
                            })
                            .collect(),
                    });
                }
                _ => {}
            }
        }
        if capacitors.is_empty() {
            return Err(refuse(source, "the netlist holds no capacitor"));
        }
        Ok(Netlist {
            source: source.to_string(),
            capacitors,
            devices,
        })
    }

    /// Sum of every capacitor in fF, the substrate's included
    pub fn total_ff(&self) -> f64 {
        self.capacitors.iter().map(|c| c.ff).sum()
    }

    /// Capacitance between two nets in fF, over the capacitors that join them in either order
    pub fn between_ff(&self, first: &str, second: &str) -> Result<f64> {
        for net in [first, second] {
            if !self.capacitors.iter().any(|c| c.nets.0 == net || c.nets.1 == net) {
                return Err(refuse(
                    &self.source,
                    format!("no capacitor touches net {net}, so this is not the netlist of the cell"),
                ));
            }
        }
        Ok(self
            .capacitors
            .iter()
            .filter(|c| (c.nets.0 == first && c.nets.1 == second) || (c.nets.0 == second && c.nets.1 == first))
            .map(|c| c.ff)
            .sum())
    }

    /// Renames Magic's labelNx nets to the N-th pin of the cell
    pub fn rename_labels(&mut self, pins: &[String]) -> Result<()> {
        let source = self.source.clone();
        let rename = |net: &mut String| -> Result<()> {
            let Some(index) = net
                .strip_prefix("label")
                .and_then(|rest| rest.strip_suffix('x'))
                .and_then(|digits| digits.parse::<usize>().ok())
            else {
                return Ok(());
            };
            let pin = pins
                .get(index)
                .ok_or_else(|| refuse(&source, format!("net {net} has no pin; the cell has {}", pins.len())))?;
            *net = pin.clone();
            Ok(())
        };
        for capacitor in &mut self.capacitors {
            rename(&mut capacitor.nets.0)?;
            rename(&mut capacitor.nets.1)?;
        }
        for device in &mut self.devices {
            for node in &mut device.nodes {
                rename(node)?;
            }
        }
        Ok(())
    }

    /// Checks that the cap_cmim devices are the array's units on their own nets, top plate first
    pub fn check_units(&self, array: &CapArray) -> Result<()> {
        let unit = array.unit as f64 * 1e-9;
        let mut counts = (0usize, 0usize, 0usize);
        for device in self.devices.iter().filter(|d| d.model.eq_ignore_ascii_case("cap_cmim")) {
            let here = format!("{}: device {}", self.source, device.name);

            // Count each unit by the nets of its plates
            let multiplier = device.multiplier(&here)?;
            let nodes: Vec<&str> = device.nodes.iter().map(|n| n.as_str()).collect();
            match nodes.as_slice() {
                ["SUM", "OUT"] => counts.0 += multiplier,
                ["B", "A"] => counts.1 += multiplier,
                ["VSS", "VSS"] => counts.2 += multiplier,
                _ => {
                    return Err(refuse(
                        here,
                        format!(
                            "cap_cmim on {} is not a unit of the array (SUM OUT, B A or VSS VSS), \
                             so the nets are not named as the cell's pins",
                            nodes.join(" ")
                        ),
                    ))
                }
            }

            // Hold the plate to the unit size
            for key in ["w", "l"] {
                let size = device
                    .params
                    .iter()
                    .find(|(k, _)| k == key)
                    .and_then(|(_, value)| parse_value(value))
                    .ok_or_else(|| refuse(&here, format!("no readable {key}")))?;
                if (size - unit).abs() > 0.5e-9 {
                    return Err(refuse(
                        &here,
                        format!("{key} is {size:e} m, the array's unit is {unit:e} m"),
                    ));
                }
            }
        }
        if counts != array.counts() {
            return Err(refuse(
                &self.source,
                format!(
                    "{} Ci, {} Cs and {} dummy units, but {} has {}, {} and {}",
                    counts.0,
                    counts.1,
                    counts.2,
                    array.name(),
                    array.counts().0,
                    array.counts().1,
                    array.counts().2
                ),
            ));
        }
        Ok(())
    }
}

/// The parts of signoff's report.json that the array report reads
#[derive(Clone, Debug)]
pub struct RunReport {
    pub source: String,
    pub version: String,
    /// PASS when the run was signed off
    pub verdict: String,
    figures: String,
}

/// The raw text of the value of `key` in a JSON object, at the object's own level.
/// This reads only what signoff writes: no escapes in strings.
fn json_member<'a>(object: &'a str, key: &str) -> Option<&'a str> {
    let wanted = format!("\"{key}\"");
    let bytes = object.as_bytes();
    let mut depth = 0;
    let mut at = 0;
    while at < bytes.len() {
        match bytes[at] {
            b'{' | b'[' => depth += 1,
            b'}' | b']' => depth -= 1,
            b'"' => {
                let end = at + 1 + object[at + 1..].find('"')?;
                let rest = object[end + 1..].trim_start();
                if depth == 1 && object[at..=end] == wanted && rest.starts_with(':') {
                    return value_text(rest[1..].trim_start());
                }
                at = end;
            }
            _ => {}
        }
        at += 1;
    }
    None
}

/// The first JSON value of `text`, as written
fn value_text(text: &str) -> Option<&str> {
    let bytes = text.as_bytes();
    match bytes.first()? {
        b'"' => text[1..].find('"').map(|end| &text[..end + 2]),
        b'{' | b'[' => {
            let mut depth = 0;
            let mut quoted = false;
            for (at, &byte) in bytes.iter().enumerate() {
                match byte {
                    b'"' => quoted = !quoted,
                    b'{' | b'[' if !quoted => depth += 1,
                    b'}' | b']' if !quoted => {
                        depth -= 1;
                        if depth == 0 {
                            return Some(&text[..=at]);
                        }
                    }
                    _ => {}
                }
            }
            None
        }
        _ => {
            let end = text.find([',', '}', ']', '\n']).unwrap_or(text.len());
            Some(text[..end].trim_end())
        }
    }
}

impl RunReport {
    pub fn read(path: &Path) -> Result<RunReport> {
        let source = path.display().to_string();
        let text =
            std::fs::read_to_string(path).map_err(|e| refuse(&source, format!("cannot read the report: {e}")))?;
        RunReport::parse(&source, &text)
    }

    pub fn parse(source: &str, text: &str) -> Result<RunReport> {
        let version = json_member(text, "version")
            .and_then(|value| value.strip_prefix('"')?.strip_suffix('"'))
            .ok_or_else(|| refuse(source, "no signoff version"))?;
        let verdict = json_member(text, "verdict")
            .and_then(|value| value.strip_prefix('"')?.strip_suffix('"'))
            .ok_or_else(|| refuse(source, "no verdict"))?;
        let figures = json_member(text, "figures")
            .filter(|value| value.starts_with('{'))
            .ok_or_else(|| refuse(source, "no figures"))?;
        Ok(RunReport {
            source: source.to_string(),
            version: version.to_string(),
            verdict: verdict.to_string(),
            figures: figures.to_string(),
        })
    }

    /// One figure of the run, such as cap_array_u3_3x3_cs1_d0.area_um2
    pub fn figure(&self, key: &str) -> Result<f64> {
        let value =
            json_member(&self.figures, key).ok_or_else(|| refuse(&self.source, format!("figure {key} is missing")))?;
        value
            .parse::<f64>()
            .ok()
            .filter(|v| v.is_finite())
            .ok_or_else(|| refuse(&self.source, format!("figure {key} is '{value}', not a number")))
    }
}

/// Step error left by the A-B and SUM-OUT wiring, as fF at A-B: C(A,B) - C(SUM,OUT) Cs units / Ci units
pub fn unmatched_ff(array: &CapArray, ab_ff: f64, sum_out_ff: f64) -> f64 {
    let (ci_units, cs_units, _) = array.counts();
    ab_ff - sum_out_ff * cs_units as f64 / ci_units as f64
}

/// The same error as a change of the swing in percent: 100 (C(A,B)/Cs - C(SUM,OUT)/Ci)
pub fn swing_error_percent(array: &CapArray, ab_ff: f64, sum_out_ff: f64) -> f64 {
    let (ci_units, cs_units, _) = array.counts();
    let unit = CmimModel::sg13g2().unit_ff(array.unit);
    100.0 * (ab_ff / (cs_units as f64 * unit) - sum_out_ff / (ci_units as f64 * unit))
}

/// What one array measures in one signoff run; capacitances in fF
#[derive(Clone, Debug)]
pub struct ArrayFigures {
    pub name: String,
    /// The array is the ramp's own
    pub ramp: bool,
    pub area_um2: f64,
    pub ab_klayout: f64,
    pub ab_magic: f64,
    pub ab_hand: f64,
    pub sum_out_klayout: f64,
    pub sum_out_magic: f64,
    pub unmatched: f64,
    pub swing_error: f64,
    pub wiring_klayout: f64,
    pub wiring_magic: f64,
}

impl ArrayFigures {
    /// Reads the array's KLayout and Magic netlists from a signoff run directory
    pub fn measure(tech: &Tech, array: &CapArray, run_dir: &Path, report: &RunReport) -> Result<ArrayFigures> {
        let name = array.name();
        let cell = array.build(tech)?;
        let pins: Vec<String> = cell.pins.iter().map(|pin| pin.name.clone()).collect();

        // Read both netlists and check them against the array
        let klayout = Netlist::read(&run_dir.join("netlists").join(format!("{name}.spice")))?;
        klayout.check_units(array)?;
        let mut magic = Netlist::read(&run_dir.join("cells").join(&name).join("flat.spice"))?;
        magic.rename_labels(&pins)?;
        magic.check_units(array)?;

        // Hold the KLayout netlist to the total that signoff reported for it
        let reported = report.figure(&format!("{name}.wiring_fF"))?;
        let wiring_klayout = klayout.total_ff();
        if (wiring_klayout - reported).abs() > 1e-6 * reported.abs().max(1.0) {
            return Err(refuse(
                &klayout.source,
                format!(
                    "sums to {wiring_klayout:.6} fF, but {} gives {reported:.6} fF",
                    report.source
                ),
            ));
        }

        let ab_klayout = klayout.between_ff("A", "B")?;
        let sum_out_klayout = klayout.between_ff("SUM", "OUT")?;
        Ok(ArrayFigures {
            ramp: *array == CapArray::ramp(tech)?,
            area_um2: report.figure(&format!("{name}.area_um2"))?,
            ab_magic: magic.between_ff("A", "B")?,
            ab_hand: array.hand_coupling_ab(tech),
            sum_out_magic: magic.between_ff("SUM", "OUT")?,
            unmatched: unmatched_ff(array, ab_klayout, sum_out_klayout),
            swing_error: swing_error_percent(array, ab_klayout, sum_out_klayout),
            wiring_magic: magic.total_ff(),
            name,
            ab_klayout,
            sum_out_klayout,
            wiring_klayout,
        })
    }

    /// The line that the command prints for this array
    pub fn summary(&self) -> String {
        format!(
            "{}: C(A,B) {:.4} fF KLayout, {:.4} fF Magic, {:.4} fF hand; C(SUM,OUT) {:.2} fF KLayout, \
             {:.2} fF Magic; unmatched {:+.4} fF, {:+.3} % of the swing",
            self.name,
            self.ab_klayout,
            self.ab_magic,
            self.ab_hand,
            self.sum_out_klayout,
            self.sum_out_magic,
            self.unmatched,
            self.swing_error
        )
    }
}

/// Measures every gallery array in the run directory
pub fn measure_gallery(tech: &Tech, run_dir: &Path) -> Result<(RunReport, Vec<ArrayFigures>)> {
    let report = RunReport::read(&run_dir.join("report.json"))?;
    let mut figures = Vec::new();
    for array in crate::gallery::arrays(tech)? {
        figures.push(ArrayFigures::measure(tech, &array, run_dir, &report)?);
    }
    Ok((report, figures))
}

/// The comment that names a generated page's source and run, and the page's heading
fn page_head(target: &str, title: &str, run: &str) -> String {
    format!(
        ".. Generated by ``make {target}`` from src/extraction.rs. Change the source\n   \
         and run make {target} again, not this page.\n   Run: {run}\n\n{}",
        crate::report::heading(title, '-')
    )
}

/// The layout section of the sizing page; `run` names the signoff run
pub fn rst(figures: &[ArrayFigures], run: &str) -> String {
    let unit = CmimModel::sg13g2().unit_ff(crate::sizing::ramp().cs_unit);
    let mut page = page_head("array-report", "Layout of the ramp's array", run);

    // Describe the arrays and the measurement
    let ramp = figures
        .iter()
        .find(|f| f.ramp)
        .map(|f| format!(" The ramp's array is {}.", f.name))
        .unwrap_or_default();
    page += &paragraph(&format!(
        "Each array places its Cs units at the centre of the middle row of its Ci field, and \
         a ring of dummies surrounds the field. An array's name gives the unit \
         side in um, the rows and columns of the field, the Cs units and the dummies beside \
         them.{ramp}"
    ));
    page += &paragraph(&format!(
        "The figures below come from one signoff run of the gallery ({run}). The KLayout-PEX \
         netlist is the one that signoff simulated, and Magic's flat extraction of the same \
         run is given beside it. The hand column is ``CapArray::hand_coupling_ab``, which adds \
         the overlap and edges of the B strip over the A plate and the side of the B island \
         that faces it, with the kit's Magic coefficients."
    ));
    page += &paragraph(&format!(
        "Wiring from A to B adds straight to Cs, so you must keep C(A,B) under {AB_BUDGET_FF} fF. \
         Wiring from SUM to OUT adds to Ci in the same way. Only the part of C(A,B) that is \
         not matched by C(SUM,OUT) times the ratio of Cs units to Ci units moves the step. \
         The unmatched column gives that part from KLayout, and the swing error column gives \
         its effect on the swing, 100 (C(A,B)/Cs - C(SUM,OUT)/Ci) %, with a unit of \
         {unit:.2} fF. Total wiring is the sum of every extracted capacitor, those to the \
         substrate included. Capacitances are in fF and areas in um2."
    ));

    // Tabulate the arrays
    let head = [
        "Array",
        "Area",
        "C(A,B) KLayout",
        "C(A,B) Magic",
        "C(A,B) hand",
        "C(SUM,OUT) KLayout",
        "C(SUM,OUT) Magic",
        "Unmatched",
        "Swing error (%)",
        "Wiring KLayout",
        "Wiring Magic",
    ];
    let rows: Vec<Vec<String>> = figures
        .iter()
        .map(|f| {
            vec![
                f.name.clone(),
                format!("{:.0}", f.area_um2),
                format!("{:.4}", f.ab_klayout),
                format!("{:.4}", f.ab_magic),
                format!("{:.4}", f.ab_hand),
                format!("{:.2}", f.sum_out_klayout),
                format!("{:.2}", f.sum_out_magic),
                format!("{:+.4}", f.unmatched),
                format!("{:+.3}", f.swing_error),
                format!("{:.1}", f.wiring_klayout),
                format!("{:.1}", f.wiring_magic),
            ]
        })
        .collect();
    let mut table = Table::new(&head);
    for row in rows {
        table.row(row);
    }
    page += &table.rst();
    page += "\n";

    // Name every array over the budget
    let over: Vec<&ArrayFigures> = figures.iter().filter(|f| f.ab_klayout > AB_BUDGET_FF).collect();
    if over.is_empty() {
        page += &paragraph(&format!(
            "Every array keeps C(A,B) under the {AB_BUDGET_FF} fF budget in KLayout."
        ));
    }
    for f in over {
        page += &paragraph(&format!(
            "{} is over the {AB_BUDGET_FF} fF budget by {:.4} fF, with a C(A,B) of {:.4} fF \
             from KLayout.",
            f.name,
            f.ab_klayout - AB_BUDGET_FF,
            f.ab_klayout
        ));
    }
    page.truncate(page.trim_end().len());
    page.push('\n');
    page
}

/// The internal nets of a block that places the array, found from the array's units
#[derive(Clone, Debug, PartialEq)]
pub struct ArrayNets {
    pub a: String,
    pub b: String,
    pub sum: String,
}

impl Netlist {
    /// Finds A, B and SUM from the cap_cmim units of the array's size: the Ci units join SUM to
    /// `out`, the Cs units B to A (top plate first) and the dummies sit on `vss`. Units of any other
    /// size, such as the amplifier's Miller capacitor, are left out.
    pub fn array_nets(&self, array: &CapArray, out: &str, vss: &str) -> Result<ArrayNets> {
        let unit = array.unit as f64 * 1e-9;
        let (ci_units, cs_units, dummies) = array.counts();
        let mut sums: Vec<&str> = Vec::new();
        let mut plates: Vec<(&str, &str)> = Vec::new();
        let mut counts = (0usize, 0usize, 0usize);
        for device in self.devices.iter().filter(|d| d.model.eq_ignore_ascii_case("cap_cmim")) {
            let here = format!("{}: device {}", self.source, device.name);
            let size = |key: &str| device.params.iter().find(|(k, _)| k == key).and_then(|(_, value)| parse_value(value));
            let (w, l) = match (size("w"), size("l")) {
                (Some(w), Some(l)) => (w, l),
                _ => return Err(refuse(here, "no readable w and l")),
            };
            let multiplier = device.multiplier(&here)?;
            if (w - unit).abs() > 0.5e-9 || (l - unit).abs() > 0.5e-9 {
                continue;
            }
            match device.nodes.as_slice() {
                [top, bottom] if top == vss && bottom == vss => counts.2 += multiplier,
                [top, bottom] if bottom == out => {
                    counts.0 += multiplier;
                    if !sums.contains(&top.as_str()) {
                        sums.push(top);
                    }
                }
                [top, bottom] => {
                    counts.1 += multiplier;
                    if !plates.contains(&(top.as_str(), bottom.as_str())) {
                        plates.push((top, bottom));
                    }
                }
                _ => return Err(refuse(here, format!("cap_cmim with {} nodes", device.nodes.len()))),
            }
        }
        if counts != (ci_units, cs_units, dummies) {
            return Err(refuse(
                &self.source,
                format!(
                    "{} Ci, {} Cs and {} dummy units of the unit size, but {} has {ci_units}, {cs_units} and {dummies}",
                    counts.0,
                    counts.1,
                    counts.2,
                    array.name()
                ),
            ));
        }
        let (sum, (b, a)) = match (sums.as_slice(), plates.as_slice()) {
            ([sum], [plates]) => (*sum, *plates),
            _ => {
                return Err(refuse(
                    &self.source,
                    format!(
                        "the Ci units sit on {} top nets and the Cs units on {} pairs of nets, where one of each is expected",
                        sums.len(),
                        plates.len()
                    ),
                ))
            }
        };
        let named = [a, b, sum, out, vss];
        if (0..named.len()).any(|i| named[i + 1..].contains(&named[i])) {
            return Err(refuse(&self.source, format!("A {a}, B {b} and SUM {sum} are not nets of their own")));
        }
        Ok(ArrayNets {
            a: a.to_string(),
            b: b.to_string(),
            sum: sum.to_string(),
        })
    }

    /// Capacitance from one net to every other net in fF
    pub fn net_ff(&self, net: &str) -> Result<f64> {
        let touching: Vec<&Capacitor> = self.capacitors.iter().filter(|c| c.nets.0 == net || c.nets.1 == net).collect();
        if touching.is_empty() {
            return Err(refuse(&self.source, format!("no capacitor touches net {net}")));
        }
        Ok(touching.iter().filter(|c| c.nets.0 != c.nets.1).map(|c| c.ff).sum())
    }
}

/// What the extracted block gives at its array's nets; capacitances in fF
#[derive(Clone, Debug)]
pub struct BlockFigures {
    pub name: String,
    /// Version of the signoff run
    pub version: String,
    pub area_um2: f64,
    /// C(A,B) of the block, and of the array's own extraction in the same run
    pub ab_klayout: f64,
    pub ab_magic: f64,
    pub ab_array: f64,
    /// Everything on the summing node, and the part to OUT that lies beside Ci
    pub sum_klayout: f64,
    pub sum_magic: f64,
    pub sum_out_klayout: f64,
    pub sum_out_magic: f64,
    /// The same for node B, whose wiring loads Cs
    pub b_klayout: f64,
    pub b_magic: f64,
    pub swing_error: f64,
}

impl BlockFigures {
    /// Reads the block's KLayout and Magic netlists, and the array's KLayout netlist, from a signoff run
    pub fn measure(tech: &Tech, name: &str, run_dir: &Path) -> Result<BlockFigures> {
        let report = RunReport::read(&run_dir.join("report.json"))?;
        if report.verdict != "PASS" && report.verdict != "OPEN" {
            return Err(refuse(
                &report.source,
                format!("the verdict is {}, and only a passed or open run is reported", report.verdict),
            ));
        }
        let array = CapArray::ramp(tech)?;
        let klayout = Netlist::read(&run_dir.join("netlists").join(format!("{name}.spice")))?;
        let mut magic = Netlist::read(&run_dir.join("cells").join(name).join("flat.spice"))?;

        // Magic names a labelled net by the label's place among the block's pins
        let block = crate::ramp::cells(tech)?
            .into_iter()
            .find(|cell| cell.name == name)
            .ok_or_else(|| refuse(name, "the generator builds no such block"))?;
        let pins: Vec<String> = block.pins.iter().map(|pin| pin.name.clone()).collect();
        magic.rename_labels(&pins)?;
        let own = Netlist::read(&run_dir.join("netlists").join(format!("{}.spice", array.name())))?;
        own.check_units(&array)?;

        // Hold the KLayout netlist to the total that signoff reported for it
        let reported = report.figure(&format!("{name}.wiring_fF"))?;
        let wiring = klayout.total_ff();
        if (wiring - reported).abs() > 1e-6 * reported.abs().max(1.0) {
            return Err(refuse(
                &klayout.source,
                format!("sums to {wiring:.6} fF, but {} gives {reported:.6} fF", report.source),
            ));
        }

        let k = klayout.array_nets(&array, "OUT", "VSS")?;
        let m = magic.array_nets(&array, "OUT", "VSS")?;
        let ab_klayout = klayout.between_ff(&k.a, &k.b)?;
        let sum_out_klayout = klayout.between_ff(&k.sum, "OUT")?;
        Ok(BlockFigures {
            name: name.to_string(),
            version: report.version.clone(),
            area_um2: report.figure(&format!("{name}.area_um2"))?,
            ab_magic: magic.between_ff(&m.a, &m.b)?,
            ab_array: own.between_ff("A", "B")?,
            sum_klayout: klayout.net_ff(&k.sum)?,
            sum_magic: magic.net_ff(&m.sum)?,
            sum_out_magic: magic.between_ff(&m.sum, "OUT")?,
            b_klayout: klayout.net_ff(&k.b)?,
            b_magic: magic.net_ff(&m.b)?,
            swing_error: swing_error_percent(&array, ab_klayout, sum_out_klayout),
            ab_klayout,
            sum_out_klayout,
        })
    }

    /// The line that the command prints
    pub fn summary(&self) -> String {
        format!(
            "{}: C(A,B) {:.4} fF KLayout, {:.4} fF Magic, {:.4} fF in the array alone; SUM {:.1} fF KLayout, \
             {:.1} fF Magic, of which {:.2} fF and {:.2} fF to OUT; B {:.2} fF KLayout, {:.2} fF Magic; \
             swing {:+.3} %",
            self.name,
            self.ab_klayout,
            self.ab_magic,
            self.ab_array,
            self.sum_klayout,
            self.sum_magic,
            self.sum_out_klayout,
            self.sum_out_magic,
            self.b_klayout,
            self.b_magic,
            self.swing_error
        )
    }

    /// The layout section of the block's page; `run` names the signoff run
    pub fn rst(&self, run: &str) -> String {
        let mut page = page_head("block-report", "Extracted block", run);
        page += &paragraph(&format!(
            "The figures below come from one signoff run of the ramp ({run}). The KLayout-PEX \
             netlist of the whole block is the one that signoff simulated, and Magic's flat \
             extraction of the same run is given beside it. The block's internal nets carry no \
             labels, so A, B and SUM are found from the array's units: the Ci units join SUM to \
             OUT and the Cs units join B to A. The array's own column is the extraction of the \
             array alone in the same run. Capacitances are in fF, the area in um2."
        ));
        let mut table = Table::new(&["Figure", "KLayout", "Magic", "Array alone"]);
        table.row(vec!["C(A,B)".to_string(), format!("{:.4}", self.ab_klayout), format!("{:.4}", self.ab_magic), format!("{:.4}", self.ab_array)]);
        table.row(vec!["SUM, all wiring".to_string(), format!("{:.1}", self.sum_klayout), format!("{:.1}", self.sum_magic), String::new()]);
        table.row(vec!["C(SUM,OUT)".to_string(), format!("{:.2}", self.sum_out_klayout), format!("{:.2}", self.sum_out_magic), String::new()]);
        table.row(vec!["B, all wiring".to_string(), format!("{:.2}", self.b_klayout), format!("{:.2}", self.b_magic), String::new()]);
        page += &table.rst();
        page += "\n";
        let budget = if self.ab_klayout > AB_BUDGET_FF {
            format!("{:.4} fF over the {AB_BUDGET_FF} fF budget", self.ab_klayout - AB_BUDGET_FF)
        } else {
            format!("within the {AB_BUDGET_FF} fF budget")
        };
        page += &paragraph(&format!(
            "The block's area is {:.0} um2. Its routes change the array's C(A,B) by {:+.4} fF in \
             KLayout, which leaves the block {budget}. With C(SUM,OUT) beside Ci, the wiring moves \
             the swing by {:+.3} % (KLayout).",
            self.area_um2,
            self.ab_klayout - self.ab_array,
            self.swing_error
        ));
        page.truncate(page.trim_end().len());
        page.push('\n');
        page
    }
}
