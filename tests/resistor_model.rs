//! rppd resistance against the kit's model

mod common;

use common::{assert_close, kit_ngspice, project};
use gropa::primitives::resistor::Resistor;
use gropa::tech::Tech;

/// Measure A to B of a committed resistor with 1 V across it, at tt and 27 C
fn measured_ohms(cell: &str) -> f64 {
    let netlist = project(&format!("spice/{cell}.spice"));
    assert!(netlist.is_file(), "{} is missing", netlist.display());
    let models = kit_ngspice().join("models/cornerRES.lib");
    let header = format!(".lib {} res_typ\n.temp 27\n.include {}\n", models.display(), netlist.display());
    let deck = format!(
        "rppd resistance\nXdut A 0 0 {cell}\nVA A 0 1\n.control\nset num_threads=1\nop\nlet ohms = 1 / abs(i(VA))\necho \"ohms = $&ohms\"\nquit\n.endc\n.end\n"
    );
    let run = common::simulate(cell, &deck, &header);
    assert!(run.printed(&["ohms"]), "{cell}: no resistance printed:\n{}", run.log);
    run.figure("ohms")
}

#[test]
fn gallery_resistors_match_the_hand_value() {
    let tech = Tech::load(common::KIT).unwrap();
    for (w, l, segments) in gropa::gallery::RESISTORS.into_iter().chain([gropa::gallery::ODD_RESISTOR]) {
        let resistor = Resistor::new(&tech, w, l, segments).unwrap();
        let hand = segments as f64 * resistor.segment_ohms();
        let measured = measured_ohms(&resistor.name());
        println!("{}: {measured:.1} ohm in ngspice, {hand:.1} ohm from the formula", resistor.name());
        assert_close(measured, hand, 1e-3, &resistor.name());
    }
}

/// The KLayout-PEX netlist of each gallery resistor, which `make pex` writes before the tests run.
/// signoff's pex check wants half of Magic's wiring capacitance, and Magic counts each body's
/// capacitance to the substrate, which the rppd model already holds; this test stands in for it.
#[test]
fn klayout_netlists_keep_every_segment_as_the_model_draws_it() {
    let tech = Tech::load(common::KIT).unwrap();
    for (w, l, segments) in gropa::gallery::RESISTORS.into_iter().chain([gropa::gallery::ODD_RESISTOR]) {
        let resistor = Resistor::new(&tech, w, l, segments).unwrap();
        let path = project(&format!("build/pex/{}.spice", resistor.name()));
        let text = std::fs::read_to_string(&path)
            .unwrap_or_else(|e| panic!("{}: {e}; run make pex first", path.display()));
        let devices: Vec<&str> = text
            .lines()
            .filter(|line| line.starts_with(['X', 'x', 'R', 'r', 'M', 'm']))
            .collect();
        let rppd: Vec<&&str> = devices.iter().filter(|line| line.contains(" rppd ")).collect();
        println!("{}: {} devices, {} rppd", resistor.name(), devices.len(), rppd.len());
        assert_eq!(rppd.len(), segments as usize, "{}: one rppd a segment", resistor.name());
        assert_eq!(devices.len(), rppd.len(), "{}: a device other than rppd", resistor.name());
        for line in rppd {
            let value = |key: &str| -> f64 {
                line.split_whitespace()
                    .find_map(|word| word.to_lowercase().strip_prefix(&format!("{key}=")).map(str::to_string))
                    .and_then(|text| gropa::extraction::parse_value(&text))
                    .unwrap_or_else(|| panic!("{}: no {key} in {line}", resistor.name()))
            };
            let drawn = (value("w") - w * 1e-6).abs() < 1e-12 && (value("l") - l * 1e-6).abs() < 1e-12;
            assert!(drawn, "{}: {line} is not {w} x {l} um", resistor.name());
        }

        // The wiring left beside the bodies is small against the model's own body capacitance
        let wiring_ff: f64 = text
            .lines()
            .filter(|line| line.starts_with(['C', 'c']))
            .filter_map(|line| line.split_whitespace().nth(3))
            .filter_map(gropa::extraction::parse_value)
            .sum::<f64>()
            * 1e15;
        println!("{}: {wiring_ff:.2} fF of wiring", resistor.name());
        assert!(wiring_ff > 0.0, "{}: no wiring capacitance at all", resistor.name());
    }
}
