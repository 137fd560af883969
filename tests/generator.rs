//! Generator command line

use std::path::{Path, PathBuf};
use std::process::Command;

fn gropa() -> Command {
    Command::new(env!("CARGO_BIN_EXE_gropa"))
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("gropa_{}_{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

fn files_under(dir: &Path) -> usize {
    if !dir.exists() {
        return 0;
    }
    std::fs::read_dir(dir)
        .unwrap()
        .map(|e| {
            let path = e.unwrap().path();
            if path.is_dir() {
                files_under(&path)
            } else {
                1
            }
        })
        .sum()
}

#[test]
fn gallery_views_read_back() {
    let out = scratch("gallery");
    let status = gropa().args(["gallery", "--out"]).arg(&out).status().unwrap();
    assert!(status.success());

    // Read each GDS back and find its top cell and pins
    let names = gropa().arg("list").output().unwrap();
    let names = String::from_utf8(names.stdout).unwrap();
    assert_eq!(names.lines().count(), 30);
    for name in names.lines() {
        println!("reading {name}");
        let lib = gds21::GdsLibrary::load(out.join("gds").join(format!("{name}.gds"))).unwrap();
        assert!(lib.structs.iter().any(|s| s.name == name));
        let lef = lef21::LefLibrary::open(out.join("lef").join(format!("{name}.lef"))).unwrap();
        assert_eq!(lef.macros[0].name, name);
        let spice = std::fs::read_to_string(out.join("spice").join(format!("{name}.spice"))).unwrap();
        assert!(spice.contains(&format!(".subckt {name} ")));

        // the flat view holds the top cell alone, with the same pins
        let flat = gds21::GdsLibrary::load(out.join("flat").join(format!("{name}.gds"))).unwrap();
        assert_eq!(flat.structs.len(), 1);
        assert_eq!(flat.structs[0].name, name);
        let texts = |lib: &gds21::GdsLibrary| -> usize {
            lib.structs
                .iter()
                .flat_map(|s| s.elems.iter())
                .filter(|e| matches!(e, gds21::GdsElement::GdsTextElem(_)))
                .count()
        };
        assert_eq!(texts(&flat), texts(&lib), "{name}: pins of the flat view");
    }
    std::fs::remove_dir_all(&out).unwrap();
}

#[test]
fn passive_cells_are_written() {
    let cases: Vec<(Vec<&str>, &str, &str)> = vec![
        (
            vec!["rppd", "--w", "0.5", "--l", "10", "--segments", "4"],
            "rppd_w0p5_l10_s4",
            "XR4 N3 B SUB rppd w=0.5u l=10u",
        ),
        (vec!["mim", "--w", "20", "--l", "20"], "mim_w20_l20", "XC1 TOP BOT cap_cmim w=20u l=20u"),
    ];
    for (args, name, line) in cases {
        let out = scratch(name);
        let result = gropa().args(&args).arg("--out").arg(&out).output().unwrap();
        println!("{}: {}", args.join(" "), String::from_utf8_lossy(&result.stdout).trim());
        assert!(result.status.success(), "{args:?} failed");
        assert_eq!(files_under(&out), 4);
        let spice = std::fs::read_to_string(out.join(format!("spice/{name}.spice"))).unwrap();
        assert!(spice.contains(line), "{name}: no '{line}' in\n{spice}");
        std::fs::remove_dir_all(&out).unwrap();
    }
}

#[test]
fn bad_input_writes_nothing() {
    let cases: Vec<Vec<&str>> = vec![
        vec!["mos", "--device", "sg13_hv_nmos", "--w", "0", "--l", "0.45"],
        vec!["mos", "--device", "sg13_hv_nmos", "--w", "-1", "--l", "0.45"],
        vec!["mos", "--device", "sg13_hv_nmos", "--w", "1", "--l", "0.3"],
        vec!["mos", "--device", "sg13_hv_pmos", "--w", "1", "--l", "0.45", "--fingers", "0"],
        vec!["mos", "--device", "sg13_hv_pmos", "--w", "1", "--l", "0.45", "--fingers", "two"],
        vec!["mos", "--device", "nfet_hv", "--w", "1", "--l", "0.45"],
        vec!["mos", "--device", "sg13_hv_nmos", "--w", "1", "--l", "0.45", "--kit", "nokit"],
        vec!["mos", "--device", "sg13_hv_nmos", "--w", "nan", "--l", "0.45"],
        vec!["mos", "--device", "sg13_hv_nmos", "--l", "0.45"],
        vec!["gallery", "--kit", "nokit"],
        vec!["tgate", "--nw", "0.3", "--nl", "0.45", "--pw", "0.3"],
        vec!["mirror", "--device", "sg13_hv_nmos", "--w", "1", "--l", "1", "--ref", "1", "--outputs", "2,0"],
        vec!["mirror", "--device", "sg13_hv_nmos", "--w", "1", "--l", "1", "--ref", "1", "--outputs", ""],
        vec!["mirror", "--device", "sg13_hv_pmos", "--w", "1", "--l", "0.3", "--ref", "1", "--outputs", "2"],
        vec!["pair", "--device", "sg13_hv_pmos", "--w", "1", "--l", "0.5", "--units", "3", "--pattern", "cc"],
        vec!["pair", "--device", "sg13_hv_pmos", "--w", "1", "--l", "0.5", "--units", "0", "--pattern", "abba"],
        vec!["pair", "--device", "sg13_hv_nmos", "--w", "1.001", "--l", "0.5", "--units", "2", "--pattern", "abba"],
        vec!["rppd", "--w", "0.4", "--l", "5"],
        vec!["rppd", "--w", "0.5", "--l", "5", "--segments", "0"],
        vec!["rppd", "--w", "0.5", "--l", "-5"],
        vec!["mim", "--w", "10", "--l", "1"],
        vec!["mim", "--w", "10.001", "--l", "10"],
    ];
    for (i, args) in cases.iter().enumerate() {
        let out = scratch(&format!("bad{i}"));
        let result = gropa().args(args).arg("--out").arg(&out).output().unwrap();
        let message = String::from_utf8_lossy(&result.stderr);
        println!("{}: {}", args.join(" "), message.trim());
        assert!(!result.status.success(), "{args:?} should fail");
        assert!(message.contains("gropa:"), "{args:?} gave no message");
        assert_eq!(files_under(&out), 0, "{args:?} wrote files");
    }
}

#[test]
fn mirror_and_pair_are_written() {
    for (args, name) in [
        (vec!["mirror", "--device", "sg13_hv_nmos", "--w", "2", "--l", "4", "--ref", "1", "--outputs", "1,2"], "mirror_nmos_w2_l4_r1_o1x2"),
        (vec!["pair", "--device", "sg13_hv_pmos", "--w", "4", "--l", "5", "--units", "4", "--pattern", "cc"], "pair_pmos_w4_l5_u4_cc"),
    ] {
        let out = scratch(name);
        let result = gropa().args(&args).arg("--out").arg(&out).output().unwrap();
        println!("{}: {}", args.join(" "), String::from_utf8_lossy(&result.stdout).trim());
        assert!(result.status.success(), "{args:?}");
        assert_eq!(files_under(&out), 4);
        let spice = std::fs::read_to_string(out.join(format!("spice/{name}.spice"))).unwrap();
        assert!(spice.contains(&format!(".subckt {name} ")));
        std::fs::remove_dir_all(&out).unwrap();
    }
}

#[test]
fn good_single_cell_is_written() {
    let out = scratch("single");
    let result = gropa()
        .args(["mos", "--device", "sg13_hv_pmos", "--w", "2", "--l", "0.5", "--fingers", "2", "--out"])
        .arg(&out)
        .output()
        .unwrap();
    assert!(result.status.success());
    assert_eq!(files_under(&out), 4);
    let spice = std::fs::read_to_string(out.join("spice/pmos_hv_w2_l0p5_f2_ring.spice")).unwrap();
    assert!(spice.contains("sg13_hv_pmos w=2u l=0.5u ng=2"));
    std::fs::remove_dir_all(&out).unwrap();
}

#[test]
fn ramp_cells_are_written_with_their_ports() {
    let out = scratch("ramp");
    let result = gropa().args(["ramp", "--out"]).arg(&out).output().unwrap();
    println!("ramp: {}", String::from_utf8_lossy(&result.stdout).trim());
    assert!(result.status.success());

    // eleven cells with four views each, and the block with its top cell alone in place of a full GDS
    assert_eq!(files_under(&out), 4 * 11 + 4);
    assert!(out.join("top/ramp_gen.gds").exists());
    assert!(!out.join("gds/ramp_gen.gds").exists());
    let top = gds21::GdsLibrary::load(out.join("top/ramp_gen.gds")).unwrap();
    assert_eq!(top.structs.len(), 1);
    for (cell, ports) in [
        ("amplifier", "INP INN OUT IBIAS PD PDB VDD VSS"),
        ("bias", "IBIAS PD PDB VDD VSS"),
        ("inv_x1", "A Y VDD VSS"),
        ("inv_x2", "A Y VDD VSS"),
        ("inv_delay", "A Y VDD VSS"),
        ("nand2", "A B Y VDD VSS"),
        ("nor2", "A B Y VDD VSS"),
        ("dff_set", "D CK SET Q VDD VSS"),
        (
            "clock_generator",
            "CLK RST PD P1 P1B P1E P1EB P2 P2B P2E P2EB RSTI RSTIB PDB VDD VSS",
        ),
        ("tgate_hv_n1x0p45_p1x0p45", "A B EN ENB VDD VSS"),
        ("nmos_hv_w1_l0p5_f2_ring", "D G S B"),
        ("ramp_gen", "VL VH CLK RST PD OUT VDD VSS"),
    ] {
        let spice = std::fs::read_to_string(out.join(format!("spice/{cell}.spice"))).unwrap();
        assert!(spice.contains(&format!(".subckt {cell} {ports}\n")), "{cell}: ports");
        let lef = std::fs::read_to_string(out.join(format!("lef/{cell}.lef"))).unwrap();
        for port in ports.split(' ') {
            assert!(lef.contains(&format!("PIN {port}")), "{cell}: no LEF pin {port}");
        }
    }
    std::fs::remove_dir_all(&out).unwrap();
}

/// `gropa sizing` with no option and doc/sizing.rst give the same verdict: the command takes the
/// measured offset sigma, names its run, and writes the committed page byte for byte
#[test]
fn sizing_without_options_writes_the_committed_page() {
    let out = scratch("sizing");
    std::fs::create_dir_all(&out).unwrap();
    let page = out.join("sizing.rst");
    let run = gropa().args(["sizing", "--rst"]).arg(&page).output().unwrap();
    assert!(run.status.success());
    let text = String::from_utf8(run.stdout).unwrap();
    let committed = Path::new(env!("CARGO_MANIFEST_DIR")).join("doc/sizing.rst");
    assert_eq!(
        std::fs::read_to_string(&page).unwrap(),
        std::fs::read_to_string(&committed).unwrap(),
        "doc/sizing.rst is not what a plain `gropa sizing` writes; run make sizing"
    );
    for words in [
        "offset sigma of 0.57 mV",
        "over 200 Monte Carlo samples on its extracted netlist",
        "the least random swing error is that of B",
        "At 3 sigma B stays within 2 %",
    ] {
        assert!(text.contains(words), "'{words}' missing from:\n{text}");
    }

    // The verdict follows the figure: at 1.8 mV M has the least error and B misses the budget
    let run = gropa().args(["sizing", "--offset-mv", "1.8"]).output().unwrap();
    let text = String::from_utf8(run.stdout).unwrap();
    assert!(text.contains("the least random swing error is that of M"), "{text}");
    assert!(text.contains("At 3 sigma B exceeds 2 %"), "{text}");
    assert!(text.contains("no source was named"), "{text}");

    // A source with no figure would name a run for a number it did not make
    let run = gropa().args(["sizing", "--offset-source", "a run"]).output().unwrap();
    assert!(!run.status.success());
    assert!(String::from_utf8_lossy(&run.stderr).contains("--offset-source needs --offset-mv"));
    let _ = std::fs::remove_dir_all(&out);
}
