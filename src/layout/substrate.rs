// ----------------------------------------------------------------------------
// substrate.rs  Substrate taps, ring straps and the tap distance
// ----------------------------------------------------------------------------

use anyhow::{bail, Result};

use super::floorplan::{Floorplan, Placed, RING_WIDTH};
use super::geom::*;
use super::index::ShapeIndex;
use super::route::{cut_array, spacing, Drawn, Router, Routed};

// ---- Sizes (nm) -------------------------------------------------------------
pub const TAP_WIDTH: i64    = 600;
pub const TAP_GAP: i64      = 1000;
pub const STRAP_WIDTH: i64  = 4000;
pub const SPINE_WIDTH: i64  = 3000;
const SPINE_CLEAR: i64      = 500;
const BIAS_FLANGE: i64      = 2000;
const CONT_SIZE: i64        = 160;
const CONT_PITCH: i64       = 360;
const CONT_MARGIN: i64      = 120;
const PSD_OVER: i64         = 30;

/// No point of the substrate under a device may lie further than this from a
/// tap. It is the kit's LU.b latch-up distance from n+ Activ to a p+ tie, so
/// every row gets the substrate return the quad gets.
pub const TAP_REACH: i64 = 20_000;

/// Shapes of the taps and of the vss straps that join them and the rings.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Substrate {
    pub shapes: Vec<(Layer, Rect)>,
    /// Activ of every tap drawn here, rings not included.
    pub taps: Vec<Rect>,
    /// Metal4 straps that run from their top edge down to the vss track.
    pub drops: Vec<Rect>,
}

// ---- Drawing ----------------------------------------------------------------

/// Contacts filling a p+ area on the kit's array pitch.
fn contacts(area: &Rect) -> Vec<(Layer, Rect)> {
    let inner = area.grow(-CONT_MARGIN);
    let fit = |span: i64| ((span - CONT_SIZE) / CONT_PITCH + 1).max(1);
    let (columns, rows) = (fit(inner.width()), fit(inner.height()));
    let (x, y) = area.centre();
    let (x, y) = (x / 5 * 5, y / 5 * 5);
    let x0 = x - (columns - 1) * CONT_PITCH / 2;
    let y0 = y - (rows - 1) * CONT_PITCH / 2;
    let mut cuts = Vec::new();
    for row in 0..rows {
        for column in 0..columns {
            cuts.push((CONT, Rect::centred(x0 + column * CONT_PITCH, y0 + row * CONT_PITCH, CONT_SIZE, CONT_SIZE)));
        }
    }
    cuts
}

/// A p+ tap: Activ, pSD, contacts and Metal1. It takes no contacts near
/// another tap that it crosses, because two grids of contacts would merge into bars.
fn tap(activ: Rect, crossed: &[Rect]) -> Vec<(Layer, Rect)> {
    let mut shapes = vec![(ACTIV, activ), (PSD, activ.grow(PSD_OVER)), (METAL1, activ)];
    let clear = |cut: &Rect| crossed.iter().all(|c| c.gap(cut) >= CONT_PITCH && !c.touches(cut));
    shapes.extend(contacts(&activ).into_iter().filter(|(_, cut)| clear(cut)));
    shapes
}

/// Via arrays from Metal1 up to Metal4 over an area, with Metal2 and Metal3 pads.
fn stack_to_metal4(area: Rect) -> Vec<(Layer, Rect)> {
    let mut shapes = vec![(METAL2, area), (METAL3, area)];
    for via in [VIA1, VIA2, VIA3] {
        shapes.extend(cut_array(via, &area));
    }
    shapes
}

/// Merged x spans of a set of boxes.
fn spans(boxes: &[Rect]) -> Vec<(i64, i64)> {
    let mut list: Vec<(i64, i64)> = boxes.iter().map(|r| (r.x0, r.x1)).collect();
    list.sort();
    let mut merged: Vec<(i64, i64)> = Vec::new();
    for (x0, x1) in list {
        match merged.last_mut() {
            Some(last) if x0 <= last.1 => last.1 = last.1.max(x1),
            _ => merged.push((x0, x1)),
        }
    }
    merged
}

/// Rows of boxes, by overlap in y, top row first.
fn rows(boxes: &[Rect]) -> Vec<Rect> {
    let mut sorted = boxes.to_vec();
    sorted.sort_by_key(|r| -r.y1);
    let mut rows: Vec<Rect> = Vec::new();
    for r in sorted {
        match rows.last_mut() {
            Some(row) if r.y1 > row.y0 => *row = row.union(&r),
            _ => rows.push(r),
        }
    }
    rows
}

fn mirrored_pair(rect: Rect) -> [Rect; 2] {
    [rect, rect.mirrored()]
}

/// Taps of the rows above and below the quad and the straps that tie them
/// and every ring to vss. Everything but the bias rings' straps is its own mirror.
pub fn draw(plan: &Floorplan) -> Result<Substrate> {
    let ring = plan.ring;
    let mut out = Substrate::default();
    let upper: Vec<Rect> = plan.placed.iter().map(|p| p.bbox).filter(|b| b.y0 >= ring.y1).collect();
    if upper.is_empty() {
        bail!("no devices above the quad's ring to tap");
    }

    // spine column in the outermost gap left of the axis
    let left: Vec<Rect> = upper.iter().map(|b| Rect::new(b.x0, b.y0, b.x1.min(0), b.y1)).filter(|b| b.x0 < 0).collect();
    let merged = spans(&left);
    let room = SPINE_WIDTH + 2 * SPINE_CLEAR;
    let gap = merged.windows(2).map(|w| (w[0].1, w[1].0)).find(|(x0, x1)| x1 - x0 >= room);
    let Some((gap_x0, gap_x1)) = gap else { bail!("no gap of {room} nm between the devices above the quad for a tap column") };
    let centre = (gap_x0 + gap_x1) / 2 / 5 * 5;
    let spine_x = (centre - SPINE_WIDTH / 2, centre + SPINE_WIDTH / 2);

    // a strip above and below each row, out to the spine
    let rows = rows(&upper);
    let first = rows[0];
    let column_y = (first.y0 - TAP_GAP - TAP_WIDTH, first.y1 + TAP_GAP + TAP_WIDTH);
    let activ = Rect::new(gap_x0 + TAP_GAP, column_y.0, gap_x1 - TAP_GAP, column_y.1);
    let mut columns = if activ.width() >= TAP_WIDTH { vec![activ, activ.mirrored()] } else { Vec::new() };

    // A MIM cap taller than the reach gets a tap down its middle. The kit
    // allows Activ under a MIM, and the Metal1 adds well under a femtofarad.
    let mut middles = Vec::new();
    for p in plan.placed.iter().filter(|p| p.leaf.starts_with("cmim") && p.bbox.y0 >= ring.y1 && p.bbox.height() > TAP_REACH) {
        let Some(row) = rows.iter().find(|r| r.contains(&p.bbox)) else { continue };
        let x = p.bbox.centre().0 / 5 * 5;
        let middle = Rect::new(x - TAP_WIDTH / 2, row.y0 - TAP_GAP - TAP_WIDTH, x + TAP_WIDTH / 2, row.y1 + TAP_GAP + TAP_WIDTH);
        let crossed = upper.iter().any(|b| *b != p.bbox && b.gap(&middle) < TAP_GAP);
        if !crossed {
            middles.push(middle);
        }
    }
    // and a tap down every other gap of a row that has room for one, and at its ends
    for row in &rows {
        let end = row.x0.abs().max(row.x1.abs()) + TAP_GAP;
        let outer = Rect::new(end, row.y0 - TAP_GAP - TAP_WIDTH, end + TAP_WIDTH, row.y1 + TAP_GAP + TAP_WIDTH);
        middles.extend([outer, outer.mirrored()]);
        let inside: Vec<Rect> = upper.iter().copied().filter(|b| row.contains(b)).collect();
        for pair in spans(&inside).windows(2) {
            let (x0, x1) = (pair[0].1, pair[1].0);
            if x1 - x0 < TAP_WIDTH + 2 * TAP_GAP || (x0 == gap_x0 && x1 == gap_x1) || (-x1 == gap_x0 && -x0 == gap_x1) {
                continue;
            }
            let x = (x0 + x1) / 2 / 5 * 5;
            middles.push(Rect::new(x - TAP_WIDTH / 2, row.y0 - TAP_GAP - TAP_WIDTH, x + TAP_WIDTH / 2, row.y1 + TAP_GAP + TAP_WIDTH));
        }
    }
    columns.extend(middles.iter().copied());
    let mut top = ring.y1;
    for (k, row) in rows.iter().enumerate() {
        let half = (row.x0.abs().max(row.x1.abs()) + TAP_GAP + TAP_WIDTH).max(-spine_x.0);
        for y in [row.y1 + TAP_GAP, row.y0 - TAP_GAP - TAP_WIDTH] {
            let strip = Rect::new(-half, y, half, y + TAP_WIDTH);
            out.taps.push(strip);
            out.shapes.extend(tap(strip, &columns));
            // the top row's strips meet the spine's own tap
            if k > 0 {
                for window in mirrored_pair(Rect::new(spine_x.0, strip.y0, spine_x.1, strip.y1)) {
                    out.shapes.extend(stack_to_metal4(window));
                }
            }
            top = top.max(strip.y1);
        }
    }

    for middle in &middles {
        out.taps.push(*middle);
        out.shapes.extend(tap(*middle, &[]));
    }

    // the spine: a tap down the gap of the top row, then Metal4 to the ring
    let pad = Rect::new(spine_x.0, column_y.0, spine_x.1, column_y.1);
    let ring_top = Rect::new(spine_x.0, ring.y1 - RING_WIDTH, spine_x.1, ring.y1);
    let flange = Rect::new(ring.x0 - STRAP_WIDTH, ring.y0, ring.x0, ring.y1);
    let bridge = Rect::new(flange.x0, ring.y1 - SPINE_WIDTH, spine_x.1, ring.y1);
    for side in [false, true] {
        let flip = |r: Rect| if side { r.mirrored() } else { r };
        if !columns.is_empty() {
            out.taps.push(flip(activ));
            out.shapes.extend(tap(flip(activ), &[]));
        }
        out.shapes.push((METAL1, flip(pad)));
        out.shapes.extend(stack_to_metal4(flip(pad)));
        out.shapes.push((METAL4, flip(Rect::new(spine_x.0, bridge.y0, spine_x.1, top))));
        out.shapes.extend(stack_to_metal4(flip(ring_top)));

        // the quad's ring: a Metal1 flange outside it, via arrays up to a strap
        out.shapes.push((METAL1, flip(flange)));
        out.shapes.extend(stack_to_metal4(flip(flange)));
        out.shapes.push((METAL4, flip(bridge)));
        out.drops.push(flip(flange));
    }

    bias_row(plan, &mut out);

    // each bias ring: a flange under its bottom side and a strap of its own
    for outer in &plan.bias_rings {
        let x = outer.centre().0 / 5 * 5;
        let flange = Rect::new(x - STRAP_WIDTH / 2, outer.y0 - BIAS_FLANGE, x + STRAP_WIDTH / 2, outer.y0 + RING_WIDTH);
        out.shapes.push((METAL1, flange));
        out.shapes.extend(stack_to_metal4(flange));
        out.drops.push(flange);
    }
    Ok(out)
}

/// Taps of the bias row below the quad: a strip over and under the row, a
/// column at each end, and a strip over and under the pairs beside the bias
/// cluster. The under strip takes vias up to the quad's straps where they cross it.
fn bias_row(plan: &Floorplan, out: &mut Substrate) {
    let ring = plan.ring;
    let devices: Vec<&Placed> = plan.placed.iter().filter(|p| p.bbox.y1 <= ring.y0).collect();
    let flanged: Vec<Rect> = plan.bias_rings.iter().filter(|r| r.y1 <= ring.y0).map(|r| r.union(&Rect::new(r.x0, r.y0 - BIAS_FLANGE, r.x1, r.y0))).collect();
    let mut boxes: Vec<Rect> = devices.iter().map(|p| p.bbox).collect();
    boxes.extend(flanged.iter().copied());

    // one band, since the row's two lines leave no room for a strip between them
    if let Some(row) = boxes.iter().copied().reduce(|a, b| a.union(&b)) {
        let end = row.x0.abs().max(row.x1.abs()) + TAP_GAP;
        let outer = Rect::new(end, row.y0 - TAP_GAP - TAP_WIDTH, end + TAP_WIDTH, row.y1 + TAP_GAP + TAP_WIDTH);
        let columns = mirrored_pair(outer);
        let half = (end + TAP_WIDTH).max(-ring.x0 + STRAP_WIDTH);
        let over = Rect::new(-half, row.y1 + TAP_GAP, half, row.y1 + TAP_GAP + TAP_WIDTH);
        let under = Rect::new(-half, row.y0 - TAP_GAP - TAP_WIDTH, half, row.y0 - TAP_GAP);
        let mut strips = vec![over, under];

        // the pairs sit on the row's centre line, shorter than the cluster
        let pairs: Vec<Rect> = devices.iter().filter(|p| !p.bias).map(|p| p.bbox).collect();
        let cluster: Vec<Rect> = devices.iter().filter(|p| p.bias).map(|p| p.bbox).chain(flanged.iter().copied()).collect();
        if let Some(band) = pairs.iter().copied().reduce(|a, b| a.union(&b)) {
            for y in [band.y1 + TAP_GAP, band.y0 - TAP_GAP - TAP_WIDTH] {
                let level = Rect::new(-half, y, half, y + TAP_WIDTH).grow(TAP_GAP);
                let blocked = cluster.iter().filter(|b| b.y0 < level.y1 && b.y1 > level.y0).map(|b| b.x0.abs().max(b.x1.abs())).max();
                match blocked {
                    Some(x) if x + TAP_GAP < end => strips.extend(mirrored_pair(Rect::new(x + TAP_GAP, y, end + TAP_WIDTH, y + TAP_WIDTH))),
                    Some(_) => {}
                    None => strips.push(Rect::new(-end - TAP_WIDTH, y, end + TAP_WIDTH, y + TAP_WIDTH)),
                }
            }
        }

        for strip in strips {
            out.taps.push(strip);
            out.shapes.extend(tap(strip, &columns));
        }
        for column in columns {
            out.taps.push(column);
            out.shapes.extend(tap(column, &[]));
        }
        for window in mirrored_pair(Rect::new(ring.x0 - STRAP_WIDTH, under.y0, ring.x0, under.y1)) {
            out.shapes.extend(stack_to_metal4(window));
        }
    }
}

/// Metal that must keep its place until vss is routed, with the straps down
/// to the bottom of the vss channel. The cuts are left out, since every cut
/// of another net would bring its own metal onto a pad.
pub fn keep_out(substrate: &Substrate, bottom: i64) -> Vec<Drawn> {
    let routed = substrate.shapes.iter().filter(|(layer, _)| level(*layer).is_some_and(|l| l >= 2));
    let mut list: Vec<Drawn> = routed.map(|(layer, rect)| Drawn { layer: *layer, rect: *rect, net: Some("vss".to_string()) }).collect();
    for drop in &substrate.drops {
        list.push(Drawn { layer: METAL4, rect: Rect::new(drop.x0, bottom, drop.x1, drop.y1), net: Some("vss".to_string()) });
    }
    list
}

/// The strip that fills the gap between two boxes side by side, if they
/// face each other along at least the metal space.
fn bridge(a: &Rect, b: &Rect, space: i64) -> Option<Rect> {
    let (y0, y1) = (a.y0.max(b.y0), a.y1.min(b.y1));
    let (x0, x1) = (a.x0.max(b.x0), a.x1.min(b.x1));
    if y1 - y0 >= space && x0 > x1 {
        Some(Rect::new(x1, y0, x0, y1))
    } else if x1 - x0 >= space && y0 > y1 {
        Some(Rect::new(x0, y1, x1, y0))
    } else {
        None
    }
}

/// Draws the taps and straps into the routed cell, each strap down to the
/// main vss track; refuses any that clashes with another net.
pub fn join(substrate: &Substrate, router: &mut Router, routed: &Routed) -> Result<()> {
    let channel = routed.channel_of.get("vss");
    let Some(track) = routed.tracks.iter().find(|t| t.net == "vss" && Some(&t.channel) == channel) else { bail!("vss has no main track for the substrate straps") };
    let track = track.rect;
    let mut shapes = substrate.shapes.clone();
    for drop in &substrate.drops {
        let strap = Rect::new(drop.x0, track.y0, drop.x1, drop.y1);
        shapes.push((METAL4, strap));
        shapes.extend(cut_array(VIA3, &Rect::new(drop.x0, track.y0, drop.x1, track.y1)));
        if drop.x0 < track.x0 || drop.x1 > track.x1 {
            shapes.push((METAL3, Rect::new(drop.x0.min(track.x0), track.y0, drop.x1.max(track.x1), track.y1)));
        }
    }
    // A vss stub that comes down inside a strap has its own cut to the track
    // already, so the strap's cuts next to it are left out.
    let own_cut = |layer: Layer, rect: &Rect| VIAS.contains(&layer) && router.shapes.near(layer, rect, 300).any(|d| d.layer == layer && d.net.as_deref() == Some("vss") && (d.rect.touches(rect) || d.rect.gap(rect) < 300));
    shapes.retain(|(layer, rect)| !own_cut(*layer, rect));

    // A pad is widened onto a vss wire that passes it closer than the metal
    // space, because the gap between them would be a notch.
    for (layer, rect) in shapes.iter_mut().filter(|(layer, _)| level(*layer).is_some_and(|l| l >= 2)) {
        let space = spacing(*layer);
        while let Some(fill) = router.shapes.near(*layer, rect, space).filter(|d| d.layer == *layer && d.net.as_deref() == Some("vss") && !d.rect.touches(rect) && d.rect.gap(rect) < space).find_map(|d| bridge(rect, &d.rect, space)) {
            *rect = rect.union(&fill);
        }
    }
    let conductors: Vec<(Layer, Rect)> = shapes.iter().copied().filter(|(layer, _)| level(*layer).map_or(VIAS.contains(layer), |l| l >= 2)).collect();
    if !router.all_free(&conductors, "vss", &ShapeIndex::new()) {
        let blocked = conductors.iter().find(|s| !router.all_free(&[**s], "vss", &ShapeIndex::new())).map(|(l, r)| format!("{l:?} {r:?}")).unwrap_or_default();
        bail!("a substrate tap or ring strap clashes with another net's wiring at {blocked}");
    }
    router.shapes.extend(shapes.into_iter().map(|(layer, rect)| Drawn { layer, rect, net: Some("vss".to_string()) }));
    Ok(())
}

/// Shapes of the taps and quad straps whose mirror image about x = 0 is missing.
pub fn misfits(substrate: &Substrate, plan: &Floorplan) -> Vec<String> {
    let bias = |r: &Rect| plan.bias_rings.iter().any(|outer| r.touches(&outer.grow(BIAS_FLANGE)));
    let mut found = Vec::new();
    for (layer, rect) in substrate.shapes.iter().filter(|(_, r)| !bias(r)) {
        let image = rect.mirrored();
        if !substrate.shapes.iter().any(|(l, r)| l == layer && *r == image) {
            found.push(format!("{layer:?} {rect:?} has no mirror image"));
        }
    }
    found
}

// ---- Tap distance -----------------------------------------------------------

fn distance(x: f64, y: f64, r: &Rect) -> f64 {
    let dx = (r.x0 as f64 - x).max(x - r.x1 as f64).max(0.0);
    let dy = (r.y0 as f64 - y).max(y - r.y1 as f64).max(0.0);
    dx.hypot(dy)
}

fn nearest(x: f64, y: f64, taps: &[Rect]) -> f64 {
    taps.iter().map(|t| distance(x, y, t)).fold(f64::INFINITY, f64::min)
}

/// Worst distance (nm) from a point of any device outline to its nearest tap,
/// and that point, found to within `TOLERANCE` by halving each outline until
/// no part of it can hold a farther point.
pub fn worst_distance(devices: &[Rect], taps: &[Rect]) -> Result<(f64, (f64, f64))> {
    const TOLERANCE: f64 = 2.0;
    if devices.is_empty() {
        bail!("no device outlines to measure the tap distance from");
    }
    if taps.is_empty() {
        bail!("no substrate taps to measure the distance to");
    }
    let mut worst = (-1.0, (0.0, 0.0));
    let mut cells: Vec<(f64, f64, f64, f64)> = devices.iter().map(|r| (r.x0 as f64, r.y0 as f64, r.x1 as f64, r.y1 as f64)).collect();
    while let Some((x0, y0, x1, y1)) = cells.pop() {
        let corners = [(x0, y0), (x1, y0), (x0, y1), (x1, y1)];
        let (cx, cy) = ((x0 + x1) / 2.0, (y0 + y1) / 2.0);
        for (x, y) in corners.into_iter().chain([(cx, cy)]) {
            let d = nearest(x, y, taps);
            if d > worst.0 {
                worst = (d, (x, y));
            }
        }
        // a farther point in the cell is at most half its diagonal from the centre
        let bound = nearest(cx, cy, taps) + (x1 - x0).hypot(y1 - y0) / 2.0;
        if bound > worst.0 + TOLERANCE {
            cells.extend([(x0, y0, cx, cy), (cx, y0, x1, cy), (x0, cy, cx, y1), (cx, cy, x1, y1)]);
        }
    }
    Ok(worst)
}

/// Activ of a closed ring, side by side.
fn ring_sides(outer: &Rect) -> [Rect; 4] {
    let inner = outer.grow(-RING_WIDTH);
    [
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
}

/// Every tap of the cell, rings included.
pub fn all_taps(plan: &Floorplan, substrate: &Substrate) -> Vec<Rect> {
    let mut taps = substrate.taps.clone();
    for outer in std::iter::once(&plan.ring).chain(&plan.bias_rings) {
        taps.extend(ring_sides(outer));
    }
    taps
}

/// The worst tap distance under every placed device (nm); fails past TAP_REACH.
pub fn check(plan: &Floorplan, substrate: &Substrate) -> Result<f64> {
    let devices: Vec<Rect> = plan.placed.iter().map(|p| p.bbox).collect();
    let (worst, (x, y)) = worst_distance(&devices, &all_taps(plan, substrate))?;
    if worst > TAP_REACH as f64 {
        let under = |p: &&Placed| (p.bbox.x0 as f64..=p.bbox.x1 as f64).contains(&x) && (p.bbox.y0 as f64..=p.bbox.y1 as f64).contains(&y);
        let name = plan.placed.iter().find(under).map_or("?", |p| p.name.as_str());
        bail!("{name}: the substrate at ({:.3}, {:.3}) um is {:.3} um from the nearest tap, over the {:.1} um limit", x / 1000.0, y / 1000.0, worst / 1000.0, TAP_REACH as f64 / 1000.0);
    }
    Ok(worst)
}

#[cfg(test)]
mod tests {
    use super::*;

    const SPACE: i64 = 240;

    const LIMIT: f64 = TAP_REACH as f64;

    #[test]
    fn point_just_past_the_reach_fails() {
        let tap = Rect::new(0, 0, 1000, 600);
        let device = |far: i64| Rect::new(2000, 0, 1000 + far, 600);
        let (near, _) = worst_distance(&[device(TAP_REACH - 10)], &[tap]).unwrap();
        assert!((near - (LIMIT - 10.0)).abs() <= 2.0, "{near}");
        let (past, (x, _)) = worst_distance(&[device(TAP_REACH + 10)], &[tap]).unwrap();
        assert!(past > LIMIT && (past - (LIMIT + 10.0)).abs() <= 2.0, "{past}");
        assert_eq!(x, 1000.0 + LIMIT + 10.0);
    }

    #[test]
    fn worst_point_is_inside_an_outline() {
        // taps left and right of a square: the worst points lie midway between them
        let taps = [Rect::new(-600, 0, 0, 30_000), Rect::new(30_000, 0, 30_600, 30_000)];
        let (worst, (x, _)) = worst_distance(&[Rect::new(0, 0, 30_000, 30_000)], &taps).unwrap();
        assert!((worst - 15_000.0).abs() <= 2.0, "{worst}");
        assert!((x - 15_000.0).abs() <= 2.0);
    }

    #[test]
    fn worst_device_in_either_order() {
        let tap = Rect::new(0, 0, 600, 600);
        let near = Rect::new(1000, 0, 5000, 600);
        let far = Rect::new(0, 5000, 600, 9000);
        let a = worst_distance(&[near, far], &[tap]).unwrap();
        let b = worst_distance(&[far, near], &[tap]).unwrap();
        assert!((a.0 - 8400.0).abs() <= 2.0 && (b.0 - 8400.0).abs() <= 2.0, "{a:?} {b:?}");
        // and the nearest of two taps, in either order
        let second = Rect::new(0, 9600, 600, 10_000);
        let c = worst_distance(&[far], &[tap, second]).unwrap();
        let d = worst_distance(&[far], &[second, tap]).unwrap();
        assert!((c.0 - 4500.0).abs() <= 2.0 && (d.0 - 4500.0).abs() <= 2.0, "{c:?} {d:?}");
    }

    #[test]
    fn missing_taps_or_devices_fail() {
        assert!(worst_distance(&[Rect::new(0, 0, 100, 100)], &[]).is_err());
        assert!(worst_distance(&[], &[Rect::new(0, 0, 100, 100)]).is_err());
    }

    #[test]
    fn contacts_stay_inside_their_tap() {
        for area in [Rect::new(0, 0, 20_000, 600), Rect::new(0, 0, 2000, 36_000), Rect::new(0, 0, 400, 400)] {
            let cuts = contacts(&area);
            assert!(!cuts.is_empty());
            for (_, cut) in &cuts {
                assert!(area.grow(-70).contains(cut), "{cut:?} in {area:?}");
            }
        }
    }

    #[test]
    fn contacts_stay_on_the_grid() {
        for area in [Rect::new(34_325, 0, 126_890, 600), Rect::new(-126_890, 3, -34_325, 603)] {
            for (_, cut) in contacts(&area) {
                assert!([cut.x0, cut.y0, cut.x1, cut.y1].iter().all(|v| v % 5 == 0), "{cut:?} in {area:?}");
            }
        }
    }

    #[test]
    fn bridge_fills_a_gap_side_by_side_in_either_order() {
        let pad = Rect::new(0, 0, 4000, 600);
        let wire = Rect::new(4230, -5000, 4530, 5000);
        let fill = Rect::new(4000, 0, 4230, 600);
        assert_eq!(bridge(&pad, &wire, SPACE), Some(fill));
        assert_eq!(bridge(&wire, &pad, SPACE), Some(fill));
        let above = Rect::new(1000, 830, 1300, 5000);
        assert_eq!(bridge(&pad, &above, SPACE), Some(Rect::new(1000, 600, 1300, 830)));
        assert_eq!(bridge(&above, &pad, SPACE), Some(Rect::new(1000, 600, 1300, 830)));
    }

    #[test]
    fn bridge_needs_a_face_of_the_metal_space() {
        let pad = Rect::new(0, 0, 4000, 600);
        let short = |overlap: i64| Rect::new(4100, 600 - overlap, 4400, 5000);
        assert!(bridge(&pad, &short(SPACE), SPACE).is_some());
        assert!(bridge(&pad, &short(SPACE - 10), SPACE).is_none());
        // corner to corner there is nothing to fill
        assert!(bridge(&pad, &Rect::new(4100, 700, 4400, 5000), SPACE).is_none());
    }

    #[test]
    fn rows_split_where_boxes_do_not_overlap() {
        let boxes = [Rect::new(0, 0, 10, 100), Rect::new(20, 50, 30, 60), Rect::new(0, -200, 10, -100)];
        let found = rows(&boxes);
        assert_eq!(found, vec![Rect::new(0, 0, 30, 100), Rect::new(0, -200, 10, -100)]);
    }
}
