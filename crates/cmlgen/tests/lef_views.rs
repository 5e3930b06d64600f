//! The written LEF in the kit's conventions (architecture, section 4a), read back by lef21's
//! reader, and its antenna areas held to a hand calculation from the hand CDL: a pin's net's
//! diffusion and gates, whatever its direction.

use lef21::{LefLibrary, LefMacroClass, LefPinShape};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").canonicalize().unwrap()
}

/// Builds every cell and the site into a fresh folder; returns the folder.
fn built(tag: &str) -> PathBuf {
    let out = std::env::temp_dir().join(format!("cmlgen-lef-{}-{tag}", std::process::id()));
    let _ = fs::remove_dir_all(&out);
    let run = |args: &[&str]| {
        let o = Command::new(env!("CARGO_BIN_EXE_cmlgen")).current_dir(root()).args(args).arg("--out").arg(&out).output().unwrap();
        assert!(o.status.success(), "cmlgen {args:?}: {}", String::from_utf8_lossy(&o.stderr));
    };
    run(&["site"]);
    for c in ["cml_buf", "cml_tap", "cml_end", "swing_det", "bias_ref"] {
        run(&["cell", &format!("cells/{c}")]);
    }
    out
}

fn text(out: &Path, name: &str) -> String {
    fs::read_to_string(out.join("lef").join(format!("{name}.lef"))).unwrap()
}

/// lef21 0.2's reader stops at the ';' that ends `ANTENNAMODEL OXIDE1 ;` (it reads the model and
/// not the ';'; the kit's sg13g2_buf_1 macro, read alone, stops it at the same statement), so that
/// one statement is left out of what it reads; the antenna test reads it in the text.
fn read(out: &Path, name: &str) -> LefLibrary {
    let path = out.join("lef").join(format!("{name}.lef"));
    let text: String = fs::read_to_string(&path).unwrap().lines().filter(|l| l.trim() != "ANTENNAMODEL OXIDE1 ;").map(|l| format!("{l}\n")).collect();
    let copy = out.join(format!("{name}.lef21.lef"));
    fs::write(&copy, text).unwrap();
    LefLibrary::open(&copy).unwrap_or_else(|e| panic!("lef21 cannot read {}: {e:?}", path.display()))
}

/// The value of `key` on pin `pin` in the LEF text: "ANTENNAGATEAREA 0.403 LAYER Metal2 ;".
fn attr(t: &str, pin: &str, key: &str) -> Option<f64> {
    let start = t.find(&format!("  PIN {pin}\n"))?;
    let end = start + t[start..].find(&format!("  END {pin}\n"))?;
    t[start..end].lines().find_map(|l| {
        let w: Vec<&str> = l.split_whitespace().collect();
        (w.first() == Some(&key)).then(|| w[1].parse().unwrap())
    })
}

#[test]
fn every_view_reads_back_in_the_kits_conventions() {
    let out = built("conventions");
    let site = text(&out, "cml_site");
    assert!(site.starts_with("# cmlgen wrote this file from tech/template.toml"), "{site}");
    assert!(site.contains("\n  CLASS CORE ;\n"), "{site}");
    assert_eq!(read(&out, "cml_site").sites.len(), 1);
    for (name, class) in [("cml_buf", "CORE"), ("cml_tap", "CORE WELLTAP"), ("cml_end", "ENDCAP PRE"), ("swing_det", "CORE"), ("bias_ref", "CORE")] {
        let t = text(&out, name);
        assert!(t.starts_with(&format!("# cmlgen wrote this file from cells/{name}/{name}.sym.toml, cells/{name}/{name}.cdl and tech/template.toml")), "{t}");
        assert!(t.contains(&format!("\n  CLASS {class} ;\n")), "{name}: {t}");
        let lib = read(&out, name);
        let m = &lib.macros[0];
        assert_eq!(m.foreign.as_ref().map(|f| f.cell_name.as_str()), Some(name));
        match (class, &m.class) {
            ("CORE", Some(LefMacroClass::Core { tp: None })) | ("CORE WELLTAP", Some(LefMacroClass::Core { tp: Some(_) })) | ("ENDCAP PRE", Some(LefMacroClass::EndCap { .. })) => {}
            (c, got) => panic!("{name}: class {got:?}, not {c}"),
        }
        for rail in ["VDD", "VSS", "VBN", "VTEST", "VDET"] {
            let p = m.pins.iter().find(|p| p.name == rail).unwrap_or_else(|| panic!("{name}: no pin {rail}"));
            assert_eq!(p.shape, Some(LefPinShape::Abutment), "{name}: {rail}");
        }
        // each rectangle once, in the pins and in the obstruction
        let mut seen = std::collections::HashSet::new();
        let mut section = String::new();
        for l in t.lines() {
            let w = l.trim();
            if w.starts_with("PIN ") || w == "OBS" || w.starts_with("LAYER ") {
                section = format!("{section}/{w}");
            }
            if w.starts_with("RECT ") {
                assert!(seen.insert(format!("{section} {w}")), "{name}: {w} twice in {section}");
            }
        }
    }
}

/// The hand CDL's w x l of every device whose gate is `net`, in um^2.
fn cdl_gate_area(cdl: &str, net: &str) -> f64 {
    let um = |v: &str| -> f64 {
        let (num, scale) = if let Some(n) = v.strip_suffix('u') { (n, 1.0) } else if let Some(n) = v.strip_suffix('n') { (n, 1e-3) } else { (v, 1e6) };
        num.parse::<f64>().unwrap() * scale
    };
    cdl.lines()
        .filter(|l| l.starts_with('M'))
        .map(|l| l.split_whitespace().collect::<Vec<_>>())
        .filter(|w| w[2] == net)
        .map(|w| {
            let p = |k: &str| w.iter().find_map(|x| x.strip_prefix(&format!("{k}="))).unwrap();
            um(p("w")) * um(p("l"))
        })
        .sum()
}

#[test]
fn antenna_areas_match_the_hand_calculation() {
    let out = built("antenna");
    let t = text(&out, "cml_buf");
    let cdl = fs::read_to_string(root().join("cells/cml_buf/cml_buf.cdl")).unwrap();
    for pin in ["A", "A_N"] {
        // MN_A: w 3.1 um (two fingers of 1.55) by l 0.13 um = 0.403 um^2
        let want = cdl_gate_area(&cdl, pin);
        assert!((want - 0.403).abs() < 1e-9, "{pin}: the CDL gives {want}");
        assert_eq!(attr(&t, pin, "ANTENNAGATEAREA"), Some(want), "{pin}");
        assert!(t.contains(&format!("  PIN {pin}\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNAMODEL OXIDE1 ;\n")), "{pin}");
    }
    for pin in ["Y", "Y_N"] {
        // the drain strip between a pair device's two fingers: two columns of 0.48 um less one
        // gate length, by the finger width: (0.96 - 0.13) x 1.55 = 1.2865 um^2
        assert_eq!(attr(&t, pin, "ANTENNADIFFAREA"), Some(1.2865), "{pin}");
        assert_eq!(attr(&t, pin, "ANTENNAGATEAREA"), None, "{pin}");
    }
    assert_eq!(attr(&t, "VDD", "ANTENNADIFFAREA"), None);
}

#[test]
fn a_pin_on_sources_only_has_diffusion_and_no_gate_area() {
    let out = built("antenna-det");
    let t = text(&out, "swing_det");
    let cdl = fs::read_to_string(root().join("cells/swing_det/swing_det.cdl")).unwrap();
    for pin in ["P", "N"] {
        // the legs reach the detectors' sources and no gate
        assert_eq!(cdl_gate_area(&cdl, pin), 0.0, "{pin}");
        // the source strip: the contact's half (0.08) and Activ's enclosure of it (0.07), and the
        // column less half the gate (0.48 - 0.25), by the finger width: 0.38 x 1.0 = 0.38 um^2
        assert_eq!(attr(&t, pin, "ANTENNADIFFAREA"), Some(0.38), "{pin}");
        assert_eq!(attr(&t, pin, "ANTENNAGATEAREA"), None, "{pin}");
        assert!(t.contains(&format!("  PIN {pin}\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNADIFFAREA 0.38 LAYER Metal2 ;\n    PORT\n")), "{pin}");
    }
}

#[test]
fn a_pin_on_a_drain_and_gates_has_both_areas() {
    let out = built("antenna-bias");
    let t = text(&out, "bias_ref");
    let cdl = fs::read_to_string(root().join("cells/bias_ref/bias_ref.cdl")).unwrap();
    // MN_D: w 3.1 um (two fingers of 1.55) by l 0.26 um = 0.806 um^2
    let gate = cdl_gate_area(&cdl, "IREF");
    assert!((gate - 0.806).abs() < 1e-9, "the CDL gives {gate}");
    assert_eq!(attr(&t, "IREF", "ANTENNAGATEAREA"), Some(gate));
    // the drain strip between the two fingers: (0.96 - 0.26) x 1.55 = 1.085 um^2
    assert_eq!(attr(&t, "IREF", "ANTENNADIFFAREA"), Some(1.085));
    assert!(t.contains("  PIN IREF\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNADIFFAREA 1.085 LAYER Metal2 ;\n    ANTENNAMODEL OXIDE1 ;\n    ANTENNAGATEAREA 0.806 LAYER Metal2 ;\n"), "{t}");
}
