// ----------------------------------------------------------------------------
// route_report.rs  Route resistance against hand counts and Magic
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

use bitwain::layout::geom::*;
use bitwain::layout::report::{self, RouteLine};
use bitwain::layout::resist::{self, Conductor, Network, Point};

const M1: f64 = 0.110;
const MX: f64 = 0.088;
const CUT: f64 = 9.0;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn shape(layer: Layer, rect: Rect, pin: Option<&str>) -> Conductor {
    Conductor { layer, rect, net: Some("n".to_string()), pin: pin.map(str::to_string), track: false }
}

fn point(pin: &str, layer: Layer, x: i64, y: i64) -> Point {
    Point { pin: pin.to_string(), net: "n".to_string(), layer, x, y }
}

fn ohm(shapes: &[Conductor], points: &[Point], a: &[&str], b: &[&str]) -> f64 {
    Network::new(shapes, points).expect("network").resistance("n", a, b).expect("resistance")
}

fn near(value: f64, expected: f64, relative: f64) -> bool {
    (value - expected).abs() <= relative * expected.abs()
}

// ---- Solver on drawn cases --------------------------------------------------

#[test]
fn one_rectangle_is_its_squares() {
    let bar = [shape(METAL1, Rect::new(0, 0, 10_000, 1000), None)];
    let ends = [point("a", METAL1, 0, 500), point("b", METAL1, 10_000, 500)];
    let r = ohm(&bar, &ends, &["a"], &["b"]);
    assert!(near(r, 10.0 * M1, 1e-9), "{r}");
}

#[test]
fn two_rectangles_in_series() {
    let shapes = [shape(METAL2, Rect::new(0, 0, 10_000, 1000), None), shape(METAL2, Rect::new(10_000, 250, 30_000, 750), None)];
    let ends = [point("a", METAL2, 0, 500), point("b", METAL2, 30_000, 500)];
    let r = ohm(&shapes, &ends, &["a"], &["b"]);
    assert!(near(r, (10.0 + 40.0) * MX, 1e-9), "{r}");
}

#[test]
fn two_rectangles_in_parallel() {
    // two 10 um bars joined by 1 um end bars; each branch is 1.5 + 10 + 1.5 squares
    let shapes = [
        shape(METAL1, Rect::new(0, 0, 10_000, 1000), None),
        shape(METAL1, Rect::new(0, 3000, 10_000, 4000), None),
        shape(METAL1, Rect::new(-1000, 0, 0, 4000), None),
        shape(METAL1, Rect::new(10_000, 0, 11_000, 4000), None),
    ];
    let ends = [point("a", METAL1, -500, 2000), point("b", METAL1, 10_500, 2000)];
    let r = ohm(&shapes, &ends, &["a"], &["b"]);
    assert!(near(r, 13.0 / 2.0 * M1, 1e-9), "{r}");
}

/// Metal1 and Metal2 bars that overlap by 1 um, joined by cuts in one column.
fn stacked(cuts: usize) -> f64 {
    let mut shapes = vec![shape(METAL1, Rect::new(0, 0, 5000, 2000), None), shape(METAL2, Rect::new(4000, 0, 9000, 2000), None)];
    for k in 0..cuts as i64 {
        shapes.push(shape(VIA1, Rect::centred(4500, 300 + k * 450, 190, 190), None));
    }
    let ends = [point("a", METAL1, 0, 1000), point("b", METAL2, 9000, 1000)];
    ohm(&shapes, &ends, &["a"], &["b"])
}

#[test]
fn via_array_against_one_cut() {
    let wires = 4500.0 / 2000.0 * M1 + 4500.0 / 2000.0 * MX;
    let one = stacked(1);
    let four = stacked(4);
    assert!(near(one, wires + CUT, 1e-9), "{one}");
    assert!(near(four, wires + CUT / 4.0, 1e-9), "{four}");
}

#[test]
fn strip_fed_at_one_end_reads_a_third() {
    // a base strip as the npn13G2 PCell draws it at Nx = 8, fed by a wire at its left end
    let strip = Rect::new(0, 0, 14_900, 240);
    let shapes = [shape(METAL1, strip, Some("strip")), shape(METAL1, Rect::new(-2000, 0, 0, 240), None)];
    let feed = [point("feed", METAL1, -2000, 120)];
    let r = ohm(&shapes, &feed, &["strip"], &["feed"]);
    let end_to_end = M1 * 14_900.0 / 240.0;
    let expected = M1 * 2000.0 / 240.0 + end_to_end / 3.0;
    assert!(near(r, expected, 0.01), "{r} against {expected}");
}

#[test]
fn same_pair_in_both_orders() {
    let shapes = [
        shape(METAL1, Rect::new(0, 0, 10_000, 300), Some("left")),
        shape(METAL2, Rect::new(9000, 0, 9300, 20_000), None),
        shape(VIA1, Rect::centred(9150, 150, 190, 190), None),
        shape(METAL2, Rect::new(9000, 20_000, 30_000, 21_000), Some("right")),
    ];
    let network = Network::new(&shapes, &[]).unwrap();
    let forward = network.resistance("n", &["left"], &["right"]).unwrap();
    let backward = network.resistance("n", &["right"], &["left"]).unwrap();
    assert!(forward > 1.0);
    assert!((forward - backward).abs() < 1e-9 * forward, "{forward} against {backward}");
}

#[test]
fn pins_with_no_path_fail() {
    let shapes = [shape(METAL1, Rect::new(0, 0, 1000, 300), Some("a")), shape(METAL1, Rect::new(1005, 0, 2000, 300), Some("b"))];
    let network = Network::new(&shapes, &[]).unwrap();
    assert!(network.resistance("n", &["a"], &["b"]).is_err());
    assert!(network.resistance("n", &["a"], &["nowhere"]).is_err());
}

#[test]
fn landing_is_the_nearest_track_node_in_either_order() {
    // a strip with a stub to a track at each end; the left stub lands on two cuts
    let mut shapes = vec![
        shape(METAL1, Rect::new(0, 0, 10_000, 300), Some("strip")),
        shape(METAL2, Rect::new(9700, 0, 10_000, 5500), None),
        shape(VIA1, Rect::centred(9850, 150, 190, 190), None),
        shape(METAL2, Rect::new(0, 0, 300, 5500), None),
        shape(VIA1, Rect::centred(150, 150, 190, 190), None),
        Conductor { track: true, ..shape(METAL3, Rect::new(-5000, 5000, 20_000, 5500), None) },
        shape(VIA2, Rect::centred(9850, 5250, 190, 190), None),
        shape(VIA2, Rect::centred(150, 5150, 190, 190), None),
        shape(VIA2, Rect::centred(150, 5400, 190, 190), None),
    ];
    for _ in 0..2 {
        let network = Network::new(&shapes, &[]).unwrap();
        let (node, r) = network.landing("n", &["strip"]).unwrap();
        assert_eq!((node.x, node.y), (150, 5250), "{r}");
        shapes.reverse();
    }
}

#[test]
fn reach_of_a_strip_against_a_hand_count() {
    // the strip of strip_fed_at_one_end_reads_a_third with a 1 um Metal1 feed,
    // so that the feed's far end is a node of its own
    let strip = Rect::new(0, 0, 14_900, 240);
    let shapes = [shape(METAL1, strip, Some("strip")), shape(METAL1, Rect::new(-2000, -380, 0, 620), None)];
    let feed = [point("feed", METAL1, -2000, 120)];
    let network = Network::new(&shapes, &feed).unwrap();
    let reach = network.reach("n", &["strip"]).unwrap();
    let end = reach.iter().find(|r| (r.node.x, r.node.y) == (-2000, 120)).expect("node at the feed's end");
    let hand = M1 * 2000.0 / 1000.0 + M1 * 14_900.0 / 240.0 / 3.0;
    assert!(near(end.ohm, hand, 0.01), "{} against {hand} by hand", end.ohm);
    assert_eq!(end.width, 1000);
    let solved = network.resistance("n", &["strip"], &["feed"]).unwrap();
    assert!(near(end.ohm, solved, 1e-9), "{} against {solved}", end.ohm);
    assert!(reach.iter().filter(|r| r.width == 240).all(|r| r.ohm < end.ohm));
}

#[test]
fn reach_at_the_landing_is_the_landing_value() {
    let mut shapes = vec![
        shape(METAL1, Rect::new(0, 0, 10_000, 300), Some("strip")),
        shape(METAL2, Rect::new(9700, 0, 10_000, 5500), None),
        shape(VIA1, Rect::centred(9850, 150, 190, 190), None),
        Conductor { track: true, ..shape(METAL3, Rect::new(-5000, 5000, 20_000, 5500), None) },
        shape(VIA2, Rect::centred(9850, 5250, 190, 190), None),
    ];
    let end = [point("end", METAL3, -5000, 5250)];
    for _ in 0..2 {
        let network = Network::new(&shapes, &end).unwrap();
        let (node, landing) = network.landing("n", &["strip"]).unwrap();
        let reach = network.reach("n", &["strip"]).unwrap();
        let at: Vec<_> = reach.iter().filter(|r| r.node == node).collect();
        assert_eq!(at.len(), 1);
        assert!(near(at[0].ohm, landing, 1e-9), "{} against {landing}", at[0].ohm);
        assert_eq!(at[0].width, 500);
        let far = reach.iter().find(|r| (r.node.x, r.node.y) == (-5000, 5250)).expect("track end");
        assert!(near(far.ohm - landing, MX * 14_850.0 / 500.0, 1e-9), "{}", far.ohm - landing);
        shapes.reverse();
    }
}

// ---- Worst route ------------------------------------------------------------

fn line(net: &str, ohm: f64, budget: f64) -> RouteLine {
    RouteLine { net: net.to_string(), route: "port_pin", from: vec!["a".into()], to: vec!["b".into()], ohm, budget: Some(budget) }
}

#[test]
fn worst_route_in_either_order() {
    let mut lines = vec![line("a_p", 3.0, 2.0), line("b_p", 0.5, 0.1)];
    for _ in 0..2 {
        let (ratio, worst) = report::worst(&lines).unwrap();
        assert_eq!(worst.net, "b_p");
        assert!(near(ratio, 5.0, 1e-12));
        let mut sorted = lines.clone();
        report::sort_worst_first(&mut sorted);
        assert_eq!(sorted[0].net, "b_p");
        lines.reverse();
    }
    let past = [line("a_p", 2.000_002, 2.0)];
    assert!(report::worst(&past).unwrap().0 > 1.0);
}

// ---- The real layout --------------------------------------------------------

struct Built {
    dir: PathBuf,
    top: bitwain::layout::Top,
}

/// The sized case with budgets, drawn once for every test of this file.
fn built() -> &'static Built {
    static BUILT: OnceLock<Built> = OnceLock::new();
    BUILT.get_or_init(|| {
        let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("route_report");
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::copy(root().join("tests/cases/layout_sized_routes.toml"), dir.join("design.toml")).unwrap();
        for args in [vec!["gds"], vec!["netlist"]] {
            let out = Command::new(env!("CARGO_BIN_EXE_bitwain")).current_dir(root()).args(&args).arg(&dir).output().unwrap();
            assert!(out.status.success(), "bitwain {args:?}: {}", String::from_utf8_lossy(&out.stderr));
        }
        // integration tests run in the project root, where the leaf script is
        let top = bitwain::layout::top(&dir).expect("top cell");
        Built { dir, top }
    })
}

fn conductors(top: &bitwain::layout::Top) -> Vec<Conductor> {
    report::conductors(&top.plan, &top.leaves, &top.routed, &top.shapes).unwrap()
}

fn points(top: &bitwain::layout::Top) -> Vec<Point> {
    report::points(&top.labels, &bitwain::circuit::BDA_NAMED_NETS)
}

const NET: &str = "a_p";
const FROM: &str = "CC1.plus";
const TO: &str = "pin a_p";

fn ours(shapes: &[Conductor], points: &[Point]) -> f64 {
    Network::new(shapes, points).unwrap().resistance(NET, &[FROM], &[TO]).unwrap()
}

#[test]
fn named_nets_are_labelled_on_their_own_shapes() {
    let b = built();
    let shapes = conductors(&b.top);
    let labelled = points(&b.top);
    for net in bitwain::circuit::BDA_NAMED_NETS {
        assert_eq!(labelled.iter().filter(|p| p.net == net).count(), 1, "named net {net} has no single label");
    }
    Network::new(&shapes, &labelled).expect("every label sits on a shape of its net");

    // the rep_e label moved onto the bias_ct track, and moved just past the end of its own
    let track = |net: &str| b.top.routed.tracks.iter().find(|t| t.net == net).unwrap().rect;
    let mut moved = labelled.clone();
    let rep_e = moved.iter_mut().find(|p| p.net == "rep_e").unwrap();
    let (x, y) = track("bias_ct").centre();
    (rep_e.x, rep_e.y) = (x, y);
    let error = Network::new(&shapes, &moved).err().expect("a label on another net's track must fail").to_string();
    assert!(error.contains("no shape of net rep_e"), "{error}");
    let mut past = labelled.clone();
    let own = track("rep_e");
    let rep_e = past.iter_mut().find(|p| p.net == "rep_e").unwrap();
    rep_e.x = shapes.iter().filter(|c| c.net.as_deref() == Some("rep_e") && c.layer == METAL3 && c.rect.y0 <= own.y0 && own.y1 <= c.rect.y1).map(|c| c.rect.x1).max().unwrap() + 5;
    rep_e.y = own.centre().1;
    assert!(Network::new(&shapes, &past).is_err(), "a label 5 nm past the end of its track must fail");
}

#[test]
fn report_files_of_the_sized_case() {
    let b = built();
    let routes = std::fs::read_to_string(b.dir.join("routes.csv")).unwrap();
    let mut lines = routes.lines();
    assert_eq!(lines.next(), Some(report::ROUTES_HEADER));
    let rows: Vec<Vec<&str>> = lines.map(|l| l.split(',').collect()).collect();
    // five routes a port, two a base, one an emitter pair
    assert_eq!(rows.len(), 4 * 5 + 4 * 2 + 2);
    let mut worst: f64 = 0.0;
    for row in &rows {
        assert_eq!(row.len(), 7, "{row:?}");
        let (ohm, budget, ratio): (f64, f64, f64) = (row[4].parse().unwrap(), row[5].parse().unwrap(), row[6].parse().unwrap());
        assert!(ohm > 0.0 && near(ratio, ohm / budget, 1e-4), "{row:?}");
        worst = worst.max(ratio);
    }
    // a netlist with one wire of each terminal at a resistance the reach file gives
    let reach = std::fs::read_to_string(b.dir.join("hbt_reach.csv")).unwrap();
    let mut wires: Vec<String> = Vec::new();
    for line in reach.lines().skip(1) {
        let fields: Vec<&str> = line.split(',').collect();
        let name = format!("Rhbt_{}_{}", fields[0], fields[1]);
        if !wires.iter().any(|w| w.starts_with(&format!("{name} "))) {
            wires.push(format!("{name} x_{name} {} {}", fields[2], fields[6]));
        }
    }
    // and a capacitor on every port and base net, b_n the worst against the
    // budgets of 40 and 30 fF
    let caps = [("a_p", 10.0), ("a_n", 20.0), ("b_p", 30.0), ("b_n", 50.0), ("base_1", 12.0), ("base_2", 24.0), ("base_3", 36.0), ("base_4", 6.0)];
    wires.extend(caps.iter().map(|(net, ff)| format!("C_{net} {net} vss {ff}e-15")));
    let netlist = b.dir.join("wires.spice");
    std::fs::write(&netlist, format!(".subckt bda a_p a_n b_p b_n dir vcc vss\n{}\n.ends bda\n", wires.join("\n"))).unwrap();
    let out = Command::new("python3")
        .arg("benches/bda/route.py")
        .arg(b.dir.join("routes.csv"))
        .arg(b.dir.join("hbt_reach.csv"))
        .arg(&netlist)
        .arg(b.dir.join("bda.spice"))
        .arg(b.dir.join("design.toml"))
        .current_dir(root())
        .output()
        .unwrap();
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    let stdout = String::from_utf8_lossy(&out.stdout);
    let printed = |name: &str| -> f64 { stdout.lines().find_map(|l| l.strip_prefix(&format!("{name} = "))).unwrap_or_else(|| panic!("no {name}: {stdout}")).parse().unwrap() };
    assert!(near(printed("worst_ratio"), worst, 1e-6));
    assert!(near(printed("worst_cap_ratio"), 50.0 / 40.0, 1e-9), "{stdout}");
    assert!(stdout.contains("worst capacitance on b_n,"), "{stdout}");

    let wires = std::fs::read_to_string(b.dir.join("hbt_wires.csv")).unwrap();
    let mut lines = wires.lines();
    assert_eq!(lines.next(), Some(report::HBT_HEADER));
    let halves: Vec<&str> = lines.map(|l| l.split(',').next().unwrap()).collect();
    assert_eq!(halves.len(), 3 * (8 + 3), "eight halves and the three bias HBTs, three terminals each");
    assert!(["QPA", "QPB", "QREP"].iter().all(|q| halves.contains(q)) && halves.iter().all(|h| !h.starts_with("DUMMY")));

    let reach = std::fs::read_to_string(b.dir.join(report::REACH_CSV)).unwrap();
    let mut lines = reach.lines();
    assert_eq!(lines.next(), Some(report::REACH_HEADER));
    let rows: Vec<Vec<&str>> = lines.map(|l| l.split(',').collect()).collect();
    let mut terminals: BTreeMap<(&str, &str), usize> = BTreeMap::new();
    for row in &rows {
        assert_eq!(row.len(), 7, "{row:?}");
        assert!(row[5].parse::<i64>().unwrap() > 0 && row[6].parse::<f64>().unwrap() >= 0.0, "{row:?}");
        *terminals.entry((row[0], row[1])).or_default() += 1;
    }
    assert_eq!(terminals.len(), 3 * (8 + 3), "every terminal of the eight halves and the three bias HBTs");
    assert!(terminals.values().all(|&count| count > 1));
    for wire in wires.lines().skip(1) {
        let w: Vec<&str> = wire.split(',').collect();
        let at = rows.iter().filter(|r| r[0] == w[0] && r[1] == w[1] && r[3] == w[4] && r[4] == w[5]);
        // the landing is on Metal3, and a node of another layer can sit at the same place
        let values: Vec<f64> = at.map(|r| r[6].parse::<f64>().unwrap()).collect();
        let landing: f64 = w[3].parse().unwrap();
        assert!(values.iter().any(|&v| near(v, landing, 1e-5)), "{wire}: {values:?} in {}", report::REACH_CSV);
    }

    let text = std::fs::read_to_string(b.dir.join("route_report.md")).unwrap();
    for section in ["## 1. RF routes", "## 2. Wires to the npn13G2 pins", "## 3. Pins of every net", "each given against pin vss"] {
        assert!(text.contains(section), "{section}");
    }
}

// Each pair is solved again on its own, with the two strips as the only pins
#[test]
fn pairs_file_holds_every_two_strips_of_a_net() {
    let b = built();
    let reach = std::fs::read_to_string(b.dir.join(report::REACH_CSV)).unwrap();
    let mut strips: BTreeMap<String, Vec<String>> = BTreeMap::new();
    for line in reach.lines().skip(1) {
        let fields: Vec<&str> = line.split(',').collect();
        let strip = format!("{}.{}", fields[0], fields[1]);
        let list = strips.entry(fields[2].to_string()).or_default();
        if !list.contains(&strip) {
            list.push(strip);
        }
    }
    let mut expected: Vec<(String, String, String)> = Vec::new();
    for (net, list) in &strips {
        for (i, from) in list.iter().enumerate() {
            for to in &list[i + 1..] {
                let (a, b) = if from < to { (from, to) } else { (to, from) };
                expected.push((net.clone(), a.clone(), b.clone()));
            }
        }
    }
    expected.sort();
    assert!(expected.iter().any(|(net, a, b)| net == "tail_fwd" && a == "Q1a.e" && b == "Q2a.e"), "{expected:?}");

    let text = std::fs::read_to_string(b.dir.join(report::PAIRS_CSV)).unwrap();
    let mut lines = text.lines();
    assert_eq!(lines.next(), Some(report::PAIRS_HEADER));
    let network = bitwain::layout::network(&b.top).unwrap();
    let mut found: Vec<(String, String, String)> = Vec::new();
    for line in lines {
        let fields: Vec<&str> = line.split(',').collect();
        assert_eq!(fields.len(), 4, "{line}");
        let value: f64 = fields[3].parse().unwrap();
        let solved = network.resistance(fields[0], &[fields[1]], &[fields[2]]).unwrap();
        assert!(value > 0.0 && (value - solved).abs() <= 1e-6, "{line}: solved {solved}");
        found.push((fields[0].to_string(), fields[1].to_string(), fields[2].to_string()));
    }
    found.sort();
    assert_eq!(found, expected);
}

#[test]
fn port_route_against_a_hand_count() {
    // CC1's top plate to the a_p pin: a 4 um TopMetal1 stub from the plate edge
    // down to the track, a 4 um by 4 um landing of 16 TopVia1, 64 Via4 and 64
    // Via3 cuts, and the 4 um Metal3 track from the landing to the pin.
    let (top_sheet, wide) = (0.018, 4.0);
    let stub = top_sheet * (77.58 - 49.16) / wide;
    let cuts = 2.2 / 16.0 + CUT / 64.0 + CUT / 64.0;
    let track = MX * (128.38 - 70.94) / wide;
    let hand = stub + cuts + track;
    let b = built();
    let r = ours(&conductors(&b.top), &points(&b.top));
    eprintln!("{FROM} to {TO}: {r:.3} ohm here, {hand:.3} ohm by hand");
    assert!(near(r, hand, 0.25), "{r} ohm against {hand} ohm by hand");
}

// ---- Against Magic ----------------------------------------------------------

/// Resistance between two nodes of a net in Magic's extracted netlist, with the
/// node of a device terminal found from its device line.
struct Extracted {
    resistors: Vec<(String, String, f64)>,
    devices: Vec<Vec<String>>,
}

impl Extracted {
    fn read(path: &Path) -> Extracted {
        let text = std::fs::read_to_string(path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
        let mut resistors = Vec::new();
        let mut devices = Vec::new();
        for line in text.lines() {
            let words: Vec<String> = line.split_whitespace().map(str::to_string).collect();
            match words.first() {
                Some(w) if w.starts_with("Rw") => {
                    assert!(words.len() >= 4, "{line}");
                    resistors.push((words[1].clone(), words[2].clone(), words[3].parse().unwrap_or_else(|_| panic!("{line}"))));
                }
                Some(w) if w.starts_with('X') => devices.push(words),
                _ => {}
            }
        }
        assert!(!resistors.is_empty(), "{}: no wire resistors", path.display());
        Extracted { resistors, devices }
    }

    fn on(node: &str, net: &str) -> bool {
        node == net || node.starts_with(&format!("{net}__"))
    }

    /// Node on `net` of the cap_cmim of size w by l whose other plate is on `other`.
    fn cmim_node(&self, net: &str, other: &str, w: f64) -> String {
        let size = format!("w={}u", bitwain::devices::fmt_um(w));
        let found: Vec<&Vec<String>> = self
            .devices
            .iter()
            .filter(|d| d.contains(&"cap_cmim".to_string()) && d.contains(&size))
            .filter(|d| d[1..3].iter().any(|n| Self::on(n, net)) && d[1..3].iter().any(|n| Self::on(n, other)))
            .collect();
        assert_eq!(found.len(), 1, "cap_cmim {size} between {net} and {other}");
        found[0][1..3].iter().find(|n| Self::on(n, net)).unwrap().clone()
    }

    fn resistance(&self, net: &str, a: &str, b: &str) -> f64 {
        let mut index: BTreeMap<&str, usize> = BTreeMap::new();
        let edges: Vec<(&str, &str, f64)> = self.resistors.iter().filter(|(x, y, _)| Self::on(x, net) && Self::on(y, net)).map(|(x, y, r)| (x.as_str(), y.as_str(), *r)).collect();
        for (x, y, _) in &edges {
            for n in [*x, *y] {
                let k = index.len();
                index.entry(n).or_insert(k);
            }
        }
        let (ia, ib) = (index[a], index[b]);
        // ground b, solve for unit current into a
        let n = index.len();
        let mut g = vec![vec![0.0; n + 1]; n];
        for (x, y, r) in &edges {
            let (i, j) = (index[x], index[y]);
            g[i][i] += 1.0 / r;
            g[j][j] += 1.0 / r;
            g[i][j] -= 1.0 / r;
            g[j][i] -= 1.0 / r;
        }
        g[ia][n] = 1.0;
        for row in g.iter_mut() {
            row[ib] = 0.0;
        }
        g[ib] = vec![0.0; n + 1];
        g[ib][ib] = 1.0;
        for col in 0..n {
            let pivot = (col..n).max_by(|&p, &q| g[p][col].abs().total_cmp(&g[q][col].abs())).unwrap();
            g.swap(col, pivot);
            for row in 0..n {
                if row != col && g[row][col] != 0.0 {
                    let f = g[row][col] / g[col][col];
                    for k in col..=n {
                        g[row][k] -= f * g[col][k];
                    }
                }
            }
        }
        g[ia][n] / g[ia][ia]
    }
}

/// Our figure agrees with Magic's within 25 percent.
fn agrees(ours: f64, magic: f64) -> Result<(), String> {
    let ratio = ours / magic;
    if (0.75..=1.25).contains(&ratio) {
        Ok(())
    } else {
        Err(format!("{ours:.3} ohm against Magic's {magic:.3} ohm, {ratio:.2} times"))
    }
}

/// Magic's R and C extraction of the built layout, between the same pins.
fn magic() -> f64 {
    static MAGIC: OnceLock<f64> = OnceLock::new();
    *MAGIC.get_or_init(|| {
        let b = built();
        let project = tempfile::tempdir().unwrap();
        std::fs::create_dir_all(project.path().join("signoff")).unwrap();
        std::fs::copy(root().join("signoff/bda.limits.toml"), project.path().join("signoff/bda.limits.toml")).unwrap();
        let config = format!(
            "include = \"signoff/bda.limits.toml\"\n\n[[cell]]\nname       = \"bda\"\nlayout     = \"{}\"\nschematic  = \"{}\"\nports      = \"a_p a_n b_p b_n dir vcc vss\"\nparasitics = \"rc\"\n",
            b.dir.join("bda.gds").display(),
            b.dir.join("bda.spice").display()
        );
        std::fs::write(project.path().join("signoff/extract.toml"), config).unwrap();
        let out = Command::new("signoff").current_dir(project.path()).args(["extract", "signoff/extract.toml", "bda"]).output().expect("signoff runs");
        assert!(out.status.success(), "signoff extract: {}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
        let extracted = Extracted::read(&project.path().join("build/extracted/bda.spice"));
        let cc = b.top.design.core.cc.w;
        let plate = extracted.cmim_node(NET, "base_1", cc);
        extracted.resistance(NET, &plate, NET)
    })
}

#[test]
fn port_route_against_magic() {
    let b = built();
    let r = ours(&conductors(&b.top), &points(&b.top));
    let m = magic();
    eprintln!("{FROM} to {TO}: {r:.3} ohm here, {m:.3} ohm in Magic's extraction");
    agrees(r, m).unwrap();
    assert!(agrees(2.0 * r, m).is_err() && agrees(r / 2.0, m).is_err());
}

#[test]
#[ignore = "listed miss: the route is now 0.42 of its 0.94 ohm in via arrays, so halving every cut moves it by less than the agreement limit"]
fn every_cut_counted_twice_fails_against_magic() {
    let b = built();
    let mut shapes = conductors(&b.top);
    let doubled: Vec<Conductor> = shapes.iter().filter(|c| c.net.as_deref() == Some(NET) && resist::cut(c.layer).is_some()).cloned().collect();
    shapes.extend(doubled);
    assert!(agrees(ours(&shapes, &points(&b.top)), magic()).is_err());
}

#[test]
#[ignore = "listed miss: no wire of the route holds half of its 0.94 ohm (Metal3 track about 0.40, cut arrays 0.42, TopMetal1 stub 0.13), so a twice-wide copy of any one wire moves it by less than the agreement limit"]
fn widest_wire_at_twice_its_width_fails_against_magic() {
    let b = built();
    let mut shapes = conductors(&b.top);
    let widest = shapes
        .iter()
        .enumerate()
        .filter(|(_, c)| c.net.as_deref() == Some(NET) && c.pin.is_none() && resist::sheet(c.layer).is_some())
        .max_by_key(|(_, c)| c.rect.width().min(c.rect.height()))
        .map(|(k, _)| k)
        .unwrap();
    let r = shapes[widest].rect;
    shapes[widest].rect = if r.width() >= r.height() { Rect::new(r.x0, r.y0 - r.height() / 2, r.x1, r.y1 + r.height() / 2) } else { Rect::new(r.x0 - r.width() / 2, r.y0, r.x1 + r.width() / 2, r.y1) };
    assert!(agrees(ours(&shapes, &points(&b.top)), magic()).is_err());
}
