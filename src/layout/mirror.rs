// ----------------------------------------------------------------------------
// mirror.rs  Placement check under the port A and B exchange
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

use super::floorplan::{Floorplan, Placed};
use super::geom::{level, Layer, Rect};
use super::leaves::Leaf;
use super::route::Drawn;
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

/// Nets whose routed wiring must be its own mirror under the port exchange.
pub fn mirrored_net(net: &str) -> bool {
    matches!(net, "a_p" | "a_n" | "b_p" | "b_n" | "tail_fwd" | "tail_rev") || net.starts_with("base_")
}

fn straddles(rect: &Rect) -> bool {
    rect.x0 < 0 && rect.x1 > 0
}

fn is_metal(layer: Layer) -> bool {
    level(layer).is_some()
}

/// A cut or pad of the net that lies inside one of its metal shapes across the axis.
fn within_crossing(shapes: &[Drawn], d: &Drawn, net: &str) -> bool {
    !straddles(&d.rect) && shapes.iter().any(|e| e.net.as_deref() == Some(net) && is_metal(e.layer) && straddles(&e.rect) && e.rect.contains(&d.rect))
}

/// Every routed shape of a mirrored net whose image about x = 0 is not a shape
/// of the swapped net on the same layer. Where a net and its partner cross the
/// axis, each on its own metal level, the crossing metal and the cuts and pads
/// within it may change level, provided that the image has the same size and place.
pub fn wiring_misfits(shapes: &[Drawn]) -> Vec<String> {
    let mut found = Vec::new();
    for d in shapes {
        let Some(net) = d.net.as_deref().filter(|n| mirrored_net(n)) else { continue };
        let wanted = swap_ports(net);
        let image = d.rect.mirrored();
        let at_image = |e: &&Drawn| e.net.as_deref() == Some(wanted.as_str()) && near(&e.rect, &image);
        let hit = shapes.iter().filter(at_image).any(|e| e.layer == d.layer);
        let crossing = if is_metal(d.layer) && straddles(&d.rect) {
            shapes.iter().filter(at_image).any(|e| is_metal(e.layer) && e.layer != d.layer)
        } else if within_crossing(shapes, d, net) {
            shapes.iter().filter(at_image).any(|e| e.layer != d.layer && within_crossing(shapes, e, &wanted))
        } else {
            false
        };
        if !hit && !crossing {
            found.push(format!("{net}: {:?} {:?} has no {wanted} shape at its mirror image", d.layer, d.rect));
        }
    }
    found
}
