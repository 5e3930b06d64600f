//! The abstract as LEF (lef21): size, site, pins on their rails and tracks, the rest as OBS.

use lef21::{LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape, LefSite, LefSiteClass, LefSymmetry};
use rules::geom::{Drawing, Rect};
use rust_decimal::Decimal;

fn um(v: i64) -> Decimal {
    Decimal::new(v, 3).normalize()
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1))))
}

fn layers(shapes: Vec<(String, Rect)>) -> Vec<LefLayerGeometries> {
    let mut out: Vec<LefLayerGeometries> = Vec::new();
    for (layer, r) in shapes {
        match out.iter_mut().find(|g| g.layer_name == layer) {
            Some(g) => g.geometries.push(rect(&r)),
            None => out.push(LefLayerGeometries { layer_name: layer, geometries: vec![rect(&r)], ..Default::default() }),
        }
    }
    out
}

/// lef21 writes "MACRO name ;", "SITE name ;" and "END name ;", where LEF has no semicolon; the
/// text is mended here, and the file gets the header that LEF readers expect.
pub fn text(lib: &LefLibrary) -> Result<String, String> {
    let body = lib.to_string().map_err(|e| format!("{e:?}"))?;
    let mut out = String::from("VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n");
    for line in body.lines() {
        let trimmed = line.trim_end();
        let words: Vec<&str> = trimmed.split_whitespace().collect();
        let fixed = match words.as_slice() {
            [k @ ("MACRO" | "SITE" | "END"), name, ";"] if !line.starts_with(' ') => format!("{k} {name}"),
            _ => trimmed.to_string(),
        };
        out.push_str(&fixed);
        out.push('\n');
    }
    Ok(out)
}

pub fn site(name: &str, w: i64, h: i64, symmetry: &str) -> LefLibrary {
    let mut lib = LefLibrary::new();
    let sym = symmetry.split_whitespace().filter_map(|s| match s {
        "X" => Some(LefSymmetry::X),
        "Y" => Some(LefSymmetry::Y),
        "R90" => Some(LefSymmetry::R90),
        _ => None,
    });
    lib.sites.push(LefSite { name: name.into(), class: LefSiteClass::Core, size: (um(w), um(h)), symmetry: Some(sym.collect()), row_pattern: lef21::Unsupported });
    lib
}

/// `outputs` are the signal pins driven by the cell; rails carry power, ground or bias.
pub fn abstract_of(d: &Drawing, site: &str, ports: &[String], outputs: &[String]) -> LefLibrary {
    let mut m = LefMacro::new(&d.name);
    m.class = Some(LefMacroClass::Core { tp: None });
    m.origin = Some(LefPoint::new(0, 0));
    m.size = Some((um(d.width), um(d.height)));
    m.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    m.site = Some(site.into());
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
    for port in ports {
        let shapes: Vec<(String, Rect)> = in_pin.iter().filter(|(n, _, _)| n == port).map(|(_, l, r)| (l.clone(), *r)).collect();
        if shapes.is_empty() {
            continue;
        }
        let (direction, use_) = match port.as_str() {
            "VDD" => (LefPinDirection::Inout, LefPinUse::Power),
            "VSS" => (LefPinDirection::Inout, LefPinUse::Ground),
            "VBN" | "VTEST" | "VDET" | "IREF" => (LefPinDirection::Inout, LefPinUse::Analog),
            p if outputs.iter().any(|o| o == p) => (LefPinDirection::Output { tristate: false }, LefPinUse::Signal),
            _ => (LefPinDirection::Input, LefPinUse::Signal),
        };
        m.pins.push(LefPin {
            name: port.clone(),
            ports: vec![LefPort { layers: layers(shapes), ..Default::default() }],
            direction: Some(direction),
            use_: Some(use_),
            ..Default::default()
        });
    }
    // all other metal: obstruction
    let mut obs = Vec::new();
    for s in &d.shapes {
        let Some(base) = s.layer.strip_suffix(".drawing") else { continue };
        if !base.starts_with("Metal") {
            continue;
        }
        if in_pin.iter().any(|(_, l, r)| l == base && r.contains(&s.rect)) {
            continue;
        }
        obs.push((base.to_string(), s.rect));
    }
    obs.sort_by_key(|(l, r)| (l.clone(), *r));
    m.obs = layers(obs);
    let mut lib = LefLibrary::new();
    lib.macros.push(m);
    lib
}
