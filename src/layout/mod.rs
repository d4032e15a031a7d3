// ----------------------------------------------------------------------------
// mod.rs  bitwain gds: leaves, placement, routing and the top cell
// ----------------------------------------------------------------------------

pub mod connect;
pub mod floorplan;
pub mod gds_out;
pub mod geom;
pub mod index;
pub mod leaves;
pub mod mirror;
pub mod report;
pub mod resist;
pub mod route;
pub mod substrate;

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{bail, Result};

use crate::circuit::{self, Cell};
use crate::design::Design;
use crate::stage::{Kind, Stage};
use floorplan::{Floorplan, ring_shapes};
use leaves::{Leaf, LeafRequest};
use route::Routed;

/// One request for each distinct device of the cell.
pub fn leaf_requests(cell: &Cell) -> Vec<LeafRequest> {
    let mut list: Vec<LeafRequest> = Vec::new();
    for inst in &cell.instances {
        let r = leaves::request(&inst.device);
        if !list.iter().any(|other| other.cell == r.cell) {
            list.push(r);
        }
    }
    list
}

/// Placement and routing, first with roomy channels, then with channels fitted to their tracks.
pub fn build(cell: &Cell, leaves: &BTreeMap<String, Leaf>) -> Result<(Floorplan, Routed)> {
    const ROOMY: usize = 40;
    let rows = 5;
    let mut fixed = BTreeMap::new();
    fixed.insert("vcc".to_string(), 0);
    fixed.insert("vss".to_string(), rows);
    fixed.insert("dir".to_string(), rows);
    // port nodes in the channel over the quad, between the loads and the collectors
    for port in ["a_p", "a_n", "b_p", "b_n"] {
        fixed.insert(port.to_string(), 2);
    }
    let pins: Vec<&str> = cell.pins.iter().map(|p| p.as_str()).collect();

    let plan = floorplan::place(cell, leaves, &vec![ROOMY; rows + 1])?;
    let first = route::route(&plan, leaves, &fixed, &pins)?;

    let fitted = floorplan::place(cell, leaves, &first.slots_used)?;
    match route::route(&fitted, leaves, &first.channel_of, &pins) {
        Ok(routed) => Ok((fitted, routed)),
        Err(_) => Ok((plan, first)),
    }
}

/// Conductors of the top cell: terminals, ring, routing and pins, with their nets.
pub fn pieces(plan: &Floorplan, leaves: &BTreeMap<String, Leaf>, routed: &Routed, drawn: &[(geom::Layer, geom::Rect)]) -> Vec<connect::Piece> {
    let mut list = Vec::new();
    for p in plan.placed.iter() {
        let Some(leaf) = leaves.get(&p.leaf) else { continue };
        for (name, shapes) in &leaf.terminals {
            for s in shapes {
                list.push(connect::Piece {
                    layer: s.layer,
                    rect: p.trans.rect(&s.rect),
                    net: p.nets.get(name).cloned(),
                    what: format!("{}.{name}", p.name),
                });
            }
        }
    }
    let conductors = [geom::METAL1, geom::METAL2, geom::METAL3, geom::METAL4, geom::METAL5, geom::TOPMETAL1, geom::TOPMETAL2, geom::VIA1, geom::VIA2, geom::VIA3, geom::VIA4, geom::TOPVIA1, geom::TOPVIA2];
    for (layer, rect) in drawn.iter().filter(|(l, _)| conductors.contains(l)) {
        list.push(connect::Piece { layer: *layer, rect: *rect, net: None, what: format!("wire {layer:?}") });
    }
    for t in &routed.tracks {
        list.push(connect::Piece { layer: geom::METAL3, rect: t.rect, net: Some(t.net.clone()), what: format!("track of {}", t.net) });
    }
    for (pin, rect) in &routed.pins {
        list.push(connect::Piece { layer: geom::METAL3, rect: *rect, net: Some(pin.clone()), what: format!("pin {pin}") });
    }
    list
}

/// The placed and routed top cell, after the layout checks.
pub struct Top {
    pub design: Design,
    pub leaves: BTreeMap<String, Leaf>,
    pub plan: Floorplan,
    pub routed: Routed,
    pub shapes: Vec<(geom::Layer, geom::Rect)>,
    pub labels: Vec<route::Label>,
    /// Farthest distance from a device outline to a substrate tap (nm).
    pub tap_distance: f64,
}

/// Draws the leaves, places and routes the top cell and checks it.
pub fn top(dir: &Path) -> Result<Top> {
    top_drawn_in(dir, dir)
}

/// As `top`, with the leaf files drawn into `work` instead of DIR.
pub fn top_drawn_in(dir: &Path, work: &Path) -> Result<Top> {
    let design = Design::load(dir)?;
    let cell = circuit::bda(&design);
    let requests = leaf_requests(&cell);
    let leaves = leaves::draw(work, &requests)?;

    let (plan, routed) = build(&cell, &leaves)?;
    let misfits = mirror::misfits(&plan, &leaves);
    if !misfits.is_empty() {
        bail!("placement is not its own A and B mirror:\n  {}", misfits.join("\n  "));
    }
    let named: Vec<&str> = circuit::BDA_NAMED_NETS.to_vec();
    if let Some(net) = named.iter().find(|n| !routed.tracks.iter().any(|t| t.net == **n)) {
        bail!("named net {net} has no track to carry its label");
    }
    let labels = route::labels(&routed, &named)?;

    let terminal_shapes = route::Router::new(&plan, &leaves).shapes;
    let wiring: Vec<route::Drawn> = routed.shapes.iter().filter(|d| !terminal_shapes.contains(d)).cloned().collect();
    let misfits = mirror::wiring_misfits(&wiring);
    if !misfits.is_empty() {
        bail!("{} shapes of the port, base and tail wiring are off their A and B mirror, first:\n  {}", misfits.len(), misfits[..misfits.len().min(10)].join("\n  "));
    }

    let taps = substrate::draw(&plan)?;
    let misfits = substrate::misfits(&taps, &plan);
    if !misfits.is_empty() {
        bail!("{} substrate tap and ring strap shapes are off their A and B mirror, first:\n  {}", misfits.len(), misfits[..misfits.len().min(10)].join("\n  "));
    }
    let tap_distance = substrate::check(&plan, &taps)?;

    let mut shapes: Vec<(geom::Layer, geom::Rect)> = ring_shapes(&plan, &leaves);
    shapes.extend(wiring.iter().map(|d| (d.layer, d.rect)));
    let faults = connect::faults(&pieces(&plan, &leaves, &routed, &shapes));
    if !faults.is_empty() {
        bail!("the routed layout does not join its nets:\n  {}", faults.join("\n  "));
    }
    Ok(Top { design, leaves, plan, routed, shapes, labels, tap_distance })
}

/// The resistor network of every net of the top cell, with its pins.
pub fn network(top: &Top) -> Result<resist::Network> {
    let conductors = report::conductors(&top.plan, &top.leaves, &top.routed, &top.shapes)?;
    let named: Vec<&str> = circuit::BDA_NAMED_NETS.to_vec();
    resist::Network::new(&conductors, &report::points(&top.labels, &named))
}

pub const TOP_FILE: &str = "bda.gds";

/// Every file `bitwain gds` writes, in the order they are committed.
pub const OUTPUTS: [&str; 9] = [
    leaves::LIST_FILE,
    leaves::GDS_FILE,
    leaves::SHAPES_FILE,
    TOP_FILE,
    report::REPORT,
    report::ROUTES_CSV,
    report::HBT_CSV,
    report::REACH_CSV,
    report::PAIRS_CSV,
];

pub fn run(dir: &Path) -> Result<()> {
    let mut stage = Stage::new(dir, &OUTPUTS.map(|name| (name, Kind::File)))?;

    // KLayout writes the leaf files straight into the staging folder
    let work = stage.area("")?;
    let top = top_drawn_in(dir, &work)?;
    let network = network(&top)?;
    let routes = report::build(&network, &top.plan, &top.leaves, top.design.routes.as_ref())?;

    let Top { plan, routed, shapes, labels, tap_distance, .. } = top;
    let top_cell = gds_out::TopCell { name: "bda", placed: &plan.placed, shapes, labels, pins: &routed.pins };
    gds_out::write(&work.join(leaves::GDS_FILE), &stage.path(TOP_FILE)?, &top_cell)?;
    for (name, text) in report::files(&routes) {
        stage.write(name, text)?;
    }
    stage.commit()?;

    let outline = routed.outline;
    let (width, height) = (outline.width() as f64 / 1000.0, outline.height() as f64 / 1000.0);
    println!(
        "bitwain gds: {} written, {} instances, {} nets on {} tracks, {:.2} um by {:.2} um, {:.4} mm2, substrate at most {:.2} um from a tap",
        dir.join(TOP_FILE).display(),
        plan.placed.len(),
        routed.tracks.iter().map(|t| t.net.as_str()).collect::<std::collections::BTreeSet<_>>().len(),
        routed.tracks.len(),
        width,
        height,
        width * height * 1e-6,
        tap_distance / 1000.0
    );
    match report::worst(&routes.routes) {
        Some((ratio, l)) => println!("bitwain gds: {} written, worst route {} of {} at {:.3} ohm, {:.2} of its budget", dir.join(report::REPORT).display(), l.route, l.net, l.ohm, ratio),
        None => println!("bitwain gds: {} written, no route budgets in design.toml", dir.join(report::REPORT).display()),
    }
    Ok(())
}
