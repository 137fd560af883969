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
  gropa amp-report --values CSV --config TOML --run TEXT [--out FILE]";

struct Options {
    command: String,
    values: Vec<(String, String)>,
}

impl Options {
    fn parse(args: &[String]) -> std::result::Result<Options, String> {
        let command = args.first().cloned().ok_or("no command given")?;
        let mut values = Vec::new();
        let mut rest = args[1..].iter();
        while let Some(key) = rest.next() {
            let Some(key) = key.strip_prefix("--") else {
                return Err(format!("unexpected argument '{key}'"));
            };
            let value = rest.next().ok_or(format!("--{key} needs a value"))?;
            values.push((key.to_string(), value.clone()));
        }
        Ok(Options { command, values })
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
        "ramp" => Ok(vec![ramp::amplifier::build(&tech)?, ramp::bias::build(&tech)?]),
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
        other => Err(Error::parameter("gropa", "command", format!("unknown command '{other}'"))),
    }
}

fn sizing(options: &Options) -> Result<()> {
    use gropa::sizing::{CmimModel, Study, DEFAULT_OFFSET_MV};

    // Refuse options that the study does not read
    if let Some((key, _)) = options
        .values
        .iter()
        .find(|(key, _)| !["offset-mv", "offset-source", "rst"].contains(&key.as_str()))
    {
        return Err(Error::parameter("sizing", "option", format!("unknown option --{key}")));
    }

    let offset_mv = match options.get("offset-mv") {
        Some(_) => options.number("offset-mv")?,
        None => DEFAULT_OFFSET_MV,
    };
    let mut study = Study::run(&CmimModel::sg13g2(), offset_mv)?;
    study.offset_source = options.get("offset-source").map(str::to_string);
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

    // Refuse options that the report does not read
    if let Some((key, _)) = options
        .values
        .iter()
        .find(|(key, _)| !["run-dir", "run", "kit", "out"].contains(&key.as_str()))
    {
        return Err(Error::parameter("array-report", "option", format!("unknown option --{key}")));
    }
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

    let page = extraction::rst(&figures, run);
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

fn amp_report(options: &Options) -> Result<()> {
    if let Some((key, _)) = options
        .values
        .iter()
        .find(|(key, _)| !["values", "config", "run", "out"].contains(&key.as_str()))
    {
        return Err(Error::parameter("amp-report", "option", format!("unknown option --{key}")));
    }
    let path = |key: &'static str| -> Result<String> {
        let path = options
            .get(key)
            .ok_or_else(|| Error::parameter("amp-report", key, "missing"))?;
        std::fs::read_to_string(path).map_err(|e| Error::Io {
            path: path.to_string(),
            message: e.to_string(),
        })
    };
    let run = options
        .get("run")
        .filter(|text| !text.trim().is_empty())
        .ok_or_else(|| Error::parameter("amp-report", "run", "missing"))?;
    let rows = gropa::datasheet::read(&path("values")?, &path("config")?, &AMPLIFIER_ROWS)?;
    let page = gropa::datasheet::rst(&rows, run);
    match options.get("out") {
        Some(out) => {
            std::fs::write(out, page).map_err(|e| Error::Io {
                path: out.to_string(),
                message: e.to_string(),
            })?;
            println!("gropa: wrote {out}");
        }
        None => print!("{page}"),
    }
    Ok(())
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let options = match Options::parse(&args) {
        Ok(o) => o,
        Err(message) => {
            eprintln!("gropa: {message}\n{USAGE}");
            return ExitCode::from(2);
        }
    };

    // Run the commands that write no cells
    if ["sizing", "array-report", "amp-report"].contains(&options.command.as_str()) {
        let outcome = match options.command.as_str() {
            "sizing" => sizing(&options),
            "array-report" => array_report(&options),
            _ => amp_report(&options),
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
    let out = PathBuf::from(options.get("out").unwrap_or("build"));
    if let Err(e) = writers::write_views(&cells, &out) {
        eprintln!("gropa: {e}");
        return ExitCode::from(1);
    }
    for cell in &cells {
        println!("gropa: wrote {}", cell.name);
    }
    ExitCode::SUCCESS
}
