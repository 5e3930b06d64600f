use super::*;
use std::fs;

fn kit_root() -> PathBuf {
    PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must be set for the tests"))
}

/// A copy of the kit's three files in a temporary PDK_ROOT, with `edit` applied to one of them.
fn copied_kit(tag: &str, file: &str, edit: impl Fn(String) -> String) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("rules-test-{}-{tag}", std::process::id()));
    let _ = fs::remove_dir_all(&dir);
    for rel in [RULE_TABLE, LAYER_PROPERTIES, STREAM_MAP] {
        let from = kit_root().join(KIT).join(rel);
        let to = dir.join(KIT).join(rel);
        fs::create_dir_all(to.parent().unwrap()).unwrap();
        let text = fs::read_to_string(&from).unwrap();
        fs::write(&to, if rel == file { edit(text) } else { text }).unwrap();
    }
    dir
}

#[test]
fn resolves_every_layer_the_compactor_draws() {
    let kit = Kit::load(&kit_root()).unwrap();
    for name in LAYERS_DRAWN {
        assert!(kit.layer(name).is_ok(), "{name}");
    }
    assert_eq!(kit.layer("Activ.drawing").unwrap(), (1, 0));
    assert_eq!(kit.layer("Metal1.pin").unwrap(), (8, 2));
    assert_eq!(kit.layer("Metal1.text").unwrap(), (8, 25));
    assert_eq!(kit.layer("EXTBlock.drawing").unwrap(), (111, 0));
}

/// The layers the project's generators draw; rules must resolve each by name (design review DR1).
pub const LAYERS_DRAWN: &[&str] = &[
    "Activ.drawing", "GatPoly.drawing", "Cont.drawing", "pSD.drawing", "NWell.drawing", "SalBlock.drawing",
    "EXTBlock.drawing", "PolyRes.drawing", "Metal1.drawing", "Metal1.pin", "Metal1.text", "Via1.drawing",
    "Metal2.drawing", "Metal2.pin", "Metal2.text", "Via2.drawing", "Metal3.drawing", "Metal3.pin", "Metal3.text",
    "Via3.drawing", "Metal4.drawing", "Metal4.pin", "Metal4.text", "prBoundary.boundary",
];

#[test]
fn the_stream_map_lacks_device_layers() {
    // Why the layer properties are read (DR1): the map holds only routing layers.
    let kit = Kit::load(&kit_root()).unwrap();
    assert_eq!(kit.stream_layer("Metal1").unwrap(), (8, 0));
    assert!(matches!(kit.stream_layer("Activ"), Err(KitError::MissingLayer(_, n)) if n == "Activ"));
}

#[test]
fn reads_rule_values() {
    let kit = Kit::load(&kit_root()).unwrap();
    assert!(kit.rule("M1_a").unwrap() > 0.0);
    assert_eq!(kit.nm("grid").unwrap(), 5);
    assert!(matches!(kit.rule("M1_zz"), Err(KitError::MissingRule(_, k)) if k == "M1_zz"));
}

#[test]
fn a_deleted_layer_name_fails_naming_it() {
    let root = copied_kit("nolayer", LAYER_PROPERTIES, |t| t.replace("<name>Activ.drawing</name>", "<name>Gone</name>"));
    let kit = Kit::load(&root).unwrap();
    let err = kit.layer("Activ.drawing").unwrap_err();
    assert!(err.to_string().contains("Activ.drawing"), "{err}");
}

#[test]
fn a_deleted_rule_fails_naming_it() {
    let root = copied_kit("norule", RULE_TABLE, |t| t.replace("\"M1_d\"", "\"M1_gone\""));
    let kit = Kit::load(&root).unwrap();
    let err = kit.rule("M1_d").unwrap_err();
    assert!(err.to_string().contains("M1_d"), "{err}");
}

#[test]
fn a_garbled_rule_table_fails() {
    let root = copied_kit("garbled", RULE_TABLE, |t| t[..t.len() / 2].to_string());
    assert!(matches!(Kit::load(&root), Err(KitError::Garbled(..))));
}

#[test]
fn a_root_without_the_kit_fails() {
    // nokit: a made-up kit name; PDK_ROOT pointing at it has no ihp-sg13g2 below it.
    let dir = std::env::temp_dir().join(format!("rules-test-{}-nokit", std::process::id())).join("nokit");
    fs::create_dir_all(&dir).unwrap();
    assert!(matches!(Kit::load(&dir), Err(KitError::NoKit(_))));
}
