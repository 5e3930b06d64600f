//! cmlgen refuses bad inputs with a message naming the file, the item and the line, and leaves
//! no GDS or LEF behind (tests/cases/cmlgen/README.md lists the cases). The cases made by one edit
//! of a real cell are in tests/cases/cmlgen/edits.toml; those that need more are written here.

use serde::Deserialize;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").canonicalize().unwrap()
}

fn out_dir(tag: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("cmlgen-bad-{}-{tag}", std::process::id()));
    let _ = fs::remove_dir_all(&d);
    d
}

/// Every file under out/gds and out/lef, temporary ones included.
fn written(out: &Path) -> Vec<PathBuf> {
    ["gds", "lef"]
        .iter()
        .filter_map(|d| fs::read_dir(out.join(d)).ok())
        .flatten()
        .filter_map(|e| e.ok())
        .map(|e| e.path())
        .filter(|p| p.is_file())
        .collect()
}

fn cmlgen(args: &[&str], env: &[(&str, Option<&str>)]) -> Output {
    let mut cmd = Command::new(env!("CARGO_BIN_EXE_cmlgen"));
    cmd.current_dir(root()).args(args);
    for (k, v) in env {
        match v {
            Some(v) => cmd.env(k, v),
            None => cmd.env_remove(k),
        };
    }
    cmd.output().unwrap()
}

/// Runs cmlgen on a cell folder into `out`; returns (success, stderr).
fn run_into(cell: &Path, out: &Path, pdk_root: Option<&Path>) -> (bool, String) {
    let mut cmd = Command::new(env!("CARGO_BIN_EXE_cmlgen"));
    cmd.current_dir(root()).arg("cell").arg(cell).arg("--out").arg(out);
    if let Some(p) = pdk_root {
        cmd.env("PDK_ROOT", p);
    }
    let o = cmd.output().unwrap();
    (o.status.success(), String::from_utf8_lossy(&o.stderr).into_owned())
}

/// Runs cmlgen on a cell folder; returns (success, stderr), and asserts a refusal wrote nothing.
fn run(cell: &Path, pdk_root: Option<&Path>, tag: &str) -> (bool, String) {
    let out = out_dir(tag);
    let (ok, err) = run_into(cell, &out, pdk_root);
    if !ok {
        assert!(written(&out).is_empty(), "{tag}: a refused cell left {:?}", written(&out));
    }
    (ok, err)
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
    assert!(err.contains("one_leg.sym.toml:7:") && err.contains("two legs"), "{err}");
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
    assert!(err.contains("misnamed.sym.toml:1:") && err.contains("another_name"), "{err}");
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
    assert!(err.contains("no ihp-sg13g2 kit") && err.contains("nokit"), "{err}");
}

#[test]
fn an_empty_or_unset_pdk_root_is_named() {
    for v in [Some(""), None] {
        let out = out_dir("pdk-empty");
        let o = cmlgen(&["cell", "cells/cml_tap", "--out", out.to_str().unwrap()], &[("PDK_ROOT", v)]);
        let err = String::from_utf8_lossy(&o.stderr);
        assert!(!o.status.success(), "{v:?}");
        assert!(err.contains("PDK_ROOT is not set, or empty") && err.contains("ihp-sg13g2"), "{v:?}: {err}");
        assert!(written(&out).is_empty());
    }
}

/// Every folder cells/NAME holding NAME.sym.toml: the cells `make` builds.
fn cells() -> Vec<String> {
    let mut out: Vec<String> = fs::read_dir(root().join("cells"))
        .unwrap()
        .filter_map(|e| e.ok())
        .filter_map(|e| e.file_name().into_string().ok())
        .filter(|n| root().join("cells").join(n).join(format!("{n}.sym.toml")).is_file())
        .collect();
    out.sort();
    out
}

#[test]
fn every_cell_with_a_symbolic_file_builds() {
    let all = cells();
    assert!(all.len() >= 3, "{all:?}");
    for cell in all {
        let (ok, err) = run(&PathBuf::from("cells").join(&cell), None, &cell);
        assert!(ok, "{cell}: {err}");
    }
}

// --- outputs that cannot be written: neither file may stay ---

/// One output that cannot be written: (tag, what stands in the way, words the message holds).
fn blocked(tag: &str, block: impl Fn(&Path), says: &[&str]) {
    let out = out_dir(tag);
    fs::create_dir_all(&out).unwrap();
    block(&out);
    let (ok, err) = run_into(Path::new("cells/cml_buf"), &out, None);
    assert!(!ok, "{tag}");
    for s in says {
        assert!(err.contains(s), "{tag}: no {s:?} in {err}");
    }
    assert!(written(&out).is_empty(), "{tag}: left {:?}", written(&out));
}

#[test]
fn an_output_that_cannot_be_written_leaves_neither_file() {
    let lef_file = out_dir("lef-file").join("lef").display().to_string();
    blocked("lef-file", |o| fs::write(o.join("lef"), "not a folder").unwrap(), &[&lef_file, "cannot make the folder"]);
    blocked("lef-dir", |o| fs::create_dir_all(o.join("lef").join("cml_buf.lef")).unwrap(), &["cml_buf.lef", "a folder stands where the file goes"]);
    let gds_file = out_dir("gds-file").join("gds").display().to_string();
    blocked("gds-file", |o| fs::write(o.join("gds"), "not a folder").unwrap(), &[&gds_file, "cannot make the folder"]);
}

// --- the command line ---

#[test]
fn help_prints_the_usage() {
    for flag in ["--help", "-h", "help"] {
        let o = cmlgen(&[flag], &[]);
        assert!(o.status.success(), "{flag}");
        assert!(String::from_utf8_lossy(&o.stdout).contains("usage: cmlgen cell cells/NAME"), "{flag}");
    }
}

#[test]
fn a_wrong_command_line_names_what_is_wrong() {
    for (args, says) in [
        (vec!["frobnicate"], "unknown command \"frobnicate\""),
        (vec![], "no command given"),
        (vec!["cell"], "needs a cell folder"),
        (vec!["cell", "cells/cml_buf", "--bogus"], "unknown option --bogus"),
        (vec!["site", "cells/cml_buf"], "takes no folder"),
    ] {
        let o = cmlgen(&args, &[]);
        let err = String::from_utf8_lossy(&o.stderr);
        assert_eq!(o.status.code(), Some(2), "{args:?}");
        assert!(err.contains(says) && err.contains("usage:"), "{args:?}: {err}");
    }
    let out = out_dir("no-such-cell");
    let o = cmlgen(&["cell", "cells/no_such_cell", "--out", out.to_str().unwrap()], &[]);
    assert!(!o.status.success());
    assert!(String::from_utf8_lossy(&o.stderr).contains("cells/no_such_cell: cell folder: no such folder"));
}

// --- the cases of edits.toml ---

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Edit {
    file: String,
    find: String,
    replace: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Case {
    name: String,
    cell: String,
    what: String,
    #[serde(default)]
    edit: Vec<Edit>,
    delete: Option<String>,
    #[serde(default)]
    says: Vec<String>,
    line: Option<String>,
    cdl_line: Option<String>,
    #[serde(default)]
    ok: bool,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Cases {
    case: Vec<Case>,
}

fn line_of(text: &str, needle: &str) -> Option<usize> {
    text.find(needle).map(|at| text[..at].matches('\n').count() + 1)
}

/// One case: copy, edit, run; the reasons it failed, or none.
fn check(c: &Case) -> Result<(), String> {
    let dir = out_dir(&format!("case-{}", c.name));
    let cell = dir.join("cells").join(&c.cell);
    fs::create_dir_all(&cell).unwrap();
    for e in fs::read_dir(root().join("cells").join(&c.cell)).unwrap() {
        let e = e.unwrap();
        fs::copy(e.path(), cell.join(e.file_name())).unwrap();
    }
    let file = |which: &str| match which {
        "sym" => Ok(cell.join(format!("{}.sym.toml", c.cell))),
        "cdl" => Ok(cell.join(format!("{}.cdl", c.cell))),
        other => Err(format!("file {other:?}: sym or cdl")),
    };
    let mut first = None;
    for e in &c.edit {
        let path = file(&e.file)?;
        let text = fs::read_to_string(&path).unwrap();
        let n = text.matches(&e.find).count();
        if n != 1 {
            return Err(format!("the case is broken: {:?} occurs {n} times in {}", e.find, path.display()));
        }
        let at = text.find(&e.find).unwrap();
        first.get_or_insert(text[..at].matches('\n').count() + 1);
        fs::write(&path, text.replacen(&e.find, &e.replace, 1)).unwrap();
    }
    if let Some(which) = &c.delete {
        fs::remove_file(file(which)?).unwrap();
    }
    let out = dir.join("out");
    let (ok, err) = run_into(&cell, &out, None);
    let left = written(&out);
    if c.ok {
        return if ok && left.len() == 2 { Ok(()) } else { Err(format!("should build: {err}")) };
    }
    let mut why = Vec::new();
    if ok {
        why.push("cmlgen built it".to_string());
    }
    if !left.is_empty() {
        why.push(format!("left {left:?}"));
    }
    for s in &c.says {
        if !err.contains(s.as_str()) {
            why.push(format!("no {s:?}"));
        }
    }
    if c.says.is_empty() {
        why.push("the case says nothing to look for".into());
    }
    let sym = fs::read_to_string(file("sym")?).unwrap_or_default();
    let want = match c.line.as_deref() {
        Some("none") => None,
        Some(needle) => Some(line_of(&sym, needle).ok_or(format!("the case is broken: no {needle:?} in the edited file"))?),
        None => Some(first.ok_or("the case is broken: no edit and no line")?),
    };
    if let Some(n) = want {
        let tag = format!("{}.sym.toml:{n}:", c.cell);
        if !err.contains(&tag) {
            why.push(format!("does not name {tag}"));
        }
    }
    if let Some(needle) = &c.cdl_line {
        let cdl = fs::read_to_string(file("cdl")?).unwrap_or_default();
        let n = line_of(&cdl, needle).ok_or(format!("the case is broken: no {needle:?} in the CDL"))?;
        let tag = format!("{}.cdl:{n}", c.cell);
        if !err.contains(&tag) {
            why.push(format!("does not name {tag}"));
        }
    }
    if why.is_empty() {
        Ok(())
    } else {
        Err(format!("{} ({}): {}\n    cmlgen said: {}", c.name, c.what, why.join("; "), err.trim()))
    }
}

#[test]
fn every_edit_case_is_refused_or_built_as_it_says() {
    let path = root().join("tests/cases/cmlgen/edits.toml");
    let cases: Cases = toml::from_str(&fs::read_to_string(&path).unwrap()).unwrap();
    assert!(cases.case.len() >= 40, "{} cases", cases.case.len());
    let mut names = std::collections::BTreeSet::new();
    let mut failed = Vec::new();
    for c in &cases.case {
        assert!(names.insert(c.name.clone()), "case {} twice", c.name);
        if let Err(e) = check(c) {
            failed.push(e);
        }
    }
    assert!(failed.is_empty(), "{} of {} cases failed:\n{}", failed.len(), cases.case.len(), failed.join("\n"));
}
