//! The kit's rule values (from its KLayout DRC deck's rule table) and layer numbers (from its
//! KLayout layer properties), read by name at run time. No rule value or layer number is typed
//! into the project: a missing file, key or layer stops the caller with its name.

pub mod geom;

use std::collections::HashMap;
use std::fmt;
use std::path::{Path, PathBuf};

/// The one kit this project draws for, as it is named under PDK_ROOT.
pub const KIT: &str = "ihp-sg13g2";
const RULE_TABLE: &str = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
const LAYER_PROPERTIES: &str = "libs.tech/klayout/tech/sg13g2.lyp";
const STREAM_MAP: &str = "libs.tech/klayout/tech/sg13g2.map";

#[derive(Debug, Clone, PartialEq)]
pub enum KitError {
    NoPdkRoot,
    NoKit(PathBuf),
    Unreadable(PathBuf, String),
    Garbled(PathBuf, String),
    MissingRule(PathBuf, String),
    MissingLayer(PathBuf, String),
}

impl fmt::Display for KitError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            KitError::NoPdkRoot => write!(f, "PDK_ROOT is not set, or empty: set it to the folder that holds the {KIT} kit"),
            KitError::NoKit(p) => write!(f, "PDK_ROOT={}: no {KIT} kit there (no {}/{KIT}/libs.tech)", p.display(), p.display()),
            KitError::Unreadable(p, e) => write!(f, "{}: cannot read: {e}", p.display()),
            KitError::Garbled(p, e) => write!(f, "{}: garbled: {e}", p.display()),
            KitError::MissingRule(p, k) => write!(f, "{}: rule {k} missing from the deck's rule table", p.display()),
            KitError::MissingLayer(p, k) => write!(f, "{}: layer {k} missing from the layer properties", p.display()),
        }
    }
}

impl std::error::Error for KitError {}

/// Rule values in um and layers as (layer, datatype), as the kit names them.
#[derive(Debug, Clone)]
pub struct Kit {
    pub root: PathBuf,
    rules: HashMap<String, f64>,
    layers: HashMap<String, (i16, i16)>,
    stream: HashMap<String, (i16, i16)>,
}

impl Kit {
    /// The kit under $PDK_ROOT.
    pub fn from_env() -> Result<Kit, KitError> {
        let root = std::env::var_os("PDK_ROOT").filter(|r| !r.is_empty()).ok_or(KitError::NoPdkRoot)?;
        Kit::load(Path::new(&root))
    }

    pub fn load(pdk_root: &Path) -> Result<Kit, KitError> {
        let root = pdk_root.join(KIT);
        if !root.join("libs.tech").is_dir() {
            return Err(KitError::NoKit(pdk_root.to_path_buf()));
        }
        let rules = read_rule_table(&root.join(RULE_TABLE))?;
        let layers = read_layer_properties(&root.join(LAYER_PROPERTIES))?;
        let stream = read_stream_map(&root.join(STREAM_MAP))?;
        Ok(Kit { root, rules, layers, stream })
    }

    /// A rule value in um (or its own unit), by the deck's key, e.g. "M1_a".
    pub fn rule(&self, key: &str) -> Result<f64, KitError> {
        self.rules.get(key).copied().ok_or_else(|| KitError::MissingRule(self.root.join(RULE_TABLE), key.to_string()))
    }

    /// A rule value in nm, for lengths.
    pub fn nm(&self, key: &str) -> Result<i64, KitError> {
        Ok((self.rule(key)? * 1000.0).round() as i64)
    }

    /// A layer by its name in the layer properties, e.g. "Metal1.pin".
    pub fn layer(&self, name: &str) -> Result<(i16, i16), KitError> {
        self.layers.get(name).copied().ok_or_else(|| KitError::MissingLayer(self.root.join(LAYER_PROPERTIES), name.to_string()))
    }

    /// A routing layer's drawing layer by its LEF name, from the stream map (LEF and DEF only).
    pub fn stream_layer(&self, name: &str) -> Result<(i16, i16), KitError> {
        self.stream.get(name).copied().ok_or_else(|| KitError::MissingLayer(self.root.join(STREAM_MAP), name.to_string()))
    }

    /// Every layer name the layer properties define.
    pub fn layer_names(&self) -> impl Iterator<Item = &String> {
        self.layers.keys()
    }
}

fn read(path: &Path) -> Result<String, KitError> {
    std::fs::read_to_string(path).map_err(|e| KitError::Unreadable(path.to_path_buf(), e.to_string()))
}

pub fn read_rule_table(path: &Path) -> Result<HashMap<String, f64>, KitError> {
    let text = read(path)?;
    let value: serde_json::Value = serde_json::from_str(&text).map_err(|e| KitError::Garbled(path.to_path_buf(), e.to_string()))?;
    let table = value
        .get("drc_rules")
        .and_then(|t| t.as_object())
        .ok_or_else(|| KitError::Garbled(path.to_path_buf(), "no drc_rules table".into()))?;
    Ok(table.iter().filter_map(|(k, v)| v.as_f64().map(|v| (k.clone(), v))).collect())
}

/// KLayout's .lyp: each <properties> holds <name>Layer.purpose</name> and <source>L/D@N</source>.
pub fn read_layer_properties(path: &Path) -> Result<HashMap<String, (i16, i16)>, KitError> {
    let text = read(path)?;
    let mut layers = HashMap::new();
    for block in text.split("<properties>").skip(1) {
        let (Some(name), Some(source)) = (between(block, "<name>", "</name>"), between(block, "<source>", "</source>")) else {
            continue;
        };
        let number = source.split('@').next().unwrap_or("");
        let Some((l, d)) = number.split_once('/') else { continue };
        match (l.trim().parse(), d.trim().parse()) {
            (Ok(l), Ok(d)) => {
                layers.insert(name.trim().to_string(), (l, d));
            }
            _ => return Err(KitError::Garbled(path.to_path_buf(), format!("layer {name}: source {source}"))),
        }
    }
    if layers.is_empty() {
        return Err(KitError::Garbled(path.to_path_buf(), "no layer properties".into()));
    }
    Ok(layers)
}

fn between<'a>(text: &'a str, open: &str, close: &str) -> Option<&'a str> {
    let start = text.find(open)? + open.len();
    let end = text[start..].find(close)? + start;
    Some(&text[start..end])
}

/// The stream map: "Metal1 NET,SPNET,PIN,LEFPIN,VIA 8 0"; the drawing purpose NET is kept.
pub fn read_stream_map(path: &Path) -> Result<HashMap<String, (i16, i16)>, KitError> {
    let text = read(path)?;
    let mut map = HashMap::new();
    for line in text.lines().filter(|l| !l.trim_start().starts_with('#') && !l.trim().is_empty()) {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() != 4 {
            continue;
        }
        let purposes: Vec<&str> = words[1].split(',').collect();
        if !purposes.contains(&"NET") {
            continue;
        }
        if let (Ok(l), Ok(d)) = (words[2].parse(), words[3].parse()) {
            map.entry(words[0].to_string()).or_insert((l, d));
        }
    }
    Ok(map)
}

#[cfg(test)]
mod tests;
