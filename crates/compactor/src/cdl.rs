//! The hand CDL of a cell (cells/CELL/CELL.cdl): its .SUBCKT ports and its devices, each with the
//! line it stands on, so that the symbolic cell can be held to it device by device.

use crate::sym::InputError;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// One device line: `MNAME d g s b model k=v ...` or `XNAME t1 t2 body model k=v ...`.
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub nets: Vec<String>,
    pub model: String,
    /// parameters by lower-case name, in SI units
    pub params: BTreeMap<String, f64>,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cdl {
    pub file: PathBuf,
    pub name: String,
    pub ports: Vec<String>,
    pub line: usize,
    pub devices: Vec<Device>,
}

impl Cdl {
    /// `file:line`, for messages that name both files.
    pub fn at(&self, line: usize) -> String {
        format!("{}:{line}", self.file.display())
    }
    pub fn device(&self, name: &str) -> Option<&Device> {
        self.devices.iter().find(|d| d.name.eq_ignore_ascii_case(name))
    }
}

/// A SPICE number with its scale suffix: 3.1u, 130n, 4.395u, 1e-6, 2meg.
pub fn number(word: &str) -> Option<f64> {
    let w = word.to_ascii_lowercase();
    let end = w.find(|c: char| !(c.is_ascii_digit() || matches!(c, '.' | '-' | '+' | 'e'))).unwrap_or(w.len());
    // an exponent's 'e' belongs to the number only when digits follow it
    let (mut head, mut tail) = w.split_at(end);
    if head.ends_with('e') || head.ends_with("e-") || head.ends_with("e+") {
        let cut = head.rfind('e').unwrap();
        tail = &w[cut..];
        head = &w[..cut];
    }
    let v: f64 = head.parse().ok()?;
    let scale = match tail {
        "" => 1.0,
        t if t.starts_with("meg") => 1e6,
        t => match &t[..1] {
            "t" => 1e12,
            "g" => 1e9,
            "k" => 1e3,
            "m" => 1e-3,
            "u" => 1e-6,
            "n" => 1e-9,
            "p" => 1e-12,
            "f" => 1e-15,
            _ => return None,
        },
    };
    v.is_finite().then_some(v * scale)
}

fn bad(file: &Path, line: usize, item: &str, message: String) -> InputError {
    InputError { file: file.into(), line: Some(line), item: item.into(), message }
}

/// Reads the subcircuit `cell` from a CDL file. Comment lines (`*`, `*.PININFO` included) are
/// skipped and `+` lines continue the line before; any element but M and X is refused, since the
/// compactor draws nothing else.
pub fn read(path: &Path, cell: &str) -> Result<Cdl, InputError> {
    let text = std::fs::read_to_string(path).map_err(|e| InputError {
        file: path.into(),
        line: None,
        item: "CDL".into(),
        message: format!("cannot read the cell's hand CDL: {e}"),
    })?;
    // logical lines, each with the physical line it starts on
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (i, raw) in text.lines().enumerate() {
        let l = raw.trim();
        if l.is_empty() || l.starts_with('*') {
            continue;
        }
        if let Some(rest) = l.strip_prefix('+') {
            match lines.last_mut() {
                Some((_, prev)) => {
                    prev.push(' ');
                    prev.push_str(rest.trim());
                }
                None => return Err(bad(path, i + 1, "continuation", "a '+' line with no line before it".into())),
            }
            continue;
        }
        lines.push((i + 1, l.to_string()));
    }
    let mut found: Option<Cdl> = None;
    let mut inside: Option<Cdl> = None;
    for (line, l) in lines {
        let words: Vec<&str> = l.split_whitespace().collect();
        let head = words[0].to_ascii_lowercase();
        if head == ".subckt" {
            if inside.is_some() {
                return Err(bad(path, line, ".SUBCKT", "a .SUBCKT inside another (no .ENDS before it)".into()));
            }
            let name = words.get(1).ok_or_else(|| bad(path, line, ".SUBCKT", "no subcircuit name".into()))?;
            let ports = words[2..].iter().take_while(|w| !w.contains('=')).map(|w| w.to_string()).collect();
            inside = Some(Cdl { file: path.into(), name: name.to_string(), ports, line, devices: vec![] });
        } else if head == ".ends" {
            let done = inside.take().ok_or_else(|| bad(path, line, ".ENDS", "an .ENDS with no .SUBCKT".into()))?;
            if done.name == cell {
                if found.is_some() {
                    return Err(bad(path, line, cell, format!("subcircuit {cell} is defined twice")));
                }
                found = Some(done);
            }
        } else if head.starts_with('.') {
            return Err(bad(path, line, words[0], "a control line the compactor does not read (only .SUBCKT and .ENDS)".into()));
        } else {
            let sub = inside.as_mut().ok_or_else(|| bad(path, line, words[0], "a device outside any .SUBCKT".into()))?;
            sub.devices.push(device(path, line, &words)?);
        }
    }
    if let Some(open) = inside {
        return Err(bad(path, open.line, &open.name, "the .SUBCKT has no .ENDS".into()));
    }
    found.ok_or_else(|| InputError { file: path.into(), line: None, item: cell.into(), message: format!("no .SUBCKT {cell} in the cell's CDL") })
}

fn device(path: &Path, line: usize, words: &[&str]) -> Result<Device, InputError> {
    let name = words[0];
    let terminals = match name.chars().next().map(|c| c.to_ascii_uppercase()) {
        Some('M') => 4,
        Some('X') => 3,
        _ => return Err(bad(path, line, name, "an element the compactor does not draw (only M devices and X rppd resistors)".into())),
    };
    let positional: Vec<&str> = words[1..].iter().take_while(|w| !w.contains('=')).copied().collect();
    if positional.len() != terminals + 1 {
        return Err(bad(path, line, name, format!("{} nets and a model expected, {} words found", terminals, positional.len())));
    }
    let mut params = BTreeMap::new();
    for w in &words[1 + positional.len()..] {
        let (k, v) = w.split_once('=').ok_or_else(|| bad(path, line, name, format!("{w}: a parameter after the first k=v")))?;
        let value = number(v).ok_or_else(|| bad(path, line, name, format!("{k}={v}: not a number")))?;
        if params.insert(k.to_ascii_lowercase(), value).is_some() {
            return Err(bad(path, line, name, format!("{k} given twice")));
        }
    }
    Ok(Device {
        name: name.to_string(),
        nets: positional[..terminals].iter().map(|s| s.to_string()).collect(),
        model: positional[terminals].to_string(),
        params,
        line,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_with_scale_suffixes() {
        let close = |w: &str, v: f64| number(w).is_some_and(|n| (n - v).abs() <= v.abs() * 1e-12);
        assert!(close("3.1u", 3.1e-6));
        assert!(close("130n", 130e-9));
        assert!(close("1e-6", 1e-6));
        assert!(close("2meg", 2e6));
        assert!(close("2", 2.0));
        assert!(close("4.395U", 4.395e-6));
        assert!(close("10f", 1e-14));
        assert_eq!(number("abc"), None);
        assert_eq!(number("1x"), None);
        assert_eq!(number(""), None);
    }

    fn tmp(text: &str) -> PathBuf {
        static N: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let k = N.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
        let p = std::env::temp_dir().join(format!("cdl-test-{}-{k}.cdl", std::process::id()));
        std::fs::write(&p, text).unwrap();
        p
    }

    #[test]
    fn reads_ports_devices_and_lines() {
        let p = tmp("* c\n.SUBCKT c A Y VDD VSS\nMN Y A VSS VSS sg13_lv_nmos w=1u\n+ l=130n ng=1\nXR VDD Y VDD rppd w=0.5u l=2u\n.ENDS\n");
        let c = read(&p, "c").unwrap();
        assert_eq!(c.ports, ["A", "Y", "VDD", "VSS"]);
        assert_eq!(c.devices.len(), 2);
        assert_eq!(c.devices[0].line, 3);
        assert_eq!(c.devices[0].params["l"], 130e-9);
        assert_eq!(c.devices[1].nets, ["VDD", "Y", "VDD"]);
    }

    #[test]
    fn refuses_what_it_cannot_hold_to_a_drawing() {
        for (text, word) in [
            (".SUBCKT c A\nC1 A 0 1f\n.ENDS\n", "does not draw"),
            (".SUBCKT c A\nMN A A A sg13_lv_nmos\n.ENDS\n", "4 nets"),
            (".SUBCKT c A\nMN A A A A sg13_lv_nmos w=x\n.ENDS\n", "not a number"),
            (".SUBCKT c A\n", "no .ENDS"),
            (".SUBCKT d A\n.ENDS\n", "no .SUBCKT c"),
        ] {
            let e = read(&tmp(text), "c").unwrap_err();
            assert!(e.message.contains(word), "{text}: {e}");
        }
    }
}
