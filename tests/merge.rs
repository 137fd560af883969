//! Block GDS merge

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("gropa_merge_{}_{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// Writes the gallery and the ramp, as make views does before it merges
fn views(dir: &Path) {
    for command in ["gallery", "ramp"] {
        let status = Command::new(env!("CARGO_BIN_EXE_gropa")).args([command, "--out"]).arg(dir).status().unwrap();
        assert!(status.success(), "gropa {command}");
    }
}

fn merge(dir: &Path, arguments: &[(&str, PathBuf)]) -> Output {
    let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("scripts/merge_gds.py");
    let mut command = Command::new("klayout");
    command.arg("-b").arg("-r").arg(script).current_dir(dir);
    for (key, value) in arguments {
        command.arg("-rd").arg(format!("{key}={}", value.display()));
    }
    let output = command.output().expect("klayout must be on the PATH");
    println!("{}", String::from_utf8_lossy(&output.stdout).trim());
    output
}

fn all(dir: &Path) -> Vec<(&'static str, PathBuf)> {
    vec![
        ("top", dir.join("top/ramp_gen.gds")),
        ("cells", dir.join("gds")),
        ("flat", dir.join("flat/ramp_gen.gds")),
        ("out", dir.join("gds/ramp_gen.gds")),
    ]
}

fn says(output: &Output, text: &str) -> bool {
    String::from_utf8_lossy(&output.stdout).contains(text)
}

#[test]
fn merged_block_keeps_its_cells_as_instances_and_only_its_own_labels() {
    let dir = scratch("good");
    views(&dir);
    let output = merge(&dir, &all(&dir));
    assert!(output.status.success());
    assert!(says(&output, "layers match the flat view"));

    // Every cell is defined once, the block places its cells, and only the block has labels
    let library = gds21::GdsLibrary::load(dir.join("gds/ramp_gen.gds")).unwrap();
    let mut names: Vec<&str> = library.structs.iter().map(|s| s.name.as_str()).collect();
    let count = names.len();
    names.sort();
    names.dedup();
    assert_eq!(names.len(), count, "a cell is defined twice");
    let texts = |name: &str| -> usize {
        let found = library.structs.iter().find(|s| s.name == name).unwrap();
        found.elems.iter().filter(|e| matches!(e, gds21::GdsElement::GdsTextElem(_))).count()
    };
    assert_eq!(texts("ramp_gen"), 8);
    for name in names.iter().filter(|name| **name != "ramp_gen") {
        assert_eq!(texts(name), 0, "{name} keeps its labels");
    }
    let top = library.structs.iter().find(|s| s.name == "ramp_gen").unwrap();
    let placed = top.elems.iter().filter(|e| matches!(e, gds21::GdsElement::GdsStructRef(_))).count();
    assert_eq!(placed, 10);
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn a_cell_file_that_differs_from_the_flat_view_is_refused() {
    let dir = scratch("differs");
    views(&dir);

    // Drop one shape from the reset switch's own file
    let path = dir.join("gds/tgate_hv_n1x0p45_p1x0p45.gds");
    let mut library = gds21::GdsLibrary::load(&path).unwrap();
    let cell = library.structs.iter_mut().find(|s| s.name == "tgate_hv_n1x0p45_p1x0p45").unwrap();
    let at = cell.elems.iter().position(|e| matches!(e, gds21::GdsElement::GdsBoundary(_))).unwrap();
    cell.elems.remove(at);
    library.save(&path).unwrap();

    let output = merge(&dir, &all(&dir));
    assert!(!output.status.success());
    assert!(says(&output, "differs from the flat view"));
    assert!(!dir.join("gds/ramp_gen.gds").exists());
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn a_missing_cell_file_or_argument_is_refused() {
    let dir = scratch("missing");
    views(&dir);
    std::fs::remove_file(dir.join("gds/nmos_hv_w1_l0p5_f2_ring.gds")).unwrap();
    let output = merge(&dir, &all(&dir));
    assert!(!output.status.success());
    assert!(says(&output, "no file"));

    let mut short = all(&dir);
    short.retain(|(key, _)| *key != "flat");
    let output = merge(&dir, &short);
    assert!(!output.status.success());
    assert!(says(&output, "no -rd flat"));

    // A flat view of another cell is no reference
    views(&dir);
    let mut wrong = all(&dir);
    wrong[2].1 = dir.join("flat/amplifier.gds");
    let output = merge(&dir, &wrong);
    assert!(!output.status.success());
    assert!(says(&output, "is not the flat view"));
    std::fs::remove_dir_all(&dir).unwrap();
}
