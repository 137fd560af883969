//! Wake-up bench on a bias without its start-up branch

mod common;

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output, Stdio};
use std::time::Instant;

use common::{parse_figures, pdk_root, project, read, KIT};

const STARTUP_DEVICES: [&str; 4] = ["XPW", "XNS", "XSU", "XSUE"];
const CORE_DEVICES: [&str; 8] = ["XP2", "XP1", "XPD1", "XN2", "XN1", "XNO", "XND1", "XND2"];

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("gropa_wake_dead_bias_{name}_{}", std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn copy_folder(from: &Path, to: &Path) {
    fs::create_dir_all(to).unwrap();
    for entry in fs::read_dir(from).unwrap_or_else(|error| panic!("cannot list {}: {error}", from.display())) {
        let entry = entry.unwrap();
        let target = to.join(entry.file_name());
        if entry.file_type().unwrap().is_dir() {
            copy_folder(&entry.path(), &target);
        } else {
            fs::copy(entry.path(), &target).unwrap();
        }
    }
}

fn show(output: &Output) {
    println!("{}", String::from_utf8_lossy(&output.stdout).trim_end());
    println!("{}", String::from_utf8_lossy(&output.stderr).trim_end());
}

/// Netlists ramp_gen from a copy of design/ as the Makefile's schematic rule does
fn netlist_ramp_gen(folder: &Path) -> String {
    let xschemrc = pdk_root().join(KIT).join("libs.tech/xschem/xschemrc");
    assert!(xschemrc.is_file(), "{KIT} is incomplete: {} is missing", xschemrc.display());
    let home = folder.join("xschem-home");
    let out = folder.join("schematic");
    fs::create_dir_all(home.join(".xschem")).unwrap();
    fs::create_dir_all(&out).unwrap();
    let design = folder.join("design");

    println!("netlisting ramp_gen from {}", design.display());
    let tcl = format!(
        "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :{}",
        design.display()
    );
    let output = Command::new("xschem")
        .args(["-n", "-s", "-q", "-x", "--rcfile"])
        .arg(&xschemrc)
        .args(["--tcl", &tcl, "-o"])
        .arg(&out)
        .args(["-N", "ramp_gen.spice", "design/ramp_gen.sch"])
        .current_dir(folder)
        .env("HOME", &home)
        .env("PDK_ROOT", pdk_root())
        .env("PDK", KIT)
        .stdin(Stdio::null())
        .output()
        .unwrap_or_else(|error| panic!("xschem could not be started: {error}"));
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success(), "xschem failed ({}):\n{log}", output.status);

    // look for the subcircuit, since xschem can exit 0 without writing it
    let path = out.join("ramp_gen.spice");
    let text = fs::read_to_string(&path).unwrap_or_else(|error| panic!("xschem wrote no {}: {error}\n{log}", path.display()));
    assert!(
        text.lines().any(|line| line.starts_with(".subckt ramp_gen ")),
        "no subcircuit ramp_gen in {}:\n{log}",
        path.display()
    );
    text
}

/// Instance names of one subcircuit of a netlist
fn instances(netlist: &str, cell: &str) -> Vec<String> {
    let start = format!(".subckt {cell} ");
    let body: Vec<&str> = netlist
        .lines()
        .skip_while(|line| !line.starts_with(&start))
        .skip(1)
        .take_while(|line| !line.starts_with(".ends"))
        .collect();
    assert!(!body.is_empty(), "the netlist has no subcircuit {cell}");
    body.iter()
        .filter(|line| line.starts_with(['X', 'x']))
        .map(|line| line.split_whitespace().next().unwrap().to_uppercase())
        .collect()
}

/// Cells placed in ramp_gen, in the order first placed
fn cells_placed(netlist: &str) -> Vec<String> {
    let mut cells: Vec<String> = Vec::new();
    let start = netlist.lines().position(|line| line.starts_with(".subckt ramp_gen ")).unwrap();
    for line in netlist.lines().skip(start + 1).take_while(|line| !line.starts_with(".ends")) {
        if !line.starts_with(['X', 'x']) {
            continue;
        }
        let cell = line
            .split_whitespace()
            .filter(|word| !word.contains('='))
            .last()
            .unwrap()
            .to_string();
        if !cells.contains(&cell) {
            cells.push(cell);
        }
    }
    cells
}

/// The schematic of a cell, from its [[cell]] table in signoff/ramp_gen.toml
fn schematic_of(config: &str, cell: &str) -> String {
    let mut name = None;
    let mut schematic = None;
    for line in config.lines().map(str::trim).chain(std::iter::once("[[end]]")) {
        if line.starts_with("[[") {
            if name.as_deref() == Some(cell) {
                return schematic.unwrap_or_else(|| panic!("signoff/ramp_gen.toml gives {cell} no schematic"));
            }
            name = None;
            schematic = None;
            continue;
        }
        let Some((key, value)) = line.split_once('=') else {
            continue;
        };
        let value = value.trim().trim_matches('"').to_string();
        match key.trim() {
            "name" => name = Some(value),
            "schematic" => schematic = Some(value),
            _ => {}
        }
    }
    panic!("signoff/ramp_gen.toml has no cell {cell}")
}

/// The block's netlist followed by those of the cells it places; the amplifier and the bias are in
/// the block's own netlist
fn assemble(ramp_gen: &str) -> String {
    let config = read(&project("signoff/ramp_gen.toml"));
    let mut text = ramp_gen.to_string();
    for cell in cells_placed(ramp_gen) {
        if cell == "amplifier" || cell == "bias" {
            continue;
        }
        let schematic = schematic_of(&config, &cell);
        let path = project(&schematic);
        assert!(
            path.is_file(),
            "{schematic}, the schematic of {cell}, is missing; run make (CI runs make pex schematics first)"
        );
        println!("adding {cell} from {schematic}");
        text += &format!("\n* {cell} from {schematic}\n");
        text += &read(&path);
    }
    text
}

fn apply_patch(folder: &Path, patch: &Path) {
    println!("applying {}", patch.display());
    let output = Command::new("patch")
        .args(["-p1", "--forward", "--batch", "-i"])
        .arg(patch)
        .current_dir(folder)
        .stdin(Stdio::null())
        .output()
        .unwrap_or_else(|error| panic!("patch could not be started: {error}"));
    show(&output);
    assert!(output.status.success(), "{} does not apply: {}", patch.display(), output.status);
}

/// Netlists the block from a copy of design/, patched where a patch is given, and runs the wake-up
/// bench on it at tt
fn wakeup(name: &str, patch: Option<&Path>) -> (Output, String) {
    common::kit_ngspice();
    let folder = scratch(name);
    copy_folder(&project("design"), &folder.join("design"));
    if let Some(patch) = patch {
        apply_patch(&folder, patch);
    }

    // netlist and assemble the block
    let ramp_gen = netlist_ramp_gen(&folder);
    let netlist = folder.join("ramp_gen_schematic.spice");
    fs::write(&netlist, assemble(&ramp_gen)).unwrap();

    // run the bench at tt
    println!("{name}: running benches/wakeup.py on {}", netlist.display());
    let started = Instant::now();
    let output = Command::new("python3")
        .arg(project("benches/wakeup.py"))
        .arg("--netlist")
        .arg(&netlist)
        .args(["--corner", "tt", "--out"])
        .arg(folder.join("run"))
        .env("PDK", KIT)
        .env("PDK_ROOT", pdk_root())
        .stdin(Stdio::null())
        .output()
        .unwrap_or_else(|error| panic!("python3 could not be started: {error}"));
    show(&output);
    println!("{name}: bench finished in {:.1} s, {}", started.elapsed().as_secs_f64(), output.status);
    (output, ramp_gen)
}

#[test]
fn a_bias_without_start_up_is_refused_at_the_reset_level() {
    let (output, ramp_gen) = wakeup("patched", Some(&project("tests/cases/wake_dead_bias.patch")));

    // check that the patch took out the start-up branch alone
    let devices = instances(&ramp_gen, "bias");
    for device in STARTUP_DEVICES {
        assert!(!devices.iter().any(|name| name == device), "{device} is still in the bias: {devices:?}");
    }
    for device in CORE_DEVICES {
        assert!(devices.iter().any(|name| name == device), "{device} is missing from the bias: {devices:?}");
    }

    // expect the reset level's refusal
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "the bench must refuse the block: {stderr}");
    assert!(
        stderr.contains("wakeup: error: the settled reset level is ") && stderr.contains(" from VL, beyond 10 mV"),
        "the refusal is not the reset level's: {stderr}"
    );
}

#[test]
fn the_same_assembly_unpatched_passes() {
    let (output, ramp_gen) = wakeup("unpatched", None);

    // check that the branch the patch removes is there
    let devices = instances(&ramp_gen, "bias");
    for device in STARTUP_DEVICES.iter().chain(CORE_DEVICES.iter()) {
        assert!(devices.iter().any(|name| name == device), "{device} is missing from the bias: {devices:?}");
    }

    // expect a pass with both figures printed
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "the bench refused the block: {}", String::from_utf8_lossy(&output.stderr));
    let figures = parse_figures(&stdout);
    for name in ["settle_us", "first_ramp_error_lsb"] {
        assert!(figures.contains_key(name), "the bench printed no {name}:\n{stdout}");
    }
}
