// ----------------------------------------------------------------------------
// gds_out.rs  Top cell bda with the leaf cells copied in
// ----------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};

use super::floorplan::Placed;
use super::geom::{Layer, Rect, METAL3_PIN, METAL3_TEXT};
use super::route::Label;

fn boundary(layer: Layer, r: &Rect) -> GdsElement {
    let points = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)];
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: points.iter().map(|(x, y)| GdsPoint::new(*x as i32, *y as i32)).collect(),
        ..Default::default()
    })
}

pub struct TopCell<'a> {
    pub name: &'a str,
    pub placed: &'a [Placed],
    pub shapes: Vec<(Layer, Rect)>,
    pub labels: Vec<Label>,
    pub pins: &'a [(String, Rect)],
}

pub fn write(leaves_gds: &Path, out: &Path, top: &TopCell) -> Result<()> {
    let leaves = GdsLibrary::load(leaves_gds).map_err(|e| anyhow!("{}: cannot read: {e:?}", leaves_gds.display()))?;
    let db = leaves.units.db_unit();
    if (db - 1e-9).abs() > 1e-15 {
        bail!("{}: database unit {db} m, the generator works in 1 nm", leaves_gds.display());
    }

    let wanted: BTreeSet<&str> = top.placed.iter().map(|p| p.leaf.as_str()).collect();
    let mut lib = GdsLibrary::new(top.name);
    lib.units = GdsUnits::new(1e-3, 1e-9);
    for s in &leaves.structs {
        if wanted.contains(s.name.as_str()) {
            lib.structs.push(s.clone());
        }
    }
    for name in &wanted {
        if !lib.structs.iter().any(|s| s.name == *name) {
            bail!("{}: leaf cell {name} is missing", leaves_gds.display());
        }
    }

    let mut cell = GdsStruct::new(top.name);
    for p in top.placed {
        let strans = if p.trans.reflect || p.trans.quarter != 0 {
            Some(GdsStrans {
                reflected: p.trans.reflect,
                angle: if p.trans.quarter != 0 { Some(90.0 * p.trans.quarter as f64) } else { None },
                ..Default::default()
            })
        } else {
            None
        };
        cell.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: p.leaf.clone(),
            xy: GdsPoint::new(p.trans.dx as i32, p.trans.dy as i32),
            strans,
            ..Default::default()
        }));
    }
    for (layer, rect) in &top.shapes {
        cell.elems.push(boundary(*layer, rect));
    }
    for (_, rect) in top.pins {
        cell.elems.push(boundary(METAL3_PIN, rect));
    }
    for label in &top.labels {
        cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: METAL3_TEXT.0,
            texttype: METAL3_TEXT.1,
            xy: GdsPoint::new(label.x as i32, label.y as i32),
            ..Default::default()
        }));
    }
    lib.structs.push(cell);
    lib.save(out).map_err(|e| anyhow!("{e:?}")).with_context(|| format!("{}: cannot write", out.display()))?;
    Ok(())
}
