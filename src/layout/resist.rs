// ----------------------------------------------------------------------------
// resist.rs  Resistor network of every net from the drawn shapes
// ----------------------------------------------------------------------------

use std::cell::OnceCell;
use std::collections::BTreeMap;

use anyhow::{bail, Result};

use super::connect::find;
use super::geom::*;

// ---- Kit resistances (Magic nominal rules) ----------------------------------

/// Sheet resistance of a metal (ohm per square).
pub fn sheet(layer: Layer) -> Option<f64> {
    match layer {
        METAL1 => Some(0.110),
        METAL2 | METAL3 | METAL4 | METAL5 => Some(0.088),
        TOPMETAL1 => Some(0.018),
        TOPMETAL2 => Some(0.011),
        _ => None,
    }
}

/// Resistance of one cut (ohm) and the metals below and above it.
pub fn cut(layer: Layer) -> Option<(f64, Layer, Layer)> {
    match layer {
        VIA1 => Some((9.0, METAL1, METAL2)),
        VIA2 => Some((9.0, METAL2, METAL3)),
        VIA3 => Some((9.0, METAL3, METAL4)),
        VIA4 => Some((9.0, METAL4, METAL5)),
        TOPVIA1 => Some((2.2, METAL5, TOPMETAL1)),
        TOPVIA2 => Some((1.1, TOPMETAL1, TOPMETAL2)),
        _ => None,
    }
}

/// Spacing of the nodes laid along a pin's shapes, so that an even spread of
/// current over the nodes stands for an even spread over the shape.
const PIN_STEP: i64 = 500;
const PIN_NODES_MIN: i64 = 4;
const PIN_NODES_MAX: i64 = 40;

// ---- Shapes -----------------------------------------------------------------

/// A metal or cut shape of the top cell.
#[derive(Debug, Clone, PartialEq)]
pub struct Conductor {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
    /// Pin that the shape belongs to, such as Q1a.c or "pin a_p".
    pub pin: Option<String>,
    /// Part of the net's main Metal3 track.
    pub track: bool,
}

impl Conductor {
    pub fn wire(layer: Layer, rect: Rect) -> Conductor {
        Conductor { layer, rect, net: None, pin: None, track: false }
    }
}

/// A pin at one point of a net, such as a label.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub pin: String,
    pub net: String,
    pub layer: Layer,
    pub x: i64,
    pub y: i64,
}

fn overlap(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
}

fn joined(a: &Conductor, b: &Conductor) -> bool {
    if !a.rect.touches(&b.rect) {
        return false;
    }
    if a.layer == b.layer {
        return true;
    }
    let through = |via: &Conductor, metal: &Conductor| match cut(via.layer) {
        Some((_, below, above)) => (metal.layer == below || metal.layer == above) && overlap(&via.rect, &metal.rect),
        None => false,
    };
    through(a, b) || through(b, a)
}

/// Drops repeated shapes, keeping the pin and track marks of every copy.
pub fn dedupe(list: Vec<Conductor>) -> Vec<Conductor> {
    let mut out: Vec<Conductor> = Vec::new();
    let mut seen: BTreeMap<(Layer, i64, i64, i64, i64), usize> = BTreeMap::new();
    for c in list {
        let key = (c.layer, c.rect.x0, c.rect.y0, c.rect.x1, c.rect.y1);
        match seen.get(&key) {
            Some(&k) => {
                let kept = &mut out[k];
                kept.track |= c.track;
                if kept.pin.is_none() {
                    kept.pin = c.pin;
                }
                if kept.net.is_none() {
                    kept.net = c.net;
                }
            }
            None => {
                seen.insert(key, out.len());
                out.push(c);
            }
        }
    }
    out
}

/// Gives every shape the net of the conductors that it touches. Shapes joined
/// to no named conductor keep no net.
pub fn assign_nets(list: &mut [Conductor]) -> Result<()> {
    let n = list.len();
    let mut parent: Vec<usize> = (0..n).collect();
    let mut order: Vec<usize> = (0..n).collect();
    order.sort_by_key(|&k| list[k].rect.x0);
    // sweep along x, so that only shapes whose x ranges meet are compared
    for (position, &i) in order.iter().enumerate() {
        for &j in &order[position + 1..] {
            if list[j].rect.x0 > list[i].rect.x1 {
                break;
            }
            if joined(&list[i], &list[j]) {
                let (a, b) = (find(&mut parent, i), find(&mut parent, j));
                if a != b {
                    parent[a] = b;
                }
            }
        }
    }
    let mut net_of: BTreeMap<usize, String> = BTreeMap::new();
    for k in 0..n {
        if let Some(net) = list[k].net.clone() {
            let root = find(&mut parent, k);
            if let Some(other) = net_of.get(&root) {
                if *other != net {
                    bail!("nets {other} and {net} are joined by the drawn shapes");
                }
            }
            net_of.insert(root, net);
        }
    }
    for k in 0..n {
        let root = find(&mut parent, k);
        if let Some(net) = net_of.get(&root) {
            list[k].net = Some(net.clone());
        }
    }
    Ok(())
}

// ---- Pieces of one layer ----------------------------------------------------

#[derive(Debug, Clone, Copy)]
struct Piece {
    rect: Rect,
    origin: usize,
}

fn horizontal(r: &Rect) -> bool {
    r.width() >= r.height()
}

/// Width across the axis.
fn across(r: &Rect) -> i64 {
    if horizontal(r) { r.height() } else { r.width() }
}

/// True when `cover` spans the whole width of `piece` across its axis.
fn spans(cover: &Rect, piece: &Rect) -> bool {
    if horizontal(piece) {
        cover.y0 <= piece.y0 && cover.y1 >= piece.y1
    } else {
        cover.x0 <= piece.x0 && cover.x1 >= piece.x1
    }
}

/// What is left of `piece` along its axis outside `cover`.
fn clip(piece: &Rect, cover: &Rect) -> Vec<Rect> {
    let mut parts = Vec::new();
    if horizontal(piece) {
        if cover.x0 > piece.x0 {
            parts.push(Rect::new(piece.x0, piece.y0, cover.x0.min(piece.x1), piece.y1));
        }
        if cover.x1 < piece.x1 {
            parts.push(Rect::new(cover.x1.max(piece.x0), piece.y0, piece.x1, piece.y1));
        }
    } else {
        if cover.y0 > piece.y0 {
            parts.push(Rect::new(piece.x0, piece.y0, piece.x1, cover.y0.min(piece.y1)));
        }
        if cover.y1 < piece.y1 {
            parts.push(Rect::new(piece.x0, cover.y1.max(piece.y0), piece.x1, piece.y1));
        }
    }
    parts.retain(|r| r.width() > 0 && r.height() > 0);
    parts
}

/// Overlapping shapes of one layer cut back so that no area is counted twice
/// where one shape crosses the whole width of another. Pin shapes are never
/// cut by wires; shapes that overlap in any other way keep their overlap, which
/// becomes a joint.
fn untangle(shapes: Vec<Piece>, is_pin: &dyn Fn(usize) -> bool) -> Result<Vec<Piece>> {
    const STEPS: usize = 200_000;
    let mut queue: std::collections::VecDeque<Piece> = shapes.into();
    let mut done: Vec<Piece> = Vec::new();
    let mut steps = 0;
    'next: while let Some(p) = queue.pop_front() {
        steps += 1;
        if steps > STEPS {
            bail!("overlapping shapes still cut after {STEPS} steps");
        }
        for k in 0..done.len() {
            let q = done[k];
            if !overlap(&p.rect, &q.rect) {
                continue;
            }
            if q.rect.contains(&p.rect) && !(is_pin(p.origin) && !is_pin(q.origin)) {
                continue 'next;
            }
            let p_pin = is_pin(p.origin);
            let q_pin = is_pin(q.origin);
            let cut_p = spans(&q.rect, &p.rect) && (!p_pin || q_pin);
            let cut_q = spans(&p.rect, &q.rect) && (!q_pin || p_pin);
            let take_q = cut_q && (!cut_p || (p_pin && !q_pin) || across(&q.rect) < across(&p.rect));
            if take_q {
                done.swap_remove(k);
                for part in clip(&q.rect, &p.rect) {
                    queue.push_back(Piece { rect: part, origin: q.origin });
                }
                queue.push_front(p);
                continue 'next;
            }
            if cut_p {
                for part in clip(&p.rect, &q.rect) {
                    queue.push_back(Piece { rect: part, origin: p.origin });
                }
                continue 'next;
            }
        }
        done.push(p);
    }
    Ok(done)
}

fn along(r: &Rect, x: i64, y: i64) -> i64 {
    if horizontal(r) { x.clamp(r.x0, r.x1) } else { y.clamp(r.y0, r.y1) }
}

fn point_at(r: &Rect, t: i64) -> (i64, i64) {
    if horizontal(r) { (t, r.centre().1) } else { (r.centre().0, t) }
}

// ---- Network ----------------------------------------------------------------

/// One node of a net: a place on one piece, in top-cell nm.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Node {
    pub layer: Layer,
    pub x: i64,
    pub y: i64,
}

/// A node of a net with the resistance to it from a set of pins.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Reach {
    pub node: Node,
    /// Width of the widest piece that the node sits on.
    pub width: i64,
    pub ohm: f64,
}

struct Factor {
    /// Lower triangle of the grounded Laplacian's Cholesky factor, row-major.
    lower: Vec<f64>,
    /// Node to row; the ground node has none.
    row: Vec<Option<usize>>,
    size: usize,
    /// Diagonal of the grounded Laplacian's inverse, by row.
    inverse_diagonal: OnceCell<Vec<f64>>,
}

struct Component {
    nodes: Vec<usize>,
    factor: OnceCell<Factor>,
}

struct NetGraph {
    nodes: Vec<Node>,
    widths: Vec<i64>,
    /// Resistors (node, node, ohm).
    edges: Vec<(usize, usize, f64)>,
    /// Nodes of each pin with the length of shape that each stands for.
    pins: BTreeMap<String, Vec<(usize, f64)>>,
    track: Vec<usize>,
    component_of: Vec<usize>,
    components: Vec<Component>,
}

/// The resistor network of every net.
pub struct Network {
    nets: BTreeMap<String, NetGraph>,
}

/// Spread of unit current over a set of pins, by node.
type Spread = BTreeMap<usize, f64>;

impl Network {
    /// Builds one network per net from shapes that carry their nets, as
    /// assign_nets leaves them. Shapes without a net are left out.
    pub fn new(conductors: &[Conductor], points: &[Point]) -> Result<Network> {
        let mut by_net: BTreeMap<&str, Vec<usize>> = BTreeMap::new();
        for (k, c) in conductors.iter().enumerate() {
            if let Some(net) = &c.net {
                if sheet(c.layer).is_some() || cut(c.layer).is_some() {
                    by_net.entry(net.as_str()).or_default().push(k);
                }
            }
        }
        let mut nets = BTreeMap::new();
        for (net, list) in by_net {
            let here: Vec<&Point> = points.iter().filter(|p| p.net == net).collect();
            nets.insert(net.to_string(), net_graph(net, conductors, &list, &here)?);
        }
        for p in points {
            if !nets.contains_key(&p.net) {
                bail!("pin {}: net {} has no shapes", p.pin, p.net);
            }
        }
        Ok(Network { nets })
    }

    pub fn nets(&self) -> Vec<&str> {
        self.nets.keys().map(|n| n.as_str()).collect()
    }

    /// Pins of a net, in name order.
    pub fn pins(&self, net: &str) -> Vec<&str> {
        self.nets.get(net).map(|g| g.pins.keys().map(|p| p.as_str()).collect()).unwrap_or_default()
    }

    fn graph(&self, net: &str) -> Result<&NetGraph> {
        match self.nets.get(net) {
            Some(g) => Ok(g),
            None => bail!("net {net} has no shapes"),
        }
    }

    /// Resistance between two sets of pins of a net, with unit current spread
    /// evenly over the shapes of each set.
    pub fn resistance(&self, net: &str, from: &[&str], to: &[&str]) -> Result<f64> {
        let g = self.graph(net)?;
        let a = g.spread(from)?;
        let b = g.spread(to)?;
        let component = g.common(net, &a, &b)?;
        let mut drive = a.clone();
        for (node, w) in &b {
            *drive.entry(*node).or_insert(0.0) -= w;
        }
        let factor = g.factor(component)?;
        let x = factor.solve(&drive);
        settled(drive.iter().map(|(node, w)| w * factor.value(&x, *node)).sum::<f64>(), net)
    }

    /// Resistance from each pin of `pins` to each other, as a matrix.
    pub fn matrix(&self, net: &str, pins: &[Vec<&str>]) -> Result<Vec<Vec<f64>>> {
        let g = self.graph(net)?;
        let spreads = pins.iter().map(|p| g.spread(p)).collect::<Result<Vec<_>>>()?;
        let n = spreads.len();
        let mut out = vec![vec![0.0; n]; n];
        if n < 2 {
            return Ok(out);
        }
        let component = g.common(net, &spreads[0], &spreads[1])?;
        for s in &spreads[2..] {
            g.common(net, &spreads[0], s)?;
        }
        let factor = g.factor(component)?;
        let solved: Vec<Vec<f64>> = spreads.iter().map(|s| factor.solve(s)).collect();
        let dot = |s: &Spread, x: &Vec<f64>| s.iter().map(|(node, w)| w * factor.value(x, *node)).sum::<f64>();
        for i in 0..n {
            for j in 0..n {
                if i != j {
                    let r = dot(&spreads[i], &solved[i]) - 2.0 * dot(&spreads[i], &solved[j]) + dot(&spreads[j], &solved[j]);
                    out[i][j] = settled(r, net)?;
                }
            }
        }
        Ok(out)
    }

    /// The node of the net's track with the least resistance from a set of
    /// pins, and that resistance.
    pub fn landing(&self, net: &str, from: &[&str]) -> Result<(Node, f64)> {
        let g = self.graph(net)?;
        let a = g.spread(from)?;
        let Some(first) = a.keys().next() else { bail!("{}: no nodes", from.join("+")) };
        let component = g.component_of[*first];
        let factor = g.factor(component)?;
        let x = factor.solve(&a);
        let self_term: f64 = a.iter().map(|(node, w)| w * factor.value(&x, *node)).sum();
        let mut best: Option<(usize, f64)> = None;
        for &k in g.track.iter().filter(|&&k| g.component_of[k] == component) {
            let r = settled(self_term - 2.0 * factor.value(&x, k) + factor.diagonal(k), net)?;
            if best.is_none_or(|(_, least)| r < least) {
                best = Some((k, r));
            }
        }
        match best {
            Some((k, r)) => Ok((g.nodes[k], r)),
            None => bail!("net {net}: no track node is joined to {}", from.join("+")),
        }
    }

    /// Resistance from a set of pins to every node of their component, with
    /// unit current spread evenly over the pins' shapes.
    pub fn reach(&self, net: &str, from: &[&str]) -> Result<Vec<Reach>> {
        let g = self.graph(net)?;
        let a = g.spread(from)?;
        let Some(first) = a.keys().next() else { bail!("{}: no nodes", from.join("+")) };
        let component = g.component_of[*first];
        let factor = g.factor(component)?;
        let x = factor.solve(&a);
        let self_term: f64 = a.iter().map(|(node, w)| w * factor.value(&x, *node)).sum();
        let diagonal = factor.diagonals();
        let mut out = Vec::new();
        for &k in &g.components[component].nodes {
            let own = factor.row[k].map(|r| diagonal[r]).unwrap_or(0.0);
            let ohm = settled(self_term - 2.0 * factor.value(&x, k) + own, net)?;
            out.push(Reach { node: g.nodes[k], width: g.widths[k], ohm });
        }
        Ok(out)
    }
}

impl NetGraph {
    fn spread(&self, pins: &[&str]) -> Result<Spread> {
        let mut spread = Spread::new();
        for pin in pins {
            let Some(list) = self.pins.get(*pin) else { bail!("pin {pin} is not on this net") };
            for (node, w) in list {
                *spread.entry(*node).or_insert(0.0) += w;
            }
        }
        let total: f64 = spread.values().sum();
        if spread.is_empty() || total <= 0.0 {
            bail!("pins {} have no nodes", pins.join("+"));
        }
        for w in spread.values_mut() {
            *w /= total;
        }
        Ok(spread)
    }

    /// The one component that holds both spreads.
    fn common(&self, net: &str, a: &Spread, b: &Spread) -> Result<usize> {
        let first = self.component_of[*a.keys().next().expect("spread has nodes")];
        if a.keys().chain(b.keys()).any(|&k| self.component_of[k] != first) {
            bail!("net {net}: the network has no path between its pins (a fault of the model, as the layout check joins every net)");
        }
        Ok(first)
    }

    fn factor(&self, component: usize) -> Result<&Factor> {
        let c = &self.components[component];
        if let Some(f) = c.factor.get() {
            return Ok(f);
        }
        let f = factorise(&c.nodes, &self.edges, self.nodes.len())?;
        Ok(c.factor.get_or_init(|| f))
    }
}

#[allow(clippy::needless_range_loop)]
fn factorise(nodes: &[usize], edges: &[(usize, usize, f64)], total: usize) -> Result<Factor> {
    let mut row = vec![None; total];
    // the last node of the component is ground
    let size = nodes.len() - 1;
    for (k, &node) in nodes[..size].iter().enumerate() {
        row[node] = Some(k);
    }
    let mut a = vec![0.0; size * size];
    for &(i, j, ohm) in edges {
        let g = 1.0 / ohm;
        let (ri, rj) = (row[i], row[j]);
        if let Some(ri) = ri {
            a[ri * size + ri] += g;
        }
        if let Some(rj) = rj {
            a[rj * size + rj] += g;
        }
        if let (Some(ri), Some(rj)) = (ri, rj) {
            a[ri * size + rj] -= g;
            a[rj * size + ri] -= g;
        }
    }
    for j in 0..size {
        let mut d = a[j * size + j];
        for k in 0..j {
            d -= a[j * size + k] * a[j * size + k];
        }
        if d <= 0.0 {
            bail!("the grounded network is singular");
        }
        let d = d.sqrt();
        a[j * size + j] = d;
        for i in j + 1..size {
            let mut s = a[i * size + j];
            let (ri, rj) = (&a[i * size..i * size + j], &a[j * size..j * size + j]);
            for k in 0..j {
                s -= ri[k] * rj[k];
            }
            a[i * size + j] = s / d;
        }
    }
    Ok(Factor { lower: a, row, size, inverse_diagonal: OnceCell::new() })
}

impl Factor {
    /// Voltages for a set of injected currents, ground at zero.
    fn solve(&self, drive: &Spread) -> Vec<f64> {
        let n = self.size;
        let mut b = vec![0.0; n];
        for (node, w) in drive {
            if let Some(r) = self.row[*node] {
                b[r] += w;
            }
        }
        for i in 0..n {
            let mut s = b[i];
            let row = &self.lower[i * n..i * n + i];
            for k in 0..i {
                s -= row[k] * b[k];
            }
            b[i] = s / self.lower[i * n + i];
        }
        for i in (0..n).rev() {
            let mut s = b[i];
            for k in i + 1..n {
                s -= self.lower[k * n + i] * b[k];
            }
            b[i] = s / self.lower[i * n + i];
        }
        b
    }

    fn value(&self, x: &[f64], node: usize) -> f64 {
        self.row[node].map(|r| x[r]).unwrap_or(0.0)
    }

    /// Voltage at a node for unit current into it.
    fn diagonal(&self, node: usize) -> f64 {
        let Some(r) = self.row[node] else { return 0.0 };
        let n = self.size;
        let mut y = vec![0.0; n];
        y[r] = 1.0 / self.lower[r * n + r];
        for i in r + 1..n {
            let row = &self.lower[i * n..i * n + i];
            let s: f64 = (r..i).map(|k| row[k] * y[k]).sum();
            y[i] = -s / self.lower[i * n + i];
        }
        y.iter().map(|v| v * v).sum()
    }

    /// Every diagonal term of the inverse, each the squared norm of one column
    /// of the factor's inverse, in about half the work of the factorisation.
    fn diagonals(&self) -> &[f64] {
        self.inverse_diagonal.get_or_init(|| {
            let n = self.size;
            let mut out = vec![0.0; n];
            let mut y = vec![0.0; n];
            for r in 0..n {
                y[r] = 1.0 / self.lower[r * n + r];
                let mut sum = y[r] * y[r];
                for i in r + 1..n {
                    let row = &self.lower[i * n..i * n + i];
                    let s: f64 = row[r..i].iter().zip(&y[r..i]).map(|(l, v)| l * v).sum();
                    y[i] = -s / self.lower[i * n + i];
                    sum += y[i] * y[i];
                }
                out[r] = sum;
            }
            out
        })
    }
}

// ---- One net ----------------------------------------------------------------

fn net_graph(net: &str, conductors: &[Conductor], list: &[usize], points: &[&Point]) -> Result<NetGraph> {
    let is_pin = |k: usize| conductors[k].pin.is_some();
    let tracks: Vec<Rect> = list.iter().map(|&k| &conductors[k]).filter(|c| c.track).map(|c| c.rect).collect();

    // metal pieces, pins first so that they stay whole
    let mut by_layer: BTreeMap<Layer, Vec<Piece>> = BTreeMap::new();
    let mut ordered: Vec<usize> = list.iter().copied().filter(|&k| sheet(conductors[k].layer).is_some()).collect();
    ordered.sort_by_key(|&k| (!is_pin(k), !conductors[k].track));
    for k in ordered {
        by_layer.entry(conductors[k].layer).or_default().push(Piece { rect: conductors[k].rect, origin: k });
    }
    let mut pieces: Vec<(Layer, Piece)> = Vec::new();
    for (layer, shapes) in by_layer {
        pieces.extend(untangle(shapes, &is_pin)?.into_iter().map(|p| (layer, p)));
    }

    // places on each piece
    let mut places: Vec<Vec<i64>> = vec![Vec::new(); pieces.len()];
    let mut links: Vec<((usize, i64), (usize, i64), f64)> = Vec::new();
    let mut merges: Vec<((usize, i64), (usize, i64))> = Vec::new();

    // joints between pieces of one layer
    let mut order: Vec<usize> = (0..pieces.len()).collect();
    order.sort_by_key(|&k| pieces[k].1.rect.x0);
    for (position, &i) in order.iter().enumerate() {
        for &j in &order[position + 1..] {
            let (a, b) = (&pieces[i], &pieces[j]);
            if b.1.rect.x0 > a.1.rect.x1 {
                break;
            }
            if a.0 != b.0 || !a.1.rect.touches(&b.1.rect) {
                continue;
            }
            let (ra, rb) = (a.1.rect, b.1.rect);
            let x = (ra.x0.max(rb.x0) + ra.x1.min(rb.x1)) / 2;
            let y = (ra.y0.max(rb.y0) + ra.y1.min(rb.y1)) / 2;
            let (ta, tb) = (along(&ra, x, y), along(&rb, x, y));
            places[i].push(ta);
            places[j].push(tb);
            merges.push(((i, ta), (j, tb)));
        }
    }

    // cuts, lumped where they sit at the same place along both pieces that they join
    let mut groups: BTreeMap<(usize, usize, i64, i64), (f64, usize)> = BTreeMap::new();
    for &k in list {
        let c = &conductors[k];
        let Some((ohm, below, above)) = cut(c.layer) else { continue };
        let (cx, cy) = c.rect.centre();
        let host = |layer: Layer| {
            let mut best: Option<(usize, i64, bool)> = None;
            for (p, (l, piece)) in pieces.iter().enumerate() {
                if *l != layer || !overlap(&piece.rect, &c.rect) {
                    continue;
                }
                let r = piece.rect;
                let inside = r.x0 <= cx && cx <= r.x1 && r.y0 <= cy && cy <= r.y1;
                let area = (r.x1.min(c.rect.x1) - r.x0.max(c.rect.x0)) * (r.y1.min(c.rect.y1) - r.y0.max(c.rect.y0));
                if best.is_none_or(|(_, a, i)| (inside, area) > (i, a)) {
                    best = Some((p, area, inside));
                }
            }
            best.map(|(p, _, _)| p)
        };
        let (Some(low), Some(high)) = (host(below), host(above)) else { continue };
        let (tl, th) = (along(&pieces[low].1.rect, cx, cy), along(&pieces[high].1.rect, cx, cy));
        groups.entry((low, high, tl, th)).or_insert((ohm, 0)).1 += 1;
    }
    for ((low, high, tl, th), (ohm, count)) in groups {
        places[low].push(tl);
        places[high].push(th);
        links.push(((low, tl), (high, th), ohm / count as f64));
    }

    // pin shapes get nodes along their length
    for (p, (_, piece)) in pieces.iter().enumerate() {
        if !is_pin(piece.origin) {
            continue;
        }
        let r = piece.rect;
        let (t0, t1) = if horizontal(&r) { (r.x0, r.x1) } else { (r.y0, r.y1) };
        let count = ((t1 - t0) / PIN_STEP).clamp(PIN_NODES_MIN, PIN_NODES_MAX);
        for i in 0..count {
            places[p].push(t0 + ((2 * i + 1) * (t1 - t0)) / (2 * count));
        }
    }

    // point pins
    let mut point_places: Vec<(String, usize, i64)> = Vec::new();
    for point in points {
        let host = pieces.iter().position(|(l, piece)| {
            *l == point.layer && piece.rect.x0 <= point.x && point.x <= piece.rect.x1 && piece.rect.y0 <= point.y && point.y <= piece.rect.y1
        });
        let Some(p) = host else { bail!("pin {}: no shape of net {net} under ({}, {})", point.pin, point.x, point.y) };
        let t = along(&pieces[p].1.rect, point.x, point.y);
        places[p].push(t);
        point_places.push((point.pin.clone(), p, t));
    }

    // nodes, with the joints of one layer merged
    let mut index: BTreeMap<(usize, i64), usize> = BTreeMap::new();
    let mut nodes: Vec<Node> = Vec::new();
    for (p, list) in places.iter_mut().enumerate() {
        list.sort();
        list.dedup();
        for &t in list.iter() {
            let (x, y) = point_at(&pieces[p].1.rect, t);
            index.insert((p, t), nodes.len());
            nodes.push(Node { layer: pieces[p].0, x, y });
        }
    }
    let mut parent: Vec<usize> = (0..nodes.len()).collect();
    for (a, b) in &merges {
        let (ra, rb) = (find(&mut parent, index[a]), find(&mut parent, index[b]));
        if ra != rb {
            parent[ra] = rb;
        }
    }
    let mut rep = vec![0; nodes.len()];
    let mut kept: Vec<Node> = Vec::new();
    let mut widths: Vec<i64> = Vec::new();
    let mut new_of_root: BTreeMap<usize, usize> = BTreeMap::new();
    for k in 0..nodes.len() {
        let root = find(&mut parent, k);
        let id = *new_of_root.entry(root).or_insert_with(|| {
            kept.push(nodes[root]);
            widths.push(0);
            kept.len() - 1
        });
        rep[k] = id;
    }
    for ((p, _), &k) in &index {
        let width = &mut widths[rep[k]];
        *width = (*width).max(across(&pieces[*p].1.rect));
    }

    // resistors along each piece and through the cuts
    let mut edges: Vec<(usize, usize, f64)> = Vec::new();
    let mut pins: BTreeMap<String, Vec<(usize, f64)>> = BTreeMap::new();
    let mut track: Vec<usize> = Vec::new();
    for (p, list) in places.iter().enumerate() {
        let (layer, piece) = &pieces[p];
        let rs = sheet(*layer).expect("metal piece");
        let width = across(&piece.rect) as f64;
        for pair in list.windows(2) {
            let (a, b) = (rep[index[&(p, pair[0])]], rep[index[&(p, pair[1])]]);
            if a != b {
                edges.push((a, b, rs * (pair[1] - pair[0]) as f64 / width));
            }
        }
        let origin = &conductors[piece.origin];
        if let Some(pin) = &origin.pin {
            let r = piece.rect;
            let (t0, t1) = if horizontal(&r) { (r.x0, r.x1) } else { (r.y0, r.y1) };
            for (i, &t) in list.iter().enumerate() {
                let lo = if i == 0 { t0 } else { (list[i - 1] + t) / 2 };
                let hi = if i + 1 == list.len() { t1 } else { (list[i + 1] + t) / 2 };
                pins.entry(pin.clone()).or_default().push((rep[index[&(p, t)]], (hi - lo) as f64));
            }
        }
        if *layer == METAL3 && (origin.track || tracks.iter().any(|t| overlap(t, &piece.rect))) {
            track.extend(list.iter().map(|t| rep[index[&(p, *t)]]));
        }
    }
    for (a, b, ohm) in links {
        let (na, nb) = (rep[index[&a]], rep[index[&b]]);
        if na != nb {
            edges.push((na, nb, ohm));
        }
    }
    for (pin, p, t) in point_places {
        pins.entry(pin).or_default().push((rep[index[&(p, t)]], 1.0));
    }
    track.sort();
    track.dedup();

    // connected components
    let n = kept.len();
    let mut parent: Vec<usize> = (0..n).collect();
    for &(a, b, _) in &edges {
        let (ra, rb) = (find(&mut parent, a), find(&mut parent, b));
        if ra != rb {
            parent[ra] = rb;
        }
    }
    let mut component_of = vec![0; n];
    let mut components: Vec<Component> = Vec::new();
    let mut id_of_root: BTreeMap<usize, usize> = BTreeMap::new();
    for k in 0..n {
        let root = find(&mut parent, k);
        let id = *id_of_root.entry(root).or_insert_with(|| {
            components.push(Component { nodes: Vec::new(), factor: OnceCell::new() });
            components.len() - 1
        });
        components[id].nodes.push(k);
        component_of[k] = id;
    }
    Ok(NetGraph { nodes: kept, widths, edges, pins, track, component_of, components })
}


/// A solved resistance, with rounding below zero taken as zero. A value that
/// is not finite fails, since `max` would turn a NaN into a zero that passes
/// every budget.
fn settled(ohm: f64, net: &str) -> Result<f64> {
    if !ohm.is_finite() {
        bail!("net {net}: solved resistance {ohm} is not finite");
    }
    Ok(ohm.max(0.0))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn solved_resistance_that_is_not_finite_fails() {
        assert!(settled(f64::NAN, "n").is_err());
        assert!(settled(f64::INFINITY, "n").is_err());
        assert_eq!(settled(-1e-15, "n").unwrap(), 0.0);
        assert_eq!(settled(1.5, "n").unwrap(), 1.5);
    }

    fn wire(layer: Layer, rect: Rect, pin: Option<&str>) -> Conductor {
        Conductor { layer, rect, net: Some("n".to_string()), pin: pin.map(str::to_string), track: false }
    }

    #[test]
    fn cholesky_of_a_chain() {
        // three 1 ohm resistors in a row, ground at the end
        let edges = vec![(0, 1, 1.0), (1, 2, 1.0), (2, 3, 1.0)];
        let f = factorise(&[0, 1, 2, 3], &edges, 4).unwrap();
        let x = f.solve(&Spread::from([(0, 1.0)]));
        assert!((f.value(&x, 0) - 3.0).abs() < 1e-12);
        assert!((f.diagonal(1) - 2.0).abs() < 1e-12);
        let all = f.diagonals();
        assert_eq!(all.len(), 3);
        for (r, expected) in [3.0, 2.0, 1.0].iter().enumerate() {
            assert!((all[r] - expected).abs() < 1e-12, "row {r}: {}", all[r]);
        }
    }

    #[test]
    fn pieces_are_cut_where_one_crosses_another() {
        let spine = Piece { rect: Rect::new(0, 0, 10_000, 500), origin: 0 };
        let band = Piece { rect: Rect::new(2000, -500, 6000, 1000), origin: 1 };
        let done = untangle(vec![spine, band], &|_| false).unwrap();
        let area: i64 = done.iter().map(|p| p.rect.width() * p.rect.height()).sum();
        assert_eq!(area, 2000 * 500 + 4000 * 1500 + 4000 * 500);
        let mut pinned = untangle(vec![band, spine], &|k| k == 0).unwrap();
        pinned.sort_by_key(|p| p.origin);
        assert_eq!(pinned[0].rect, spine.rect, "a pin shape stays whole");
    }

    #[test]
    fn lone_net_is_its_own_network() {
        let list = vec![wire(METAL1, Rect::new(0, 0, 10_000, 1000), Some("a")), wire(METAL1, Rect::new(20_000, 0, 30_000, 1000), Some("b"))];
        let network = Network::new(&list, &[]).unwrap();
        assert!(network.resistance("n", &["a"], &["b"]).is_err(), "two shapes apart have no path");
    }
}
