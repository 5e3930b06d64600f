//! The drawing as GDS (gds21): one structure, boxes and labels on the kit's layer numbers.

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem};
use rules::geom::Drawing;
use rules::Kit;

/// A coordinate in GDS's 32-bit integers, or the reason it does not fit.
fn coord(v: i64, what: &str) -> Result<i32, String> {
    i32::try_from(v).map_err(|_| format!("{what}: coordinate {} um does not fit a GDS stream's 32-bit integers", v as f64 / 1000.0))
}

pub fn library(kit: &Kit, d: &Drawing) -> Result<GdsLibrary, String> {
    let mut s = GdsStruct::new(&d.name);
    for shape in &d.shapes {
        let (layer, datatype) = kit.layer(&shape.layer).map_err(|e| e.to_string())?;
        let r = shape.rect;
        let pts = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)];
        let mut xy = Vec::with_capacity(5);
        for (x, y) in pts {
            xy.push(GdsPoint::new(coord(x, &d.name)?, coord(y, &d.name)?));
        }
        s.elems.push(GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy, ..Default::default() }));
    }
    for label in &d.labels {
        let (layer, texttype) = kit.layer(&label.layer).map_err(|e| e.to_string())?;
        s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer,
            texttype,
            xy: GdsPoint::new(coord(label.x, &d.name)?, coord(label.y, &d.name)?),
            ..Default::default()
        }));
    }
    let mut lib = GdsLibrary::new(&d.name);
    lib.structs.push(s);
    Ok(lib)
}
