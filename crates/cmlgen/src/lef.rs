//! The abstract as LEF text, in the conventions of the kit's standard-cell LEF (architecture,
//! section 4a): FOREIGN, ORIGIN, SIZE, SYMMETRY, SITE; the rails' pins with SHAPE ABUTMENT and the
//! metal that joins a rail inside its pin; antenna areas measured on the drawing, on every signal
//! pin whose net reaches diffusion or gates; every other metal as OBS, each rectangle once.
//! Written here rather than through lef21's writer, whose site CLASS line (`CLASS CORE;`)
//! OpenROAD refuses and whose antenna attributes cannot be made outside the crate (their fields
//! are private).

use crate::antenna;
use rules::geom::{Drawing, Rect};
use std::fmt::Write;

/// The template's rails: their pins abut from cell to cell.
pub struct Rails<'a> {
    pub nets: Vec<&'a str>,
}

fn um(v: i64) -> String {
    let s = format!("{:.3}", v as f64 / 1000.0);
    let s = s.trim_end_matches('0').trim_end_matches('.');
    if s == "-0" { "0".into() } else { s.to_string() }
}

fn um2(v: i64) -> String {
    let s = format!("{:.6}", v as f64 / 1e6);
    s.trim_end_matches('0').trim_end_matches('.').to_string()
}

fn header(from: &str) -> String {
    format!("# cmlgen wrote this file from {from}; make lef-commit copies it here. Do not edit it.\nVERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n")
}

pub fn site(name: &str, w: i64, h: i64, symmetry: &str, from: &str) -> String {
    let mut out = header(from);
    let _ = write!(out, "SITE {name}\n  CLASS CORE ;\n  SYMMETRY {symmetry} ;\n  SIZE {} BY {} ;\nEND {name}\n\nEND LIBRARY\n", um(w), um(h));
    out
}

/// Rectangles by layer, in order, each once; one lying inside another of its layer is dropped.
fn group(shapes: &[(String, Rect)]) -> Vec<(String, Vec<Rect>)> {
    let mut out: Vec<(String, Vec<Rect>)> = Vec::new();
    for (layer, r) in shapes {
        match out.iter_mut().find(|(l, _)| l == layer) {
            Some((_, rs)) => rs.push(*r),
            None => out.push((layer.clone(), vec![*r])),
        }
    }
    for (_, rs) in out.iter_mut() {
        rs.sort();
        rs.dedup();
        let all = rs.clone();
        rs.retain(|r| !all.iter().any(|o| o != r && o.contains(r)));
    }
    out.sort_by_key(|(l, _)| l.clone());
    out
}

fn rects(out: &mut String, indent: &str, layers: &[(String, Vec<Rect>)]) {
    for (layer, rs) in layers {
        let _ = writeln!(out, "{indent}LAYER {layer} ;");
        for r in rs {
            let _ = writeln!(out, "{indent}  RECT {} {} {} {} ;", um(r.x0), um(r.y0), um(r.x1), um(r.y1));
        }
    }
}

/// The cell's LEF. `outputs` are the signal pins it drives; the template's rails carry power,
/// ground or bias; every other port is an input.
pub fn abstract_of(d: &Drawing, site: &str, class: &str, ports: &[String], outputs: &[String], rails: &Rails, from: &str) -> String {
    // a port's metal that touches its pin shape on the same layer is part of the pin (a strap's
    // via pad, a rail's joining strap), not an obstruction
    let mut in_pin: Vec<(String, String, Rect)> = d.pins.clone();
    loop {
        let more: Vec<(String, String, Rect)> = d
            .shapes
            .iter()
            .filter_map(|s| Some((s.net.clone()?, s.layer.strip_suffix(".drawing")?.to_string(), s.rect)))
            .filter(|(n, l, r)| !in_pin.iter().any(|(pn, pl, pr)| pn == n && pl == l && pr.contains(r)))
            .filter(|(n, l, r)| ports.contains(n) && in_pin.iter().any(|(pn, pl, pr)| pn == n && pl == l && pr.touches(r)))
            .collect();
        if more.is_empty() {
            break;
        }
        in_pin.extend(more);
    }
    let name = &d.name;
    let mut out = header(from);
    let _ = writeln!(out, "MACRO {name}");
    let _ = writeln!(out, "  CLASS {class} ;");
    let _ = writeln!(out, "  ORIGIN 0 0 ;");
    let _ = writeln!(out, "  FOREIGN {name} 0 0 ;");
    let _ = writeln!(out, "  SIZE {} BY {} ;", um(d.width), um(d.height));
    let _ = writeln!(out, "  SYMMETRY X Y ;");
    let _ = writeln!(out, "  SITE {site} ;");
    for port in ports {
        let shapes: Vec<(String, Rect)> = in_pin.iter().filter(|(n, _, _)| n == port).map(|(_, l, r)| (l.clone(), *r)).collect();
        if shapes.is_empty() {
            continue;
        }
        let layers = group(&shapes);
        let top = layers.iter().map(|(l, _)| l.clone()).max().unwrap_or_default();
        let _ = writeln!(out, "  PIN {port}");
        let rail = rails.nets.contains(&port.as_str());
        let output = outputs.iter().any(|o| o == port);
        let (direction, use_) = match port.as_str() {
            "VDD" => ("INOUT", "POWER"),
            "VSS" => ("INOUT", "GROUND"),
            _ if rail => ("INOUT", "ANALOG"),
            _ if output => ("OUTPUT", "SIGNAL"),
            _ => ("INPUT", "SIGNAL"),
        };
        let _ = writeln!(out, "    DIRECTION {direction} ;");
        let _ = writeln!(out, "    USE {use_} ;");
        if rail {
            let _ = writeln!(out, "    SHAPE ABUTMENT ;");
        } else {
            // what the pin's net reaches, input or output: the diffusion it touches (swing_det's
            // P and N, on its devices' sources) and the gates it drives (bias_ref's IREF, both)
            let (diff, gate) = (antenna::diff_area(d, port), antenna::gate_area(d, port));
            if diff > 0 {
                let _ = writeln!(out, "    ANTENNADIFFAREA {} LAYER {top} ;", um2(diff));
            }
            if gate > 0 {
                let _ = writeln!(out, "    ANTENNAMODEL OXIDE1 ;");
                let _ = writeln!(out, "    ANTENNAGATEAREA {} LAYER {top} ;", um2(gate));
            }
        }
        let _ = writeln!(out, "    PORT");
        rects(&mut out, "      ", &layers);
        let _ = writeln!(out, "    END");
        let _ = writeln!(out, "  END {port}");
    }
    // all other metal: obstruction
    let obs: Vec<(String, Rect)> = d
        .shapes
        .iter()
        .filter_map(|s| Some((s.layer.strip_suffix(".drawing")?.to_string(), s)))
        .filter(|(base, _)| base.starts_with("Metal"))
        .filter(|(base, s)| !in_pin.iter().any(|(_, l, r)| l == base && r.contains(&s.rect)))
        .map(|(base, s)| (base, s.rect))
        .collect();
    if !obs.is_empty() {
        let _ = writeln!(out, "  OBS");
        rects(&mut out, "    ", &group(&obs));
        let _ = writeln!(out, "  END");
    }
    let _ = writeln!(out, "END {name}\n\nEND LIBRARY");
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_are_written_as_the_kit_writes_them() {
        assert_eq!(um(4200), "4.2");
        assert_eq!(um(0), "0");
        assert_eq!(um(-130), "-0.13");
        assert_eq!(um(14880), "14.88");
        assert_eq!(um2(403_000), "0.403");
        assert_eq!(um2(1_286_500), "1.2865");
    }

    #[test]
    fn the_site_class_has_its_space() {
        let t = site("CmlSite", 480, 4200, "Y", "tech/template.toml");
        assert!(t.contains("  CLASS CORE ;\n"), "{t}");
        assert!(t.starts_with("# cmlgen wrote this file from tech/template.toml"));
        assert!(t.contains("SIZE 0.48 BY 4.2 ;"));
    }

    #[test]
    fn a_rectangle_twice_or_inside_another_is_written_once() {
        let r = Rect::new(0, 0, 200, 600);
        let g = group(&[("Metal2".into(), r), ("Metal2".into(), r), ("Metal2".into(), Rect::new(0, 100, 200, 300)), ("Metal1".into(), r)]);
        assert_eq!(g, vec![("Metal1".to_string(), vec![r]), ("Metal2".to_string(), vec![r])]);
    }
}
