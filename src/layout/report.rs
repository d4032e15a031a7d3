// ----------------------------------------------------------------------------
// report.rs  Route report of the top cell against its budgets
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;

use anyhow::{bail, Context, Result};

use super::floorplan::Floorplan;
use super::geom::{Layer, Rect, METAL3};
use super::leaves::Leaf;
use super::resist::{self, Conductor, Network, Point};
use super::route::{is_port, Label, Routed};
use crate::design::Routes;

pub const REPORT: &str = "route_report.md";
pub const ROUTES_CSV: &str = "routes.csv";
pub const HBT_CSV: &str = "hbt_wires.csv";
pub const ROUTES_HEADER: &str = "net,route,from,to,ohm,budget_ohm,ratio";
pub const HBT_HEADER: &str = "half,terminal,net,ohm,x_nm,y_nm";
pub const REACH_CSV: &str = "hbt_reach.csv";
pub const REACH_HEADER: &str = "half,terminal,net,x_nm,y_nm,width_nm,ohm";
pub const PAIRS_CSV: &str = "hbt_pairs.csv";
pub const PAIRS_HEADER: &str = "net,from,to,ohm";

/// Nets with more pins than this list each pin against the net's reference
/// pin instead of every pair.
const PAIRS_MAX: usize = 8;

/// One RF route between two sets of pins.
#[derive(Debug, Clone, PartialEq)]
pub struct RouteLine {
    pub net: String,
    pub route: &'static str,
    pub from: Vec<String>,
    pub to: Vec<String>,
    pub ohm: f64,
    pub budget: Option<f64>,
}

impl RouteLine {
    pub fn ratio(&self) -> Option<f64> {
        self.budget.map(|b| self.ohm / b)
    }
}

/// Wire from one npn13G2 half's terminal strip to its landing on the net's track.
#[derive(Debug, Clone, PartialEq)]
pub struct HbtWire {
    pub half: String,
    pub terminal: String,
    pub net: String,
    pub ohm: f64,
    pub x: i64,
    pub y: i64,
}

/// Resistance from one npn13G2 half's terminal strip to one node of its net.
#[derive(Debug, Clone, PartialEq)]
pub struct HbtReach {
    pub half: String,
    pub terminal: String,
    pub net: String,
    pub x: i64,
    pub y: i64,
    pub width: i64,
    pub ohm: f64,
}

/// Resistance between two npn13G2 terminal strips of one net.
#[derive(Debug, Clone, PartialEq)]
pub struct HbtPair {
    pub net: String,
    pub from: String,
    pub to: String,
    pub ohm: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct NetTable {
    pub net: String,
    pub pins: usize,
    /// Reference pin where each pin is held against one pin only.
    pub reference: Option<String>,
    pub values: Vec<(String, String, f64)>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Report {
    pub routes: Vec<RouteLine>,
    pub wires: Vec<HbtWire>,
    pub reach: Vec<HbtReach>,
    pub pairs: Vec<HbtPair>,
    pub nets: Vec<NetTable>,
    pub budgets: bool,
    /// npn13G2 that the floorplan places for devices of the netlist, and its dummies
    pub hbts_placed: usize,
    pub hbt_dummies: usize,
}

// ---- Shapes and pins --------------------------------------------------------

/// Conductors of the top cell with their nets and pins: leaf terminals placed
/// by their transforms, every drawn wire, cut and ring, the tracks and the pins.
pub fn conductors(plan: &Floorplan, leaves: &BTreeMap<String, Leaf>, routed: &Routed, drawn: &[(Layer, Rect)]) -> Result<Vec<Conductor>> {
    let mut list = Vec::new();
    for p in &plan.placed {
        let Some(leaf) = leaves.get(&p.leaf) else { continue };
        for (name, shapes) in &leaf.terminals {
            for s in shapes {
                list.push(Conductor {
                    layer: s.layer,
                    rect: p.trans.rect(&s.rect),
                    net: p.nets.get(name).cloned(),
                    pin: p.device.as_ref().map(|_| format!("{}.{name}", p.name)),
                    track: false,
                });
            }
        }
    }
    for (layer, rect) in drawn {
        if resist::sheet(*layer).is_some() || resist::cut(*layer).is_some() {
            list.push(Conductor::wire(*layer, *rect));
        }
    }
    for t in &routed.tracks {
        list.push(Conductor { layer: METAL3, rect: t.rect, net: Some(t.net.clone()), pin: None, track: true });
    }
    for (pin, rect) in &routed.pins {
        list.push(Conductor { layer: METAL3, rect: *rect, net: Some(pin.clone()), pin: Some(format!("pin {pin}")), track: false });
    }
    let mut list = resist::dedupe(list);
    resist::assign_nets(&mut list)?;
    Ok(list)
}

/// Label points of the named nets, as pins.
pub fn points(labels: &[Label], named: &[&str]) -> Vec<Point> {
    labels
        .iter()
        .filter(|l| named.contains(&l.text.as_str()))
        .map(|l| Point { pin: format!("label {}", l.text), net: l.text.clone(), layer: METAL3, x: l.x, y: l.y })
        .collect()
}

// ---- Routes -----------------------------------------------------------------

fn budget(routes: Option<&Routes>, route: &str) -> Option<f64> {
    let r = routes?;
    Some(match route {
        "port_pin" => r.port_pin_ohm,
        "port_cc" => r.port_cc_ohm,
        "port_cn" => r.port_cn_ohm,
        "port_rf" => r.port_rf_ohm,
        "port_rl" => r.port_rl_ohm,
        "base_cc" => r.base_cc_ohm,
        "base_rb" => r.base_rb_ohm,
        "emitter" => r.emitter_ohm,
        // an unknown route gets no budget, which the route bench refuses
        _ => return None,
    })
}

/// The RF routes of the BDA as pairs of pin sets, before they are solved.
pub fn route_pins(plan: &Floorplan, leaves: &BTreeMap<String, Leaf>) -> Result<Vec<(String, &'static str, Vec<String>, Vec<String>)>> {
    let devices: Vec<_> = plan.placed.iter().filter(|p| p.device.is_some()).collect();
    let kind = |p: &super::floorplan::Placed| leaves.get(&p.leaf).map(|l| l.kind.clone()).unwrap_or_default();
    let halves: Vec<_> = devices.iter().filter(|p| kind(p) == "npn").collect();
    let terminals_on = |prefix: &str, net: &str| -> Vec<String> {
        devices
            .iter()
            .filter(|p| p.name.starts_with(prefix))
            .flat_map(|p| p.nets.iter().filter(|(_, n)| n.as_str() == net).map(|(t, _)| format!("{}.{t}", p.name)))
            .collect()
    };
    let strips = |terminal: &str, net: &str| -> Vec<String> {
        halves.iter().filter(|p| p.nets.get(terminal).map(|n| n.as_str()) == Some(net)).map(|p| format!("{}.{terminal}", p.name)).collect()
    };

    let mut list = Vec::new();
    let ports = ["a_p", "a_n", "b_p", "b_n"];
    for port in ports {
        let node = strips("c", port);
        if node.is_empty() {
            bail!("port {port} has no npn13G2 collector");
        }
        list.push((port.to_string(), "port_pin", vec![format!("pin {port}")], node.clone()));
        for (route, prefix) in [("port_cc", "CC"), ("port_cn", "CN"), ("port_rf", "RF"), ("port_rl", "RL")] {
            let ends = terminals_on(prefix, port);
            if ends.is_empty() {
                bail!("port {port} has no {prefix} terminal");
            }
            for end in ends {
                list.push((port.to_string(), route, node.clone(), vec![end]));
            }
        }
    }

    // core devices: the ones whose collectors are on a port
    let mut core: BTreeMap<String, Vec<&super::floorplan::Placed>> = BTreeMap::new();
    for h in halves.iter().filter(|h| h.nets.get("c").is_some_and(|n| is_port(n))) {
        core.entry(h.device.clone().unwrap_or_default()).or_default().push(**h);
    }
    let mut bases: Vec<String> = core.values().filter_map(|hs| hs[0].nets.get("b").cloned()).collect();
    bases.sort();
    bases.dedup();
    for base in bases {
        let strip = strips("b", &base);
        for (route, prefix) in [("base_cc", "CC"), ("base_rb", "RB")] {
            let ends = terminals_on(prefix, &base);
            if ends.is_empty() {
                bail!("base net {base} has no {prefix} terminal");
            }
            for end in ends {
                list.push((base.clone(), route, vec![end], strip.clone()));
            }
        }
    }

    let mut by_emitter: BTreeMap<String, Vec<String>> = BTreeMap::new();
    for (device, hs) in &core {
        if let Some(net) = hs[0].nets.get("e") {
            by_emitter.entry(net.clone()).or_default().push(device.clone());
        }
    }
    let emitter_strips = |device: &str| -> Vec<String> {
        core[device].iter().map(|h| format!("{}.e", h.name)).collect()
    };
    for (net, list_of) in &by_emitter {
        let resistors = terminals_on("RE", net);
        if !resistors.is_empty() {
            for device in list_of {
                for end in &resistors {
                    list.push((net.clone(), "emitter", emitter_strips(device), vec![end.clone()]));
                }
            }
        } else if list_of.len() == 2 {
            list.push((net.clone(), "emitter", emitter_strips(&list_of[0]), emitter_strips(&list_of[1])));
        } else {
            bail!("emitter net {net} joins {} devices and no RE", list_of.len());
        }
    }
    Ok(list)
}

// ---- Report -----------------------------------------------------------------

/// Routes by their share of the budget, or by resistance without budgets, the
/// worst first.
pub fn sort_worst_first(lines: &mut [RouteLine]) {
    lines.sort_by(|x, y| {
        let key = |l: &RouteLine| l.ratio().unwrap_or(l.ohm);
        key(y).total_cmp(&key(x)).then_with(|| (&x.net, x.route, &x.to).cmp(&(&y.net, y.route, &y.to)))
    });
}

/// The route with the largest share of its budget, and that share.
pub fn worst(lines: &[RouteLine]) -> Option<(f64, &RouteLine)> {
    lines.iter().filter_map(|l| l.ratio().map(|r| (r, l))).max_by(|a, b| a.0.total_cmp(&b.0))
}

pub fn build(network: &Network, plan: &Floorplan, leaves: &BTreeMap<String, Leaf>, routes: Option<&Routes>) -> Result<Report> {
    let mut lines = Vec::new();
    for (net, route, from, to) in route_pins(plan, leaves)? {
        let a: Vec<&str> = from.iter().map(|s| s.as_str()).collect();
        let b: Vec<&str> = to.iter().map(|s| s.as_str()).collect();
        let ohm = network.resistance(&net, &a, &b).with_context(|| format!("route {route} of {net}"))?;
        lines.push(RouteLine { net, route, from, to, ohm, budget: budget(routes, route) });
    }
    sort_worst_first(&mut lines);

    let mut wires = Vec::new();
    let mut reach = Vec::new();
    let mut strips: BTreeMap<String, Vec<String>> = BTreeMap::new();
    for p in plan.placed.iter().filter(|p| p.device.is_some()) {
        if leaves.get(&p.leaf).map(|l| l.kind.as_str()) != Some("npn") {
            continue;
        }
        for terminal in ["c", "b", "e"] {
            let Some(net) = p.nets.get(terminal) else { bail!("{}: terminal {terminal} has no net", p.name) };
            let pin = format!("{}.{terminal}", p.name);
            strips.entry(net.clone()).or_default().push(pin.clone());
            let (node, ohm) = network.landing(net, &[pin.as_str()]).with_context(|| format!("wire of {pin}"))?;
            wires.push(HbtWire { half: p.name.clone(), terminal: terminal.to_string(), net: net.clone(), ohm, x: node.x, y: node.y });
            for r in network.reach(net, &[pin.as_str()]).with_context(|| format!("reach of {pin}"))? {
                reach.push(HbtReach {
                    half: p.name.clone(),
                    terminal: terminal.to_string(),
                    net: net.clone(),
                    x: r.node.x,
                    y: r.node.y,
                    width: r.width,
                    ohm: r.ohm,
                });
            }
        }
    }

    // strips of one net against each other
    let mut pairs = Vec::new();
    for (net, mut list) in strips {
        if list.len() < 2 {
            continue;
        }
        list.sort();
        let sets: Vec<Vec<&str>> = list.iter().map(|s| vec![s.as_str()]).collect();
        let matrix = network.matrix(&net, &sets).with_context(|| format!("npn13G2 strips of net {net}"))?;
        for i in 0..list.len() {
            for j in i + 1..list.len() {
                pairs.push(HbtPair { net: net.clone(), from: list[i].clone(), to: list[j].clone(), ohm: matrix[i][j] });
            }
        }
    }

    let mut nets = Vec::new();
    for net in network.nets() {
        let pins = network.pins(net);
        if pins.len() < 2 {
            continue;
        }
        let sets: Vec<Vec<&str>> = pins.iter().map(|p| vec![*p]).collect();
        let matrix = network.matrix(net, &sets).with_context(|| format!("pins of net {net}"))?;
        let mut values = Vec::new();
        let reference = if pins.len() > PAIRS_MAX {
            let pin_name = format!("pin {net}");
            let label = format!("label {net}");
            let k = pins.iter().position(|p| *p == pin_name).or_else(|| pins.iter().position(|p| *p == label)).unwrap_or(0);
            for (j, pin) in pins.iter().enumerate().filter(|(j, _)| *j != k) {
                values.push((pins[k].to_string(), pin.to_string(), matrix[k][j]));
            }
            Some(pins[k].to_string())
        } else {
            for i in 0..pins.len() {
                for j in i + 1..pins.len() {
                    values.push((pins[i].to_string(), pins[j].to_string(), matrix[i][j]));
                }
            }
            None
        };
        nets.push(NetTable { net: net.to_string(), pins: pins.len(), reference, values });
    }
    let npn: Vec<_> = plan.placed.iter().filter(|p| leaves.get(&p.leaf).is_some_and(|l| l.kind == "npn")).collect();
    let hbt_dummies = npn.iter().filter(|p| p.device.is_none()).count();
    Ok(Report { routes: lines, wires, reach, pairs, nets, budgets: routes.is_some(), hbts_placed: npn.len() - hbt_dummies, hbt_dummies })
}

// ---- Files ------------------------------------------------------------------

pub fn routes_csv(report: &Report) -> String {
    let mut out = format!("{ROUTES_HEADER}\n");
    for l in &report.routes {
        let (budget, ratio) = match (l.budget, l.ratio()) {
            (Some(b), Some(r)) => (format!("{b}"), format!("{r:.6}")),
            _ => (String::new(), String::new()),
        };
        let _ = writeln!(out, "{},{},{},{},{:.6},{budget},{ratio}", l.net, l.route, l.from.join("+"), l.to.join("+"), l.ohm);
    }
    out
}

pub fn hbt_csv(report: &Report) -> String {
    let mut out = format!("{HBT_HEADER}\n");
    for w in &report.wires {
        let _ = writeln!(out, "{},{},{},{:.6},{},{}", w.half, w.terminal, w.net, w.ohm, w.x, w.y);
    }
    out
}

pub fn reach_csv(report: &Report) -> String {
    let mut out = format!("{REACH_HEADER}\n");
    for r in &report.reach {
        let _ = writeln!(out, "{},{},{},{},{},{},{:.9}", r.half, r.terminal, r.net, r.x, r.y, r.width, r.ohm);
    }
    out
}

/// The stand-in takes differences of nearly equal sums of the reach and pair
/// resistances, so both files carry nine decimals to keep its round-off
/// conductances far below the ones it leaves out.
pub fn pairs_csv(report: &Report) -> String {
    let mut out = format!("{PAIRS_HEADER}\n");
    for p in &report.pairs {
        let _ = writeln!(out, "{},{},{},{:.9}", p.net, p.from, p.to, p.ohm);
    }
    out
}

pub fn markdown(report: &Report) -> String {
    let mut out = String::new();
    out.push_str("# bda route report\n\n");
    out.push_str(
        "Written by `bitwain gds` from the drawn top cell. Each metal shape is taken as a wire along its long axis, \
         each group of cuts between the same two shapes as one resistor, with the kit's nominal sheet and cut resistances \
         of the Magic extraction rules. A device pin is its terminal shapes with the current spread evenly over them.\n\n",
    );

    out.push_str("## 1. RF routes\n\n");
    match worst(&report.routes) {
        Some((ratio, l)) => {
            let _ = writeln!(out, "The worst route is {} of {} at {:.3} ohm, {:.2} times its budget of {} ohm.\n", l.route, l.net, l.ohm, ratio, l.budget.unwrap_or(0.0));
        }
        None => out.push_str("design.toml has no [routes] table, so the routes are listed without budgets.\n\n"),
    }
    out.push_str("The following table lists every RF route, worst first.\n\n");
    out.push_str("| net | route | from | to | ohm | budget (ohm) | ratio |\n|---|---|---|---|---:|---:|---:|\n");
    for l in &report.routes {
        let budget = l.budget.map(|b| format!("{b}")).unwrap_or_else(|| "-".to_string());
        let ratio = l.ratio().map(|r| format!("{r:.2}")).unwrap_or_else(|| "-".to_string());
        let _ = writeln!(out, "| {} | {} | {} | {} | {:.3} | {budget} | {ratio} |", l.net, l.route, l.from.join(" + "), l.to.join(" + "), l.ohm);
    }

    out.push_str("\n## 2. Wires to the npn13G2 pins\n\n");
    out.push_str(
        "The signoff extraction takes no resistance in the wires to an npn13G2. The following table gives, for each \
         terminal strip of each half, the resistance from the strip to the node of its net's track that is nearest \
         in resistance (the landing), and the landing's place in the top cell. The same resistance from each strip \
         to every node of its net's network, with the node's place and the width of the widest piece under it, \
         is written to hbt_reach.csv for the stand-in netlist, and the resistance between every two strips of one net \
         to hbt_pairs.csv.\n\n",
    );
    out.push_str("The floorplan places the following npn13G2, each in a substrate ring.\n\n");
    let _ = writeln!(out, "| npn13G2 | placed |\n|---|---:|\n| devices of the netlist | {} |\n| dummies | {} |\n", report.hbts_placed, report.hbt_dummies);
    out.push_str("| half | terminal | net | ohm | x (um) | y (um) |\n|---|---|---|---:|---:|---:|\n");
    for w in &report.wires {
        let _ = writeln!(out, "| {} | {} | {} | {:.3} | {:.3} | {:.3} |", w.half, w.terminal, w.net, w.ohm, w.x as f64 / 1000.0, w.y as f64 / 1000.0);
    }

    out.push_str("\n## 3. Pins of every net\n\n");
    let _ = writeln!(
        out,
        "Every pair of pins is listed for a net of up to {PAIRS_MAX} pins. A net with more pins lists each pin against one \
         reference pin, its cell pin or label where it has one. A pin named `label` is the label point of a named net.\n"
    );
    for t in &report.nets {
        let _ = writeln!(out, "### 3.{} {}\n", 1 + report.nets.iter().position(|x| x.net == t.net).unwrap_or(0), t.net);
        match &t.reference {
            Some(r) => {
                let _ = writeln!(out, "The net has {} pins, each given against {r}.\n", t.pins);
            }
            None => {
                let _ = writeln!(out, "The net has {} pins, given in pairs.\n", t.pins);
            }
        }
        out.push_str("| from | to | ohm |\n|---|---|---:|\n");
        for (a, b, ohm) in &t.values {
            let _ = writeln!(out, "| {a} | {b} | {ohm:.3} |");
        }
        out.push('\n');
    }
    out
}

/// The five report files, named, in the order they are committed.
pub fn files(report: &Report) -> [(&'static str, String); 5] {
    [
        (REPORT, markdown(report)),
        (ROUTES_CSV, routes_csv(report)),
        (HBT_CSV, hbt_csv(report)),
        (REACH_CSV, reach_csv(report)),
        (PAIRS_CSV, pairs_csv(report)),
    ]
}
