// ----------------------------------------------------------------------------
// mirror.rs  Placement check under the port A and B exchange
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

use super::floorplan::{Floorplan, Placed};
use super::geom::{Layer, Rect};
use super::leaves::Leaf;
use crate::circuit::swap_ports;

/// Largest offset that still counts as the same place (the 5 nm grid of a centred cell).
pub const TOLERANCE: i64 = 10;

fn near(a: &Rect, b: &Rect) -> bool {
    (a.x0 - b.x0).abs() <= TOLERANCE && (a.x1 - b.x1).abs() <= TOLERANCE && (a.y0 - b.y0).abs() <= TOLERANCE && (a.y1 - b.y1).abs() <= TOLERANCE
}

fn terminal_shapes(p: &Placed, leaves: &BTreeMap<String, Leaf>) -> Option<Vec<(Layer, Rect, String)>> {
    let leaf = leaves.get(&p.leaf)?;
    let mut list = Vec::new();
    for (name, net) in &p.nets {
        for shape in leaf.terminals.get(name)? {
            list.push((shape.layer, p.trans.rect(&shape.rect), net.clone()));
        }
    }
    Some(list)
}

/// Every instance whose mirror image about x = 0 is not the instance of its swapped device.
pub fn misfits(plan: &Floorplan, leaves: &BTreeMap<String, Leaf>) -> Vec<String> {
    let mut found = Vec::new();
    for p in &plan.placed {
        let image = p.bbox.mirrored();
        let partner = plan.placed.iter().find(|q| q.leaf == p.leaf && near(&q.bbox, &image));
        let Some(q) = partner else {
            if !p.bias {
                found.push(format!("{}: no instance of {} at its mirror image", p.name, p.leaf));
            }
            continue;
        };
        let (Some(mine), Some(theirs)) = (terminal_shapes(p, leaves), terminal_shapes(q, leaves)) else {
            found.push(format!("{}: leaf {} has no terminals to compare", p.name, p.leaf));
            continue;
        };
        for (layer, rect, net) in &mine {
            let wanted = swap_ports(net);
            let mirrored = rect.mirrored();
            let hit = theirs.iter().any(|(l, r, n)| l == layer && near(r, &mirrored) && *n == wanted);
            if !hit {
                found.push(format!("{}: terminal on net {net} mirrors onto {} without net {wanted}", p.name, q.name));
            }
        }
    }
    found
}
