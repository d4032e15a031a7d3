// ----------------------------------------------------------------------------
// floorplan.rs  Rows, channels and the HBT quad of the BDA
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

use anyhow::{bail, Result};

use super::geom::{Layer, Rect, Trans};
use super::leaves::{request, Leaf};
use crate::circuit::{swap_ports, Cell, Device, Instance};

// ---- Spacing (nm) -----------------------------------------------------------
pub const TRACK_PITCH: i64   = 1400;
pub const CHANNEL_EDGE: i64  = 1500;
pub const RING_GAP: i64      = 1000;
pub const RING_WIDTH: i64    = 600;
const ROW_MARGIN: i64        = 1000;
const CAP_ROW_MARGIN: i64    = 2600;
const CLUSTER_GAP: i64       = 2000;

/// One leaf instance in the top cell.
#[derive(Debug, Clone, PartialEq)]
pub struct Placed {
    pub name: String,
    /// Schematic instance; None for the quad dummies.
    pub device: Option<String>,
    pub leaf: String,
    pub trans: Trans,
    pub bbox: Rect,
    /// Terminal name to net.
    pub nets: BTreeMap<String, String>,
    /// Part of the bias cluster, which need not be its own mirror.
    pub bias: bool,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Channel {
    pub y0: i64,
    pub y1: i64,
    pub slots: usize,
}

impl Channel {
    pub fn track_y(&self, slot: usize) -> i64 {
        self.y1 - CHANNEL_EDGE - slot as i64 * TRACK_PITCH
    }

    pub fn centre(&self) -> i64 {
        (self.y0 + self.y1) / 2
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Floorplan {
    pub placed: Vec<Placed>,
    pub channels: Vec<Channel>,
    /// Outer edge of the substrate ring around the quad.
    pub ring: Rect,
    /// Outer edges of the rings around the HBTs of the bias cluster.
    pub bias_rings: Vec<Rect>,
}

// ---- Row description --------------------------------------------------------

#[derive(Debug, Clone)]
struct Item {
    name: String,
    device: Option<String>,
    leaf: String,
    orient: Trans,
    nets: BTreeMap<String, String>,
    bias: bool,
}

#[derive(Debug, Clone, Default)]
struct Row {
    /// Pairs placed outward from the centre, left item first.
    pairs: Vec<(Item, Item)>,
    /// Clusters stacked in the centre column, each centred on x = 0.
    centre: Vec<Vec<Item>>,
    gap: i64,
    margin: i64,
    ring: bool,
}

pub fn terminal_nets(inst: &Instance) -> BTreeMap<String, String> {
    let names: &[&str] = match inst.device {
        Device::Npn(_) => &["c", "b", "e"],
        Device::Rppd(_) => &["1", "2"],
        Device::Cmim(_) => &["plus", "minus"],
        Device::Nmos(_) | Device::Pmos(_) => &["d", "g", "s", "b"],
    };
    names.iter().zip(&inst.nets).map(|(t, n)| (t.to_string(), n.clone())).collect()
}

fn item(inst: &Instance, name: &str, orient: Trans) -> Item {
    Item {
        name: name.to_string(),
        device: Some(inst.name.clone()),
        leaf: request(&inst.device).cell,
        orient,
        nets: terminal_nets(inst),
        bias: false,
    }
}

fn dummy(leaf: &str, name: &str) -> Item {
    let nets = ["c", "b", "e"].iter().map(|t| (t.to_string(), "vss".to_string())).collect();
    Item { name: name.to_string(), device: None, leaf: leaf.to_string(), orient: Trans::R0, nets, bias: false }
}

/// The mirror partner of an instance: same device, nets exchanged by swap_ports.
fn partner<'a>(cell: &'a Cell, inst: &Instance) -> Option<&'a Instance> {
    let swapped: Vec<String> = inst.nets.iter().map(|n| swap_ports(n)).collect();
    cell.instances.iter().find(|other| {
        other.device == inst.device && {
            let mut a = other.nets.clone();
            let mut b = swapped.clone();
            if matches!(inst.device, Device::Rppd(_)) {
                a[..2].sort();
                b[..2].sort();
            }
            a == b
        }
    })
}

// ---- Rows of the BDA --------------------------------------------------------

fn rows(cell: &Cell) -> Result<Vec<Row>> {
    let get = |name: &str| cell.instance(name);
    let mut used: Vec<String> = Vec::new();
    let pair = |row: &mut Row, left: &str, right: &str, orient: Trans, used: &mut Vec<String>| {
        if let (Some(a), Some(b)) = (get(left), get(right)) {
            row.pairs.push((item(a, left, orient), item(b, right, orient.mirrored())));
            used.push(left.to_string());
            used.push(right.to_string());
        }
    };

    // loads, feedback and neutralisation beside the quad
    let mut res = Row { gap: 2000, margin: ROW_MARGIN, ..Default::default() };
    // Loads keep the port end down towards the quad; base resistors are
    // flipped so that their base end is the lower one too. RB2 and RB4 come
    // before RB1 and RB3, which keeps their heads off the collector stubs of
    // Q1a and Q3a, so that each head takes a wide stub with cut arrays.
    for (left, right, orient) in [("RL1", "RL3", Trans::R0), ("RL2", "RL4", Trans::R0), ("CN1", "CN2", Trans::R0), ("RB2", "RB4", Trans::MX), ("RB1", "RB3", Trans::MX), ("RE1", "RE3", Trans::R0), ("RE2", "RE4", Trans::R0), ("RX1", "RX3", Trans::R0), ("RX2", "RX4", Trans::R0)] {
        pair(&mut res, left, right, orient, &mut used);
    }
    // RF2 is placed over RF1. The a_p and b_p pair takes the upper port tracks,
    // and the stubs from RF2 pass its crossover on Metal5.
    for (name, orient) in [("RF2", Trans::R270), ("RF1", Trans::R270)] {
        if let Some(inst) = get(name) {
            res.centre.push(vec![item(inst, name, orient)]);
            used.push(name.to_string());
        }
    }

    // capacitors
    let mut caps = Row { gap: 4000, margin: CAP_ROW_MARGIN, ..Default::default() };
    // vcc end up, load_ct end down towards the loads
    if let Some(inst) = get("RCM") {
        caps.centre.push(vec![item(inst, "RCM", Trans::MX)]);
        used.push("RCM".to_string());
    }
    for (left, right) in [("CC2", "CC4"), ("CC1", "CC3"), ("CX2", "CX4"), ("CX1", "CX3")] {
        pair(&mut caps, left, right, Trans::R0, &mut used);
    }

    // HBT quad, one centroid a pair
    let q = get("Q1").map(|inst| request(&inst.device).cell);
    let Some(q_leaf) = q else { bail!("the BDA has no Q1") };
    let mut quad_top = Row { gap: 1000, margin: ROW_MARGIN, ring: true, ..Default::default() };
    let mut quad_bottom = Row { gap: 1000, margin: ROW_MARGIN, ring: true, ..Default::default() };
    let halves = [(&mut quad_top, [("Q2", "a", "Q4", "a"), ("Q1", "a", "Q3", "a")]), (&mut quad_bottom, [("Q4", "b", "Q2", "b"), ("Q3", "b", "Q1", "b")])];
    for (row, order) in halves {
        for (left, left_half, right, right_half) in order {
            let (Some(a), Some(b)) = (get(left), get(right)) else { bail!("the BDA has no {left} or {right}") };
            let Device::Npn(npn) = a.device else { bail!("{left} is not an npn13G2") };
            if npn.m != 2 {
                bail!("{left} has m = {}, the quad draws exactly two halves", npn.m);
            }
            row.pairs.push((item(a, &format!("{left}{left_half}"), Trans::R0), item(b, &format!("{right}{right_half}"), Trans::R0.mirrored())));
            used.push(left.to_string());
            used.push(right.to_string());
        }
    }
    quad_top.pairs.push((dummy(&q_leaf, "DUMMY_TL"), Item { orient: Trans::MY, ..dummy(&q_leaf, "DUMMY_TR") }));
    quad_bottom.pairs.push((dummy(&q_leaf, "DUMMY_BL"), Item { orient: Trans::MY, ..dummy(&q_leaf, "DUMMY_BR") }));

    // tails, switches and the rest of the bias
    let mut bias = Row { gap: 2000, margin: ROW_MARGIN, ..Default::default() };
    for (left, right) in [("MTF", "MTR"), ("MPF", "MPR"), ("MOF", "MOR")] {
        pair(&mut bias, left, right, Trans::R0, &mut used);
    }
    let mut cluster = Vec::new();
    for inst in &cell.instances {
        if used.contains(&inst.name) {
            continue;
        }
        if let Device::Npn(npn) = inst.device {
            if npn.m != 1 {
                bail!("{}: only the quad draws an npn13G2 with m > 1", inst.name);
            }
        }
        match partner(cell, inst) {
            Some(other) if other.name != inst.name && !used.contains(&other.name) => {
                let (left, right) = (inst, other);
                bias.pairs.push((item(left, &left.name, Trans::R0), item(right, &right.name, Trans::R0.mirrored())));
                used.push(left.name.clone());
                used.push(right.name.clone());
            }
            _ => {
                let mut it = item(inst, &inst.name, Trans::R0);
                it.bias = true;
                cluster.push(it);
                used.push(inst.name.clone());
            }
        }
    }
    // The HBTs of the cluster sit together in its middle, so that their ring
    // straps keep clear of the quad's straps, which pass the bias row further out.
    let (hbts, others): (Vec<Item>, Vec<Item>) = cluster.into_iter().partition(|it| ringed(it));
    let mut cluster = others;
    let middle = cluster.len() / 2;
    cluster.splice(middle..middle, hbts);

    // The PMOS devices and the inverter go in a second line below the rest,
    // which keeps the bias row narrow.
    let (second, first): (Vec<Item>, Vec<Item>) = cluster.into_iter().partition(|it| it.leaf.starts_with("pmos") || it.name == "MIN");
    for line in [first, second] {
        if !line.is_empty() {
            bias.centre.push(line);
        }
    }
    Ok(vec![caps, res, quad_top, quad_bottom, bias])
}

// ---- Placement --------------------------------------------------------------

fn oriented_bbox(leaves: &BTreeMap<String, Leaf>, it: &Item) -> Result<Rect> {
    let Some(leaf) = leaves.get(&it.leaf) else { bail!("leaf {} of {} was not drawn", it.leaf, it.name) };
    Ok(it.orient.rect(&leaf.bbox))
}

fn ringed(it: &Item) -> bool {
    it.bias && it.leaf.starts_with("npn13G2")
}

/// Room an item takes in its row, with its own ring where it has one.
fn footprint(leaves: &BTreeMap<String, Leaf>, it: &Item) -> Result<Rect> {
    let bbox = oriented_bbox(leaves, it)?;
    Ok(if ringed(it) { bbox.grow(RING_GAP + RING_WIDTH) } else { bbox })
}

fn snap(value: i64) -> i64 {
    (value as f64 / 5.0).round() as i64 * 5
}

fn place_item(it: &Item, bbox: Rect, x_left: i64, y_centre: i64) -> Placed {
    let dx = snap(x_left - bbox.x0);
    let dy = snap(y_centre - (bbox.y0 + bbox.y1) / 2);
    Placed {
        name: it.name.clone(),
        device: it.device.clone(),
        leaf: it.leaf.clone(),
        trans: it.orient.shifted(dx, dy),
        bbox: bbox.shift(dx, dy),
        nets: it.nets.clone(),
        bias: it.bias,
    }
}

fn mirror_of(left: &Placed, it: &Item) -> Placed {
    let trans = left.trans.mirrored();
    Placed {
        name: it.name.clone(),
        device: it.device.clone(),
        leaf: it.leaf.clone(),
        trans,
        bbox: left.bbox.mirrored(),
        nets: it.nets.clone(),
        bias: it.bias,
    }
}

/// Places every device; `slots` gives the track count of each channel, top first.
pub fn place(cell: &Cell, leaves: &BTreeMap<String, Leaf>, slots: &[usize]) -> Result<Floorplan> {
    let rows = rows(cell)?;
    if slots.len() != rows.len() + 1 {
        bail!("{} channel sizes given for {} rows", slots.len(), rows.len());
    }

    // heights of the rows
    let mut heights = Vec::new();
    for row in &rows {
        let mut height: i64 = 0;
        for (a, _) in &row.pairs {
            height = height.max(oriented_bbox(leaves, a)?.height());
        }
        let mut stack = 0;
        for cluster in &row.centre {
            let mut h = 0;
            for it in cluster {
                h = h.max(footprint(leaves, it)?.height());
            }
            stack += h + if stack > 0 { row.gap } else { 0 };
        }
        height = height.max(stack);
        let ring = if row.ring { RING_GAP + RING_WIDTH } else { 0 };
        heights.push((height + 2 * row.margin + ring + 9) / 10 * 10);
    }

    // bands from the top down
    let channel_height = |n: usize| 2 * CHANNEL_EDGE + (n.max(1) as i64 - 1) * TRACK_PITCH;
    let mut channels = Vec::new();
    let mut y = 0;
    let mut row_bands = Vec::new();
    for (k, row_height) in heights.iter().enumerate() {
        let h = channel_height(slots[k]);
        channels.push(Channel { y0: y - h, y1: y, slots: slots[k] });
        y -= h;
        row_bands.push((y - row_height, y));
        y -= row_height;
    }
    let h = channel_height(slots[rows.len()]);
    channels.push(Channel { y0: y - h, y1: y, slots: slots[rows.len()] });

    // devices
    let mut placed = Vec::new();
    let mut quad_rows = Vec::new();
    for (k, row) in rows.iter().enumerate() {
        let (y0, y1) = row_bands[k];
        let ring_top = row.ring && k > 0 && !rows[k - 1].ring;
        let inner_y0 = y0 + row.margin + if row.ring && !ring_top { RING_GAP + RING_WIDTH } else { 0 };
        let inner_y1 = y1 - row.margin - if ring_top { RING_GAP + RING_WIDTH } else { 0 };
        let y_centre = snap((inner_y0 + inner_y1) / 2);

        // centre stack
        let mut half: i64 = 0;
        let mut stack_heights = Vec::new();
        for cluster in &row.centre {
            let mut width = 0;
            let mut h = 0;
            for it in cluster {
                let b = footprint(leaves, it)?;
                width += b.width() + if width > 0 { CLUSTER_GAP } else { 0 };
                h = h.max(b.height());
            }
            half = half.max(width / 2);
            stack_heights.push((width, h));
        }
        let total: i64 = stack_heights.iter().map(|(_, h)| *h).sum::<i64>() + row.gap * (stack_heights.len().max(1) as i64 - 1);
        let mut top = y_centre + total / 2;
        for (cluster, (width, h)) in row.centre.iter().zip(&stack_heights) {
            let mut x = snap(-width / 2);
            let yc = top - h / 2;
            for it in cluster {
                let b = oriented_bbox(leaves, it)?;
                let room = footprint(leaves, it)?;
                placed.push(place_item(it, b, x + b.x0 - room.x0, yc));
                x += room.width() + CLUSTER_GAP;
            }
            top -= h + row.gap;
        }

        // pairs outward
        let mut x = half + if row.centre.is_empty() { row.gap / 2 } else { row.gap };
        for (a, b) in &row.pairs {
            let bbox = oriented_bbox(leaves, a)?;
            let left = place_item(a, bbox, -x - bbox.width(), y_centre);
            let right = mirror_of(&left, b);
            x += bbox.width() + row.gap;
            placed.push(left);
            placed.push(right);
        }
        if row.ring {
            quad_rows.push(k);
        }
    }

    // ring around the quad
    let quad: Vec<&Placed> = placed.iter().filter(|p| p.leaf.starts_with("npn13G2") && p.nets.get("c").is_some() && !p.bias).collect();
    let Some(first) = quad.first() else { bail!("no quad devices placed") };
    let inner = quad.iter().fold(first.bbox, |acc, p| acc.union(&p.bbox)).grow(RING_GAP);
    let ring = inner.grow(RING_WIDTH);

    // a ring of its own around each HBT of the bias cluster
    let bias_rings = placed.iter().filter(|p| p.bias && p.leaf.starts_with("npn13G2")).map(|p| p.bbox.grow(RING_GAP + RING_WIDTH)).collect();
    Ok(Floorplan { placed, channels, ring, bias_rings })
}

/// Active, implant, contacts and Metal1 of one closed substrate ring.
fn ring_at(outer: Rect) -> Vec<(Layer, Rect)> {
    use super::geom::{ACTIV, CONT, METAL1, PSD};
    let inner = outer.grow(-RING_WIDTH);
    let mut shapes = Vec::new();
    let sides = [
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ];
    for side in sides {
        shapes.push((ACTIV, side));
        shapes.push((METAL1, side));
        shapes.push((PSD, side.grow(30)));
    }
    // contacts, 0.16 um on a 0.36 um pitch along the centre line of each side
    let centre_top = (inner.y1 + outer.y1) / 2;
    let centre_bottom = (inner.y0 + outer.y0) / 2;
    let centre_left = (inner.x0 + outer.x0) / 2;
    let centre_right = (inner.x1 + outer.x1) / 2;
    let mut x = outer.x0 + 220;
    while x + 80 <= outer.x1 - 220 {
        shapes.push((CONT, Rect::centred(x, centre_top, 160, 160)));
        shapes.push((CONT, Rect::centred(x, centre_bottom, 160, 160)));
        x += 360;
    }
    let mut y = inner.y0 + 400;
    while y + 80 <= inner.y1 - 400 {
        shapes.push((CONT, Rect::centred(centre_left, y, 160, 160)));
        shapes.push((CONT, Rect::centred(centre_right, y, 160, 160)));
        y += 360;
    }
    shapes
}

/// The substrate rings around the quad and the bias HBTs, and the dummies' ties to the quad's ring.
pub fn ring_shapes(plan: &Floorplan, leaves: &BTreeMap<String, Leaf>) -> Vec<(Layer, Rect)> {
    use super::geom::{METAL1, METAL2, VIA1};
    let mut shapes = ring_at(plan.ring);
    for outer in &plan.bias_rings {
        shapes.extend(ring_at(*outer));
    }

    // dummies: collector, base and emitter tied to the ring side
    for p in plan.placed.iter().filter(|p| p.device.is_none()) {
        let Some(leaf) = leaves.get(&p.leaf) else { continue };
        let (Some(c), Some(b), Some(e)) = (leaf.terminals.get("c"), leaf.terminals.get("b"), leaf.terminals.get("e")) else { continue };
        let (c, b, e) = (c[0].rect, b[0].rect, e[0].rect);
        let strap_right = c.x0.min(b.x0) + 150;
        let ring_side = leaf.bbox.x0 - RING_GAP - RING_WIDTH / 2;
        let strap = Rect::new(ring_side, b.y0.min(c.y0), strap_right, c.y1.max(b.y1));
        shapes.push((METAL1, p.trans.rect(&strap)));
        let tab = Rect::new(e.x0 - 900, e.y0, e.x0 + 200, e.y1);
        shapes.push((METAL2, p.trans.rect(&tab)));
        let via_x = e.x0 - 600;
        let via_y = snap((e.y0 + e.y1) / 2);
        shapes.push((VIA1, p.trans.rect(&Rect::centred(via_x, via_y, 190, 190))));
    }
    shapes
}
