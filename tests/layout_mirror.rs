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

// ---- Crossings at the axis --------------------------------------------------

use bitwain::layout::geom::{VIA2, VIA3};

/// a_p crosses on Metal2 and b_p on Metal4: a bar across the axis for each, a
/// cut each side onto its own Metal3 track, and the tracks themselves.
fn crossing_pair() -> Vec<Drawn> {
    let bar = Rect::new(-3000, 1000, 1000, 3000);
    let a_cut = Rect::new(-2700, 1900, -2510, 2090);
    let a_track = Rect::new(-20_000, 1750, -1500, 2250);
    vec![
        wire(METAL2, bar, "a_p"),
        wire(METAL4, bar.mirrored(), "b_p"),
        wire(VIA2, a_cut, "a_p"),
        wire(VIA3, a_cut.mirrored(), "b_p"),
        wire(METAL3, a_track, "a_p"),
        wire(METAL3, a_track.mirrored(), "b_p"),
    ]
}

#[test]
fn pair_crossing_on_two_levels_passes() {
    let misfits = mirror::wiring_misfits(&crossing_pair());
    assert!(misfits.is_empty(), "{misfits:#?}");
}

#[test]
fn crossing_bars_of_unequal_length_are_caught_on_either_side() {
    for k in [0, 1] {
        let mut shapes = crossing_pair();
        shapes[k].rect.x0 -= mirror::TOLERANCE + 5;
        let misfits = mirror::wiring_misfits(&shapes);
        assert_eq!(misfits.len(), 2, "{misfits:#?}");
    }
}

#[test]
fn level_change_is_only_accepted_across_the_axis() {
    // a track that changes level off the axis is no crossing
    let mut shapes = crossing_pair();
    shapes[5].layer = METAL4;
    assert!(mirror::wiring_misfits(&shapes).iter().any(|m| m.starts_with("a_p")));

    // a cut outside the crossing bar must keep its level
    let mut shapes = crossing_pair();
    shapes[2].rect = shapes[2].rect.shift(-2000, 0);
    shapes[3].rect = shapes[3].rect.shift(2000, 0);
    assert!(!mirror::wiring_misfits(&shapes).is_empty());

    // a crossing of a net with itself on another level is still a misfit
    let mut shapes = crossing_pair();
    shapes[1].net = Some("a_p".to_string());
    assert!(!mirror::wiring_misfits(&shapes).is_empty());
}

#[test]
fn missing_partner_crossing_is_caught() {
    let mut shapes = crossing_pair();
    shapes.remove(1);
    assert!(mirror::wiring_misfits(&shapes).iter().any(|m| m.starts_with("a_p")));
    let mut shapes = crossing_pair();
    shapes.remove(3);
    assert!(mirror::wiring_misfits(&shapes).iter().any(|m| m.starts_with("a_p")));
}

#[test]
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
