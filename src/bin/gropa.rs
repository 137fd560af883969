//! Layout generator

use std::path::PathBuf;
use std::process::ExitCode;

use gropa::cell::Cell;
use gropa::primitives::cap_array::CapArray;
use gropa::primitives::guard_ring::RingedMos;
use gropa::primitives::mim_cap::MimCap;
use gropa::primitives::mirror::Mirror;
use gropa::primitives::mos::Mos;
use gropa::primitives::pair::Pair;
use gropa::primitives::resistor::Resistor;
use gropa::primitives::transmission_gate::TransmissionGate;
use gropa::tech::Tech;
use gropa::{gallery, ramp, sizing, writers, Error, Result};

const USAGE: &str = "usage:
  gropa --help | -h
  gropa gallery [--kit KIT] [--out DIR]
  gropa list [--kit KIT]
  gropa ramp [--kit KIT] [--out DIR]
  gropa mos --device sg13_hv_nmos|sg13_hv_pmos --w UM --l UM [--fingers N] [--kit KIT] [--out DIR]
  gropa tgate --nw UM --nl UM --pw UM --pl UM [--kit KIT] [--out DIR]
  gropa mirror --device DEVICE --w UM --l UM --ref N --outputs N[,N...] [--kit KIT] [--out DIR]
  gropa pair --device DEVICE --w UM --l UM --units N --pattern abba|cc [--kit KIT] [--out DIR]
  gropa array --rows N --cols N --hole N --cs 1|2 [--unit UM] [--kit KIT] [--out DIR]
  gropa rppd --w UM --l UM [--segments N] [--kit KIT] [--out DIR]
  gropa mim --w UM --l UM [--kit KIT] [--out DIR]
  gropa sizing [--offset-mv MV] [--offset-source TEXT] [--rst FILE]
  gropa array-report --run-dir DIR --run TEXT [--kit KIT] [--out FILE]
  gropa block-report --run-dir DIR --run TEXT [--kit KIT] [--out FILE]
  gropa amp-report --values CSV --config TOML --run TEXT [--out FILE]
  gropa clock-report --values CSV --config TOML --run TEXT [--out FILE]
  gropa staircase-report --values CSV --config TOML --run TEXT [--out FILE]";

/// Every command and the options that it reads
const COMMANDS: [(&str, &[&str]); 16] = [
    ("gallery", &["kit", "out"]),
    ("list", &["kit"]),
    ("ramp", &["kit", "out"]),
    ("mos", &["device", "w", "l", "fingers", "kit", "out"]),
    ("tgate", &["nw", "nl", "pw", "pl", "kit", "out"]),
    ("mirror", &["device", "w", "l", "ref", "outputs", "kit", "out"]),
    ("pair", &["device", "w", "l", "units", "pattern", "kit", "out"]),
    ("array", &["rows", "cols", "hole", "cs", "unit", "kit", "out"]),
    ("rppd", &["w", "l", "segments", "kit", "out"]),
    ("mim", &["w", "l", "kit", "out"]),
    ("sizing", &["offset-mv", "offset-source", "rst"]),
    ("array-report", &["run-dir", "run", "kit", "out"]),
    ("block-report", &["run-dir", "run", "kit", "out"]),
    ("amp-report", &["values", "config", "run", "out"]),
    ("clock-report", &["values", "config", "run", "out"]),
    ("staircase-report", &["values", "config", "run", "out"]),
];

/// What the command line asks for
enum Request {
    Help,
    Run(Options),
}

fn is_help(arg: &str) -> bool {
    arg == "--help" || arg == "-h"
}

struct Options {
    command: String,
    values: Vec<(String, String)>,
}

impl Options {
    /// Reads the command and its options; an error message carries no program name
    fn parse(args: &[String]) -> std::result::Result<Request, String> {
        let command = args.first().ok_or("no command given")?;
        if is_help(command) || command == "help" {
            return Ok(Request::Help);
        }
        let (_, known) = COMMANDS
            .iter()
            .find(|(name, _)| name == command)
            .ok_or(format!("unknown command '{command}'"))?;

        let mut values: Vec<(String, String)> = Vec::new();
        let mut rest = args[1..].iter();
        while let Some(arg) = rest.next() {
            if is_help(arg) {
                return Ok(Request::Help);
            }
            let Some(key) = arg.strip_prefix("--") else {
                return Err(format!("{command}: unexpected argument '{arg}'"));
            };
            if !known.contains(&key) {
                return Err(format!("{command}: unknown option --{key}"));
            }
            if values.iter().any(|(k, _)| k == key) {
                return Err(format!("{command}: --{key} is given twice"));
            }

            // Take an option name in the value's place as a missing value, so that --w --l 1 fails
            let value = rest
                .next()
                .filter(|value| !value.starts_with("--"))
                .ok_or(format!("{command}: --{key} needs a value"))?;
            values.push((key.to_string(), value.clone()));
        }
        Ok(Request::Run(Options {
            command: command.clone(),
            values,
        }))
    }

    fn get(&self, key: &str) -> Option<&str> {
        self.values.iter().find(|(k, _)| k == key).map(|(_, v)| v.as_str())
    }

    fn count(&self, key: &'static str) -> Result<usize> {
        let text = self
            .get(key)
            .ok_or_else(|| Error::parameter(&self.command, key, "missing"))?;
        text.parse::<usize>()
            .map_err(|_| Error::parameter(&self.command, key, format!("'{text}' is not a count")))
    }

    fn number(&self, key: &'static str) -> Result<f64> {
        let text = self
            .get(key)
            .ok_or_else(|| Error::parameter(&self.command, key, "missing"))?;
        text.parse::<f64>()
            .map_err(|_| Error::parameter(&self.command, key, format!("'{text}' is not a number")))
    }
}

fn build(options: &Options) -> Result<Vec<Cell>> {
    let tech = Tech::load(options.get("kit").unwrap_or("ihp-sg13g2"))?;
    match options.command.as_str() {
        "gallery" | "list" => gallery::cells(&tech),
        "ramp" => ramp::cells(&tech),
        "mos" => {
            let device = options.get("device").unwrap_or("");
            let fingers = match options.get("fingers") {
                None => 1,
                Some(text) => text
                    .parse::<u32>()
                    .map_err(|_| Error::parameter("mos", "fingers", format!("'{text}' is not a count")))?,
            };
            let mos = Mos::new(&tech, device, options.number("w")?, options.number("l")?, fingers)?;
            Ok(vec![RingedMos::build(&tech, &mos)?.cell])
        }
        "tgate" => {
            let tg = TransmissionGate::new(
                &tech,
                options.number("nw")?,
                options.number("nl")?,
                options.number("pw")?,
                options.number("pl")?,
            )?;
            Ok(vec![tg.build(&tech)?])
        }
        "mirror" => {
            let text = options.get("outputs").unwrap_or("");
            let outputs = text
                .split(',')
                .filter(|part| !part.is_empty())
                .map(|part| {
                    part.trim()
                        .parse::<usize>()
                        .map_err(|_| Error::parameter("mirror", "outputs", format!("'{part}' is not a count")))
                })
                .collect::<Result<Vec<usize>>>()?;
            let mirror = Mirror::new(
                &tech,
                options.get("device").unwrap_or(""),
                options.number("w")?,
                options.number("l")?,
                options.count("ref")?,
                &outputs,
            )?;
            Ok(vec![mirror.build(&tech)?.cell])
        }
        "pair" => {
            let pair = Pair::new(
                &tech,
                options.get("device").unwrap_or(""),
                options.number("w")?,
                options.number("l")?,
                options.count("units")?,
                options.get("pattern").unwrap_or(""),
            )?;
            Ok(vec![pair.build(&tech)?.cell])
        }
        "array" => {
            let unit = match options.get("unit") {
                Some(_) => options.number("unit")?,
                None => sizing::ramp().ci_unit as f64 / 1e3,
            };
            let array = CapArray::new(
                &tech,
                unit,
                options.count("rows")?,
                options.count("cols")?,
                options.count("hole")?,
                options.count("cs")?,
            )?;
            Ok(vec![array.build(&tech)?])
        }
        "rppd" => {
            let segments = match options.get("segments") {
                None => 1,
                Some(text) => text
                    .parse::<u32>()
                    .map_err(|_| Error::parameter("rppd", "segments", format!("'{text}' is not a count")))?,
            };
            let resistor = Resistor::new(&tech, options.number("w")?, options.number("l")?, segments)?;
            Ok(vec![resistor.build(&tech)?.cell])
        }
        "mim" => {
            let cap = MimCap::new(&tech, options.number("w")?, options.number("l")?)?;
            Ok(vec![cap.build(&tech)?.cell])
        }
        other => unreachable!("'{other}' is not a command that builds cells"),
    }
}

fn sizing(options: &Options) -> Result<()> {
    use gropa::sizing::{CmimModel, Study, DEFAULT_OFFSET_MV, DEFAULT_OFFSET_SOURCE};

    // Without --offset-mv the study takes the measured figure that doc/sizing.rst is written at,
    // and names its run; a source without a figure would name a run for the wrong number
    let (offset_mv, source) = match options.get("offset-mv") {
        Some(_) => (options.number("offset-mv")?, options.get("offset-source").map(str::to_string)),
        None if options.get("offset-source").is_some() => {
            return Err(Error::parameter("sizing", "offset-source", "--offset-source needs --offset-mv"));
        }
        None => (DEFAULT_OFFSET_MV, Some(DEFAULT_OFFSET_SOURCE.to_string())),
    };
    let mut study = Study::run(&CmimModel::sg13g2(), offset_mv)?;
    study.offset_source = source;
    print!("{}", study.text());

    if let Some(path) = options.get("rst") {
        std::fs::write(path, study.rst()).map_err(|e| Error::Io {
            path: path.to_string(),
            message: e.to_string(),
        })?;
        println!("gropa: wrote {path}");
    }
    Ok(())
}

fn array_report(options: &Options) -> Result<()> {
    use gropa::extraction;

    let run_dir = options
        .get("run-dir")
        .ok_or_else(|| Error::parameter("array-report", "run-dir", "missing"))?;
    let run = options
        .get("run")
        .filter(|text| !text.trim().is_empty())
        .ok_or_else(|| Error::parameter("array-report", "run", "missing"))?;
    let tech = Tech::load(options.get("kit").unwrap_or("ihp-sg13g2"))?;

    // Measure every array before writing, so a bad run leaves the page as it was
    let (report, figures) = extraction::measure_gallery(&tech, std::path::Path::new(run_dir))?;
    if report.verdict != "PASS" {
        return Err(Error::parameter(
            "array-report",
            "run-dir",
            format!("{} gives the verdict {}, and only a passed run is reported", report.source, report.verdict),
        ));
    }
    if !run.contains(&report.version) {
        return Err(Error::parameter(
            "array-report",
            "run",
            format!("'{run}' does not name signoff {}, which made {}", report.version, report.source),
        ));
    }
    for array in &figures {
        println!("{}", array.summary());
    }

    deliver(options, &extraction::rst(&figures, run))
}

fn block_report(options: &Options) -> Result<()> {
    let run_dir = options
        .get("run-dir")
        .ok_or_else(|| Error::parameter("block-report", "run-dir", "missing"))?;
    let run = options
        .get("run")
        .filter(|text| !text.trim().is_empty())
        .ok_or_else(|| Error::parameter("block-report", "run", "missing"))?;
    let tech = Tech::load(options.get("kit").unwrap_or("ihp-sg13g2"))?;

    // Measure before writing, so a bad run leaves the page as it was
    let figures = gropa::extraction::BlockFigures::measure(&tech, ramp::block::NAME, std::path::Path::new(run_dir))?;
    if !run.contains(&figures.version) {
        return Err(Error::parameter(
            "block-report",
            "run",
            format!("'{run}' does not name signoff {}, which made the run in {run_dir}", figures.version),
        ));
    }
    println!("{}", figures.summary());
    deliver(options, &figures.rst(run))
}

/// Writes a page to --out, or prints it when no file is named
fn deliver(options: &Options, page: &str) -> Result<()> {
    match options.get("out") {
        Some(path) => {
            std::fs::write(path, page).map_err(|e| Error::Io {
                path: path.to_string(),
                message: e.to_string(),
            })?;
            println!("gropa: wrote {path}");
        }
        None => print!("{page}"),
    }
    Ok(())
}

/// Rows of the amplifier and its bias in signoff/ramp_gen.toml, in the datasheet's order
const AMPLIFIER_ROWS: [&str; 12] = [
    "amp_gain",
    "amp_gain_3v0",
    "amp_ugf",
    "amp_pm",
    "amp_supply",
    "amp_pd_current",
    "amp_skew_current",
    "amp_startup",
    "amp_settle",
    "amp_offset",
    "amp_offset_mc",
    "amp_offset_mc200",
];

/// Rows of the clock generator in signoff/ramp_gen.toml, in the datasheet's order
const CLOCK_ROWS: [&str; 13] = [
    "clock_dead_rise",
    "clock_dead_fall",
    "clock_lead_p1e",
    "clock_lead_p2e",
    "clock_p2_width",
    "clock_reset_low",
    "clock_reset_high",
    "clock_reset_p2_off",
    "clock_release_early",
    "clock_release_late",
    "clock_release_p2",
    "clock_pd_p2_off",
    "clock_pd_p2",
];

/// Rows of the ramp's staircase, with their limits in the locked specification
const STAIRCASE_ROWS: [&str; 9] = [
    "steps", "steps_mc", "swing", "swing_mc", "dnl", "dnl_mc", "inl", "inl_mc", "power",
];

/// Writes the datasheet tables of one cell's rows; `command` is amp-report, clock-report or
/// staircase-report
fn report(options: &Options, command: &'static str, names: &[&str]) -> Result<()> {
    let path = |key: &'static str| -> Result<String> {
        let path = options
            .get(key)
            .ok_or_else(|| Error::parameter(command, key, "missing"))?;
        std::fs::read_to_string(path).map_err(|e| Error::Io {
            path: path.to_string(),
            message: e.to_string(),
        })
    };
    let run = options
        .get("run")
        .filter(|text| !text.trim().is_empty())
        .ok_or_else(|| Error::parameter(command, "run", "missing"))?;
    let rows = gropa::datasheet::read(&path("values")?, &path("config")?, names)?;
    deliver(options, &gropa::datasheet::rst(&rows, run, command))
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let options = match Options::parse(&args) {
        Ok(Request::Run(options)) => options,
        Ok(Request::Help) => {
            println!("{USAGE}");
            return ExitCode::SUCCESS;
        }
        Err(message) => {
            eprintln!("gropa: {message}\n{USAGE}");
            return ExitCode::from(2);
        }
    };

    // Run the commands that write no cells
    if ["sizing", "array-report", "block-report", "amp-report", "clock-report", "staircase-report"]
        .contains(&options.command.as_str())
    {
        let outcome = match options.command.as_str() {
            "sizing" => sizing(&options),
            "array-report" => array_report(&options),
            "block-report" => block_report(&options),
            "clock-report" => report(&options, "clock-report", &CLOCK_ROWS),
            "staircase-report" => report(&options, "staircase-report", &STAIRCASE_ROWS),
            _ => report(&options, "amp-report", &AMPLIFIER_ROWS),
        };
        return match outcome {
            Ok(()) => ExitCode::SUCCESS,
            Err(e) => {
                eprintln!("gropa: {e}");
                ExitCode::from(1)
            }
        };
    }

    // Build every cell before writing any file, so bad input leaves nothing behind
    let cells = match build(&options) {
        Ok(cells) => cells,
        Err(e) => {
            eprintln!("gropa: {e}");
            return ExitCode::from(1);
        }
    };
    if options.command == "list" {
        for cell in &cells {
            println!("{}", cell.name);
        }
        return ExitCode::SUCCESS;
    }
    // A block goes out as its top cell alone, which make merges with its subcells' files
    let out = PathBuf::from(options.get("out").unwrap_or("build"));
    let (blocks, cells): (Vec<Cell>, Vec<Cell>) = cells.into_iter().partition(|cell| cell.name == ramp::block::NAME);
    let written = writers::write_views(&cells, &out).and_then(|()| blocks.iter().try_for_each(|block| writers::write_block(block, &out)));
    if let Err(e) = written {
        eprintln!("gropa: {e}");
        return ExitCode::from(1);
    }
    let cells: Vec<Cell> = cells.into_iter().chain(blocks).collect();
    for cell in &cells {
        println!("gropa: wrote {}", cell.name);
    }
    ExitCode::SUCCESS
}
