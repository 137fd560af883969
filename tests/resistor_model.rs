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
    for (w, l, segments) in gropa::gallery::RESISTORS {
        let resistor = Resistor::new(&tech, w, l, segments).unwrap();
        let hand = segments as f64 * resistor.segment_ohms();
        let measured = measured_ohms(&resistor.name());
        println!("{}: {measured:.1} ohm in ngspice, {hand:.1} ohm by hand", resistor.name());
        assert_close(measured, hand, 1e-3, &resistor.name());
    }
}
