// ----------------------------------------------------------------------------
// route.rs  Tracks, mirrored pairs, vertical stubs, pins and labels
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

use anyhow::{bail, Context, Result};

use super::floorplan::{Channel, Floorplan, TRACK_PITCH};
use super::geom::*;
use super::index::ShapeIndex;
use super::leaves::Leaf;
use super::substrate;
use crate::circuit::swap_ports;

// ---- Widths and spaces (nm) -------------------------------------------------
const VIA: i64          = 190;
const TOP_VIA: i64      = 420;
const STUB_WIDTH: i64   = 300;
const VIA_END: i64      = 105;
const PAD_LONG: i64     = 700;
const PAD_SHORT: i64    = 210;
const TRACK_WIDTH: i64  = 500;
const POWER_TRACK: i64  = 1000;
const BASE_TRACK: i64   = 3000;
const STEP: i64         = 250;
const PIN_SIZE: i64     = 1500;
const CUT_SPACE: i64    = 220;
const CUT_ENCLOSURE: i64 = 50;
const SIGNAL_SPACE: i64 = 1500;
const PLATE_GAP: i64    = 700;
/// Widest gap between the emitter strips of neighbouring halves that is bridged.
const BRIDGE_GAP: i64   = 8000;
const ISLAND: i64       = 2100;
const TOP_VIA_ENCLOSURE: i64 = 420;
const STRIP_INNER: i64  = 5;
const STRIP_BAR: i64    = 760;
const SOURCE_BAR: i64   = 2000;
const MIRROR_BAR: i64   = 1000;
const SOURCE_PIECES: i64 = 6;
/// Widest stub from a tail source piece: a wider Metal2 stub would make the
/// source bar a wide line, which must keep 0.6 um from the drain (M2.f).
const SOURCE_STUB: i64  = 4800;
const PIECE_GAP: i64    = 600;
/// Metal1 space beside a line wider than 0.3 um over a run of more than 1.0 um
/// (the kit's rule M1.e). Every resistor end pad is such a line.
const METAL1_WIDE_SPACE: i64 = 220;
/// Reach of a resistor end pad past its device edge. A substrate tap's Metal1
/// runs TAP_GAP from the edge of its row, so the pad keeps the wide-line space to it.
const END_PAD: i64      = substrate::TAP_GAP - METAL1_WIDE_SPACE;
/// Width of the Metal1 pad at a base resistor head.
const HEAD_PAD: i64     = 1200;
/// Stub widths of port, base and tail signal terminals, widest first.
const RF_WIDTHS: [i64; 4] = [4000, 2500, 1200, 800];
/// Stub widths of the mirror sources and the base resistor heads.
const BIAS_WIDTHS: [i64; 3] = [2000, 1200, 800];
/// Least width of a stub from a MIM plate, which must hold TopVia1 cuts.
const PLATE_STUB: i64   = 1200;

// ---- Current capacity -------------------------------------------------------
// The kit's documents on this machine give no metal current density in a form
// the generator can read, so the conservative figures below are used instead.
pub const TAIL_MA: f64         = 8.0;
pub const METAL_MA_PER_UM: f64 = 1.0;
pub const CUT_MA: f64          = 0.4;

pub(crate) fn spacing(layer: Layer) -> i64 {
    match layer {
        METAL5 => 600,
        TOPMETAL1 => 1700,
        TOPMETAL2 => 2000,
        TOPVIA1 => 450,
        TOPVIA2 => 1060,
        VIA1 | VIA2 | VIA3 | VIA4 => 300,
        _ => 240,
    }
}

/// One shape of the top cell with the net it carries, if known.
#[derive(Debug, Clone, PartialEq)]
pub struct Drawn {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Terminal {
    pub owner: String,
    pub name: String,
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
    /// Bottom plate of a MIM whose top plate this is.
    pub plate: Option<Rect>,
    /// Outline of the device that owns the terminal.
    pub outline: Rect,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Track {
    pub net: String,
    pub channel: usize,
    pub rect: Rect,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Label {
    pub text: String,
    pub x: i64,
    pub y: i64,
}

#[derive(Debug, Clone, Default)]
pub struct Routed {
    pub shapes: Vec<Drawn>,
    pub tracks: Vec<Track>,
    pub labels: Vec<Label>,
    pub pins: Vec<(String, Rect)>,
    /// Channel of every net's main track, for a second pass with fitted channels.
    pub channel_of: BTreeMap<String, usize>,
    /// Tracks used in each channel, main and secondary.
    pub slots_used: Vec<usize>,
    pub outline: Rect,
}

// ---- Terminals --------------------------------------------------------------

pub fn terminals(plan: &Floorplan, leaves: &BTreeMap<String, Leaf>) -> Result<Vec<Terminal>> {
    let mut list = Vec::new();
    for p in plan.placed.iter().filter(|p| p.device.is_some()) {
        let Some(leaf) = leaves.get(&p.leaf) else { bail!("leaf {} is missing", p.leaf) };
        for (name, net) in &p.nets {
            let Some(shapes) = leaf.terminals.get(name) else { bail!("{}: leaf {} has no terminal {name}", p.name, p.leaf) };
            let shape = &shapes[0];
            let plate = if shape.layer == TOPMETAL1 { leaf.terminals.get("minus").map(|s| p.trans.rect(&s[0].rect)) } else { None };
            let rect = p.trans.rect(&shape.rect);
            // The source strip of a tail transistor is reached in several places, so
            // that the tail current runs a short way along it.
            let pieces = if matches!(p.name.as_str(), "MTF" | "MTR") && name == "s" { SOURCE_PIECES } else { 1 };
            for k in 0..pieces {
                let (x0, x1) = (rect.x0 + rect.width() * k / pieces, rect.x0 + rect.width() * (k + 1) / pieces);
                let left = if k > 0 { PIECE_GAP / 2 } else { 0 };
                let right = if k + 1 < pieces { PIECE_GAP / 2 } else { 0 };
                let piece = Rect::new(snap(x0 + left), rect.y0, snap(x1 - right), rect.y1);
                list.push(Terminal { owner: p.name.clone(), name: name.clone(), net: net.clone(), layer: shape.layer, rect: piece, plate, outline: p.bbox });
            }
        }
    }
    // The feedback resistors are stacked on the axis, so that a stub of the upper
    // one crosses the lower one and must leave Metal2 to it.
    let stack = plan.placed.iter().filter(|p| p.name.starts_with("RF")).map(|p| p.bbox).reduce(|a, b| a.union(&b));
    if let Some(stack) = stack {
        for t in list.iter_mut().filter(|t| t.owner.starts_with("RF")) {
            t.outline = stack;
        }
    }
    // The rings reach vss over the substrate module's straps, not as terminals.
    Ok(list)
}

// ---- Emitter bridges ----------------------------------------------------------

/// Metal2 and Metal3 straps between the emitter strips of neighbouring quad
/// halves on one tail, with a Via2 array in the gap. The two devices of a pair
/// sit side by side in each row, so the strap is the short way between them.
pub fn emitter_bridges(terms: &[Terminal]) -> Vec<Drawn> {
    let emitters: Vec<&Terminal> = terms.iter().filter(|t| hbt_strip(t) && t.name == "e").collect();
    let mut shapes = Vec::new();
    for left in &emitters {
        let right = emitters.iter().filter(|o| o.net == left.net && o.rect.y0 == left.rect.y0 && o.rect.x0 > left.rect.x1).min_by_key(|o| o.rect.x0);
        let Some(right) = right else { continue };
        if right.rect.x0 - left.rect.x1 > BRIDGE_GAP {
            continue;
        }
        let (y0, y1) = (left.rect.y0, left.rect.y1);
        let gap = Rect::new(left.rect.x1, y0, right.rect.x0, y1);
        let net = Some(left.net.clone());
        shapes.push(Drawn { layer: METAL2, rect: gap, net: net.clone() });
        shapes.push(Drawn { layer: METAL3, rect: Rect::new(left.rect.x0, y0, right.rect.x1, y1), net: net.clone() });
        for (layer, rect) in cut_array(VIA2, &Rect::new(gap.x0 + 300, y0, gap.x1 - 300, y1)) {
            shapes.push(Drawn { layer, rect, net: net.clone() });
        }
        // The strips themselves are strapped too, so the emitter current leaves
        // each strip along its length rather than at the stub alone.
        for strip in [left.rect, right.rect] {
            for (layer, rect) in cut_array(VIA2, &strip) {
                shapes.push(Drawn { layer, rect, net: net.clone() });
            }
        }
    }
    shapes
}

/// Emitter terminals under a bridge strap are reached on its Metal3.
pub fn strapped(terms: &mut [Terminal], bridges: &[Drawn]) {
    for t in terms.iter_mut().filter(|t| hbt_strip(t) && t.name == "e") {
        if bridges.iter().any(|d| d.layer == METAL3 && d.net.as_deref() == Some(t.net.as_str()) && d.rect.contains(&t.rect)) {
            t.layer = METAL3;
        }
    }
}

// ---- Currents ---------------------------------------------------------------

/// DC current that a net's track must carry (mA), with one direction on at a time.
pub fn net_current(net: &str) -> f64 {
    match net {
        "vcc" | "vss" | "load_ct" | "tail_fwd" | "tail_rev" => TAIL_MA,
        "a_p" | "a_n" | "b_p" | "b_n" => TAIL_MA / 2.0,
        n if n.starts_with("emit_") => TAIL_MA / 2.0,
        _ => 0.0,
    }
}

/// DC current through one terminal (mA); zero for signal and bias terminals.
pub fn terminal_current(t: &Terminal) -> f64 {
    let owner = t.owner.as_str();
    let half_device = owner.starts_with('Q') && owner.len() == 3 && (owner.ends_with('a') || owner.ends_with('b'));
    match (owner, t.name.as_str()) {
        _ if half_device && (t.name == "c" || t.name == "e") => TAIL_MA / 4.0,
        ("RCM", _) => TAIL_MA,
        ("MTF" | "MTR", "d") => TAIL_MA,
        ("MTF" | "MTR", "s") => TAIL_MA / SOURCE_PIECES as f64,
        _ if owner.starts_with("RL") || owner.starts_with("RE") => TAIL_MA / 2.0,
        _ => 0.0,
    }
}

/// Signed DC current of a terminal (mA): out of a load or an emitter, into a
/// collector or a tail source.
pub fn terminal_flow(t: &Terminal) -> f64 {
    let current = terminal_current(t);
    let emitter = t.owner.starts_with('Q') && t.name == "e";
    if t.owner.starts_with("RL") || emitter { current } else { -current }
}

/// Cuts needed for a current.
pub fn cuts_for(current: f64) -> usize {
    (current / CUT_MA - 1e-9).ceil().max(1.0) as usize
}

/// Width of a wire that carries `current`, and of a single row of its cuts.
pub fn wire_width(current: f64) -> i64 {
    if current <= 0.0 {
        return STUB_WIDTH;
    }
    let metal = (current / METAL_MA_PER_UM * 1000.0).ceil() as i64;
    let cuts = cuts_for(current) as i64 * (VIA + CUT_SPACE) - CUT_SPACE + 2 * CUT_ENCLOSURE;
    snap_up(metal.max(cuts).max(STUB_WIDTH))
}

fn snap_up(value: i64) -> i64 {
    (value + 9) / 10 * 10
}

/// Via1 to Via4 cuts filling an area with the array spacing of the kit.
pub fn cut_array(via: Layer, area: &Rect) -> Vec<(Layer, Rect)> {
    let inner = area.grow(-CUT_ENCLOSURE);
    let fit = |span: i64, space: i64| ((span + space) / (VIA + space)).max(0);
    let (mut space, mut columns, mut rows) = (CUT_SPACE, fit(inner.width(), CUT_SPACE), fit(inner.height(), CUT_SPACE));
    if columns > 3 && rows > 3 {
        // V*.b1: a larger space inside arrays of more than three rows and columns
        space = 290;
        columns = fit(inner.width(), space);
        rows = fit(inner.height(), space);
    }
    if columns == 0 || rows == 0 {
        let (x, y) = area.centre();
        return vec![(via, Rect::centred(snap(x), snap(y), VIA, VIA))];
    }
    let span_x = columns * (VIA + space) - space;
    let span_y = rows * (VIA + space) - space;
    let x0 = snap(inner.x0 + (inner.width() - span_x) / 2);
    let y0 = snap(inner.y0 + (inner.height() - span_y) / 2);
    let mut cuts = Vec::new();
    for row in 0..rows {
        for column in 0..columns {
            let x = x0 + column * (VIA + space);
            let y = y0 + row * (VIA + space);
            cuts.push((via, Rect::new(x, y, x + VIA, y + VIA)));
        }
    }
    cuts
}

// ---- Router -----------------------------------------------------------------

pub struct Router {
    pub shapes: ShapeIndex,
    /// Keep-outs held for a net until it is routed; never drawn.
    pub reserved: Vec<Drawn>,
    /// Outline of every placed device, by instance name.
    pub outlines: Vec<(String, Rect)>,
}

impl Router {
    pub fn new(plan: &Floorplan, leaves: &BTreeMap<String, Leaf>) -> Router {
        let mut shapes = ShapeIndex::new();
        for p in &plan.placed {
            let Some(leaf) = leaves.get(&p.leaf) else { continue };
            for (name, list) in &leaf.terminals {
                let net = p.nets.get(name).cloned();
                for s in list.iter().filter(|s| level(s.layer).unwrap_or(1) >= 2) {
                    shapes.push(Drawn { layer: s.layer, rect: p.trans.rect(&s.rect), net: net.clone() });
                }
            }
            for s in &leaf.loose_metal {
                shapes.push(Drawn { layer: s.layer, rect: p.trans.rect(&s.rect), net: None });
            }
        }
        let outlines = plan.placed.iter().map(|p| (p.name.clone(), p.bbox)).collect();
        Router { shapes, reserved: Vec::new(), outlines }
    }

    fn clashes(&self, layer: Layer, rect: &Rect, net: &str, extra: &ShapeIndex) -> bool {
        let space = spacing(layer);
        let clash = |d: &Drawn| {
            if d.layer != layer {
                return false;
            }
            let same = d.net.as_deref() == Some(net);
            if same && VIAS.contains(&layer) {
                // cuts of one net never merge into a larger cut
                d.rect != *rect && (d.rect.touches(rect) || d.rect.gap(rect) < space)
            } else if same {
                // touching is a merge; a near miss would leave a notch
                !d.rect.touches(rect) && d.rect.gap(rect) < space
            } else {
                d.rect.gap(rect) < space || d.rect.touches(rect)
            }
        };
        self.shapes.near(layer, rect, space).any(clash) || extra.near(layer, rect, space).any(clash) || self.reserved.iter().any(clash)
    }

    pub(crate) fn all_free(&self, shapes: &[(Layer, Rect)], net: &str, extra: &ShapeIndex) -> bool {
        shapes.iter().all(|(layer, rect)| !self.clashes(*layer, rect, net, extra))
    }

    /// No metal of another net on the same layer within `space` of a long shape.
    fn spaced(&self, shapes: &[(Layer, Rect)], net: &str, extra: &ShapeIndex, space: i64) -> bool {
        let long = shapes.iter().filter(|(layer, rect)| matches!(*layer, METAL2 | METAL4) && rect.height() > 4 * space);
        long.into_iter().all(|(layer, rect)| {
            let apart = |d: &Drawn| d.layer != *layer || d.net.as_deref() == Some(net) || d.rect.gap(rect) >= space;
            self.shapes.near(*layer, rect, space).all(apart) && extra.near(*layer, rect, space).all(apart) && self.reserved.iter().all(apart)
        })
    }
}

pub fn is_port(net: &str) -> bool {
    matches!(net, "a_p" | "a_n" | "b_p" | "b_n")
}

fn via_at(lower: usize, x: i64, y: i64) -> (Layer, Rect) {
    let size = if lower == 5 { TOP_VIA } else { VIA };
    (VIAS[lower - 1], Rect::centred(x, y, size, size))
}

fn pad_at(level: usize, x: i64, y: i64) -> (Layer, Rect) {
    (metal(level), Rect::centred(x, y, PAD_LONG, PAD_SHORT))
}

/// Vias and pads from one metal level to another at a point.
fn stack(from: usize, to: usize, x: i64, y: i64) -> Vec<(Layer, Rect)> {
    let mut shapes = Vec::new();
    let (low, high) = (from.min(to), from.max(to));
    for k in low..high {
        shapes.push(via_at(k, x, y));
        if k > low {
            shapes.push(pad_at(k, x, y));
        }
    }
    shapes
}

/// One of the strips of a quad half (collector, base or emitter).
pub fn hbt_strip(t: &Terminal) -> bool {
    let owner = t.owner.as_str();
    owner.starts_with('Q') && owner.len() == 3 && (owner.ends_with('a') || owner.ends_with('b')) && matches!(t.name.as_str(), "c" | "b" | "e")
}

/// A terminal of an npn13G2 of the bias cell, which has a single device of its own.
pub fn bias_hbt(t: &Terminal) -> bool {
    t.owner.starts_with('Q') && !hbt_strip(t) && matches!(t.name.as_str(), "c" | "b" | "e")
}

/// Metal1 pad of a tall, narrow Metal1 resistor terminal of a port net, grown
/// outward past its device edge.
fn end_pad(t: &Terminal) -> Option<Rect> {
    let r = t.rect;
    if base_head(t) {
        // a pad outward from the head, wide enough for a cut array
        let (x, _) = r.centre();
        let half = HEAD_PAD / 2;
        return Some(if t.outline.centre().1 > r.centre().1 { Rect::new(x - half, t.outline.y0 - END_PAD, x + half, r.y1) } else { Rect::new(x - half, r.y0, x + half, t.outline.y1 + END_PAD) });
    }
    if t.layer != METAL1 || !rf_terminal(t) || r.height() < 3 * r.width() {
        return None;
    }
    Some(if t.outline.centre().0 > r.centre().0 { Rect::new(t.outline.x0 - END_PAD, r.y0, r.x1, r.y1) } else { Rect::new(r.x0, r.y0, t.outline.x1 + END_PAD, r.y1) })
}

/// A long terminal strip landed along its whole length: the strips of the quad
/// halves, and the source strip of a tail transistor, which collects the tail
/// current of every finger.
pub fn strip_terminal(t: &Terminal) -> bool {
    hbt_strip(t) || (matches!(t.owner.as_str(), "MTF" | "MTR") && t.name == "s") || mirror_source(t)
}

/// Source strip of a current-mirror device of the bias. Its wiring drop
/// would add to the device's gate-source voltage and set the tail current.
pub fn mirror_source(t: &Terminal) -> bool {
    matches!(t.owner.as_str(), "MPA" | "MPB" | "MPC" | "MPD" | "MREF") && t.name == "s"
}

/// A short Metal1 resistor head that takes a pad with a cut array: the base
/// end of a base resistor, and both ends of the PTAT and replica resistors,
/// whose wiring adds to their value.
pub fn base_head(t: &Terminal) -> bool {
    let bias = matches!(t.owner.as_str(), "RPTAT" | "RREP");
    ((t.owner.starts_with("RB") && t.net.starts_with("base_")) || bias) && t.layer == METAL1
}

/// A terminal of the bias whose wiring sets a current: the mirror sources,
/// the PTAT and replica resistors and the bias HBTs.
pub fn bias_precise(t: &Terminal) -> bool {
    mirror_source(t) || base_head(t) || bias_hbt(t)
}

/// Cut row along a thin Metal1 strip, one cut on its centre line every pitch.
fn strip_row(via: Layer, strip: &Rect) -> Vec<(Layer, Rect)> {
    let y = snap(strip.centre().1);
    let count = (strip.width() - 2 * CUT_ENCLOSURE + CUT_SPACE) / (VIA + CUT_SPACE);
    let span = count * (VIA + CUT_SPACE) - CUT_SPACE;
    let x0 = snap(strip.x0 + (strip.width() - span) / 2);
    (0..count).map(|k| (via, Rect::new(x0 + k * (VIA + CUT_SPACE), y - VIA / 2, x0 + k * (VIA + CUT_SPACE) + VIA, y - VIA / 2 + VIA))).collect()
}

/// Landing of a route on a terminal: the metal level and window where its stub
/// starts, and the shapes that join the window to the terminal.
fn landing(t: &Terminal, x: i64, y_track: i64, width: i64) -> (usize, Rect, Vec<(Layer, Rect)>) {
    let r = t.rect;
    let up = y_track > r.centre().1;
    let sign = if up { 1 } else { -1 };
    let mut shapes = Vec::new();
    if t.layer == TOPMETAL1 {
        // top plate: a TopMetal1 tab out over an island of Metal5 beyond the bottom plate
        let plate = t.plate.unwrap_or(r);
        let edge = if up { plate.y1 } else { plate.y0 };
        let island = Rect::new(x - width / 2, edge + sign * PLATE_GAP, x + width / 2, edge + sign * (PLATE_GAP + ISLAND));
        let inner = if up { r.y1 - 1000 } else { r.y0 + 1000 };
        let far = if up { island.y1 } else { island.y0 };
        shapes.push((TOPMETAL1, Rect::new(x - width / 2, inner, x + width / 2, far)));
        shapes.extend(top_cut_array(&island.grow(-TOP_VIA_ENCLOSURE)));
        shapes.push((METAL5, island));
        return (5, island, shapes);
    }
    if t.layer == METAL5 {
        // bottom plate: an extension beyond the plate edge holds the cuts
        let edge = if up { r.y1 } else { r.y0 };
        let window = Rect::new(x - width / 2, edge, x + width / 2, edge + sign * ISLAND);
        shapes.push((METAL5, Rect::new(x - width / 2, edge - sign * 300, x + width / 2, edge + sign * ISLAND)));
        return (5, window, shapes);
    }
    let from = level(t.layer).unwrap_or(1);
    if strip_terminal(t) && from == 1 {
        // a Metal2 bar over the whole strip, on its side away from the device's middle
        let outward = if t.outline.centre().1 > r.centre().1 { -1 } else { 1 };
        let bar = if hbt_strip(t) {
            STRIP_BAR
        } else if mirror_source(t) {
            MIRROR_BAR
        } else {
            SOURCE_BAR
        };
        let (near, far) = if outward > 0 { (r.y0 + STRIP_INNER, r.y1 + bar) } else { (r.y1 - STRIP_INNER, r.y0 - bar) };
        let bar = Rect::new(r.x0, near, r.x1, far);
        shapes.extend(strip_row(VIA1, &r));
        shapes.push((METAL2, bar));
        return (2, bar, shapes);
    }
    if strip_terminal(t) {
        return (from, r, shapes);
    }
    if let Some(pad) = end_pad(t) {
        // a tall, narrow resistor end: Metal1 out past the device edge holds a cut array
        shapes.push((METAL1, pad));
        shapes.extend(cut_array(VIA1, &pad));
        let (y0, y1) = if base_head(t) { (pad.y0, pad.y1) } else { (r.y0, r.y1) };
        let window = Rect::new((x - width / 2).min(pad.x0), y0, (x + width / 2).max(pad.x1), y1);
        shapes.push((METAL2, window));
        return (2, window, shapes);
    }
    // A short terminal gets a window of one cut row in its middle, so that the
    // pads keep clear of the device's other terminals.
    let window_height = if r.height() < 1000 { r.height().min(VIA + 2 * CUT_ENCLOSURE + 10) } else { r.height().min(width.max(600)) };
    let window_height = window_height / 10 * 10;
    let y0 = snap(y_track.clamp(r.y0 + window_height / 2, r.y1 - window_height / 2) - window_height / 2).max(r.y0).min(r.y1 - window_height);
    (from, Rect::new((x - width / 2).max(r.x0), y0, (x + width / 2).min(r.x1), y0 + window_height), shapes)
}

/// A wide stub with via arrays at both ends.
fn reach_wide(t: &Terminal, x: i64, track: (i64, i64), stub: usize, width: i64) -> Vec<(Layer, Rect)> {
    let y_track = (track.0 + track.1) / 2;
    if t.layer == TOPMETAL1 && stub == 6 {
        return reach_top(t, x, track, width);
    }
    let (from, window, mut shapes) = landing(t, x, y_track, width);
    let stub_rect = Rect::new(x - width / 2, window.y0.min(track.0), x + width / 2, window.y1.max(track.1));
    // A whole-strip window keeps its pads below the stub's level, and the cuts
    // into the stub stay under it.
    let under = Rect::new(window.x0.max(stub_rect.x0), window.y0, window.x1.min(stub_rect.x1), window.y1);
    let (low, high) = (from.min(stub), from.max(stub));
    for k in low..high {
        let next = if stub > from { k + 1 } else { k };
        shapes.extend(cut_array(VIAS[k - 1], if next == stub { &under } else { &window }));
        if k > low {
            shapes.push((metal(k), if k == stub { under } else { window }));
        }
    }
    shapes.push((metal(stub), stub_rect));
    let landing = Rect::new(x - width / 2, track.0, x + width / 2, track.1);
    for k in stub.min(3)..stub.max(3) {
        shapes.extend(cut_array(VIAS[k - 1], &landing));
        if k > stub.min(3) {
            shapes.push((metal(k), landing));
        }
    }
    shapes
}

/// A TopMetal1 stub straight from a top plate to a track, with a stack of
/// via arrays down to Metal3 at the track.
fn reach_top(t: &Terminal, x: i64, track: (i64, i64), width: i64) -> Vec<(Layer, Rect)> {
    let r = t.rect;
    let up = (track.0 + track.1) / 2 > r.centre().1;
    let inner = if up { r.y1 - 1000 } else { r.y0 + 1000 };
    let outer = if up { track.1 } else { track.0 };
    let landing = Rect::new(x - width / 2, track.0, x + width / 2, track.1);
    let mut shapes = vec![(TOPMETAL1, Rect::new(x - width / 2, inner, x + width / 2, outer))];
    shapes.extend(top_cut_array(&landing.grow(-TOP_VIA_ENCLOSURE)));
    shapes.push((METAL5, landing));
    shapes.extend(cut_array(VIA4, &landing));
    shapes.push((METAL4, landing));
    shapes.extend(cut_array(VIA3, &landing));
    shapes
}

/// TopVia1 cuts filling an area.
fn top_cut_array(area: &Rect) -> Vec<(Layer, Rect)> {
    let fit = |span: i64| ((span + TOP_VIA) / (2 * TOP_VIA)).max(1);
    let (columns, rows) = (fit(area.width()), fit(area.height()));
    let x0 = snap(area.x0 + (area.width() - (2 * columns - 1) * TOP_VIA) / 2);
    let y0 = snap(area.y0 + (area.height() - (2 * rows - 1) * TOP_VIA) / 2);
    let mut cuts = Vec::new();
    for row in 0..rows {
        for column in 0..columns {
            let (x, y) = (x0 + 2 * column * TOP_VIA, y0 + 2 * row * TOP_VIA);
            cuts.push((TOPVIA1, Rect::new(x, y, x + TOP_VIA, y + TOP_VIA)));
        }
    }
    cuts
}

/// The shapes that join a terminal at x to a track at y_track over stub layer `stub`.
fn reach(t: &Terminal, x: i64, y_track: i64, stub: usize) -> Vec<(Layer, Rect)> {
    let mut shapes = Vec::new();
    let up = y_track > t.rect.centre().1;
    let (from, y) = if t.layer == TOPMETAL1 {
        // top plate: TopMetal1 tab out over an island of Metal5 beyond the bottom plate
        let plate = t.plate.unwrap_or(t.rect);
        let edge = if up { plate.y1 } else { plate.y0 };
        let sign = if up { 1 } else { -1 };
        let island = Rect::new(x - 310, edge + sign * 700, x + 310, edge + sign * 1320);
        let yi = island.centre().1;
        let inner = if up { t.rect.y1 - 1000 } else { t.rect.y0 + 1000 };
        shapes.push((TOPMETAL1, Rect::new(x - 820, inner, x + 820, yi + sign * (TOP_VIA / 2 + 420))));
        shapes.push((TOPVIA1, Rect::centred(x, yi, TOP_VIA, TOP_VIA)));
        shapes.push((METAL5, island));
        (5, yi)
    } else if t.layer == METAL5 {
        (5, if up { t.rect.y1 - 300 } else { t.rect.y0 + 300 })
    } else {
        let l = level(t.layer).unwrap_or(1);
        let r = t.rect;
        let y = if r.height() < 1000 { r.centre().1 } else { y_track.clamp(r.y0 + 300, r.y1 - 300) };
        (l, y)
    };
    let y = snap(y);
    shapes.extend(stack(from, stub, x, y));
    let (y_low, y_high) = (y.min(y_track), y.max(y_track));
    shapes.push((metal(stub), Rect::new(x - STUB_WIDTH / 2, y_low - VIA_END, x + STUB_WIDTH / 2, y_high + VIA_END)));
    shapes.extend(stack(stub.min(3), stub.max(3), x, y_track));
    shapes
}

fn snap(value: i64) -> i64 {
    (value as f64 / 5.0).round() as i64 * 5
}

/// Shared area, not just a shared edge.
fn overlaps(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
}

fn candidates(lo: i64, hi: i64, prefer: i64) -> Vec<i64> {
    if hi < lo {
        return vec![(lo + hi) / 2 / 5 * 5];
    }
    let start = (prefer.clamp(lo, hi) / 5) * 5;
    let mut list = vec![start];
    let mut k = 1;
    loop {
        let mut any = false;
        for x in [start - k * STEP, start + k * STEP] {
            if x >= lo && x <= hi {
                list.push(x);
                any = true;
            }
        }
        if !any {
            break;
        }
        k += 1;
    }
    list
}

fn x_range(t: &Terminal) -> (i64, i64) {
    if t.layer == TOPMETAL1 {
        (t.rect.x0 + 1200, t.rect.x1 - 1200)
    } else if t.layer == METAL5 {
        (t.rect.x0 + 500, t.rect.x1 - 500)
    } else {
        (t.rect.x0 + 200, t.rect.x1 - 200)
    }
}

/// Horizontal extent of the shapes that reach the height y.
fn span_at(shapes: &[(Layer, Rect)], y: i64) -> Option<(i64, i64)> {
    let at: Vec<&Rect> = shapes.iter().map(|(_, r)| r).filter(|r| r.y0 <= y && y <= r.y1).collect();
    Some((at.iter().map(|r| r.x0).min()?, at.iter().map(|r| r.x1).max()?))
}

/// Shapes reflected about x = 0.
pub fn mirror_shapes(shapes: &[(Layer, Rect)]) -> Vec<(Layer, Rect)> {
    shapes.iter().map(|(layer, rect)| (*layer, rect.mirrored())).collect()
}

fn try_terminal(router: &Router, t: &Terminal, y_track: i64, extra: &ShapeIndex) -> Option<(i64, Vec<(Layer, Rect)>)> {
    try_mirrored(router, t, y_track, extra, None)
}

/// As try_terminal; with a partner net, the mirror image of the shapes must be free for it too.
fn try_mirrored(router: &Router, t: &Terminal, y_track: i64, extra: &ShapeIndex, partner: Option<&str>) -> Option<(i64, Vec<(Layer, Rect)>)> {
    let current = terminal_current(t);
    // Signal terminals of port and base nets take the widest stub that fits;
    // a width of zero is the narrow stub with single cuts.
    let widths: Vec<i64> = if current > 0.0 && strip_terminal(t) && !hbt_strip(t) {
        // A tail source piece takes a stub nearly as wide as itself where there
        // is room, because the drop along its bar would set the tail current.
        let piece = t.rect.width() / 10 * 10;
        [SOURCE_STUB.min(piece - 2 * PIECE_GAP), piece / 2].into_iter().filter(|&w| w > wire_width(current)).chain([wire_width(current).min(piece)]).collect()
    } else if current > 0.0 && strip_terminal(t) {
        // A strip is landed along its length. Its stub is as wide as room
        // allows, because it is the signal path to the port or the tail.
        let least = wire_width(current).min(t.rect.width() / 10 * 10);
        RF_WIDTHS.iter().copied().filter(|&w| w > least && w <= t.rect.width()).chain([least]).collect()
    } else if current > 0.0 {
        vec![wire_width(current)]
    } else if rf_terminal(t) {
        RF_WIDTHS.iter().copied().chain([0]).collect()
    } else if bias_precise(t) {
        BIAS_WIDTHS.iter().copied().chain([0]).collect()
    } else {
        vec![0]
    };
    // A stub of a port, base or tail net first keeps a wide space from the
    // stubs of other nets, because long stubs side by side add most of a port
    // node's coupling.
    // The wide space never overrides the order of layers across a device, nor
    // moves a stub up to Metal5. Within a layer and a space the widest stub wins.
    let passes: &[i64] = if paired(&t.net) { &[SIGNAL_SPACE, 0] } else { &[0] };
    let mut tries = Vec::new();
    for (width_rank, &width) in widths.iter().enumerate() {
        for (group, x, stub) in stub_places(router, t, y_track, width) {
            for (space_rank, &space) in passes.iter().enumerate() {
                tries.push(((group, space_rank, width_rank), x, stub, width, space));
            }
        }
    }
    tries.sort_by_key(|attempt| attempt.0);
    let half_track = track_width(&t.net) / 2;
    let track = (y_track - half_track, y_track - half_track + track_width(&t.net));
    for (_, x, stub, width, space) in tries {
        let shapes = if width > 0 {
            reach_wide(t, x, track, stub, width)
        } else {
            reach(t, x, y_track, stub)
        };
        if !router.all_free(&shapes, &t.net, extra) {
            continue;
        }
        if space > 0 && !router.spaced(&shapes, &t.net, extra, space) {
            continue;
        }
        if let Some(partner) = partner {
            let mut with_own = extra.clone();
            with_own.extend(shapes.iter().map(|(layer, rect)| Drawn { layer: *layer, rect: *rect, net: Some(t.net.clone()) }));
            if !router.all_free(&mirror_shapes(&shapes), partner, &with_own) {
                continue;
            }
        }
        return Some((x, shapes));
    }
    None
}

/// Signal terminal of a port or base net whose route resistance has a tight budget.
pub fn rf_terminal(t: &Terminal) -> bool {
    (is_port(&t.net) || t.net.starts_with("base_")) && !t.owner.starts_with("RB") && terminal_current(t) == 0.0
}

/// Places a stub of one width may take, as (layer group, x, stub level) in order of preference.
fn stub_places(router: &Router, t: &Terminal, y_track: i64, width: i64) -> Vec<(usize, i64, usize)> {
    let current = terminal_current(t);
    let (lo, hi) = if strip_terminal(t) {
        // the landing covers the whole strip, so the stub may leave anywhere along it
        (t.rect.x0 + width / 2, t.rect.x1 - width / 2)
    } else if let (Some(pad), true) = (end_pad(t), width > 0) {
        if pad.width() >= width { (pad.centre().0, pad.centre().0) } else { (pad.x1 - width / 2, pad.x0 + width / 2) }
    } else if width > 0 && matches!(t.layer, TOPMETAL1 | METAL5) {
        let margin = if t.layer == TOPMETAL1 { 1200 } else { 500 };
        (t.rect.x0 + margin + width / 2, t.rect.x1 - margin - width / 2)
    } else if width > 0 {
        // keep the stub over the terminal, or centred on it when the terminal is narrower
        let (a, b) = (t.rect.x0 + width / 2, t.rect.x1 - width / 2);
        if a <= b { (a, b) } else { (t.rect.centre().0, t.rect.centre().0) }
    } else {
        x_range(t)
    };
    if width > 0 && width < PLATE_STUB && matches!(t.layer, TOPMETAL1 | METAL5) {
        return Vec::new();
    }
    if hi < lo && width > 0 && (strip_terminal(t) || end_pad(t).is_some() || matches!(t.layer, TOPMETAL1 | METAL5)) {
        return Vec::new();
    }
    // A stub that crosses its own device or any other takes Metal4 at every free
    // x before it falls back to Metal2. Metal2 is the only way out of a narrow
    // Metal1 terminal, and a foreign Metal2 stub over it leaves it unreachable.
    let up = y_track > t.rect.centre().1;
    let own = if up { t.outline.y1 > t.rect.y1 + 1000 } else { t.outline.y0 < t.rect.y0 - 1000 };
    let reach_x = width.max(STUB_WIDTH) / 2 + STUB_WIDTH;
    let crosses = |x: i64| {
        let path = if up { Rect::new(x - reach_x, t.rect.y1, x + reach_x, y_track) } else { Rect::new(x - reach_x, y_track, x + reach_x, t.rect.y0) };
        own || router.outlines.iter().any(|(name, r)| *name != t.owner && !t.outline.contains(r) && overlaps(r, &path))
    };
    // The emitter strip of a bias HBT lies between its base and collector strips,
    // so the base stub leaves from the left end and the collector stub from the
    // right end, which keeps the middle column free for the emitter.
    let prefer = match (bias_hbt(t), t.name.as_str()) {
        (true, "b") => lo,
        (true, "c") => hi,
        _ => t.rect.centre().0,
    };
    let xs = candidates(lo, hi, prefer);
    // a stub across the lower feedback resistor leaves Metal2 to its terminal
    let layers: &[usize] = if own && t.owner.starts_with("RF") { &[4] } else { &[4, 2] };
    let mut places: Vec<(usize, i64, usize)> = Vec::new();
    for (group, &stub) in layers.iter().enumerate() {
        for &x in &xs {
            if crosses(x) {
                places.push((group, x, stub));
            } else if group == 0 {
                places.extend([(0, x, 2), (0, x, 4)]);
            }
        }
    }
    // Metal5 is the last way past a crossover near the axis, for a signal stub
    if current == 0.0 && width == 0 {
        places.extend(xs.iter().map(|&x| (layers.len(), x, 5)));
    }
    // A wide stub from a MIM plate stays on the plate's own level first, above
    // every stub of the lower metals.
    if width > 0 && matches!(t.layer, TOPMETAL1 | METAL5) {
        let direct = level(t.layer).unwrap_or(5);
        let mut first: Vec<(usize, i64, usize)> = xs.iter().map(|&x| (0, x, direct)).collect();
        first.extend(places.into_iter().map(|(group, x, stub)| (group + 1, x, stub)));
        places = first;
    }
    places
}

pub fn track_width(net: &str) -> i64 {
    let current = net_current(net);
    if current > 0.0 {
        wire_width(current).max(POWER_TRACK)
    } else if net == VSS_BUS || net == VCC_BUS {
        FEED_WIDTH
    } else if net.starts_with("base_") {
        BASE_TRACK
    } else {
        TRACK_WIDTH
    }
}

/// Channel slots that one track of the net takes.
pub fn track_slots(net: &str) -> usize {
    let extra = (track_width(net) - TRACK_WIDTH).max(0);
    1 + ((extra + TRACK_PITCH - 1) / TRACK_PITCH) as usize
}

/// Centre of a track that takes `count` slots from `first`.
fn slot_y(channel: &Channel, first: usize, count: usize) -> i64 {
    snap((channel.track_y(first) + channel.track_y(first + count - 1)) / 2)
}

/// Order of routing: port nodes and bases first, supplies last.
fn net_rank(net: &str) -> (u8, String) {
    let rank = match net {
        // The pair of the lower feedback resistor takes the upper tracks. The
        // stubs from the upper resistor pass its crossover on Metal5.
        "a_p" | "b_p" => 0,
        "a_n" | "b_n" => 1,
        n if n.starts_with("base_") => 2,
        n if n.starts_with("tail_") || n.starts_with("emit_") || n.starts_with("rx_") => 2,
        "load_ct" | "bias_ct" => 3,
        "vcc" => 8,
        "vss" => 9,
        _ => 5,
    };
    (rank, net.to_string())
}

pub fn route(plan: &Floorplan, leaves: &BTreeMap<String, Leaf>, fixed: &BTreeMap<String, usize>, pins: &[&str]) -> Result<Routed> {
    let mut router = Router::new(plan, leaves);
    let mut terms = terminals(plan, leaves)?;
    let bridges = emitter_bridges(&terms);
    strapped(&mut terms, &bridges);
    router.shapes.extend(bridges);
    // No wire under a MIM plate, so that no net couples to one plate of a pair
    // alone (a vcc strap under one Cc once gave its base 18 fF to vcc).
    for p in plan.placed.iter().filter(|p| p.leaf.starts_with("cmim")) {
        for layer in [METAL2, METAL3, METAL4] {
            router.reserved.push(Drawn { layer, rect: p.bbox, net: None });
        }
    }
    // The bias terminals whose supply sets a current take a bus of their own,
    // joined to the supply at one point only.
    for t in terms.iter_mut() {
        if let Some(bus) = quiet_bus(t) {
            t.net = bus.to_string();
        }
    }
    let mut by_net: BTreeMap<String, Vec<&Terminal>> = BTreeMap::new();
    for t in &terms {
        by_net.entry(t.net.clone()).or_default().push(t);
    }
    let mut nets: Vec<String> = by_net.keys().cloned().collect();
    nets.sort_by_key(|n| net_rank(n));

    // The loads' port stubs are wide and have no room to move sideways, so their
    // way to the fixed port channel is held on Metal2 before any net is routed.
    for t in terms.iter().filter(|t| t.owner.starts_with("RL") && terminal_current(t) > 0.0) {
        let above = plan.channels.iter().filter(|c| c.y0 >= t.rect.y1).min_by_key(|c| c.y0 - t.rect.y1);
        let Some(channel) = fixed.get(&t.net).map(|&k| &plan.channels[k]).or(above) else { continue };
        let width = wire_width(terminal_current(t));
        let x = t.rect.centre().0;
        let (y0, y1) = if channel.y1 < t.rect.y0 { (channel.y0, t.rect.y0) } else { (t.rect.y1, channel.y1) };
        router.reserved.push(Drawn { layer: METAL2, rect: Rect::new(x - width / 2, y0, x + width / 2, y1), net: Some(t.net.clone()) });
    }

    // substrate taps and ring straps, held for vss down to its channel
    let substrate = substrate::draw(plan)?;
    let vss_channel = fixed.get("vss").map_or(plan.channels.len() - 1, |&k| k);
    router.reserved.extend(substrate::keep_out(&substrate, plan.channels[vss_channel].y0));

    let mut used = vec![0usize; plan.channels.len()];
    let mut routed = Routed::default();
    let mut done: Vec<String> = Vec::new();
    for net in &nets {
        if done.contains(net) {
            continue;
        }
        let partner = swap_ports(net);
        if paired(net) && partner != *net && by_net.contains_key(&partner) {
            router.reserved.retain(|d| d.net.as_deref() != Some(net.as_str()) && d.net.as_deref() != Some(partner.as_str()));
            let (first, second) = if net.as_str() < partner.as_str() { (net.clone(), partner.clone()) } else { (partner.clone(), net.clone()) };
            let mut order: Vec<usize> = (0..plan.channels.len()).collect();
            let mut ys: Vec<i64> = by_net[&first].iter().map(|t| t.rect.centre().1).collect();
            ys.sort();
            let median = ys[ys.len() / 2];
            order.sort_by_key(|&k| (plan.channels[k].centre() - median).abs());
            if let Some(&k) = fixed.get(&first) {
                order = vec![k];
            }
            route_pair(plan, &mut router, &mut routed, &mut used, &first, &second, &by_net[&first], &order)?;
            done.push(first);
            done.push(second);
            continue;
        }
        router.reserved.retain(|d| d.net.as_deref() != Some(net.as_str()));
        let list = &by_net[net];
        let mut ys: Vec<i64> = list.iter().map(|t| t.rect.centre().1).collect();
        ys.sort();
        let median = ys[ys.len() / 2];
        let mut order: Vec<usize> = (0..plan.channels.len()).collect();
        order.sort_by_key(|&k| (plan.channels[k].centre() - median).abs());
        if let Some(&k) = fixed.get(net) {
            order.retain(|&c| c != k);
            order.insert(0, k);
        }

        // vcc first keeps its far terminals off the main track; where no trunk
        // joins their own track, they take long stubs to the main one after all
        let saved = used.clone();
        if let Err(error) = route_net(plan, &mut router, &mut routed, &mut used, net, list, &order, true) {
            if net != "vcc" {
                return Err(error);
            }
            used.copy_from_slice(&saved);
            route_net(plan, &mut router, &mut routed, &mut used, net, list, &order, false).with_context(|| format!("after {error:#}"))?;
        }
    }

    substrate::join(&substrate, &mut router, &routed)?;
    add_pins(plan, &mut router, &mut routed, pins)?;
    for (bus, net) in [(VSS_BUS, "vss"), (VCC_BUS, "vcc")] {
        if by_net.contains_key(bus) {
            join_bus(&mut router, &mut routed, bus, net)?;
        }
    }
    routed.slots_used = used;
    routed.shapes = router.shapes.into_vec();
    Ok(routed)
}

/// Nets routed together with their A and B exchange partner, as its mirror image.
pub fn paired(net: &str) -> bool {
    is_port(net) || matches!(net, "tail_fwd" | "tail_rev") || net.starts_with("base_")
}

// ---- Mirrored pairs ---------------------------------------------------------

/// Least clearance of each net's track end from the axis at a crossover (nm).
const CROSS_CLEAR: i64 = 500;

/// The crossover of a net at the axis from Metal3 on the left at `y_left` to
/// Metal3 on the right at `y_right`, by way of a Z on metal level `level` whose
/// three pieces each straddle x = 0. Each track ends `clear` from the axis. A
/// pair of nets draws it on two levels, one the mirror image of the other.
pub fn crossover(y_left: i64, y_right: i64, width: i64, clear: i64, level: usize) -> Vec<(Layer, Rect)> {
    let layer = metal(level);
    let half = width / 2;
    let c = half + clear;
    let band = |y: i64| (y - half, y - half + width);
    let (l0, l1) = band(y_left);
    let (r0, r1) = band(y_right);
    let mut shapes = vec![
        (layer, Rect::new(-c - half, l0, half, l1)),
        (layer, Rect::new(-half, l0.min(r0), half, l1.max(r1))),
        (layer, Rect::new(-half, r0, c + half, r1)),
    ];
    // landings: cuts to Metal3 and a pad on every level between
    for landing in [Rect::new(-c - half, l0, -c + half, l1), Rect::new(c - half, r0, c + half, r1)] {
        let (low, high) = (level.min(3), level.max(3));
        for k in low..high {
            shapes.extend(cut_array(VIAS[k - 1], &landing));
        }
        let pad = if level < 3 { level } else { 4 };
        shapes.push((metal(pad), landing));
    }
    shapes
}

/// Routes a net and its partner as mirror images in two adjacent track groups of
/// one channel. The first net takes the upper group on the left of the axis and
/// the lower one on the right, the partner the other way round, and the two
/// cross at the axis on Metal2 and on Metal4 or Metal5.
#[allow(clippy::too_many_arguments)]
fn route_pair(plan: &Floorplan, router: &mut Router, routed: &mut Routed, used: &mut [usize], first: &str, second: &str, list: &[&Terminal], order: &[usize]) -> Result<()> {
    let slots = track_slots(first);
    let left_of = |t: &Terminal| t.rect.centre().0 < 0;
    // The crossover is as wide as the track, or at least as wide as the
    // current that passes the axis; a narrower one is taken only where the
    // track's width finds no room.
    let passing: f64 = list.iter().filter(|t| left_of(t)).map(|t| terminal_flow(t)).sum();
    let least = wire_width(passing.abs());
    let track = if first.starts_with("base_") { track_width(first) } else { least };
    let widths: Vec<i64> = [track, track / 2].into_iter().filter(|&w| w > least).chain([least]).collect();

    for &k in order {
        if used[k] + 2 * slots > plan.channels[k].slots {
            continue;
        }
        let y_left = slot_y(&plan.channels[k], used[k], slots);
        let y_right = slot_y(&plan.channels[k], used[k] + slots, slots);
        let Some((extra, tracks)) = widths.iter().find_map(|&width| pair_in(router, first, second, list, y_left, y_right, width)) else { continue };
        used[k] += 2 * slots;
        for rect in &tracks {
            routed.tracks.push(Track { net: first.to_string(), channel: k, rect: *rect });
        }
        for rect in &tracks {
            routed.tracks.push(Track { net: second.to_string(), channel: k, rect: rect.mirrored() });
        }
        router.shapes.extend(extra);
        routed.channel_of.insert(first.to_string(), k);
        routed.channel_of.insert(second.to_string(), k);
        return Ok(());
    }
    bail!("nets {first} and {second}: no channel takes both as mirror images")
}

fn labelled(net: &str, shapes: &[(Layer, Rect)]) -> Vec<Drawn> {
    shapes.iter().map(|(layer, rect)| Drawn { layer: *layer, rect: *rect, net: Some(net.to_string()) }).collect()
}

/// Crossover, stubs and tracks of a pair at two track heights, with the first
/// net's track spines, or None where any of them has no room. The track ends
/// move out from the axis until every piece fits.
#[allow(clippy::too_many_arguments)]
fn pair_in(router: &Router, first: &str, second: &str, list: &[&Terminal], y_left: i64, y_right: i64, width: i64) -> Option<(ShapeIndex, Vec<Rect>)> {
    for clear in (0..48).map(|k| CROSS_CLEAR + k * STEP) {
        let cross = crossover(y_left, y_right, width, clear, 2);
        if !router.all_free(&cross, first, &ShapeIndex::new()) {
            continue;
        }
        for level in [4, 5] {
            let image = mirror_shapes(&crossover(y_left, y_right, width, clear, level));
            if !router.all_free(&image, second, &labelled(first, &cross).into()) {
                continue;
            }
            let mut extra: ShapeIndex = labelled(first, &cross).into();
            extra.extend(labelled(second, &image));
            if let Some(done) = pair_wiring(router, first, second, list, (y_left, y_right), width / 2 + clear, width, extra) {
                return Some(done);
            }
        }
    }
    None
}

/// Stubs and tracks of a pair whose crossover is in `extra` and whose track ends
/// are `end` from the axis.
#[allow(clippy::too_many_arguments)]
fn pair_wiring(router: &Router, first: &str, second: &str, list: &[&Terminal], (y_left, y_right): (i64, i64), end: i64, width: i64, mut extra: ShapeIndex) -> Option<(ShapeIndex, Vec<Rect>)> {
    let left_of = |t: &Terminal| t.rect.centre().0 < 0;

    // stubs
    // Terminals that carry DC current have the least room to move, so they go first.
    let mut ordered: Vec<&Terminal> = list.to_vec();
    ordered.sort_by_key(|t| terminal_current(t) == 0.0);
    let mut hits = Vec::new();
    for t in ordered {
        let y = if left_of(t) { y_left } else { y_right };
        let (x, shapes) = try_mirrored(router, t, y, &extra, Some(second))?;
        extra.extend(labelled(first, &shapes));
        extra.extend(labelled(second, &mirror_shapes(&shapes)));
        let (x0, x1) = span_at(&shapes, y).unwrap_or((x - 300, x + 300));
        hits.push((left_of(t), (x0.min(x - 300), x1.max(x + 300))));
    }

    // tracks, each side with the crossover as one more terminal
    let track_w = track_width(first);
    let mut spines = Vec::new();
    for (left, y, cross_x) in [(true, y_left, -end), (false, y_right, end)] {
        let ends: Vec<(i64, i64)> = hits.iter().filter(|h| h.0 == left).map(|h| h.1).chain([(cross_x - width / 2, cross_x + width / 2)]).collect();
        let x0 = ends.iter().map(|e| e.0).min().unwrap_or(0);
        let x1 = ends.iter().map(|e| e.1).max().unwrap_or(0);
        let full = Rect::new(x0, y - track_w / 2, x1, y - track_w / 2 + track_w);
        let drawn = vec![(METAL3, full)];
        if !router.all_free(&drawn, first, &extra) || !router.all_free(&mirror_shapes(&drawn), second, &extra) {
            return None;
        }
        extra.extend(labelled(first, &drawn));
        extra.extend(labelled(second, &mirror_shapes(&drawn)));
        spines.push(full);
    }
    Some((extra, spines))
}

type Attempt = (Vec<Option<(i64, Vec<(Layer, Rect)>)>>, ShapeIndex);

/// Farthest a vcc terminal reaches the main track by its own stub (nm). A
/// terminal farther away takes a secondary track near it, whose trunk is as
/// wide as the net's, because a long single stub puts tens of ohms in the
/// supply of one PMOS mirror device and not of the next.
const SUPPLY_STUB_MAX: i64 = 40_000;

fn attempt(router: &Router, list: &[&Terminal], y: i64, net: &str, near_supply: bool) -> Attempt {
    let mut extra = ShapeIndex::new();
    let mut results = Vec::new();
    for t in list {
        if near_supply && net == "vcc" && (y - t.rect.centre().1).abs() > SUPPLY_STUB_MAX {
            results.push(None);
            continue;
        }
        let hit = try_terminal(router, t, y, &extra);
        if let Some((_, shapes)) = &hit {
            extra.extend(shapes.iter().map(|(layer, rect)| Drawn { layer: *layer, rect: *rect, net: Some(net.to_string()) }));
        }
        results.push(hit);
    }
    (results, extra)
}

/// Routes one net to a main track; terminals that cannot reach it go to a
/// secondary track in another channel, joined to the main one by a trunk.
#[allow(clippy::too_many_arguments)]
fn route_net(plan: &Floorplan, router: &mut Router, routed: &mut Routed, used: &mut [usize], net: &str, list: &[&Terminal], order: &[usize], near_supply: bool) -> Result<()> {
    // terminals that carry DC current take their wide stubs first
    let mut list: Vec<&Terminal> = list.to_vec();
    list.sort_by_key(|t| terminal_current(t) == 0.0);
    let list = list.as_slice();
    let slots = track_slots(net);
    let mut best: Option<(usize, usize, Attempt)> = None;
    for &k in order {
        if used[k] + slots > plan.channels[k].slots {
            continue;
        }
        let y = slot_y(&plan.channels[k], used[k], slots);
        let tried = attempt(router, list, y, net, near_supply);
        let misses = tried.0.iter().filter(|r| r.is_none()).count();
        if best.as_ref().map_or(true, |b| misses < b.1) {
            best = Some((k, misses, tried));
        }
        if misses == 0 {
            break;
        }
    }
    let Some((main, _, (results, mut extra))) = best else { bail!("net {net}: every channel is full") };
    let y_main = slot_y(&plan.channels[main], used[main], slots);
    used[main] += slots;
    let mut main_xs: Vec<i64> = results.iter().flatten().map(|(x, _)| *x).collect();

    // secondary tracks
    let mut secondary: Vec<(usize, i64, Vec<i64>)> = Vec::new();
    let mut secondary_current: BTreeMap<usize, f64> = BTreeMap::new();
    for (t, result) in list.iter().zip(&results) {
        if result.is_some() {
            continue;
        }
        let ty = t.rect.centre().1;
        let mut channels: Vec<usize> = (0..plan.channels.len()).filter(|&c| c != main).collect();
        channels.sort_by_key(|&c| (plan.channels[c].centre() - ty).abs());
        let mut placed = false;
        for c in channels {
            let y = match secondary.iter().find(|s| s.0 == c) {
                Some(s) => s.1,
                None if used[c] + slots <= plan.channels[c].slots => slot_y(&plan.channels[c], used[c], slots),
                None => continue,
            };
            if let Some((x, shapes)) = try_terminal(router, t, y, &extra) {
                extra.extend(shapes.into_iter().map(|(layer, rect)| Drawn { layer, rect, net: Some(net.to_string()) }));
                *secondary_current.entry(c).or_default() += terminal_current(t);
                match secondary.iter_mut().find(|s| s.0 == c) {
                    Some(s) => s.2.push(x),
                    None => {
                        used[c] += slots;
                        secondary.push((c, y, vec![x]));
                    }
                }
                placed = true;
                break;
            }
        }
        if !placed {
            bail!("net {net}: terminal {}.{} reaches no channel", t.owner, t.name);
        }
    }

    // trunks from each secondary track to the main one
    let half = plan.placed.iter().map(|p| p.bbox.x0.abs().max(p.bbox.x1.abs())).max().unwrap_or(0);
    let track_half = track_width(net) / 2;
    // the tracks reach past their outermost stubs by half the widest stub
    let mut reach_out = 300.max(wire_width(net_current(net)) / 2).max(BIAS_WIDTHS[0] / 2);
    for (c, y, xs) in secondary.iter_mut() {
        // A trunk is as wide as the current of its secondary track. The vss
        // trunks keep the whole net's width, because they also carry the
        // substrate rings' return, and so do the vcc trunks, because the PMOS
        // mirrors of the bias compare their source voltages through them.
        // A vcc trunk that finds no column at the net's width takes its own
        // current's width.
        let current = if net == "vss" || net == "vcc" { net_current(net) } else { secondary_current.get(c).copied().unwrap_or(0.0) };
        let mut widths = vec![wire_width(current)];
        if net == "vcc" {
            widths.push(wire_width(secondary_current.get(c).copied().unwrap_or(0.0)));
        }
        let centre = xs.iter().sum::<i64>() / xs.len() as i64;
        // Where no column is free, the trunk may pass under a MIM plate after all,
        // so the keep-outs are lifted for a second search. Metal5 is the last
        // layer of each search.
        let keep_outs: Vec<Drawn> = router.reserved.iter().filter(|d| d.net.is_none()).cloned().collect();
        let (low, high) = ((*y).min(y_main), (*y).max(y_main));
        let mut joined = false;
        'search: for (pass, &trunk_width) in widths.iter().flat_map(|width| [0, 1].into_iter().map(move |pass| (pass, width))) {
            router.reserved.retain(|d| d.net.is_some());
            if pass == 0 {
                router.reserved.extend(keep_outs.iter().cloned());
            }
            for x in candidates(-half, half, centre) {
                for stub in [4, 2, 5] {
                    let mut shapes = vec![(metal(stub), Rect::new(x - trunk_width / 2, low - track_half, x + trunk_width / 2, high + track_half))];
                    for end in [*y, y_main] {
                        let landing = Rect::new(x - trunk_width / 2, end - track_half, x + trunk_width / 2, end - track_half + track_width(net));
                        for k in stub.min(3)..stub.max(3) {
                            shapes.extend(cut_array(VIAS[k - 1], &landing));
                            if k > 3 {
                                shapes.push((metal(k), landing));
                            }
                        }
                    }
                    if router.all_free(&shapes, net, &extra) {
                        extra.extend(shapes.into_iter().map(|(layer, rect)| Drawn { layer, rect, net: Some(net.to_string()) }));
                        xs.push(x);
                        main_xs.push(x);
                        reach_out = reach_out.max(trunk_width / 2);
                        joined = true;
                        break 'search;
                    }
                }
            }
        }
        router.reserved.retain(|d| d.net.is_some());
        router.reserved.extend(keep_outs);
        if !joined {
            bail!("net {net}: no free trunk from channel {c} to channel {main}");
        }
    }

    // tracks
    let width = track_width(net);
    let mut tracks = vec![(main, y_main, main_xs)];
    tracks.extend(secondary.into_iter());
    for (c, y, xs) in &tracks {
        let x0 = xs.iter().min().copied().unwrap_or(0) - reach_out;
        let x1 = xs.iter().max().copied().unwrap_or(0) + reach_out;
        let rect = Rect::new(x0, y - width / 2, x1, y - width / 2 + width);
        if router.clashes(METAL3, &rect, net, &extra) {
            bail!("net {net}: its track in channel {c} clashes on Metal3");
        }
        extra.push(Drawn { layer: METAL3, rect, net: Some(net.to_string()) });
        routed.tracks.push(Track { net: net.to_string(), channel: *c, rect });
    }
    router.shapes.extend(extra);
    routed.channel_of.insert(net.to_string(), main);
    Ok(())
}

// ---- Quiet supply buses ----------------------------------------------------

pub const VSS_BUS: &str = "vss_bias";
pub const VCC_BUS: &str = "vcc_bias";
/// Width of the single feed of a bus.
const FEED_WIDTH: i64 = 2000;

/// The bus of a terminal whose supply drop would set a bias current: the
/// mirror sources, and the ground ends of the PTAT cell and its replica.
pub fn quiet_bus(t: &Terminal) -> Option<&'static str> {
    let owner = t.owner.as_str();
    match t.net.as_str() {
        "vcc" if matches!(owner, "MPA" | "MPB" | "MPC" | "MPD") && matches!(t.name.as_str(), "s" | "b") => Some(VCC_BUS),
        "vss" if mirror_source(t) || matches!(owner, "RPTAT" | "RREP") || (owner == "QPA" && t.name == "e") => Some(VSS_BUS),
        _ => None,
    }
}

/// Joins a bus to its supply's main track by one trunk, then gives the bus
/// the supply's name.
fn join_bus(router: &mut Router, routed: &mut Routed, bus: &str, net: &str) -> Result<()> {
    router.shapes.rename(bus, net);
    let Some(&main) = routed.channel_of.get(net) else { bail!("bus {bus}: net {net} has no main track") };
    let Some(to) = routed.tracks.iter().find(|t| t.net == net && t.channel == main).map(|t| t.rect) else { bail!("bus {bus}: net {net} has no main track") };
    let Some(from) = routed.tracks.iter().find(|t| t.net == bus).map(|t| t.rect) else { bail!("bus {bus} has no track") };
    let (low, high) = (from.y0.min(to.y0), from.y1.max(to.y1));
    let (lo, hi) = (from.x0.max(to.x0) + FEED_WIDTH / 2, from.x1.min(to.x1) - FEED_WIDTH / 2);
    for x in candidates(lo, hi, 0) {
        for stub in [4, 2, 5] {
            let mut shapes = vec![(metal(stub), Rect::new(x - FEED_WIDTH / 2, low, x + FEED_WIDTH / 2, high))];
            for end in [from, to] {
                let landing = Rect::new(x - FEED_WIDTH / 2, end.y0, x + FEED_WIDTH / 2, end.y1);
                for k in stub.min(3)..stub.max(3) {
                    shapes.extend(cut_array(VIAS[k - 1], &landing));
                    if k > 3 {
                        shapes.push((metal(k), landing));
                    }
                }
            }
            if router.all_free(&shapes, net, &ShapeIndex::new()) {
                for (layer, rect) in shapes {
                    router.shapes.push(Drawn { layer, rect, net: Some(net.to_string()) });
                }
                for t in routed.tracks.iter_mut().filter(|t| t.net == bus) {
                    t.net = net.to_string();
                }
                return Ok(());
            }
        }
    }
    bail!("bus {bus}: no free feed from its track to the main track of {net}")
}

// ---- Pins -------------------------------------------------------------------

fn add_pins(plan: &Floorplan, router: &mut Router, routed: &mut Routed, pins: &[&str]) -> Result<()> {
    let mut outline = plan.ring;
    for d in &router.shapes {
        outline = outline.union(&d.rect);
    }
    for p in &plan.placed {
        outline = outline.union(&p.bbox);
    }
    for c in &plan.channels {
        outline = outline.union(&Rect::new(outline.x0, c.y0, outline.x1, c.y1));
    }
    let half = outline.x0.abs().max(outline.x1.abs()) + 1000;
    let top = outline.y1 + PIN_SIZE + 500;
    let bottom = outline.y0 - PIN_SIZE - 500;
    let track_of = |net: &str| {
        let mut list: Vec<Track> = routed.tracks.iter().filter(|t| t.net == net).cloned().collect();
        match net {
            "a_p" | "a_n" => list.sort_by_key(|t| t.rect.x0),
            "b_p" | "b_n" => list.sort_by_key(|t| -t.rect.x1),
            "vcc" => list.sort_by_key(|t| -t.rect.y1),
            _ => list.sort_by_key(|t| t.rect.y0),
        }
        list.into_iter().next()
    };

    let mut used_x: Vec<i64> = Vec::new();
    for &pin in pins {
        let Some(track) = track_of(pin) else { bail!("pin {pin} has no track") };
        let rect = track.rect;
        let side = match pin {
            "a_p" | "a_n" => "left",
            "b_p" | "b_n" => "right",
            "vcc" => "top",
            _ => "bottom",
        };
        match side {
            "left" | "right" => {
                let (x0, x1) = if side == "left" { (-half, rect.x0) } else { (rect.x1, half) };
                let pin_rect = if side == "left" { Rect::new(-half, rect.y0, -half + PIN_SIZE, rect.y1) } else { Rect::new(half - PIN_SIZE, rect.y0, half, rect.y1) };
                // A port runs from its pin to its track on TopMetal2, which has
                // an eighth of Metal3's sheet resistance and lies far above the
                // substrate.
                if let Some(shapes) = top_leg(router, pin, rect, side == "left", half) {
                    for (layer, r) in shapes {
                        router.shapes.push(Drawn { layer, rect: r, net: Some(pin.to_string()) });
                    }
                    routed.pins.push((pin.to_string(), pin_rect));
                    continue;
                }
                let reach = Rect::new(x0, rect.y0, x1, rect.y1);
                if router.clashes(METAL3, &reach, pin, &ShapeIndex::new()) {
                    bail!("pin {pin}: the way to the {side} edge is blocked on Metal3");
                }
                router.shapes.push(Drawn { layer: METAL3, rect: reach, net: Some(pin.to_string()) });
                routed.pins.push((pin.to_string(), pin_rect));
            }
            _ => {
                let edge_y = if side == "top" { top - PIN_SIZE / 2 } else { bottom + PIN_SIZE / 2 };
                let prefer = if pin == "vss" || pin == "vcc" { 0 } else { -6000 };
                let mut placed = false;
                let width = wire_width(net_current(pin));
                let pad_size = PIN_SIZE.max(width);
                // the riser may leave beyond the track's ends, over an extension of the track
                let spread = 20_000;
                for x in candidates(rect.x0 + width / 2 - spread, rect.x1 - width / 2 + spread, prefer) {
                    if used_x.iter().any(|u| (u - x).abs() < pad_size + 1000) {
                        continue;
                    }
                    let pad = Rect::centred(x, edge_y, pad_size, PIN_SIZE);
                    let riser = Rect::new(x - width / 2, rect.y0.min(pad.y0), x + width / 2, rect.y1.max(pad.y1));
                    let extension = Rect::new(rect.x0.min(x - width / 2), rect.y0, rect.x1.max(x + width / 2), rect.y1);
                    let mut shapes = vec![(METAL4, riser), (METAL3, pad), (METAL3, extension)];
                    shapes.extend(cut_array(VIA3, &Rect::new(x - width / 2, rect.y0, x + width / 2, rect.y1)));
                    shapes.extend(cut_array(VIA3, &Rect::new(x - width / 2, pad.y0, x + width / 2, pad.y1)));
                    if router.all_free(&shapes, pin, &ShapeIndex::new()) {
                        for (layer, r) in shapes {
                            router.shapes.push(Drawn { layer, rect: r, net: Some(pin.to_string()) });
                        }
                        routed.pins.push((pin.to_string(), Rect::centred(x, edge_y, PIN_SIZE, PIN_SIZE)));
                        used_x.push(x);
                        placed = true;
                        break;
                    }
                }
                if !placed {
                    bail!("pin {pin}: no free riser from its track to the {side} edge");
                }
            }
        }
    }
    routed.outline = Rect::new(-half, bottom, half, top);
    Ok(())
}

/// Length of the via stack at each end of a TopMetal2 port leg.
const LEG_STACK: i64 = 12_000;
/// Farthest the track's end of a leg moves out from the track to find room.
const LEG_SHIFT: i64 = 20_000;

/// TopVia2 cuts filling an area.
fn top_via2_array(area: &Rect) -> Vec<(Layer, Rect)> {
    const CUT: i64 = 900;
    const SPACE: i64 = 1060;
    let fit = |span: i64| ((span + SPACE) / (CUT + SPACE)).max(1);
    let (columns, rows) = (fit(area.width()), fit(area.height()));
    let x0 = snap(area.x0 + (area.width() - columns * (CUT + SPACE) + SPACE) / 2);
    let y0 = snap(area.y0 + (area.height() - rows * (CUT + SPACE) + SPACE) / 2);
    let mut cuts = Vec::new();
    for row in 0..rows {
        for column in 0..columns {
            let (x, y) = (x0 + column * (CUT + SPACE), y0 + row * (CUT + SPACE));
            cuts.push((TOPVIA2, Rect::new(x, y, x + CUT, y + CUT)));
        }
    }
    cuts
}

/// Metal3 to TopMetal2 over an area, with a cut array on every level.
fn stack_to_top(area: &Rect) -> Vec<(Layer, Rect)> {
    let mut shapes = vec![(METAL3, *area)];
    shapes.extend(cut_array(VIA3, area));
    shapes.push((METAL4, *area));
    shapes.extend(cut_array(VIA4, area));
    shapes.push((METAL5, *area));
    shapes.extend(top_cut_array(&area.grow(-TOP_VIA_ENCLOSURE)));
    shapes.push((TOPMETAL1, *area));
    shapes.extend(top_via2_array(&area.grow(-500)));
    shapes.push((TOPMETAL2, *area));
    shapes
}

/// A TopMetal2 leg from the cell edge to a port track, with a stack at the pin
/// and one on an extension of the track; None where no place is free.
fn top_leg(router: &Router, pin: &str, track: Rect, left: bool, half: i64) -> Option<Vec<(Layer, Rect)>> {
    let height = track.height() - 400;
    let yc = track.centre().1;
    let band = |x0: i64, x1: i64| Rect::new(x0, yc - height / 2, x1, yc - height / 2 + height);
    let pad = if left { band(-half, -half + LEG_STACK) } else { band(half - LEG_STACK, half) };
    for shift in (0..=LEG_SHIFT).step_by(STEP as usize) {
        let (near, far) = if left { (track.x0 - shift - LEG_STACK, track.x0 - shift) } else { (track.x1 + shift, track.x1 + shift + LEG_STACK) };
        let end = band(near, far);
        if (left && end.x0 < pad.x1 + 2 * LEG_STACK) || (!left && end.x1 > pad.x0 - 2 * LEG_STACK) {
            return None;
        }
        let mut shapes = stack_to_top(&pad);
        shapes.push((METAL3, Rect::new(pad.x0, track.y0, pad.x1, track.y1)));
        shapes.extend(stack_to_top(&end));
        shapes.push((METAL3, if left { Rect::new(end.x0, track.y0, track.x0, track.y1) } else { Rect::new(track.x1, track.y0, end.x1, track.y1) }));
        shapes.push((TOPMETAL2, if left { Rect::new(pad.x0, pad.y0, end.x1, pad.y1) } else { Rect::new(end.x0, pad.y0, pad.x1, pad.y1) }));
        if router.all_free(&shapes, pin, &ShapeIndex::new()) {
            return Some(shapes);
        }
    }
    None
}

/// A label on every listed net's track and on every pin.
pub fn labels(routed: &Routed, named: &[&str]) -> Result<Vec<Label>> {
    let mut labels = Vec::new();
    for net in named {
        let Some(track) = routed.tracks.iter().find(|t| t.net == *net) else { bail!("named net {net} has no track to label") };
        let (x, y) = track.rect.centre();
        labels.push(Label { text: net.to_string(), x, y });
    }
    for (pin, rect) in &routed.pins {
        let (x, y) = rect.centre();
        labels.push(Label { text: pin.clone(), x, y });
    }
    Ok(labels)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn terminal(owner: &str, name: &str, net: &str) -> Terminal {
        let rect = Rect::new(0, 0, 4000, 300);
        Terminal { owner: owner.to_string(), name: name.to_string(), net: net.to_string(), layer: METAL1, rect, plate: None, outline: rect }
    }

    #[test]
    fn cuts_just_past_a_whole_count() {
        assert_eq!(cuts_for(CUT_MA), 1);
        assert_eq!(cuts_for(CUT_MA + 0.01), 2);
        assert_eq!(cuts_for(TAIL_MA), 20);
    }

    #[test]
    fn wire_width_carries_its_current() {
        assert_eq!(wire_width(0.0), STUB_WIDTH);
        for current in [0.5, 2.0, 4.0, TAIL_MA, 8.01] {
            let width = wire_width(current);
            assert!(width as f64 / 1000.0 * METAL_MA_PER_UM >= current, "{current} mA in {width} nm");
            let row = (width - 2 * CUT_ENCLOSURE + CUT_SPACE) / (VIA + CUT_SPACE);
            assert!(row as f64 * CUT_MA >= current, "{current} mA on {row} cuts");
        }
        assert!(wire_width(8.01) > wire_width(TAIL_MA));
    }

    #[test]
    fn arrays_widen_their_space_past_three_by_three() {
        let three = cut_array(VIA2, &Rect::new(0, 0, 3 * 410 - 220 + 100, 3 * 410 - 220 + 100));
        assert_eq!(three.len(), 9);
        let four = cut_array(VIA2, &Rect::new(0, 0, 4 * 410 - 220 + 100, 4 * 410 - 220 + 100));
        assert_eq!(four.len(), 9, "four columns at 0.22 um would break V2.b1");
        for (_, a) in &four {
            for (_, b) in &four {
                if a != b {
                    assert!(a.gap(b) >= 290);
                }
            }
        }
        let area = Rect::new(0, 0, 2000, 300);
        for (layer, cut) in cut_array(VIA1, &area) {
            assert_eq!(layer, VIA1);
            assert!(area.grow(-CUT_ENCLOSURE).contains(&cut));
        }
        assert_eq!(cut_array(VIA1, &Rect::new(0, 0, 250, 250)).len(), 1, "a small area keeps one centred cut");
    }

    fn stub_layer(outlines: Vec<(String, Rect)>, blocker: Option<Drawn>) -> (i64, Layer) {
        let rect = Rect::new(0, 0, 2000, 300);
        let t = Terminal { owner: "RB1".to_string(), name: "2".to_string(), net: "base_1".to_string(), layer: METAL1, rect, plate: None, outline: Rect::new(-200, -600, 2200, 8000) };
        let router = Router { shapes: blocker.into_iter().collect(), reserved: Vec::new(), outlines };
        let (x, shapes) = try_terminal(&router, &t, -20_000, &ShapeIndex::new()).expect("terminal reaches the track");
        let stub = shapes.iter().filter(|(l, r)| (*l == METAL2 || *l == METAL4) && r.height() > 10_000).map(|(l, _)| *l).next().unwrap();
        (x, stub)
    }

    #[test]
    fn stub_over_a_foreign_device_takes_metal4_first() {
        let (_, alone) = stub_layer(Vec::new(), None);
        assert_eq!(alone, METAL2);
        let below = vec![("RL1".to_string(), Rect::new(-3000, -12_000, 5000, -8000))];
        let (_, over) = stub_layer(below.clone(), None);
        assert_eq!(over, METAL4);
        let aside = vec![("RL1".to_string(), Rect::new(6000, -12_000, 9000, -8000))];
        assert_eq!(stub_layer(aside, None).1, METAL2, "a device beside the path is not crossed");

        // Metal4 taken at the centre: the stub moves along on Metal4 rather than drop to Metal2
        let blocker = Drawn { layer: METAL4, rect: Rect::new(800, -30_000, 1100, 5000), net: Some("a_p".to_string()) };
        let (x, layer) = stub_layer(below, Some(blocker));
        assert_eq!(layer, METAL4);
        assert!((x - 950).abs() >= 540, "stub at {x} is too near the blocker");
    }

    #[test]
    fn only_current_carrying_terminals_are_wide() {
        assert_eq!(terminal_current(&terminal("Q1a", "c", "b_p")), TAIL_MA / 4.0);
        assert_eq!(terminal_current(&terminal("Q3b", "e", "tail_rev")), TAIL_MA / 4.0);
        assert_eq!(terminal_current(&terminal("Q1a", "b", "base_1")), 0.0);
        assert_eq!(terminal_current(&terminal("QREP", "c", "bias_ct")), 0.0);
        assert_eq!(terminal_current(&terminal("RL1", "1", "a_p")), TAIL_MA / 2.0);
        assert_eq!(terminal_current(&terminal("RCM", "1", "vcc")), TAIL_MA);
        assert_eq!(terminal_current(&terminal("MTF", "d", "tail_fwd")), TAIL_MA);
        assert_eq!(terminal_current(&terminal("MTR", "g", "gate_rev")), 0.0);
        assert_eq!(terminal_current(&terminal("RF1", "1", "a_p")), 0.0);
        assert!(track_slots("vss") > track_slots("a_p") && track_slots("a_p") > track_slots("base_1"));
        assert!(track_width("base_1") >= 6 * TRACK_WIDTH, "base tracks are drawn for resistance");
    }

    // ---- Landings for resistance -------------------------------------------

    fn half(owner: &str, name: &str, net: &str, rect: Rect) -> Terminal {
        let outline = Rect::new(rect.x0 - 2425, -3330, rect.x1 + 2425, 3780);
        Terminal { owner: owner.to_string(), name: name.to_string(), net: net.to_string(), layer: METAL1, rect, plate: None, outline }
    }

    #[test]
    fn base_strip_lands_along_its_whole_length() {
        let strip = Rect::new(-975, -1260, 13925, -1020);
        let t = half("Q1a", "b", "base_1", strip);
        let (from, bar, shapes) = landing(&t, 6000, 20_000, 2500);
        assert_eq!(from, 2);
        let cuts = on(&shapes, VIA1);
        assert_eq!(cuts.len() as i64, (strip.width() - 2 * CUT_ENCLOSURE + CUT_SPACE) / (VIA + CUT_SPACE));
        assert!(cuts.iter().all(|c| strip.contains(c)), "cuts stay on the strip");
        let span = cuts.iter().map(|c| c.x1).max().unwrap() - cuts.iter().map(|c| c.x0).min().unwrap();
        assert!(span > strip.width() - 2 * (VIA + CUT_SPACE), "the row runs the whole strip, {span}");
        assert_eq!((bar.x0, bar.x1), (strip.x0, strip.x1));
        // the bar keeps the Metal2 space from the emitter, which is above the base strip
        assert!(-785 - bar.y1 >= spacing(METAL2) && bar.y0 < strip.y0);
    }

    #[test]
    fn collector_bar_grows_away_from_the_emitter() {
        let strip = Rect::new(-925, 1020, 13875, 1460);
        let (_, bar, _) = landing(&half("Q3a", "c", "a_p", strip), 6000, -20_000, 2000);
        assert!(bar.y0 - 770 >= spacing(METAL2) && bar.y1 > strip.y1);
    }

    #[test]
    fn wide_stub_cuts_into_the_stub_stay_under_it() {
        let strip = Rect::new(-925, 1020, 13875, 1460);
        let t = half("Q3a", "c", "a_p", strip);
        let shapes = reach_wide(&t, 6000, (20_000, 24_000), 4, 2000);
        let stub = Rect::new(5000, 0, 7000, 30_000);
        assert!(on(&shapes, VIA3).iter().all(|c| c.x0 >= stub.x0 && c.x1 <= stub.x1), "Via3 outside the Metal4 stub");
        assert!(on(&shapes, METAL4).iter().all(|r| r.x0 >= stub.x0 && r.x1 <= stub.x1));
        assert!(on(&shapes, VIA2).len() > on(&shapes, VIA3).len() / 2 * 3, "Via2 fills the whole bar");
    }

    #[test]
    fn feedback_end_pad_grows_outward_only_for_port_nets() {
        let rect = Rect::new(-3040, -1000, -2740, 960);
        let outline = Rect::new(-3220, -1200, 3230, 1200);
        let t = Terminal { owner: "RF1".to_string(), name: "1".to_string(), net: "a_p".to_string(), layer: METAL1, rect, plate: None, outline };
        let pad = end_pad(&t).expect("a port end gets a pad");
        assert_eq!((pad.x0, pad.x1), (outline.x0 - END_PAD, rect.x1), "left end grows left");
        let right = Terminal { rect: rect.mirrored(), net: "b_p".to_string(), ..t.clone() };
        let pad = end_pad(&right).unwrap();
        assert_eq!((pad.x0, pad.x1), (-rect.x1, outline.x1 + END_PAD), "right end grows right");
        assert!(end_pad(&Terminal { net: "load_ct".to_string(), ..t.clone() }).is_none());
        let square = Terminal { rect: Rect::new(-3040, -1000, -2740, -100), ..t.clone() };
        assert!(end_pad(&square).is_some(), "exactly three times as tall as wide");
        let flat = Terminal { rect: Rect::new(-3040, -1000, -2740, -110), ..t };
        assert!(end_pad(&flat).is_none(), "a terminal just under three times as tall as wide");
    }

    fn emitter(owner: &str, net: &str, x0: i64) -> Terminal {
        Terminal { name: "e".to_string(), layer: METAL2, ..half(owner, "e", net, Rect::new(x0, -785, x0 + 14_800, 770)) }
    }

    #[test]
    fn emitter_bridges_join_neighbours_of_one_tail_in_either_order() {
        let pitch = 14_800 + 5850;
        let list = vec![emitter("Q1a", "tail_fwd", 0), emitter("Q2a", "tail_fwd", pitch), emitter("Q4a", "tail_rev", 2 * pitch)];
        let bridges = emitter_bridges(&list);
        let metal2: Vec<&Drawn> = bridges.iter().filter(|d| d.layer == METAL2).collect();
        assert_eq!(metal2.len(), 1, "only the two tail_fwd halves are bridged");
        assert_eq!((metal2[0].rect.x0, metal2[0].rect.x1), (14_800, pitch));
        assert!(bridges.iter().all(|d| d.net.as_deref() == Some("tail_fwd")));
        // Via2 cuts in the gap, and along both strips under the Metal3 strap
        let strips = [list[0].rect, list[1].rect];
        let gap = Rect::new(14_800 + 300, -785, pitch - 300, 770);
        let cuts: Vec<&Drawn> = bridges.iter().filter(|d| d.layer == VIA2).collect();
        assert!(cuts.iter().all(|d| gap.contains(&d.rect) || strips.iter().any(|s| s.contains(&d.rect))));
        for strip in strips {
            let on = cuts.iter().filter(|d| strip.contains(&d.rect)).count();
            assert!(on >= 3 * 30, "{on} cuts on the strip at {}", strip.x0);
        }
        let strap = bridges.iter().find(|d| d.layer == METAL3).unwrap();
        assert!(strips.iter().all(|s| strap.rect.contains(s)));
        let mut reversed = list.clone();
        reversed.reverse();
        assert_eq!(emitter_bridges(&reversed).len(), bridges.len());
    }

    #[test]
    fn mirror_and_ptat_supply_terminals_take_the_quiet_buses() {
        let on = |owner: &str, name: &str, net: &str| quiet_bus(&terminal(owner, name, net));
        assert_eq!(on("MPB", "s", "vcc"), Some(VCC_BUS));
        assert_eq!(on("MPD", "b", "vcc"), Some(VCC_BUS));
        assert_eq!(on("MPD", "d", "bias_ct"), None);
        assert_eq!(on("MSL", "s", "vcc"), None, "the start-up load is not a mirror");
        assert_eq!(on("MREF", "s", "vss"), Some(VSS_BUS));
        assert_eq!(on("MREF", "b", "vss"), None);
        assert_eq!(on("MTF", "s", "vss"), None, "the tail return stays on the main track");
        assert_eq!(on("QPA", "e", "vss"), Some(VSS_BUS));
        assert_eq!(on("QPB", "e", "ptat_e"), None);
        assert_eq!(on("RPTAT", "2", "vss"), Some(VSS_BUS));
        assert_eq!(on("RREP", "1", "rep_e"), None);
    }

    #[test]
    fn base_resistor_head_pad_grows_away_from_the_body() {
        let head = Rect::new(20, -430, 480, -130);
        let t = Terminal { owner: "RB1".to_string(), name: "2".to_string(), net: "base_1".to_string(), layer: METAL1, rect: head, plate: None, outline: Rect::new(-200, -610, 700, 8210) };
        let pad = end_pad(&t).expect("a base head gets a pad");
        assert_eq!((pad.width(), pad.y0, pad.y1), (HEAD_PAD, -610 - END_PAD, -130));
        let flipped = Terminal { rect: Rect::new(20, 7730, 480, 8030), ..t.clone() };
        let pad = end_pad(&flipped).unwrap();
        assert_eq!((pad.y0, pad.y1), (7730, 8210 + END_PAD), "the head at the top grows up");
        assert!(end_pad(&Terminal { net: "bias_ct".to_string(), ..t.clone() }).is_none(), "the bias_ct end of Rb keeps its narrow stub");
        assert!(bias_precise(&Terminal { owner: "RPTAT".to_string(), net: "ptat_e".to_string(), ..t }));
    }

    #[test]
    fn bus_without_a_track_or_a_free_feed_fails() {
        let track = |net: &str, y: i64| Track { net: net.to_string(), channel: if net == "vss" { 1 } else { 0 }, rect: Rect::new(-20_000, y - 1000, 20_000, y + 1000) };
        let mut routed = Routed::default();
        routed.channel_of.insert("vss".to_string(), 1);
        routed.tracks.push(track("vss", -40_000));
        let empty = || Router { shapes: ShapeIndex::new(), reserved: Vec::new(), outlines: Vec::new() };
        let error = join_bus(&mut empty(), &mut routed.clone(), VSS_BUS, "vss").unwrap_err();
        assert!(format!("{error:#}").contains("has no track"), "{error:#}");

        routed.tracks.push(track(VSS_BUS, -20_000));
        let mut free = empty();
        let mut joined = routed.clone();
        join_bus(&mut free, &mut joined, VSS_BUS, "vss").unwrap();
        assert!(joined.tracks.iter().all(|t| t.net == "vss"), "the bus takes the supply's name");
        let feeds: Vec<&Drawn> = free.shapes.iter().filter(|d| matches!(d.layer, METAL2 | METAL4 | METAL5) && d.rect.height() > 20_000).collect();
        assert_eq!(feeds.len(), 1, "one feed");
        assert_eq!(feeds[0].rect.centre().0, 0, "on the axis where it is free");

        // another net across the whole overlap on every feed layer
        let mut blocked = empty();
        for layer in [METAL2, METAL4, METAL5] {
            blocked.shapes.push(Drawn { layer, rect: Rect::new(-30_000, -31_000, 30_000, -29_000), net: Some("dir".to_string()) });
        }
        let error = join_bus(&mut blocked, &mut routed.clone(), VSS_BUS, "vss").unwrap_err();
        assert!(format!("{error:#}").contains("no free feed"), "{error:#}");
    }

    #[test]
    fn port_leg_runs_on_topmetal2_from_the_edge_to_the_track() {
        let track = Rect::new(-80_000, 60_000, -20_000, 64_000);
        let empty = Router { shapes: ShapeIndex::new(), reserved: Vec::new(), outlines: Vec::new() };
        let shapes = top_leg(&empty, "a_p", track, true, 130_000).expect("a free leg");
        let leg: Vec<Rect> = on(&shapes, TOPMETAL2).into_iter().filter(|r| r.width() > 2 * LEG_STACK).collect();
        assert_eq!(leg.len(), 1);
        assert_eq!((leg[0].x0, leg[0].x1), (-130_000, -80_000), "from the edge to the track's end");
        assert!(leg[0].height() >= 2000 && leg[0].height() <= track.height());
        let cuts = on(&shapes, TOPVIA2);
        assert!(cuts.len() >= 10, "{} TopVia2 cuts", cuts.len());
        assert!(cuts.iter().all(|c| c.width() == 900 && c.height() == 900));
        let mirrored = top_leg(&empty, "b_p", track.mirrored(), false, 130_000).unwrap();
        assert_eq!(on(&mirrored, TOPVIA2).len(), cuts.len(), "both sides alike");

        // another net's TopMetal1 over the whole run leaves the Metal3 way
        let blocker = Drawn { layer: TOPMETAL1, rect: Rect::new(-131_000, 55_000, 0, 70_000), net: Some("vcc".to_string()) };
        let blocked = Router { shapes: vec![blocker].into(), reserved: Vec::new(), outlines: Vec::new() };
        assert!(top_leg(&blocked, "a_p", track, true, 130_000).is_none());
    }

    #[test]
    fn strapped_emitters_are_reached_on_metal3() {
        let pitch = 14_800 + 5850;
        let mut list = vec![emitter("Q1a", "tail_fwd", 0), emitter("Q2a", "tail_fwd", pitch), emitter("Q4a", "tail_rev", 5 * pitch)];
        let bridges = emitter_bridges(&list);
        strapped(&mut list, &bridges);
        assert_eq!(list.iter().map(|t| t.layer).collect::<Vec<_>>(), vec![METAL3, METAL3, METAL2], "the lone Q4a strip keeps Metal2");
    }

    #[test]
    fn emitters_just_past_the_bridge_gap_stay_apart() {
        let at = |gap: i64| emitter_bridges(&[emitter("Q1a", "tail_fwd", 0), emitter("Q2a", "tail_fwd", 14_800 + gap)]).len();
        assert!(at(BRIDGE_GAP) > 0);
        assert_eq!(at(BRIDGE_GAP + 5), 0);
        assert_eq!(emitter_bridges(&[]).len(), 0);
    }

    #[test]
    fn only_port_and_base_signal_terminals_take_wide_stubs() {
        assert!(rf_terminal(&terminal("CC1", "plus", "a_p")));
        assert!(rf_terminal(&terminal("CC1", "minus", "base_1")));
        assert!(!rf_terminal(&terminal("RB1", "2", "base_1")), "Rb is 4 kohm");
        assert!(!rf_terminal(&terminal("RL1", "1", "a_p")), "load ends carry current and take its width");
        assert!(!rf_terminal(&terminal("RREF", "1", "vcc")));
    }

    // ---- Crossovers and pairs ---------------------------------------------

    fn on(shapes: &[(Layer, Rect)], layer: Layer) -> Vec<Rect> {
        shapes.iter().filter(|(l, _)| *l == layer).map(|(_, r)| *r).collect()
    }

    #[test]
    fn crossover_metal_straddles_the_axis_and_joins_both_tracks() {
        let (y_left, y_right, width, clear) = (-80_000, -85_600, 2000, 500);
        let lower = crossover(y_left, y_right, width, clear, 2);
        let metal2 = on(&lower, METAL2);
        let pieces: Vec<&Rect> = metal2.iter().filter(|r| r.x0 < 0 && r.x1 > 0).collect();
        assert_eq!(pieces.len(), 3, "{metal2:?}");
        let end = width / 2 + clear;
        let cuts = on(&lower, VIA2);
        assert!(cuts.iter().any(|c| c.x1 <= -end + width / 2 && c.y0 >= y_left - width / 2 && c.y1 <= y_left + width / 2));
        assert!(cuts.iter().any(|c| c.x0 >= end - width / 2 && c.y0 >= y_right - width / 2 && c.y1 <= y_right + width / 2));
        assert!(cuts.iter().all(|c| c.x1 < 0 || c.x0 > 0), "no cut on the axis");
        assert!(on(&lower, VIA3).is_empty());
    }

    #[test]
    fn crossover_on_metal5_stacks_through_metal4() {
        let upper = crossover(-80_000, -85_600, 2000, 500, 5);
        assert_eq!(on(&upper, METAL5).len(), 3);
        assert!(!on(&upper, VIA3).is_empty() && on(&upper, VIA3).len() == on(&upper, VIA4).len());
        assert_eq!(on(&upper, METAL4).len(), 2, "a landing pad each side");
        assert!(on(&upper, VIA2).is_empty() && on(&upper, METAL2).is_empty());
    }

    #[test]
    fn crossover_landings_of_a_pair_stay_apart() {
        let (y_left, width) = (-80_000, 2000);
        for clear in [CROSS_CLEAR, CROSS_CLEAR + STEP] {
            let lower = crossover(y_left, -85_600, width, clear, 2);
            let image = mirror_shapes(&crossover(y_left, -85_600, width, clear, 4));
            let at_left = |r: &Rect| r.y0 >= y_left - width / 2 && r.y1 <= y_left + width / 2;
            let own: Vec<Rect> = on(&lower, VIA2).into_iter().filter(at_left).collect();
            let partner: Vec<Rect> = on(&image, VIA3).into_iter().filter(at_left).collect();
            assert!(own.iter().all(|c| c.x1 < 0) && partner.iter().all(|c| c.x0 > 0), "first net lands left, partner right");
            let gap = partner.iter().map(|c| c.x0).min().unwrap() - own.iter().map(|c| c.x1).max().unwrap();
            assert!(gap >= 2 * clear, "{gap}");
            assert!(2 * clear >= spacing(METAL3), "track ends at -clear and +clear");
        }
    }

    #[test]
    fn emitters_feed_the_tail_source() {
        let emitter = terminal("Q1a", "e", "tail_fwd");
        let source = terminal("MTF", "d", "tail_fwd");
        assert_eq!(terminal_flow(&emitter), TAIL_MA / 4.0);
        assert_eq!(terminal_flow(&source), -TAIL_MA);
        assert_eq!(terminal_flow(&terminal("RL1", "1", "a_p")), TAIL_MA / 2.0);
        assert_eq!(terminal_flow(&terminal("Q3a", "c", "a_p")), -TAIL_MA / 4.0);
        assert_eq!(terminal_flow(&terminal("Q1a", "b", "base_1")), 0.0);
    }

    #[test]
    fn same_net_cuts_never_merge() {
        let cut = Rect::new(0, 0, VIA, VIA);
        let router = Router { shapes: vec![Drawn { layer: VIA3, rect: cut, net: Some("dir".to_string()) }].into(), reserved: Vec::new(), outlines: Vec::new() };
        assert!(!router.clashes(VIA3, &cut, "dir", &ShapeIndex::new()), "the same cut twice is one cut");
        assert!(router.clashes(VIA3, &cut.shift(130, 0), "dir", &ShapeIndex::new()), "overlapping cuts");
        assert!(router.clashes(VIA3, &cut.shift(VIA + 290, 0), "dir", &ShapeIndex::new()), "just under the cut space");
        assert!(!router.clashes(VIA3, &cut.shift(VIA + 300, 0), "dir", &ShapeIndex::new()));
        let wire = Rect::new(0, 0, 300, 5000);
        let metal = Router { shapes: vec![Drawn { layer: METAL4, rect: wire, net: Some("dir".to_string()) }].into(), reserved: Vec::new(), outlines: Vec::new() };
        assert!(!metal.clashes(METAL4, &wire.shift(100, 0), "dir", &ShapeIndex::new()), "metal of one net merges");
    }

    #[test]
    fn placed_and_extra_shapes_clash_alike() {
        let placed = Drawn { layer: TOPMETAL1, rect: Rect::new(0, 0, 2000, 2000), net: Some("vcc".to_string()) };
        let full = Router { shapes: vec![placed.clone()].into(), reserved: Vec::new(), outlines: Vec::new() };
        let empty = Router { shapes: ShapeIndex::new(), reserved: Vec::new(), outlines: Vec::new() };
        let extra: ShapeIndex = vec![placed].into();
        let space = spacing(TOPMETAL1);
        for (offset, net, clash) in [(0, "vss", true), (space - 1, "vss", true), (space, "vss", false), (0, "vcc", false), (space - 1, "vcc", true), (space, "vcc", false)] {
            for rect in [Rect::new(2000 + offset, 500, 4000 + offset, 1500), Rect::new(500, 2000 + offset, 1500, 4000 + offset)] {
                assert_eq!(full.clashes(TOPMETAL1, &rect, net, &ShapeIndex::new()), clash, "{net} at {rect:?}");
                assert_eq!(empty.clashes(TOPMETAL1, &rect, net, &extra), clash, "{net} at {rect:?} in extra");
            }
        }
    }

    #[test]
    fn port_stubs_prefer_a_wide_space() {
        let stub = (METAL4, Rect::new(0, 0, 2000, 30_000));
        let near = Drawn { layer: METAL4, rect: Rect::new(2000 + SIGNAL_SPACE - 10, 0, 4000 + SIGNAL_SPACE, 30_000), net: Some("b_p".to_string()) };
        let far = Drawn { rect: near.rect.shift(10, 0), ..near.clone() };
        let own = Drawn { net: Some("a_p".to_string()), ..near.clone() };
        let router = |d: &Drawn| Router { shapes: vec![d.clone()].into(), reserved: Vec::new(), outlines: Vec::new() };
        assert!(!router(&near).spaced(&[stub], "a_p", &ShapeIndex::new(), SIGNAL_SPACE));
        assert!(router(&far).spaced(&[stub], "a_p", &ShapeIndex::new(), SIGNAL_SPACE));
        assert!(router(&own).spaced(&[stub], "a_p", &ShapeIndex::new(), SIGNAL_SPACE), "its own net is no neighbour");
        let other_layer = Drawn { layer: METAL2, ..near.clone() };
        assert!(router(&other_layer).spaced(&[stub], "a_p", &ShapeIndex::new(), SIGNAL_SPACE));
        assert!(is_port("b_n") && !is_port("base_1") && paired("tail_rev") && paired("base_4") && !paired("vcc"));
    }

    fn signal_stub(net: &str, blockers: Vec<Drawn>) -> (i64, Vec<(Layer, Rect)>) {
        let rect = Rect::new(0, 0, 4000, 300);
        let t = Terminal { owner: "RX1".to_string(), name: "1".to_string(), net: net.to_string(), layer: METAL1, rect, plate: None, outline: Rect::new(-200, -600, 4200, 900) };
        let router = Router { shapes: blockers.into(), reserved: Vec::new(), outlines: Vec::new() };
        try_terminal(&router, &t, -30_000, &ShapeIndex::new()).expect("terminal reaches the track")
    }

    fn least_gap(shapes: &[(Layer, Rect)], blockers: &[Drawn]) -> i64 {
        let long = shapes.iter().filter(|(l, r)| matches!(*l, METAL2 | METAL4) && r.height() > 10_000);
        long.flat_map(|(l, r)| blockers.iter().filter(move |b| b.layer == *l).map(move |b| b.rect.gap(r))).min().unwrap_or(i64::MAX)
    }

    #[test]
    fn signal_stub_keeps_clear_of_a_neighbour_on_either_layer() {
        let on_metal2 = Drawn { layer: METAL2, rect: Rect::new(2500, -40_000, 2800, 5000), net: Some("vss".to_string()) };
        let on_metal4 = Drawn { layer: METAL4, ..on_metal2.clone() };
        for blockers in [vec![on_metal2.clone()], vec![on_metal4.clone()], vec![on_metal2.clone(), on_metal4.clone()]] {
            let (x, shapes) = signal_stub("base_1", blockers.clone());
            assert!(least_gap(&shapes, &blockers) >= SIGNAL_SPACE, "stub at {x} near {blockers:?}");
        }
        // a net outside the mirrored pairs takes the nearest free place
        let (_, shapes) = signal_stub("bias_ct", vec![on_metal2.clone(), on_metal4]);
        assert!(least_gap(&shapes, &[on_metal2]) < SIGNAL_SPACE);
    }

    #[test]
    fn stub_falls_back_to_the_normal_space() {
        // neighbours over the terminal leave no wide space anywhere
        let blockers: Vec<Drawn> = [METAL2, METAL4].iter().flat_map(|&layer| {
            [Rect::new(700, -40_000, 1000, 5000), Rect::new(3000, -40_000, 3300, 5000)].into_iter().map(move |rect| Drawn { layer, rect, net: Some("vss".to_string()) })
        }).collect();
        let (_, shapes) = signal_stub("a_p", blockers.clone());
        let gap = least_gap(&shapes, &blockers);
        assert!(gap < SIGNAL_SPACE && gap >= spacing(METAL2), "{gap}");
    }
}
