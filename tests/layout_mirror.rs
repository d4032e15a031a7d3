// ----------------------------------------------------------------------------
// layout_mirror.rs  Placement and wiring against their A and B mirror
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

use bitwain::circuit::{self, Cell};
use bitwain::design::Design;
use bitwain::layout::leaves::{parse_shapes, Leaf};
use bitwain::layout::{floorplan, leaf_requests, mirror};

const SEED: &str = include_str!("cases/design_seed.toml");
const SEED_LEAVES: &str = include_str!("cases/layout_seed_leaves.json");

fn seed() -> (Cell, BTreeMap<String, Leaf>) {
    let design: Design = toml::from_str(SEED).expect("seed design parses");
    let cell = circuit::bda(&design);
    let leaves = parse_shapes(SEED_LEAVES, &leaf_requests(&cell)).expect("seed leaves parse");
    (cell, leaves)
}

fn seed_plan() -> (floorplan::Floorplan, BTreeMap<String, Leaf>) {
    let (cell, leaves) = seed();
    let plan = floorplan::place(&cell, &leaves, &[4, 4, 4, 4, 4, 4]).expect("seed places");
    (plan, leaves)
}

#[test]
fn seed_placement_is_its_own_mirror() {
    let (plan, leaves) = seed_plan();
    let misfits = mirror::misfits(&plan, &leaves);
    assert!(misfits.is_empty(), "{misfits:#?}");
}

#[test]
fn every_device_is_placed_and_q_twice() {
    let (cell, leaves) = seed();
    let plan = floorplan::place(&cell, &leaves, &[4, 4, 4, 4, 4, 4]).unwrap();
    for inst in &cell.instances {
        let count = plan.placed.iter().filter(|p| p.device.as_deref() == Some(inst.name.as_str())).count();
        let expected = if ["Q1", "Q2", "Q3", "Q4"].contains(&inst.name.as_str()) { 2 } else { 1 };
        assert_eq!(count, expected, "{}", inst.name);
    }
    assert_eq!(plan.placed.iter().filter(|p| p.device.is_none()).count(), 4, "four dummies");
}

#[test]
fn moved_instance_is_caught() {
    let (mut plan, leaves) = seed_plan();
    let q1a = plan.placed.iter_mut().find(|p| p.name == "Q1a").unwrap();
    q1a.trans = q1a.trans.shifted(500, 0);
    q1a.bbox = q1a.bbox.shift(500, 0);
    let misfits = mirror::misfits(&plan, &leaves);
    assert!(misfits.iter().any(|m| m.starts_with("Q1a")), "{misfits:#?}");
    assert!(misfits.iter().any(|m| m.starts_with("Q3a")), "{misfits:#?}");
}

#[test]
fn move_just_past_the_tolerance_is_caught() {
    let (mut plan, leaves) = seed_plan();
    let step = mirror::TOLERANCE + 5;
    let cc3 = plan.placed.iter_mut().find(|p| p.name == "CC3").unwrap();
    cc3.trans = cc3.trans.shifted(0, step);
    cc3.bbox = cc3.bbox.shift(0, step);
    assert!(!mirror::misfits(&plan, &leaves).is_empty());
}

#[test]
fn exchanged_net_is_caught_on_either_side() {
    for name in ["CC1", "CC3"] {
        let (mut plan, leaves) = seed_plan();
        let cc = plan.placed.iter_mut().find(|p| p.name == name).unwrap();
        cc.nets.insert("minus".to_string(), "base_2".to_string());
        let misfits = mirror::misfits(&plan, &leaves);
        assert!(!misfits.is_empty(), "{name}");
    }
}

#[test]
fn unpaired_device_outside_the_bias_cluster_is_caught() {
    let (mut plan, leaves) = seed_plan();
    let mip = plan.placed.iter_mut().find(|p| p.name == "MIP").unwrap();
    assert!(mip.bias);
    mip.bias = false;
    assert!(mirror::misfits(&plan, &leaves).iter().any(|m| m.starts_with("MIP")));
}

#[test]
fn missing_or_garbled_leaf_report_fails() {
    let (cell, _) = seed();
    let requests = leaf_requests(&cell);
    assert!(parse_shapes("{ not json", &requests).is_err());
    assert!(parse_shapes(r#"{"cells": {}}"#, &requests).is_err());
    let without_emitter = SEED_LEAVES.replacen("\"e\":", "\"x\":", 1);
    assert!(parse_shapes(&without_emitter, &requests).is_err());
}

// ---- Routed wiring ----------------------------------------------------------

use bitwain::layout::geom::{Rect, METAL2, METAL3, METAL4};
use bitwain::layout::route::Drawn;

fn wire(layer: (i16, i16), rect: Rect, net: &str) -> Drawn {
    Drawn { layer, rect, net: Some(net.to_string()) }
}

fn mirrored_pair() -> Vec<Drawn> {
    let a = Rect::new(-9000, 1000, -3000, 1500);
    let stub = Rect::new(-6150, 1000, -5850, 9000);
    vec![
        wire(METAL3, a, "a_p"),
        wire(METAL3, a.mirrored(), "b_p"),
        wire(METAL4, stub, "base_1"),
        wire(METAL4, stub.mirrored(), "base_3"),
        wire(METAL2, Rect::new(-200, 0, 200, 4000), "vcc"),
    ]
}

#[test]
fn mirrored_wiring_passes() {
    let misfits = mirror::wiring_misfits(&mirrored_pair());
    assert!(misfits.is_empty(), "{misfits:#?}");
}

#[test]
fn wire_moved_just_past_the_tolerance_is_caught_on_either_side() {
    for k in [0, 1] {
        let mut shapes = mirrored_pair();
        shapes[k].rect = shapes[k].rect.shift(mirror::TOLERANCE + 5, 0);
        let misfits = mirror::wiring_misfits(&shapes);
        assert_eq!(misfits.len(), 2, "{misfits:#?}");
    }
    let mut shapes = mirrored_pair();
    shapes[2].rect = shapes[2].rect.shift(0, mirror::TOLERANCE);
    assert!(mirror::wiring_misfits(&shapes).is_empty(), "a move at the tolerance still counts as the same place");
}

#[test]
fn wire_on_the_wrong_net_or_layer_is_caught() {
    let mut shapes = mirrored_pair();
    shapes[1].net = Some("b_n".to_string());
    assert!(!mirror::wiring_misfits(&shapes).is_empty());
    let mut shapes = mirrored_pair();
    shapes[3].layer = METAL2;
    assert!(!mirror::wiring_misfits(&shapes).is_empty());
    let mut shapes = mirrored_pair();
    shapes.remove(3);
    assert!(mirror::wiring_misfits(&shapes).iter().any(|m| m.starts_with("base_1")));
}

#[test]
#[ignore = "listed miss: the router does not yet draw the port, base and tail wiring as its own mirror"]
fn seed_routing_is_its_own_mirror() {
    let dir = tempfile::tempdir().expect("temporary folder");
    std::fs::write(dir.path().join("design.toml"), SEED).unwrap();
    let (cell, _) = seed();
    let leaves = bitwain::layout::leaves::draw(dir.path(), &leaf_requests(&cell)).expect("leaves drawn");
    let (plan, routed) = bitwain::layout::build(&cell, &leaves).expect("seed routes");
    let own = bitwain::layout::route::Router::new(&plan, &leaves).shapes;
    let wiring: Vec<Drawn> = routed.shapes.into_iter().filter(|d| !own.contains(d)).collect();
    let misfits = mirror::wiring_misfits(&wiring);
    assert!(misfits.is_empty(), "{} shapes off their mirror, first: {:#?}", misfits.len(), &misfits[..misfits.len().min(10)]);
}
