// ----------------------------------------------------------------------------
// layout_taps.rs  Substrate taps, ring straps and the tap distance
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

use bitwain::circuit;
use bitwain::design::Design;
use bitwain::layout::floorplan::{Floorplan, Placed};
use bitwain::layout::geom::{Rect, Trans, ACTIV, METAL2, METAL3, METAL4, VIA1, VIA3};
use bitwain::layout::leaves::{self, parse_shapes};
use bitwain::layout::route::{Drawn, Routed, Router, Track};
use bitwain::layout::substrate::{self, Substrate, STRAP_WIDTH, TAP_REACH};
use bitwain::layout::{build, leaf_requests};

const SEED: &str = include_str!("cases/design_seed.toml");
const SEED_LEAVES: &str = include_str!("cases/layout_seed_leaves.json");
const SIZED: &str = include_str!("cases/layout_sized.toml");

fn seed() -> (Floorplan, Routed) {
    let design: Design = toml::from_str(SEED).expect("seed design parses");
    let cell = circuit::bda(&design);
    let leaves = parse_shapes(SEED_LEAVES, &leaf_requests(&cell)).expect("seed leaves parse");
    build(&cell, &leaves).expect("seed routes")
}

fn vss(routed: &Routed, layer: (i16, i16)) -> Vec<Rect> {
    routed.shapes.iter().filter(|d| d.layer == layer && d.net.as_deref() == Some("vss")).map(|d| d.rect).collect()
}

// ---- The seed design --------------------------------------------------------

#[test]
fn seed_taps_and_straps_are_their_own_mirror() {
    let (plan, _) = seed();
    let drawn = substrate::draw(&plan).unwrap();
    let misfits = substrate::misfits(&drawn, &plan);
    assert!(misfits.is_empty(), "{misfits:#?}");
    let quad: Vec<&Rect> = drawn.drops.iter().filter(|d| d.y1 == plan.ring.y1).collect();
    assert_eq!(quad.len(), 2);
    assert_eq!(quad[0].mirrored(), *quad[1]);
}

#[test]
fn seed_ring_straps_reach_the_vss_track_wide() {
    let (plan, routed) = seed();
    let drawn = substrate::draw(&plan).unwrap();
    let channel = routed.channel_of["vss"];
    let track = routed.tracks.iter().find(|t| t.net == "vss" && t.channel == channel).unwrap().rect;
    let metal4 = vss(&routed, METAL4);
    let via1 = vss(&routed, VIA1);
    let via3 = vss(&routed, VIA3);
    assert_eq!(drawn.drops.len(), 2 + plan.bias_rings.len());
    for drop in &drawn.drops {
        assert!(drop.width() >= STRAP_WIDTH);
        let strap = Rect::new(drop.x0, track.y0, drop.x1, drop.y1);
        assert!(metal4.contains(&strap), "no strap {strap:?}");
        let onto_ring = via1.iter().filter(|c| drop.contains(c)).count();
        // the track may have been extended out to the strap
        let onto_track = via3.iter().filter(|c| strap.contains(c) && c.y0 >= track.y0 && c.y1 <= track.y1).count();
        assert!(onto_ring >= 20 && onto_track >= 20, "{drop:?}: {onto_ring} cuts on the ring, {onto_track} on the track");
    }
}

#[test]
fn seed_substrate_is_within_reach_of_a_tap() {
    let (plan, _) = seed();
    let drawn = substrate::draw(&plan).unwrap();
    let worst = substrate::check(&plan, &drawn).expect("seed taps in reach");
    assert!(worst > 0.0 && worst <= TAP_REACH as f64);
    let upper = drawn.taps.iter().filter(|t| t.y0 > plan.ring.y1).count();
    assert!(upper >= 4, "strips over and under both upper rows");
}

#[test]
fn seed_taps_off_the_mirror_are_caught() {
    let (plan, _) = seed();
    let mut drawn = substrate::draw(&plan).unwrap();
    let k = drawn.shapes.iter().position(|(layer, r)| *layer == ACTIV && r.x1 < 0).unwrap();
    drawn.shapes[k].1 = drawn.shapes[k].1.shift(-10, 0);
    assert!(!substrate::misfits(&drawn, &plan).is_empty());
}

/// Worst tap distance over every placed device, from the check and measured apart.
fn every_device_in_reach(plan: &Floorplan) -> f64 {
    let drawn = substrate::draw(plan).unwrap();
    let devices: Vec<Rect> = plan.placed.iter().map(|p| p.bbox).collect();
    let (worst, _) = substrate::worst_distance(&devices, &substrate::all_taps(plan, &drawn)).unwrap();
    assert!(worst <= TAP_REACH as f64, "{worst} nm");
    let checked = substrate::check(plan, &drawn).expect("every device in reach");
    assert_eq!(checked, worst, "the check measures every device");
    worst
}

#[test]
fn every_device_is_within_reach_of_a_tap() {
    let (plan, _) = seed();
    every_device_in_reach(&plan);
}

#[test]
fn every_device_of_the_sized_case_is_within_reach_of_a_tap() {
    let design: Design = toml::from_str(SIZED).expect("sized case parses");
    let cell = circuit::bda(&design);
    let dir = tempfile::tempdir().expect("temporary folder");
    let leaves = leaves::draw(dir.path(), &leaf_requests(&cell)).expect("leaves drawn");
    let (plan, _) = build(&cell, &leaves).expect("sized case routes");
    every_device_in_reach(&plan);
}

#[test]
fn seed_bias_row_taps_meet_the_quad_straps() {
    let (plan, routed) = seed();
    let drawn = substrate::draw(&plan).unwrap();
    let under = drawn.taps.iter().min_by_key(|t| t.y0).unwrap();
    assert!(under.y1 < plan.ring.y0, "no tap under the bias row");
    let via1 = vss(&routed, VIA1);
    let via3 = vss(&routed, VIA3);
    for strap in drawn.drops.iter().filter(|d| d.y1 == plan.ring.y1) {
        let window = Rect::new(strap.x0, under.y0, strap.x1, under.y1);
        let cuts = |list: &[Rect]| list.iter().filter(|c| window.contains(c)).count();
        assert!(cuts(&via1) >= 5 && cuts(&via3) >= 5, "{window:?}: {} Via1 and {} Via3", cuts(&via1), cuts(&via3));
    }
}

// ---- The check on drawn cases ------------------------------------------------

fn device(name: &str, bbox: Rect) -> Placed {
    Placed { name: name.to_string(), device: Some(name.to_string()), leaf: "rppd".to_string(), trans: Trans::R0, bbox, nets: BTreeMap::new(), bias: false }
}

/// A ring with its top side at y = 0, and devices above it that reach `tops` nm up.
fn case(tops: &[i64]) -> (Floorplan, Substrate) {
    let placed = tops.iter().enumerate().map(|(k, top)| device(&format!("R{k}"), Rect::new(-1000 + 3000 * k as i64, 1000, 1000 + 3000 * k as i64, *top))).collect();
    let plan = Floorplan { placed, channels: Vec::new(), ring: Rect::new(-20_000, -10_000, 20_000, 0), bias_rings: Vec::new() };
    (plan, Substrate::default())
}

#[test]
fn device_just_past_the_reach_fails() {
    let (plan, drawn) = case(&[TAP_REACH - 10]);
    assert!(substrate::check(&plan, &drawn).is_ok());
    let (plan, drawn) = case(&[TAP_REACH + 10]);
    let error = substrate::check(&plan, &drawn).unwrap_err().to_string();
    assert!(error.contains("from the nearest tap"), "{error}");
}

#[test]
fn farthest_device_fails_in_either_order() {
    for tops in [[TAP_REACH - 500, TAP_REACH + 10], [TAP_REACH + 10, TAP_REACH - 500]] {
        let (plan, drawn) = case(&tops);
        assert!(substrate::check(&plan, &drawn).is_err(), "{tops:?}");
    }
}

#[test]
fn a_tap_above_brings_the_device_in_reach() {
    let (plan, mut drawn) = case(&[TAP_REACH + 10]);
    drawn.taps.push(Rect::new(-1000, TAP_REACH + 1000, 1000, TAP_REACH + 1600));
    let worst = substrate::check(&plan, &drawn).unwrap();
    assert!(worst < TAP_REACH as f64 / 2.0 + 1000.0, "{worst}");
}

/// As `case`, with one device above the ring in reach and bias devices
/// below it that reach `depths` nm under its bottom side.
fn case_below(depths: &[i64]) -> (Floorplan, Substrate) {
    let (mut plan, drawn) = case(&[TAP_REACH - 500]);
    for (k, depth) in depths.iter().enumerate() {
        let x = 3000 * k as i64;
        let bbox = Rect::new(x - 1000, plan.ring.y0 - depth, x + 1000, plan.ring.y0 - 1000);
        plan.placed.push(Placed { bias: true, ..device(&format!("M{k}"), bbox) });
    }
    (plan, drawn)
}

#[test]
fn bias_row_device_just_past_the_reach_fails() {
    let (plan, drawn) = case_below(&[TAP_REACH - 10]);
    let worst = substrate::check(&plan, &drawn).unwrap();
    assert!((worst - (TAP_REACH - 10) as f64).abs() <= 2.0, "{worst}");
    let (plan, drawn) = case_below(&[TAP_REACH + 10]);
    let error = substrate::check(&plan, &drawn).unwrap_err().to_string();
    assert!(error.starts_with("M0: ") && error.contains("from the nearest tap"), "{error}");
}

#[test]
fn farthest_bias_row_device_is_named_in_either_order() {
    for depths in [[TAP_REACH - 500, TAP_REACH + 10], [TAP_REACH + 10, TAP_REACH - 500]] {
        let (plan, drawn) = case_below(&depths);
        let error = substrate::check(&plan, &drawn).unwrap_err().to_string();
        let far = depths.iter().position(|d| *d > TAP_REACH).unwrap();
        assert!(error.starts_with(&format!("M{far}: ")), "{depths:?}: {error}");
    }
}

#[test]
fn farther_of_a_device_above_and_one_below_is_named() {
    for (top, depth, name) in [(TAP_REACH + 10, TAP_REACH + 300, "M0"), (TAP_REACH + 300, TAP_REACH + 10, "R0")] {
        let (mut plan, drawn) = case_below(&[depth]);
        plan.placed[0] = device("R0", Rect::new(-1000, 1000, 1000, top));
        let error = substrate::check(&plan, &drawn).unwrap_err().to_string();
        assert!(error.starts_with(&format!("{name}: ")), "{error}");
    }
}

#[test]
fn no_device_to_measure_fails() {
    let (plan, drawn) = case(&[]);
    assert!(substrate::check(&plan, &drawn).is_err());
}

// ---- Joining the straps -------------------------------------------------------

fn routed_with_vss(track: Rect) -> Routed {
    let mut routed = Routed::default();
    routed.tracks.push(Track { net: "vss".to_string(), channel: 5, rect: track });
    routed.channel_of.insert("vss".to_string(), 5);
    routed
}

#[test]
fn strap_over_another_net_is_refused() {
    let drop = Rect::new(-4000, -2000, 0, 0);
    let drawn = Substrate { shapes: Vec::new(), taps: Vec::new(), drops: vec![drop] };
    let routed = routed_with_vss(Rect::new(-10_000, -30_000, 10_000, -29_000));
    let mut router = Router { shapes: Vec::new().into(), reserved: Vec::new(), outlines: Vec::new() };
    substrate::join(&drawn, &mut router, &routed).expect("a free column joins");
    assert!(router.shapes.iter().any(|d| d.layer == METAL4 && d.rect == Rect::new(-4000, -30_000, 0, 0)));

    let blocker = Drawn { layer: METAL4, rect: Rect::new(-1000, -20_000, -700, -10_000), net: Some("vcc".to_string()) };
    let mut router = Router { shapes: vec![blocker].into(), reserved: Vec::new(), outlines: Vec::new() };
    assert!(substrate::join(&drawn, &mut router, &routed).is_err());
}

#[test]
fn strap_beyond_the_track_extends_it() {
    let drop = Rect::new(12_000, -2000, 16_000, 0);
    let drawn = Substrate { shapes: Vec::new(), taps: Vec::new(), drops: vec![drop] };
    let routed = routed_with_vss(Rect::new(-10_000, -30_000, 10_000, -29_000));
    let mut router = Router { shapes: Vec::new().into(), reserved: Vec::new(), outlines: Vec::new() };
    substrate::join(&drawn, &mut router, &routed).unwrap();
    assert!(router.shapes.iter().any(|d| d.layer == METAL3 && d.rect.x1 == 16_000 && d.rect.x0 == -10_000));
}

fn beside(wire: Rect, net: &str) -> Result<Router, String> {
    let pad = Rect::new(-4000, -2000, 0, -1400);
    let drawn = Substrate { shapes: vec![(METAL2, pad)], taps: Vec::new(), drops: Vec::new() };
    let routed = routed_with_vss(Rect::new(-10_000, -30_000, 10_000, -29_000));
    let wire = Drawn { layer: METAL2, rect: wire, net: Some(net.to_string()) };
    let mut router = Router { shapes: vec![wire].into(), reserved: Vec::new(), outlines: Vec::new() };
    substrate::join(&drawn, &mut router, &routed).map(|_| router).map_err(|e| e.to_string())
}

fn pads(router: &Router) -> Vec<Rect> {
    router.shapes.iter().filter(|d| d.layer == METAL2 && d.rect.y1 == -1400).map(|d| d.rect).collect()
}

#[test]
fn pad_is_widened_onto_a_vss_wire_on_either_side() {
    let right = beside(Rect::new(230, -5000, 530, 5000), "vss").expect("a vss wire 230 nm off joins");
    assert_eq!(pads(&right), vec![Rect::new(-4000, -2000, 230, -1400)]);
    let left = beside(Rect::new(-4530, -5000, -4230, 5000), "vss").expect("a vss wire 230 nm off joins");
    assert_eq!(pads(&left), vec![Rect::new(-4230, -2000, 0, -1400)]);
    // at the metal space the pad keeps its size
    let apart = beside(Rect::new(240, -5000, 540, 5000), "vss").unwrap();
    assert_eq!(pads(&apart), vec![Rect::new(-4000, -2000, 0, -1400)]);
    // and never onto another net
    let error = beside(Rect::new(230, -5000, 530, 5000), "vcc").err().expect("refused");
    assert!(error.contains("clashes with another net"), "{error}");
}

#[test]
fn no_vss_track_fails() {
    let drawn = Substrate { shapes: Vec::new(), taps: Vec::new(), drops: vec![Rect::new(0, 0, 4000, 1000)] };
    let mut router = Router { shapes: Vec::new().into(), reserved: Vec::new(), outlines: Vec::new() };
    assert!(substrate::join(&drawn, &mut router, &Routed::default()).is_err());
}
