//! The drawing as GDS (gds21): one structure, boxes and labels on the kit's layer numbers.

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem};
use rules::geom::Drawing;
use rules::{Kit, KitError};

pub fn library(kit: &Kit, d: &Drawing) -> Result<GdsLibrary, KitError> {
    let mut s = GdsStruct::new(&d.name);
    for shape in &d.shapes {
        let (layer, datatype) = kit.layer(&shape.layer)?;
        let r = shape.rect;
        let pts = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)];
        let xy = pts.iter().map(|(x, y)| GdsPoint::new(*x as i32, *y as i32)).collect();
        s.elems.push(GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy, ..Default::default() }));
    }
    for label in &d.labels {
        let (layer, texttype) = kit.layer(&label.layer)?;
        s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer,
            texttype,
            xy: GdsPoint::new(label.x as i32, label.y as i32),
            ..Default::default()
        }));
    }
    let mut lib = GdsLibrary::new(&d.name);
    lib.structs.push(s);
    Ok(lib)
}
