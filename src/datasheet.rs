//! Datasheet tables from a signoff run

use crate::error::{Error, Result};
use crate::report::Table;

/// Corners of the lock, in the order of the tables
pub const CORNERS: [&str; 6] = ["tt", "ss_hot", "ff_cold", "ff_hot", "sf", "fs"];

/// One row of the specification with its figures
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub name: String,
    pub about: String,
    pub unit: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
    /// Where each figure was taken, as signoff names it, and the figure
    pub values: Vec<(String, f64)>,
}

fn refuse(source: &str, message: impl Into<String>) -> Error {
    Error::Extraction {
        source: source.to_string(),
        message: message.into(),
    }
}

impl Row {
    /// Room left to the nearer limit; negative when the figure is past it
    pub fn margin(&self, value: f64) -> f64 {
        let below_max = self.max.map(|max| max - value);
        let above_min = self.min.map(|min| value - min);
        match (above_min, below_max) {
            (Some(a), Some(b)) => a.min(b),
            (Some(a), None) => a,
            (None, Some(b)) => b,
            (None, None) => f64::INFINITY,
        }
    }

    /// The figure with the least margin, and where it was taken
    pub fn worst(&self) -> Option<(&str, f64)> {
        self.values
            .iter()
            .min_by(|a, b| self.margin(a.1).total_cmp(&self.margin(b.1)))
            .map(|(place, value)| (place.as_str(), *value))
    }

    fn limit_text(&self) -> String {
        match (self.min, self.max) {
            (Some(min), Some(max)) => format!("{min} to {max}"),
            (Some(min), None) => format!("{min} or more"),
            (None, Some(max)) => format!("{max} or less"),
            (None, None) => "none".to_string(),
        }
    }
}

/// Splits one CSV line, with fields in double quotes allowed to hold commas
fn fields(line: &str) -> Vec<String> {
    let mut out = Vec::new();
    let mut field = String::new();
    let mut quoted = false;
    for c in line.chars() {
        match c {
            '"' => quoted = !quoted,
            ',' if !quoted => out.push(std::mem::take(&mut field)),
            _ => field.push(c),
        }
    }
    out.push(field);
    out
}

/// Reads the rows named from signoff's values.csv, with their limits from the configuration.
/// A row that the configuration or the run lacks, or a figure that is not a number, fails.
pub fn read(values_csv: &str, config: &str, names: &[&str]) -> Result<Vec<Row>> {
    let mut lines = values_csv.lines();
    let header = lines.next().unwrap_or("");
    if fields(header) != ["row", "where", "value", "unit", "netlist"] {
        return Err(refuse("values.csv", format!("unexpected header '{header}'")));
    }
    let mut rows = Vec::new();
    for name in names {
        let block = config
            .split("[[spec]]")
            .skip(1)
            .map(|block| block.split("\n[[").next().unwrap_or(block))
            .find(|block| block.lines().any(|line| line.trim() == format!("name = \"{name}\"")))
            .ok_or_else(|| refuse("configuration", format!("no [[spec]] row {name}")))?;
        let value_of = |key: &str| -> Option<String> {
            block.lines().find_map(|line| {
                let (k, v) = line.split_once('=')?;
                (k.trim() == key).then(|| v.split('#').next().unwrap_or("").trim().trim_matches('"').to_string())
            })
        };
        let number = |key: &str| -> Result<Option<f64>> {
            match value_of(key) {
                None => Ok(None),
                Some(text) => text
                    .parse::<f64>()
                    .map(Some)
                    .map_err(|_| refuse("configuration", format!("{name}: {key} = {text} is not a number"))),
            }
        };
        let mut row = Row {
            name: name.to_string(),
            about: value_of("about").unwrap_or_default(),
            unit: value_of("unit").unwrap_or_default(),
            min: number("min")?,
            max: number("max")?,
            values: Vec::new(),
        };
        for line in values_csv.lines().skip(1) {
            let f = fields(line);
            if f.len() != 5 {
                return Err(refuse("values.csv", format!("cannot read '{line}'")));
            }
            if f[0] == *name {
                let value = f[2]
                    .parse::<f64>()
                    .ok()
                    .filter(|v| v.is_finite())
                    .ok_or_else(|| refuse("values.csv", format!("{name} at {}: '{}' is not a number", f[1], f[2])))?;
                row.values.push((f[1].clone(), value));
            }
        }
        if row.values.is_empty() {
            return Err(refuse("values.csv", format!("no figure of row {name}")));
        }
        rows.push(row);
    }
    Ok(rows)
}

/// The corner that a place of signoff's starts with
fn corner_of(place: &str) -> &str {
    place.split([' ', ',']).next().unwrap_or(place)
}

fn figure(value: f64) -> String {
    if value != 0.0 && value.abs() < 0.01 {
        format!("{value:.2e}")
    } else {
        format!("{:.4}", value)
            .trim_end_matches('0')
            .trim_end_matches('.')
            .to_string()
    }
}

/// The datasheet page: the worst figure of each row with its margin, then every corner
pub fn rst(rows: &[Row], run: &str, target: &str) -> String {
    let mut page = format!(
        ".. Generated by ``make {target}`` from src/datasheet.rs and the run\n   {run}. \
         Run the sign-off and make {target} again, not this page.\n\n"
    );

    let mut worst = Table::new(&["Row", "Limit", "Unit", "Worst", "Where", "Margin"]);
    for row in rows {
        let (place, value) = row.worst().expect("a row holds figures");
        worst.row(vec![
            row.name.clone(),
            row.limit_text(),
            row.unit.clone(),
            figure(value),
            place.to_string(),
            figure(row.margin(value)),
        ]);
    }
    page += &worst.rst();
    page += "\n";

    let mut header = vec!["Row"];
    header.extend(CORNERS);
    let mut corners = Table::new(&header);
    for row in rows {
        let mut cells = vec![row.name.clone()];
        for corner in CORNERS {
            let found: Vec<String> = row
                .values
                .iter()
                .filter(|(place, _)| corner_of(place) == corner)
                .map(|(_, value)| figure(*value))
                .collect();
            cells.push(if found.is_empty() { "".to_string() } else { found.join(", ") });
        }
        corners.row(cells);
    }
    page += &corners.rst();
    page
}

#[cfg(test)]
mod tests {
    use super::*;

    const CONFIG: &str = "[[spec]]\nname = \"gain\"\nfigure = \"a.g\"\nmin = 70\nunit = \"dB\"\n\n\
        [[spec]]\nname = \"offset\"\nmin = -0.5\nmax = 0.5\nunit = \"mV\"\nabout = \"offset\"\n\n\
        [[fault]]\nname = \"late\"\nmax = 3\n";

    fn csv(lines: &[&str]) -> String {
        let mut text = "row,where,value,unit,netlist\n".to_string();
        for line in lines {
            text += line;
            text.push('\n');
        }
        text
    }

    #[test]
    fn the_least_margin_is_worst_in_either_order() {
        for values in [
            csv(&["gain,tt,80,dB,layout", "gain,ss_hot,75,dB,layout"]),
            csv(&["gain,ss_hot,75,dB,layout", "gain,tt,80,dB,layout"]),
        ] {
            let rows = read(&values, CONFIG, &["gain"]).unwrap();
            assert_eq!(rows[0].worst(), Some(("ss_hot", 75.0)));
            assert_eq!(rows[0].margin(75.0), 5.0);
        }
        for values in [
            csv(&["offset,tt,0.1,mV,layout", "offset,sf,-0.3,mV,layout"]),
            csv(&["offset,sf,-0.3,mV,layout", "offset,tt,0.1,mV,layout"]),
        ] {
            let rows = read(&values, CONFIG, &["offset"]).unwrap();
            assert_eq!(rows[0].worst(), Some(("sf", -0.3)));
        }
    }

    #[test]
    fn a_figure_just_past_its_limit_has_a_negative_margin() {
        let rows = read(&csv(&["gain,tt,69.99,dB,layout", "offset,tt,0.51,mV,layout"]), CONFIG, &["gain", "offset"]).unwrap();
        assert!(rows[0].margin(69.99) < 0.0);
        assert!(rows[1].margin(0.51) < 0.0);
        assert!(rows[1].margin(-0.51) < 0.0);
    }

    #[test]
    fn quoted_places_and_the_page() {
        let values = csv(&["offset,\"tt, sigma of 40 samples\",0.4,mV,layout", "gain,ff_cold,88,dB,layout"]);
        let rows = read(&values, CONFIG, &["gain", "offset"]).unwrap();
        assert_eq!(rows[1].values[0].0, "tt, sigma of 40 samples");
        let page = rst(&rows, "signoff test", "amp-report");
        println!("{page}");
        assert!(page.contains("ff_cold") && page.contains("signoff test"));
    }

    #[test]
    fn a_row_takes_no_limit_from_the_table_after_it() {
        let config = "[[spec]]\nname = \"gain\"\nmin = 70\n\n[[fault]]\nname = \"late\"\nmax = 3\n";
        let rows = read(&csv(&["gain,tt,80,dB,layout"]), config, &["gain"]).unwrap();
        assert_eq!((rows[0].min, rows[0].max), (Some(70.0), None));
    }

    #[test]
    fn missing_or_garbled_input_fails() {
        assert!(read(&csv(&["gain,tt,80,dB,layout"]), CONFIG, &["offset"]).is_err());
        assert!(read(&csv(&["gain,tt,eighty,dB,layout"]), CONFIG, &["gain"]).is_err());
        assert!(read(&csv(&["gain,tt,80"]), CONFIG, &["gain"]).is_err());
        assert!(read("", CONFIG, &["gain"]).is_err());
        assert!(read(&csv(&["gain,tt,80,dB,layout"]), CONFIG, &["noise"]).is_err());
        assert!(read(&csv(&["gain,tt,nan,dB,layout"]), CONFIG, &["gain"]).is_err());
    }
}
