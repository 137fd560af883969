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
    assert_eq!(names.lines().count(), 10);
    for name in names.lines() {
        println!("reading {name}");
        let lib = gds21::GdsLibrary::load(out.join("gds").join(format!("{name}.gds"))).unwrap();
        assert!(lib.structs.iter().any(|s| s.name == name));
        let lef = lef21::LefLibrary::open(out.join("lef").join(format!("{name}.lef"))).unwrap();
        assert_eq!(lef.macros[0].name, name);
        let spice = std::fs::read_to_string(out.join("spice").join(format!("{name}.spice"))).unwrap();
        assert!(spice.contains(&format!(".subckt {name} ")));
    }
    std::fs::remove_dir_all(&out).unwrap();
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
fn good_single_cell_is_written() {
    let out = scratch("single");
    let result = gropa()
        .args(["mos", "--device", "sg13_hv_pmos", "--w", "2", "--l", "0.5", "--fingers", "2", "--out"])
        .arg(&out)
        .output()
        .unwrap();
    assert!(result.status.success());
    assert_eq!(files_under(&out), 3);
    let spice = std::fs::read_to_string(out.join("spice/pmos_hv_w2_l0p5_f2_ring.spice")).unwrap();
    assert!(spice.contains("sg13_hv_pmos w=2u l=0.5u ng=2"));
    std::fs::remove_dir_all(&out).unwrap();
}
