//! Extraction measurements

use std::path::{Path, PathBuf};
use std::process::Command;

use gropa::extraction::{self, parse_value, ArrayFigures, Netlist, RunReport};
use gropa::primitives::cap_array::CapArray;
use gropa::tech::Tech;
use gropa::Error;

fn tech() -> Tech {
    Tech::load("ihp-sg13g2").unwrap()
}

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("gropa_extraction_{}_{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn close(value: f64, expected: f64, tolerance: f64) -> bool {
    (value - expected).abs() <= tolerance
}

/// The error text of a result that must fail
fn refusal<T: std::fmt::Debug>(what: &str, result: gropa::Result<T>) -> String {
    match result {
        Ok(value) => panic!("{what}: expected an error, got {value:?}"),
        Err(error) => {
            assert!(matches!(error, Error::Extraction { .. }), "{what}: {error:?}");
            let text = error.to_string();
            println!("{what}: {text}");
            text
        }
    }
}

fn parse(text: &str) -> gropa::Result<Netlist> {
    Netlist::parse("inline", text)
}

#[test]
fn hand_sum_of_a_kpex_netlist() {
    let netlist = Netlist::read(&case("extraction_hand_sum.spice")).unwrap();

    // A to B in both orders: 0.25 + 0.125 + 0.03 fF
    let ab = netlist.between_ff("A", "B").unwrap();
    let ba = netlist.between_ff("B", "A").unwrap();
    println!("C(A,B) = {ab} fF, C(B,A) = {ba} fF, expected 0.405 fF");
    assert!(close(ab, 0.405, 1e-12));
    assert!(close(ba, 0.405, 1e-12));

    // Every capacitor, the one in lower case and the substrate's included
    let total = netlist.total_ff();
    let hand = 0.25 + 0.125 + 0.03 + 4.5 + 2.0 + 1.0 + 5.0;
    println!("total = {total} fF, expected {hand} fF");
    assert!(close(total, hand, 1e-12));
    assert_eq!(netlist.capacitors.len(), 7);
    assert_eq!(netlist.devices.len(), 2);

    // Nets that are touched but not joined give zero
    let sum_a = netlist.between_ff("SUM", "A").unwrap();
    println!("C(SUM,A) = {sum_a} fF, expected 0");
    assert_eq!(sum_a, 0.0);
}

#[test]
fn values_with_suffix_and_exponent() {
    let cases = [
        ("0.11067p", 110.67e-15),
        ("4.7e-15", 4.7e-15),
        ("2MEG", 2e6),
        ("3m", 3e-3),
        ("15", 15.0),
    ];
    for (text, expected) in cases {
        let value = parse_value(text).unwrap();
        println!("{text} reads {value:e}, expected {expected:e}");
        assert!(close(value, expected, expected.abs() * 1e-12));
    }
    for text in ["1x", "f", "1.2.3f", "nan", "inf", "1ff", "", "1e"] {
        println!("'{text}' is refused");
        assert_eq!(parse_value(text), None, "{text}");
    }

    // Both forms inside a netlist, in fF
    let netlist = parse("C1 A B 0.5p\nC2 B A 2.5e-16\n").unwrap();
    let ab = netlist.between_ff("A", "B").unwrap();
    println!("0.5p + 2.5e-16 = {ab} fF, expected 500.25 fF");
    assert!(close(ab, 500.25, 1e-9));
}

#[test]
fn unreadable_netlists_fail() {
    let missing = refusal("missing file", Netlist::read(&case("no_such_netlist.spice")));
    assert!(missing.contains("no_such_netlist.spice") && missing.contains("cannot read"));

    let garbled = refusal("garbled value", parse("* head\nC1 A B 0.3q\n"));
    assert!(garbled.contains("inline:2") && garbled.contains("0.3q"));

    let short = refusal("value missing", parse("C1 A B\n"));
    assert!(short.contains("NAME NET NET VALUE"));

    let extra = refusal("word after the value", parse("C1 A B 1f m=2\n"));
    assert!(extra.contains("NAME NET NET VALUE"));

    let continued = refusal("continued with a word after the value", parse("C1 A B 1f\n+ m=2\n"));
    assert!(continued.contains("NAME NET NET VALUE"));

    let orphan = refusal("continuation of nothing", parse("+ C1 A B 1f\n"));
    assert!(orphan.contains("continues nothing"));

    let empty = refusal("no capacitor", parse("* only devices\nX1 B A cap_cmim w=3u l=3u\n"));
    assert!(empty.contains("no capacitor"));

    let absent = refusal("absent net", parse("C1 A B 1f\n").unwrap().between_ff("SUM", "OUT"));
    assert!(absent.contains("net SUM"));
    let one_absent = refusal("one absent net", parse("C1 A B 1f\n").unwrap().between_ff("A", "OUT"));
    assert!(one_absent.contains("net OUT"));
}

#[test]
fn continued_lines_are_read_whole() {
    let netlist = parse("X1 B A cap_cmim\n* between\n+ w=3u\n+ l=3u\nC1 A\n+ B 2f\n").unwrap();
    assert_eq!(netlist.devices[0].params, vec![("w".to_string(), "3u".to_string()), ("l".to_string(), "3u".to_string())]);
    assert!(close(netlist.between_ff("A", "B").unwrap(), 2.0, 1e-12));
}

#[test]
fn comments_are_dropped_but_not_names_with_dollars() {
    let netlist = parse("X$1 B A cap_cmim w=3u l=3u $ tail\nC1 A B 1f $ 2f\nC2 A B 1f ; 5f\n").unwrap();
    println!("devices {:?}", netlist.devices);
    assert_eq!(netlist.devices[0].name, "X$1");
    assert_eq!(netlist.devices[0].nodes, vec!["B", "A"]);
    assert!(close(netlist.between_ff("A", "B").unwrap(), 2.0, 1e-12));
}

fn pins_of(array: &CapArray) -> Vec<String> {
    array
        .build(&tech())
        .unwrap()
        .pins
        .iter()
        .map(|pin| pin.name.clone())
        .collect()
}

#[test]
fn magic_labels_follow_the_pin_order() {
    let array = CapArray::new(&tech(), 3.0, 3, 3, 1, 1).unwrap();
    let pins = pins_of(&array);
    println!("pins of {}: {pins:?}", array.name());
    let mut netlist = Netlist::read(&case("extraction_magic_3x3.spice")).unwrap();
    netlist.rename_labels(&pins).unwrap();
    netlist.check_units(&array).unwrap();

    // label2x label1x and label1x label2x: 0.15 + 0.04 fF; label4x label3x: 5.5 fF
    let ab = netlist.between_ff("A", "B").unwrap();
    let sum_out = netlist.between_ff("SUM", "OUT").unwrap();
    println!("C(A,B) = {ab} fF, expected 0.19; C(SUM,OUT) = {sum_out} fF, expected 5.5");
    assert!(close(ab, 0.19, 1e-12));
    assert!(close(sum_out, 5.5, 1e-12));
    let total = netlist.total_ff();
    println!("total = {total} fF, expected 29.44 fF");
    assert!(close(total, 5.5 + 0.15 + 0.04 + 7.0 + 2.0 + 1.25 + 13.5, 1e-12));
}

#[test]
fn magic_labels_in_the_wrong_order_are_refused() {
    let array = CapArray::new(&tech(), 3.0, 3, 3, 1, 1).unwrap();
    let pins = pins_of(&array);
    let swap = |first: &str, second: &str| -> Vec<String> {
        pins.iter()
            .map(|pin| {
                if pin == first {
                    second.to_string()
                } else if pin == second {
                    first.to_string()
                } else {
                    pin.clone()
                }
            })
            .collect()
    };
    for (first, second) in [("A", "B"), ("SUM", "OUT"), ("VSS", "SUM"), ("A", "OUT")] {
        let mut netlist = Netlist::read(&case("extraction_magic_3x3.spice")).unwrap();
        netlist.rename_labels(&swap(first, second)).unwrap();
        let text = refusal(&format!("{first} and {second} swapped"), netlist.check_units(&array));
        assert!(text.contains("not a unit") || text.contains("units, but"));
    }

    // A label beyond the pins
    let mut netlist = parse("C1 label7x label1x 1f\n").unwrap();
    refusal("label with no pin", netlist.rename_labels(&pins));

    // The right nets on the wrong array
    let mut netlist = Netlist::read(&case("extraction_magic_3x3.spice")).unwrap();
    netlist.rename_labels(&pins).unwrap();
    let other = CapArray::new(&tech(), 3.0, 7, 8, 4, 2).unwrap();
    refusal("unit counts of another array", netlist.check_units(&other));
}

#[test]
fn unmatched_part_against_a_hand_calculation() {
    // Ramp array, 2 Cs and 512 Ci units of 13.98 fF:
    // 0.4396 - 119.35 x 2 / 512 = 0.4396 - 0.46621094 = -0.02661094 fF
    // 100 (0.4396 / 27.96 - 119.35 / 7157.76) = 100 (0.01572246 - 0.01667449) = -0.09520 %
    let ramp = CapArray::ramp(&tech()).unwrap();
    let unmatched = extraction::unmatched_ff(&ramp, 0.4396, 119.35);
    let swing = extraction::swing_error_percent(&ramp, 0.4396, 119.35);
    println!("ramp: unmatched {unmatched} fF, expected -0.02661094; swing {swing} %, expected -0.09520");
    assert!(close(unmatched, -0.02661094, 1e-7));
    assert!(close(swing, -0.09520, 1e-4));

    // 7 x 8 array, 2 Cs and 52 Ci units:
    // 0.44 - 19.25 x 2 / 52 = -0.30038462 fF
    // 100 (0.44 / 27.96 - 19.25 / 726.96) = 100 (0.01573677 - 0.02648014) = -1.07434 %
    let pair = CapArray::new(&tech(), 3.0, 7, 8, 4, 2).unwrap();
    let unmatched = extraction::unmatched_ff(&pair, 0.44, 19.25);
    let swing = extraction::swing_error_percent(&pair, 0.44, 19.25);
    println!("7x8: unmatched {unmatched} fF, expected -0.30038462; swing {swing} %, expected -1.07434");
    assert!(close(unmatched, -0.30038462, 1e-7));
    assert!(close(swing, -1.07434, 1e-4));

    // The unmatched part over Cs is the swing error
    for (array, ab, sum_out) in [(&ramp, 0.4396, 119.35), (&pair, 0.44, 19.25)] {
        let cs = array.counts().1 as f64 * 13.98;
        let ratio = 100.0 * extraction::unmatched_ff(array, ab, sum_out) / cs;
        assert!(close(ratio, extraction::swing_error_percent(array, ab, sum_out), 1e-9));
    }
}

#[test]
fn report_figures_are_read_from_the_top_level() {
    let report = RunReport::read(&case("extraction_report.json")).unwrap();
    println!("version {}, verdict {}", report.version, report.verdict);
    assert_eq!(report.version, "9.9z");
    assert_eq!(report.verdict, "PASS");
    let area = report.figure("cap_array_u3_3x3_cs1_d0.area_um2").unwrap();
    println!("area {area} um2, expected 908.1072");
    assert_eq!(area, 908.1072);
    assert_eq!(report.figure("cap_array_u3_3x3_cs1_d0.wiring_fF").unwrap(), 38.25);

    // Only in a check's own figures, so missing from the run's
    let missing = refusal("figure missing", report.figure("cap_array_u3_7x8_cs2_d2.area_um2"));
    assert!(missing.contains("cap_array_u3_7x8_cs2_d2.area_um2") && missing.contains("missing"));
    refusal("figure of no cell", report.figure("nokit.area_um2"));

    refusal("report missing", RunReport::read(&case("no_such_report.json")));
    let head = "\"version\": \"1.0\", \"verdict\": \"PASS\"";
    refusal(
        "report without figures",
        RunReport::parse("inline", &format!("{{{head}}}")),
    );
    refusal(
        "report without version",
        RunReport::parse("inline", "{\"verdict\": \"PASS\", \"figures\": {}}"),
    );
    refusal(
        "report without verdict",
        RunReport::parse("inline", "{\"version\": \"1.0\", \"figures\": {}}"),
    );
    let text = format!("{{{head}, \"figures\": {{\"x.area_um2\": \"big\"}}}}");
    let report = RunReport::parse("inline", &text).unwrap();
    refusal("figure not a number", report.figure("x.area_um2"));
}

/// Writes a run directory with made-up netlists for every gallery array
fn fake_run(dir: &Path, verdict: &str, ab_ff: &dyn Fn(&CapArray) -> f64) {
    let tech = tech();
    let mut figures = Vec::new();
    for array in gropa::gallery::arrays(&tech).unwrap() {
        let name = array.name();
        let (ci, cs, dummies) = array.counts();
        let ab = ab_ff(&array);

        // KLayout netlist on the port names
        let mut klayout = format!(".subckt {name} A B SUM OUT VSS\n");
        let units = [("SUM OUT", ci), ("B A", cs), ("VSS VSS", dummies)];
        let mut index = 0;
        for (nets, count) in units {
            for _ in 0..count {
                index += 1;
                klayout += &format!("X${index} {nets} cap_cmim w=3e-06 l=3e-06 m=1\n");
            }
        }
        klayout += &format!("Cext_1 A B {ab}f\nCext_2 OUT SUM 10f\nCext_3 VSS sub! 5f\n.ends {name}\n");
        std::fs::create_dir_all(dir.join("netlists")).unwrap();
        std::fs::write(dir.join("netlists").join(format!("{name}.spice")), klayout).unwrap();

        // Magic netlist on labels in pin order
        let pins = pins_of(&array);
        let label = |net: &str| format!("label{}x", pins.iter().position(|p| p == net).unwrap());
        let mut magic = ".subckt flat\n".to_string();
        for ((top, bottom), count) in [(("SUM", "OUT"), ci), (("B", "A"), cs), (("VSS", "VSS"), dummies)] {
            for _ in 0..count {
                magic += &format!("X{index} {} {} cap_cmim l=3u w=3u\n", label(top), label(bottom));
                index += 1;
            }
        }
        magic += &format!(
            "C0 {} {} 0.02f\nC1 {} {} 9f\n.ends\n",
            label("B"),
            label("A"),
            label("SUM"),
            label("OUT")
        );
        let cell_dir = dir.join("cells").join(&name);
        std::fs::create_dir_all(&cell_dir).unwrap();
        std::fs::write(cell_dir.join("flat.spice"), magic).unwrap();

        figures.push(format!(
            "  \"{name}.area_um2\": 100.0,\n  \"{name}.wiring_fF\": {}",
            ab + 15.0
        ));
    }
    let report = format!(
        "{{\n \"version\": \"9.9z\",\n \"verdict\": \"{verdict}\",\n \"figures\": {{\n{}\n }}\n}}\n",
        figures.join(",\n")
    );
    std::fs::write(dir.join("report.json"), report).unwrap();
}

#[test]
fn gallery_report_from_a_made_up_run() {
    let dir = scratch("run");
    let ramp = CapArray::ramp(&tech()).unwrap();
    fake_run(&dir, "PASS", &|array| if *array == ramp { 0.3 } else { 0.05 });

    let (report, figures) = extraction::measure_gallery(&tech(), &dir).unwrap();
    assert_eq!(report.version, "9.9z");
    for f in &figures {
        println!("{}", f.summary());
    }
    assert_eq!(figures.len(), 3);
    let ramp_figures: &ArrayFigures = &figures[0];
    assert!(ramp_figures.ramp && !figures[1].ramp && !figures[2].ramp);
    assert!(close(ramp_figures.ab_klayout, 0.3, 1e-12));
    assert!(close(ramp_figures.ab_magic, 0.02, 1e-12));
    assert!(close(ramp_figures.sum_out_klayout, 10.0, 1e-12));
    assert!(close(ramp_figures.unmatched, 0.3 - 10.0 * 2.0 / 512.0, 1e-12));

    // Only the ramp's array is over the budget
    let page = extraction::rst(&figures, "signoff 9.9z, test");
    println!("{page}");
    assert!(page.starts_with(".. Generated by ``make array-report`` from src/extraction.rs"));
    assert!(page.contains("Layout of the ramp's array\n--------------------------\n"));
    let words: Vec<&str> = page.split_whitespace().collect();
    assert!(page.contains("\n   Run: signoff 9.9z, test\n"));
    assert!(words.join(" ").contains("of the gallery (signoff 9.9z, test)"));
    assert!(page.contains(&format!("{} is over the 0.1 fF budget by 0.2000 fF", ramp.name())));
    assert_eq!(page.matches("is over the").count(), 1);
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn gallery_report_refuses_a_netlist_that_signoff_did_not_sum() {
    let dir = scratch("stale");
    fake_run(&dir, "PASS", &|_| 0.05);
    let ramp = CapArray::ramp(&tech()).unwrap().name();
    let path = dir.join("netlists").join(format!("{ramp}.spice"));
    let text = std::fs::read_to_string(&path)
        .unwrap()
        .replace("Cext_3 VSS sub! 5f", "Cext_3 VSS sub! 6f");
    std::fs::write(&path, text).unwrap();
    let message = refusal(
        "netlist total differs from the report",
        extraction::measure_gallery(&tech(), &dir),
    );
    assert!(message.contains("report.json"));
    std::fs::remove_dir_all(&dir).unwrap();
}

fn gropa() -> Command {
    Command::new(env!("CARGO_BIN_EXE_gropa"))
}

#[test]
fn array_report_command() {
    let dir = scratch("command");
    fake_run(&dir, "PASS", &|_| 0.25);
    let out = dir.join("page.rst");

    // A good run writes the page
    let result = gropa()
        .args(["array-report", "--run", "signoff 9.9z, test", "--run-dir"])
        .arg(&dir)
        .arg("--out")
        .arg(&out)
        .output()
        .unwrap();
    println!("{}", String::from_utf8_lossy(&result.stdout));
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    let page = std::fs::read_to_string(&out).unwrap();
    assert_eq!(page.matches("is over the 0.1 fF budget by 0.1500 fF").count(), 3);
    std::fs::remove_file(&out).unwrap();

    // A failed run and bad input write nothing
    let failed = dir.join("failed");
    fake_run(&failed, "FAIL", &|_| 0.25);
    let run_dir = dir.display().to_string();
    let cases: Vec<Vec<String>> = [
        vec!["--run", "signoff 9.9z", "--run-dir", &failed.display().to_string()],
        vec![
            "--run",
            "signoff 9.9z",
            "--run-dir",
            &dir.join("none").display().to_string(),
        ],
        vec!["--run", "signoff 1.0", "--run-dir", &run_dir],
        vec!["--run-dir", &run_dir],
        vec!["--run", "signoff 9.9z", "--run-dir", &run_dir, "--kit", "nokit"],
        vec!["--run", "signoff 9.9z", "--run-dir", &run_dir, "--rst", "x"],
    ]
    .iter()
    .map(|args| args.iter().map(|arg| arg.to_string()).collect())
    .collect();
    for args in cases {
        let result = gropa()
            .arg("array-report")
            .args(&args)
            .arg("--out")
            .arg(&out)
            .output()
            .unwrap();
        let message = String::from_utf8_lossy(&result.stderr);
        println!("{}: {}", args.join(" "), message.trim());
        assert!(!result.status.success(), "{args:?} should fail");
        assert!(message.contains("gropa:"));
        assert!(!out.exists(), "{args:?} wrote the page");
    }
    std::fs::remove_dir_all(&dir).unwrap();
}

/// Units of an array as device lines on the given nets, top plate first
fn units(array: &CapArray, ci: (&str, &str), cs: (&str, &str)) -> String {
    let (ci_count, cs_count, dummies) = array.counts();
    let mut text = String::new();
    let mut index = 0;
    for ((top, bottom), count) in [(ci, ci_count), (cs, cs_count), (("VSS", "VSS"), dummies)] {
        for _ in 0..count {
            index += 1;
            text += &format!("X${index} {top} {bottom} cap_cmim w=3e-06\n+ l=3e-06\n");
        }
    }
    text
}

#[test]
fn block_nets_are_found_from_the_array_units() {
    let array = CapArray::new(&tech(), 3.0, 3, 3, 1, 1).unwrap();
    let miller = "X$90 \\$5 OUT cap_cmim w=3e-05 l=3e-05\n";
    let wiring = "C1 \\$8 \\$9 0.2f\nC2 \\$9 \\$8 0.05f\nC3 \\$3 VSS 10f\nC4 OUT \\$3 1f\nC5 \\$3 \\$3 7f\n";
    let text = units(&array, ("\\$3", "OUT"), ("\\$9", "\\$8")) + miller + wiring;
    let netlist = parse(&text).unwrap();
    let nets = netlist.array_nets(&array, "OUT", "VSS").unwrap();
    println!("found {nets:?}");
    assert_eq!((nets.a.as_str(), nets.b.as_str(), nets.sum.as_str()), ("\\$8", "\\$9", "\\$3"));

    // A to B in both orders; SUM to every other net, its own loop left out
    assert!(close(netlist.between_ff(&nets.a, &nets.b).unwrap(), 0.25, 1e-12));
    assert!(close(netlist.net_ff(&nets.sum).unwrap(), 11.0, 1e-12));
    assert!(close(netlist.net_ff(&nets.b).unwrap(), 0.25, 1e-12));
    refusal("net with no capacitor", netlist.net_ff("\\$77"));

    // Units that do not make one array fail
    let short = units(&array, ("\\$3", "OUT"), ("\\$9", "\\$8")).replacen("X$9 \\$9 \\$8", "X$9 VSS VSS", 1) + wiring;
    assert!(refusal("Cs unit missing", parse(&short).unwrap().array_nets(&array, "OUT", "VSS")).contains("0 Cs"));
    let split = units(&array, ("\\$3", "OUT"), ("\\$9", "\\$8")).replacen("X$1 \\$3 OUT", "X$1 \\$4 OUT", 1) + wiring;
    assert!(refusal("two SUM nets", parse(&split).unwrap().array_nets(&array, "OUT", "VSS")).contains("2 top nets"));
    let bigger = CapArray::new(&tech(), 3.0, 7, 8, 4, 2).unwrap();
    let pairs = units(&bigger, ("\\$3", "OUT"), ("\\$9", "\\$8")).replacen("\\$9 \\$8", "\\$9 \\$7", 1) + wiring;
    assert!(refusal("two Cs pairs", parse(&pairs).unwrap().array_nets(&bigger, "OUT", "VSS")).contains("2 pairs"));
    let same = units(&array, ("\\$3", "OUT"), ("\\$3", "\\$8")) + wiring;
    assert!(refusal("B on SUM", parse(&same).unwrap().array_nets(&array, "OUT", "VSS")).contains("not nets of their own"));
    let doubled = units(&array, ("\\$3", "OUT"), ("\\$9", "\\$8")).replacen("l=3e-06", "l=3e-06 m=2", 1) + wiring;
    assert!(refusal("unit with m=2", parse(&doubled).unwrap().array_nets(&array, "OUT", "VSS")).contains("9 Ci"));
    let once = units(&array, ("\\$3", "OUT"), ("\\$9", "\\$8")).replace("l=3e-06", "l=3e-06 m=1") + wiring;
    assert_eq!(parse(&once).unwrap().array_nets(&array, "OUT", "VSS").unwrap(), nets);
    let uncounted = units(&array, ("\\$3", "OUT"), ("\\$9", "\\$8")).replacen("l=3e-06", "l=3e-06 m=two", 1) + wiring;
    refusal("unit with m=two", parse(&uncounted).unwrap().array_nets(&array, "OUT", "VSS"));
    let sizeless = units(&array, ("\\$3", "OUT"), ("\\$9", "\\$8")).replacen("+ l=3e-06", "+ l=wide", 1) + wiring;
    refusal("unreadable size", parse(&sizeless).unwrap().array_nets(&array, "OUT", "VSS"));
    let garbled = units(&array, ("\\$3", "OUT"), ("\\$9", "\\$8")) + "C1 \\$8 \\$9 0.2ff\n";
    refusal("garbled value", parse(&garbled));
}

/// Writes a run directory of the ramp with made-up netlists of the block and its array
fn fake_block_run(dir: &Path, verdict: &str, ab_ff: f64, total_ff: f64) {
    let array = CapArray::ramp(&tech()).unwrap();
    let name = array.name();

    // KLayout: the block's nets carry no names but its ports; the array alone has its pins
    let wiring = format!(
        "Cext_1 \\$25 \\$52 {ab_ff}f\nCext_2 \\$11 OUT 120f\nCext_3 \\$11 VSS 24f\nCext_4 \\$52 VSS 7f\nCext_5 \\$52 \\$11 1f\n"
    );
    let klayout = format!(
        ".SUBCKT ramp_gen VDD OUT VL PD VH CLK RST VSS\nX$1 \\$7 PD VSS VSS sg13_hv_nmos w=5e-07 l=5e-07 as=1.7e-13\n+ ad=9.5e-14 ps=1.68e-06 pd=8.8e-07\n{}{wiring}.ENDS ramp_gen\n",
        units(&array, ("\\$11", "OUT"), ("\\$52", "\\$25"))
    );
    let own = format!(".subckt {name} A B SUM OUT VSS\n{}Cext_1 A B 0.4386f\n.ends\n", units(&array, ("SUM", "OUT"), ("B", "A")));
    let magic = format!(
        ".subckt flat\n{}C0 a_1# a_2# 0.41f\nC1 a_3# label5x 110f\nC2 a_3# label7x 30f\nC3 a_2# label7x 6f\n.ends\n",
        units(&array, ("a_3#", "label5x"), ("a_2#", "a_1#")).replace("VSS VSS", "label7x label7x")
    );
    std::fs::create_dir_all(dir.join("netlists")).unwrap();
    std::fs::create_dir_all(dir.join("cells/ramp_gen")).unwrap();
    std::fs::write(dir.join("netlists/ramp_gen.spice"), klayout).unwrap();
    std::fs::write(dir.join("netlists").join(format!("{name}.spice")), own).unwrap();
    std::fs::write(dir.join("cells/ramp_gen/flat.spice"), magic).unwrap();
    let report = format!(
        "{{\n \"version\": \"9.9z\",\n \"verdict\": \"{verdict}\",\n \"figures\": {{\n  \"ramp_gen.area_um2\": 58554,\n  \"ramp_gen.wiring_fF\": {total_ff}\n }}\n}}\n"
    );
    std::fs::write(dir.join("report.json"), report).unwrap();
}

#[test]
fn block_report_from_a_made_up_run() {
    let tech = tech();
    for (ab, wording) in [(0.44, "0.3400 fF over the 0.1 fF budget"), (0.05, "within the 0.1 fF budget")] {
        let dir = scratch("block");
        fake_block_run(&dir, "OPEN", ab, ab + 152.0);
        let figures = extraction::BlockFigures::measure(&tech, "ramp_gen", &dir).unwrap();
        println!("{}", figures.summary());
        assert!(close(figures.ab_klayout, ab, 1e-12));
        assert!(close(figures.ab_magic, 0.41, 1e-12));
        assert!(close(figures.ab_array, 0.4386, 1e-12));
        assert!(close(figures.sum_klayout, 145.0, 1e-9));
        assert!(close(figures.sum_magic, 140.0, 1e-9));
        assert!(close(figures.sum_out_klayout, 120.0, 1e-12));
        assert!(close(figures.b_klayout, ab + 8.0, 1e-9));
        assert!(close(figures.b_magic, 6.41, 1e-9));
        let page = figures.rst("signoff 9.9z, test");
        println!("{page}");
        assert!(page.starts_with(".. Generated by ``make block-report`` from src/extraction.rs"));
        assert!(page.split_whitespace().collect::<Vec<_>>().join(" ").contains(wording), "{wording}");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    // A failed run, and a netlist that signoff did not sum, are refused
    let dir = scratch("block_failed");
    fake_block_run(&dir, "FAIL", 0.44, 152.44);
    refusal("failed run", extraction::BlockFigures::measure(&tech, "ramp_gen", &dir));
    fake_block_run(&dir, "OPEN", 0.44, 152.45);
    assert!(refusal("stale netlist", extraction::BlockFigures::measure(&tech, "ramp_gen", &dir)).contains("report.json"));
    std::fs::remove_file(dir.join("cells/ramp_gen/flat.spice")).unwrap();
    refusal("no Magic netlist", extraction::BlockFigures::measure(&tech, "ramp_gen", &dir));
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn block_report_command_names_the_run() {
    let dir = scratch("block_command");
    fake_block_run(&dir, "OPEN", 0.44, 152.44);
    let out = dir.join("page.rst");
    let run = |text: &str| {
        gropa()
            .args(["block-report", "--run", text, "--run-dir"])
            .arg(&dir)
            .arg("--out")
            .arg(&out)
            .output()
            .unwrap()
    };
    let other = run("signoff 1.0, test");
    assert!(!other.status.success());
    assert!(!out.exists());
    let good = run("signoff 9.9z, test");
    println!("{}", String::from_utf8_lossy(&good.stdout));
    assert!(good.status.success(), "{}", String::from_utf8_lossy(&good.stderr));
    assert!(std::fs::read_to_string(&out).unwrap().contains("Run: signoff 9.9z, test"));
    std::fs::remove_dir_all(&dir).unwrap();
}
