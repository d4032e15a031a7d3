// ----------------------------------------------------------------------------
// layout_rings.rs  Substrate rings of the quad and the bias HBTs
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

use bitwain::circuit;
use bitwain::design::Design;
use bitwain::layout::floorplan::{self, Floorplan, RING_GAP, RING_WIDTH};
use bitwain::layout::leaves::{parse_shapes, Leaf};
use bitwain::layout::{geom, leaf_requests};

const SEED: &str = include_str!("cases/design_seed.toml");
const SEED_LEAVES: &str = include_str!("cases/layout_seed_leaves.json");

fn seed_plan() -> (Floorplan, BTreeMap<String, Leaf>) {
    let design: Design = toml::from_str(SEED).expect("seed design parses");
    let cell = circuit::bda(&design);
    let leaves = parse_shapes(SEED_LEAVES, &leaf_requests(&cell)).expect("seed leaves parse");
    let plan = floorplan::place(&cell, &leaves, &[4, 4, 4, 4, 4, 4]).expect("seed places");
    (plan, leaves)
}

const BIAS_HBTS: [&str; 3] = ["QPA", "QPB", "QREP"];

#[test]
fn bias_hbt_has_its_own_ring() {
    let (plan, _) = seed_plan();
    let mut expected = Vec::new();
    for p in plan.placed.iter().filter(|p| BIAS_HBTS.contains(&p.name.as_str())) {
        assert!(p.bias, "{}", p.name);
        expected.push(p.bbox.grow(RING_GAP + RING_WIDTH));
    }
    assert_eq!(expected.len(), BIAS_HBTS.len());
    assert_eq!(plan.bias_rings, expected);
    for ring in &plan.bias_rings {
        assert!(!plan.ring.touches(ring), "the quad's ring and the bias ring {ring:?} are apart");
    }
}

#[test]
fn bias_ring_keeps_clear_of_other_devices() {
    let (plan, _) = seed_plan();
    for owner in plan.placed.iter().filter(|p| BIAS_HBTS.contains(&p.name.as_str())) {
        let ring = owner.bbox.grow(RING_GAP + RING_WIDTH);
        for p in plan.placed.iter().filter(|p| p.name != owner.name) {
            assert!(ring.gap(&p.bbox) >= 1000, "{} is {} nm from the ring of {}", p.name, ring.gap(&p.bbox), owner.name);
        }
    }
}

#[test]
fn every_ring_spans_its_outline_with_contacts() {
    let (plan, leaves) = seed_plan();
    let shapes = floorplan::ring_shapes(&plan, &leaves);
    for outer in std::iter::once(plan.ring).chain(plan.bias_rings.iter().copied()) {
        let inner = outer.grow(-RING_WIDTH);
        let sides: Vec<geom::Rect> = shapes.iter().filter(|(l, r)| *l == geom::ACTIV && outer.contains(r) && !inner.contains(r)).map(|(_, r)| *r).collect();
        assert_eq!(sides.len(), 4, "{outer:?}");
        let covered = sides.iter().fold(sides[0], |acc, r| acc.union(r));
        assert_eq!(covered, outer);
        for layer in [geom::METAL1, geom::PSD, geom::CONT] {
            assert!(shapes.iter().any(|(l, r)| *l == layer && outer.grow(30).contains(r) && !inner.contains(r)), "{layer:?} missing on {outer:?}");
        }
    }
}
