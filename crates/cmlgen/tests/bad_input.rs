//! cmlgen refuses bad inputs with a message naming the file, the item and the line, and leaves
//! no GDS or LEF behind (tests/cases/cmlgen/README.md lists the cases).

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").canonicalize().unwrap()
}

fn out_dir(tag: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("cmlgen-bad-{}-{tag}", std::process::id()));
    let _ = fs::remove_dir_all(&d);
    d
}

/// Runs cmlgen on a cell folder; returns (success, stderr), and asserts nothing was written.
fn run(cell: &Path, pdk_root: Option<&Path>, tag: &str) -> (bool, String) {
    let out = out_dir(tag);
    let mut cmd = Command::new(env!("CARGO_BIN_EXE_cmlgen"));
    cmd.current_dir(root()).arg("cell").arg(cell).arg("--out").arg(&out);
    if let Some(p) = pdk_root {
        cmd.env("PDK_ROOT", p);
    }
    let o = cmd.output().unwrap();
    let written: Vec<_> = ["gds", "lef"]
        .iter()
        .filter_map(|d| fs::read_dir(out.join(d)).ok())
        .flatten()
        .filter_map(|e| e.ok())
        .collect();
    if !o.status.success() {
        assert!(written.is_empty(), "{tag}: a refused cell left {:?}", written.iter().map(|e| e.path()).collect::<Vec<_>>());
    }
    (o.status.success(), String::from_utf8_lossy(&o.stderr).into_owned())
}

fn case(name: &str) -> PathBuf {
    PathBuf::from("tests/cases/cmlgen").join(name)
}

#[test]
fn garbled_names_the_line() {
    let (ok, err) = run(&case("garbled"), None, "garbled");
    assert!(!ok);
    assert!(err.contains("garbled.sym.toml:"), "{err}");
    assert!(err.contains(":4:") || err.contains(":5:"), "{err}");
}

#[test]
fn unknown_net_names_it_and_its_line() {
    let (ok, err) = run(&case("unknown_net"), None, "unknown_net");
    assert!(!ok);
    assert!(err.contains("unknown_net.sym.toml:7:") && err.contains("Q_N"), "{err}");
}

#[test]
fn one_leg_is_refused() {
    let (ok, err) = run(&case("one_leg"), None, "one_leg");
    assert!(!ok);
    assert!(err.contains("one_leg.sym.toml:") && err.contains("two legs"), "{err}");
}

#[test]
fn width_off_the_step_is_refused() {
    let (ok, err) = run(&case("width_off_step"), None, "width");
    assert!(!ok);
    assert!(err.contains("width_off_step.sym.toml:2:") && err.contains("width_um"), "{err}");
}

#[test]
fn a_misnamed_cell_is_refused() {
    let (ok, err) = run(&case("misnamed"), None, "misnamed");
    assert!(!ok);
    assert!(err.contains("another_name"), "{err}");
}

/// A copy of the kit's rule table, layer properties and stream map with `edit` applied to one.
fn kit_copy(tag: &str, file: &str, edit: impl Fn(String) -> String) -> PathBuf {
    let src = PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT")).join("ihp-sg13g2");
    let dir = out_dir(&format!("kit-{tag}"));
    for rel in [
        "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
        "libs.tech/klayout/tech/sg13g2.lyp",
        "libs.tech/klayout/tech/sg13g2.map",
    ] {
        let to = dir.join("ihp-sg13g2").join(rel);
        fs::create_dir_all(to.parent().unwrap()).unwrap();
        let text = fs::read_to_string(src.join(rel)).unwrap();
        fs::write(&to, if rel.ends_with(file) { edit(text) } else { text }).unwrap();
    }
    dir
}

#[test]
fn a_rule_missing_from_the_deck_is_named() {
    let kit = kit_copy("rule", "sg13g2_tech_default.json", |t| t.replace("\"Rppd_c\"", "\"Rppd_gone\""));
    let (ok, err) = run(Path::new("cells/cml_buf"), Some(&kit), "rule");
    assert!(!ok);
    assert!(err.contains("Rppd_c") && err.contains("sg13g2_tech_default.json"), "{err}");
}

#[test]
fn a_layer_missing_from_the_layer_properties_is_named() {
    let kit = kit_copy("layer", "sg13g2.lyp", |t| t.replace("<name>PolyRes.drawing</name>", "<name>PolyRes.gone</name>"));
    let (ok, err) = run(Path::new("cells/cml_buf"), Some(&kit), "layer");
    assert!(!ok);
    assert!(err.contains("PolyRes.drawing") && err.contains("sg13g2.lyp"), "{err}");
}

#[test]
fn a_pdk_root_of_another_kit_is_refused() {
    // nokit: a made-up kit name, standing for any PDK_ROOT that holds no ihp-sg13g2
    let dir = out_dir("nokit").join("nokit");
    fs::create_dir_all(&dir).unwrap();
    let (ok, err) = run(Path::new("cells/cml_tap"), Some(&dir), "nokit");
    assert!(!ok);
    assert!(err.contains("no ihp-sg13g2 kit"), "{err}");
}

#[test]
fn the_built_cells_build() {
    for cell in ["cml_buf", "cml_tap", "cml_end"] {
        let (ok, err) = run(&PathBuf::from("cells").join(cell), None, cell);
        assert!(ok, "{cell}: {err}");
    }
}
