// ----------------------------------------------------------------------------
// standin.rs  Stand-in netlist and symmetry table on hand-written cases
// ----------------------------------------------------------------------------

use std::collections::{HashMap, HashSet};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

const SCRIPT: &str = "scripts/standin.py";
const CASES: &str = "tests/cases/standin";
const CHAIN: &str = "tests/cases/standin_chain";
const INPUTS: [&str; 5] = ["netlist.spice", "flat.res.ext", "extract.log", "hbt_reach.csv", "hbt_pairs.csv"];

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join(CASES).join(name)
}

fn read(path: &Path) -> String {
    fs::read_to_string(path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

struct Run {
    code: Option<i32>,
    stdout: String,
    stderr: String,
}

fn run(args: &[&str]) -> Run {
    let output = Command::new("python3")
        .current_dir(root())
        .arg(SCRIPT)
        .args(args)
        .output()
        .expect("python3 runs");
    Run {
        code: output.status.code(),
        stdout: String::from_utf8_lossy(&output.stdout).into_owned(),
        stderr: String::from_utf8_lossy(&output.stderr).into_owned(),
    }
}

// ---- Inputs in a temporary folder -------------------------------------------

struct Inputs {
    dir: tempfile::TempDir,
}

impl Inputs {
    fn new() -> Inputs {
        Inputs::of(CASES)
    }

    fn of(folder: &str) -> Inputs {
        let dir = tempfile::tempdir().expect("temporary folder");
        for name in INPUTS {
            fs::copy(root().join(folder).join(name), dir.path().join(name)).expect("case copied");
        }
        Inputs { dir }
    }

    fn path(&self, name: &str) -> PathBuf {
        self.dir.path().join(name)
    }

    fn edit(&self, name: &str, from: &str, to: &str) {
        let text = read(&self.path(name));
        assert!(text.contains(from), "{name} holds no '{from}'");
        fs::write(self.path(name), text.replacen(from, to, 1)).expect("case written");
    }

    fn edit_all(&self, name: &str, from: &str, to: &str) {
        let text = read(&self.path(name));
        assert!(text.contains(from), "{name} holds no '{from}'");
        fs::write(self.path(name), text.replace(from, to)).expect("case written");
    }

    fn out(&self) -> PathBuf {
        self.path("standin.spice")
    }

    fn splice(&self) -> Run {
        self.splice_to(&self.out())
    }

    fn splice_to(&self, out: &Path) -> Run {
        run(&[
            "splice",
            "--netlist",
            self.path("netlist.spice").to_str().unwrap(),
            "--res-ext",
            self.path("flat.res.ext").to_str().unwrap(),
            "--log",
            self.path("extract.log").to_str().unwrap(),
            "--reach",
            self.path("hbt_reach.csv").to_str().unwrap(),
            "--pairs",
            self.path("hbt_pairs.csv").to_str().unwrap(),
            "--out",
            out.to_str().unwrap(),
        ])
    }

    fn check(&self, standin: &Path) -> Run {
        run(&[
            "check",
            "--netlist",
            self.path("netlist.spice").to_str().unwrap(),
            "--res-ext",
            self.path("flat.res.ext").to_str().unwrap(),
            "--log",
            self.path("extract.log").to_str().unwrap(),
            "--reach",
            self.path("hbt_reach.csv").to_str().unwrap(),
            "--pairs",
            self.path("hbt_pairs.csv").to_str().unwrap(),
            "--standin",
            standin.to_str().unwrap(),
        ])
    }
}

fn assert_ok(run: &Run) {
    assert_eq!(run.code, Some(0), "expected success:\n{}{}", run.stdout, run.stderr);
}

fn assert_error(run: &Run, file: &str, message: &str) {
    assert_eq!(run.code, Some(2), "expected an error:\n{}{}", run.stdout, run.stderr);
    assert!(run.stderr.contains("standin: error:"), "{}", run.stderr);
    assert!(run.stderr.contains(file), "no file '{file}' in:\n{}", run.stderr);
    assert!(run.stderr.contains(message), "no '{message}' in:\n{}", run.stderr);
}

// ---- Own netlist reader -------------------------------------------------------

struct Element {
    name: String,
    nodes: Vec<String>,
    rest: Vec<String>,
}

// Elements of a flat netlist: an X line's nodes are its fields before the
// model, an R or C line's are its two nodes.
fn elements(text: &str) -> Vec<Element> {
    let mut lines: Vec<String> = Vec::new();
    for line in text.lines() {
        if let Some(more) = line.strip_prefix('+') {
            lines.last_mut().expect("continued line").push_str(&format!(" {more}"));
        } else {
            lines.push(line.to_string());
        }
    }
    let mut found = Vec::new();
    for line in lines {
        let fields: Vec<String> = line.split_whitespace().map(str::to_string).collect();
        let Some(first) = fields.first() else { continue };
        let kind = first.chars().next().unwrap().to_ascii_uppercase();
        let count = match kind {
            'X' => fields.iter().skip(1).take_while(|f| !f.contains('=')).count() - 1,
            'R' | 'C' => 2,
            _ => continue,
        };
        found.push(Element {
            name: first.clone(),
            nodes: fields[1..=count].to_vec(),
            rest: fields[count + 1..].to_vec(),
        });
    }
    found
}

fn net(node: &str) -> &str {
    node.rsplit_once("__").map_or(node, |(net, _)| net)
}

fn added(input: &[Element], output: &[Element]) -> Vec<(String, Vec<String>, f64)> {
    let names: HashSet<&str> = input.iter().map(|e| e.name.as_str()).collect();
    output
        .iter()
        .filter(|e| !names.contains(e.name.as_str()))
        .map(|e| (e.name.clone(), e.nodes.clone(), e.rest[0].parse::<f64>().unwrap()))
        .collect()
}

// ---- Own solver of the spliced resistors ----------------------------------------

/// Resistances through the Rhbt_ resistors of a stand-in between the given
/// nodes, the last of them taken as ground: row i holds the resistance from
/// node i to every node. No spliced resistor may lead out of the set.
fn solved(standin: &str, nodes: &[&str]) -> Vec<Vec<f64>> {
    let size = nodes.len() - 1;
    let index = |node: &str| nodes.iter().position(|n| *n == node);
    let mut matrix = vec![vec![0.0; size]; size];
    for element in elements(standin).iter().filter(|e| e.name.starts_with("Rhbt_")) {
        let ends: Vec<Option<usize>> = element.nodes.iter().map(|n| index(n)).collect();
        match (ends[0], ends[1]) {
            (None, None) => continue,
            (Some(a), Some(b)) => {
                let g = 1.0 / element.rest[0].parse::<f64>().unwrap();
                for (i, j) in [(a, b), (b, a)] {
                    if i < size {
                        matrix[i][i] += g;
                        if j < size {
                            matrix[i][j] -= g;
                        }
                    }
                }
            }
            _ => panic!("{} leads out of {nodes:?}", element.name),
        }
    }

    // Gauss-Jordan inverse of the grounded conductance matrix
    let mut work: Vec<Vec<f64>> = (0..size).map(|i| (0..2 * size).map(|j| if j < size { matrix[i][j] } else if j - size == i { 1.0 } else { 0.0 }).collect()).collect();
    for column in 0..size {
        let pivot = (column..size).max_by(|&a, &b| work[a][column].abs().total_cmp(&work[b][column].abs())).unwrap();
        work.swap(column, pivot);
        let lead = work[column][column];
        assert!(lead.abs() > 1e-12, "the spliced resistors leave {} floating", nodes[column]);
        for value in work[column].iter_mut() {
            *value /= lead;
        }
        for row in 0..size {
            if row != column {
                let factor = work[row][column];
                for k in 0..2 * size {
                    work[row][k] -= factor * work[column][k];
                }
            }
        }
    }
    let z = |i: usize, j: usize| if i < size && j < size { work[i][size + j] } else { 0.0 };
    (0..=size).map(|i| (0..=size).map(|j| z(i, i) + z(j, j) - 2.0 * z(i, j)).collect()).collect()
}

/// The spliced network of one net reproduces the resistance from each strip's
/// pin node to the common node and between every two strips within 1e-6 ohm.
fn assert_reproduces(standin: &str, node: &str, strips: &[(&str, f64)], pairs: &[(&str, &str, f64)]) {
    // a strip joined to the node only through other strips has no resistor of its own
    for (pin, _) in strips {
        let name = format!("Rhbt_{}", pin.rsplit_once("__").unwrap().1);
        if standin.lines().any(|l| l.split_whitespace().next() == Some(name.as_str())) {
            let (far, _) = resistor(standin, &name);
            assert_eq!(far, node, "{pin} is joined to {far}, not to {node}");
        }
    }
    let mut nodes: Vec<&str> = strips.iter().map(|(pin, _)| *pin).collect();
    nodes.push(node);
    let table = solved(standin, &nodes);
    for (i, (pin, ohm)) in strips.iter().enumerate() {
        assert!((table[i][strips.len()] - ohm).abs() <= 1e-6, "{pin} to {node}: {} ohm, not {ohm}", table[i][strips.len()]);
    }
    for (first, second, ohm) in pairs {
        let (i, j) = (nodes.iter().position(|n| n == first).unwrap(), nodes.iter().position(|n| n == second).unwrap());
        assert!((table[i][j] - ohm).abs() <= 1e-6, "{first} to {second}: {} ohm, not {ohm}", table[i][j]);
    }
}

fn resistor(standin: &str, name: &str) -> (String, f64) {
    let line = standin
        .lines()
        .find(|l| l.split_whitespace().next() == Some(name))
        .unwrap_or_else(|| panic!("no {name}"));
    let fields: Vec<&str> = line.split_whitespace().collect();
    (fields[2].to_string(), fields[3].parse().unwrap())
}

// ---- Splice -------------------------------------------------------------------

#[test]
fn standin_matches_schematic_once_wires_are_shorted() {
    let inputs = Inputs::new();
    assert_ok(&inputs.splice());
    let input = elements(&read(&inputs.path("netlist.spice")));
    let output = elements(&read(&inputs.out()));

    // Every added element is a two-node resistor; shorting them all maps
    // every new node onto exactly one old node.
    let old: HashSet<&str> = input.iter().flat_map(|e| e.nodes.iter().map(String::as_str)).collect();
    let mut short: HashMap<String, String> = HashMap::new();
    let mut pending: Vec<(String, Vec<String>)> = Vec::new();
    for (name, nodes, _) in added(&input, &output) {
        assert!(name.starts_with("Rhbt_"), "{name} is no spliced resistor");
        assert!(!(old.contains(nodes[0].as_str()) && old.contains(nodes[1].as_str())), "{name} joins two old nodes: {nodes:?}");
        pending.push((name, nodes));
    }
    while !pending.is_empty() {
        let before = pending.len();
        pending.retain(|(name, nodes)| {
            let far = |node: &String| if old.contains(node.as_str()) { Some(node.clone()) } else { short.get(node).cloned() };
            match (far(&nodes[0]), far(&nodes[1])) {
                (Some(a), Some(b)) => {
                    assert_eq!(a, b, "{name} joins two old nodes once shorted");
                    false
                }
                (Some(a), None) => {
                    short.insert(nodes[1].clone(), a);
                    false
                }
                (None, Some(b)) => {
                    short.insert(nodes[0].clone(), b);
                    false
                }
                (None, None) => true,
            }
        });
        assert!(pending.len() < before, "resistors joined to no old node: {pending:?}");
    }

    let devices = |list: &[Element]| list.iter().filter(|e| e.name.starts_with('X')).count();
    assert_eq!(devices(&input), devices(&output), "device count changed");

    let by_name: HashMap<&str, &Element> = output.iter().map(|e| (e.name.as_str(), e)).collect();
    for device in input.iter().filter(|e| e.name.starts_with('X')) {
        let other = by_name.get(device.name.as_str()).unwrap_or_else(|| panic!("{} is missing", device.name));
        assert_eq!(device.rest, other.rest, "{} changed its model or parameters", device.name);
        let shorted: Vec<&str> = other.nodes.iter().map(|n| net(short.get(n).unwrap_or(n))).collect();
        let nets: Vec<&str> = device.nodes.iter().map(|n| net(n)).collect();
        assert_eq!(shorted, nets, "{} is not on the same nets", device.name);
    }
    for element in input.iter().filter(|e| e.rest.first().map(String::as_str) != Some("npn13g2")) {
        let other = by_name.get(element.name.as_str()).unwrap_or_else(|| panic!("{} is missing", element.name));
        assert_eq!((&element.nodes, &element.rest), (&other.nodes, &other.rest), "{} changed", element.name);
    }
}

// Hand values of the case. a_p: the collectors reach n0 through 1.25 and
// 1.5 ohm and each other through 0.75 ohm, so M = [1.25 1; 1 1.5], whose
// inverse gives 1.75 ohm and 3.5 ohm to n0 and 0.875 ohm between them.
// base_1: Q1a chooses the bare node (2.75 ohm), Q1b the piece t0 (3.0 ohm),
// and the bare node has the least sum, 2.75 + 3.45 = 6.2 against 6.25 ohm.
// M = [2.75 0.35; 0.35 3.45] gives 3.1 / 9.365, 2.4 / 9.365 and 0.35 / 9.365 S.
const SPLICED: [(&str, &str, &str, f64); 16] = [
    ("Rhbt_Q1a_c", "a_p__Q1a_c", "a_p__label0xn0", 1.75),
    ("Rhbt_Q1b_c", "a_p__Q1b_c", "a_p__label0xn0", 3.5),
    ("Rhbt_Q1a_c_Q1b_c", "a_p__Q1a_c", "a_p__Q1b_c", 0.875),
    ("Rhbt_Q2a_c", "a_n__Q2a_c", "a_n__label1xn0", 1.3),
    ("Rhbt_Q2b_c", "a_n__Q2b_c", "a_n__label1xn0", 1.55),
    ("Rhbt_Q1a_b", "base_1__Q1a_b", "base_1", 9.365 / 3.1),
    ("Rhbt_Q1b_b", "base_1__Q1b_b", "base_1", 9.365 / 2.4),
    ("Rhbt_Q1a_b_Q1b_b", "base_1__Q1a_b", "base_1__Q1b_b", 9.365 / 0.35),
    ("Rhbt_Q2a_b", "base_2__Q2a_b", "base_2", 2.8),
    ("Rhbt_Q2b_b", "base_2__Q2b_b", "base_2", 3.5),
    ("Rhbt_Q1a_e", "tail__Q1a_e", "tail", f64::NAN),
    ("Rhbt_Q1b_e", "tail__Q1b_e", "tail", f64::NAN),
    ("Rhbt_Q2a_e", "tail__Q2a_e", "tail", f64::NAN),
    ("Rhbt_Q2b_e", "tail__Q2b_e", "tail", f64::NAN),
    ("Rhbt_Q1a_e_Q2a_e", "tail__Q1a_e", "tail__Q2a_e", f64::NAN),
    ("Rhbt_Q1b_e_Q2b_e", "tail__Q1b_e", "tail__Q2b_e", f64::NAN),
];

#[test]
fn standin_adds_exactly_the_wire_resistances() {
    let inputs = Inputs::new();
    assert_ok(&inputs.splice());
    let input = elements(&read(&inputs.path("netlist.spice")));
    let text = read(&inputs.out());
    let mut extra = added(&input, &elements(&text));
    extra.sort_by(|a, b| a.0.cmp(&b.0));
    let mut expected: Vec<_> = SPLICED.iter().collect();
    expected.sort_by(|a, b| a.0.cmp(b.0));
    assert_eq!(extra.iter().map(|e| e.0.as_str()).collect::<Vec<_>>(), expected.iter().map(|e| e.0).collect::<Vec<_>>());
    for ((name, nodes, value), (_, pin, far, ohm)) in extra.iter().zip(expected) {
        assert_eq!((nodes[0].as_str(), nodes[1].as_str()), (*pin, *far), "{name}");
        assert!(ohm.is_nan() || (value - ohm).abs() <= 1e-9, "{name}: {value} ohm, not {ohm}");
    }

    // every net against the reach and pairs files
    assert_reproduces(&text, "a_p__label0xn0", &[("a_p__Q1a_c", 1.25), ("a_p__Q1b_c", 1.5)], &[("a_p__Q1a_c", "a_p__Q1b_c", 0.75)]);
    assert_reproduces(&text, "a_n__label1xn0", &[("a_n__Q2a_c", 1.3), ("a_n__Q2b_c", 1.55)], &[("a_n__Q2a_c", "a_n__Q2b_c", 2.85)]);
    assert_reproduces(&text, "base_1", &[("base_1__Q1a_b", 2.75), ("base_1__Q1b_b", 3.45)], &[("base_1__Q1a_b", "base_1__Q1b_b", 5.5)]);
    assert_reproduces(&text, "base_2", &[("base_2__Q2a_b", 2.8), ("base_2__Q2b_b", 3.5)], &[("base_2__Q2a_b", "base_2__Q2b_b", 6.3)]);
    assert_reproduces(
        &text,
        "tail",
        &[("tail__Q1a_e", 0.35), ("tail__Q1b_e", 0.5), ("tail__Q2a_e", 0.36), ("tail__Q2b_e", 0.5)],
        &[
            ("tail__Q1a_e", "tail__Q1b_e", 0.85),
            ("tail__Q1a_e", "tail__Q2a_e", 0.25),
            ("tail__Q1a_e", "tail__Q2b_e", 0.85),
            ("tail__Q1b_e", "tail__Q2a_e", 0.86),
            ("tail__Q1b_e", "tail__Q2b_e", 0.26),
            ("tail__Q2a_e", "tail__Q2b_e", 0.86),
        ],
    );
}

#[test]
fn halves_keep_their_three_pins_together() {
    let inputs = Inputs::new();
    assert_ok(&inputs.splice());
    let output = read(&inputs.out());
    let devices = elements(&output);
    let mut halves_seen = HashSet::new();
    for device in devices.iter().filter(|e| e.rest.first().map(String::as_str) == Some("npn13g2")) {
        if device.nodes.iter().all(|n| n == "vss") {
            continue;
        }
        let halves: HashSet<&str> =
            device.nodes[..3].iter().filter_map(|n| n.rsplit_once("__")).map(|(_, p)| &p[..p.len() - 2]).collect();
        assert_eq!(halves.len(), 1, "{} takes pins of several halves: {:?}", device.name, device.nodes);
        let half = halves.into_iter().next().unwrap();
        for (node, terminal) in device.nodes.iter().zip(["c", "b", "e"]) {
            assert!(node.ends_with(&format!("__{half}_{terminal}")), "{}: {node}", device.name);
        }
        assert!(halves_seen.insert(half), "{half} is on two devices");
    }
    assert_eq!(halves_seen.len(), 4);
}

// The chain of the case: Q1.e -1 ohm- Q2.e -2 ohm- tail, and Q3.e -3 ohm- Q2.e
#[test]
fn chain_of_three_strips_is_spliced_as_drawn() {
    let inputs = Inputs::of(CHAIN);
    assert_ok(&inputs.splice());
    let text = read(&inputs.out());
    let tail: Vec<(String, Vec<String>, f64)> = added(&elements(&read(&inputs.path("netlist.spice"))), &elements(&text))
        .into_iter()
        .filter(|(_, nodes, _)| net(&nodes[0]) == "tail")
        .collect();
    let found: Vec<(&str, f64)> = tail.iter().map(|(name, _, ohm)| (name.as_str(), *ohm)).collect();
    assert_eq!(found.len(), 3, "{found:?}");
    for (name, ohm) in [("Rhbt_Q1_e_Q2_e", 1.0), ("Rhbt_Q2_e", 2.0), ("Rhbt_Q2_e_Q3_e", 3.0)] {
        assert!(found.iter().any(|(n, v)| *n == name && (v - ohm).abs() <= 1e-9), "no {name} of {ohm} ohm in {found:?}");
    }
    assert_reproduces(
        &text,
        "tail",
        &[("tail__Q1_e", 3.0), ("tail__Q2_e", 2.0), ("tail__Q3_e", 5.0)],
        &[("tail__Q1_e", "tail__Q2_e", 1.0), ("tail__Q1_e", "tail__Q3_e", 4.0), ("tail__Q2_e", "tail__Q3_e", 3.0)],
    );
    assert_ok(&inputs.check(&inputs.out()));
}

// Magic nodes of base_1: the bare node at (4000, 1000) nm and t0 at (4000, 3000) nm
#[test]
fn least_sum_picks_the_bare_node() {
    let inputs = Inputs::new();
    assert_ok(&inputs.splice());
    let pair = [("base_1__Q1a_b", "base_1__Q1b_b", 5.5)];
    assert_reproduces(&read(&inputs.out()), "base_1", &[("base_1__Q1a_b", 2.75), ("base_1__Q1b_b", 3.45)], &pair);
}

// Q1a still chooses the bare node alone, but the sums are now 6.3 against 6.25 ohm
#[test]
fn least_sum_picks_the_piece() {
    let inputs = Inputs::new();
    inputs.edit("hbt_reach.csv", "Q1a,b,base_1,4000,1000,1000,2.75", "Q1a,b,base_1,4000,1000,1000,2.85");
    assert_ok(&inputs.splice());
    let pair = [("base_1__Q1a_b", "base_1__Q1b_b", 5.5)];
    assert_reproduces(&read(&inputs.out()), "base_1__label2xt0", &[("base_1__Q1a_b", 3.25), ("base_1__Q1b_b", 3.0)], &pair);
}

#[test]
fn strips_that_agree_keep_their_node() {
    let inputs = Inputs::new();
    inputs.edit("hbt_reach.csv", "Q1b,b,base_1,4000,1000,1000,3.45", "Q1b,b,base_1,4000,1000,1000,2.9");
    assert_ok(&inputs.splice());
    let pair = [("base_1__Q1a_b", "base_1__Q1b_b", 5.5)];
    assert_reproduces(&read(&inputs.out()), "base_1", &[("base_1__Q1a_b", 2.75), ("base_1__Q1b_b", 2.9)], &pair);
}

#[test]
fn node_without_magic_node_is_never_taken() {
    // 1.0 ohm at (4000, 2000) nm is the least of Q1a b, but no Magic node is near it
    let inputs = Inputs::new();
    let run = inputs.splice();
    assert_ok(&run);
    assert_reproduces(&read(&inputs.out()), "base_1", &[("base_1__Q1a_b", 2.75), ("base_1__Q1b_b", 3.45)], &[]);
}

// The tolerance at a 1000 nm wide node is sqrt(2) * 1000 + 5 = 1419.2 nm
#[test]
fn magic_node_just_inside_the_tolerance_is_taken() {
    let inputs = Inputs::new();
    inputs.edit("hbt_reach.csv", "Q1a,b,base_1,4000,1000,1000,2.75", "Q1a,b,base_1,4000,3000,1000,3.5");
    inputs.edit("hbt_reach.csv", "Q1a,b,base_1,4000,3000,1000,3.25", "Q1a,b,base_1,4000,-419,1000,2.5");
    inputs.edit("hbt_reach.csv", "Q1a,b,base_1,4000,2000,1000,1.0", "Q1a,b,base_1,4000,5000,1000,1.0");
    let run = inputs.splice();
    assert_ok(&run);
    assert_reproduces(&read(&inputs.out()), "base_1", &[("base_1__Q1a_b", 2.5), ("base_1__Q1b_b", 3.45)], &[]);
    assert!(run.stdout.contains("1.419 um from our node"), "{}", run.stdout);
}

#[test]
fn magic_node_just_outside_the_tolerance_is_not_taken() {
    let inputs = Inputs::new();
    inputs.edit("hbt_reach.csv", "Q1a,b,base_1,4000,1000,1000,2.75", "Q1a,b,base_1,4000,3000,1000,3.5");
    inputs.edit("hbt_reach.csv", "Q1a,b,base_1,4000,3000,1000,3.25", "Q1a,b,base_1,4000,-420,1000,2.5");
    inputs.edit("hbt_reach.csv", "Q1a,b,base_1,4000,2000,1000,1.0", "Q1a,b,base_1,4000,5000,1000,1.0");
    assert_ok(&inputs.splice());
    assert_reproduces(&read(&inputs.out()), "base_1__label2xt0", &[("base_1__Q1a_b", 3.5), ("base_1__Q1b_b", 3.0)], &[]);
}

#[test]
fn narrower_node_has_a_narrower_tolerance() {
    // at 500 nm wide the tolerance is 712.1 nm, so -419 nm is too far
    let inputs = Inputs::new();
    inputs.edit("hbt_reach.csv", "Q1a,b,base_1,4000,1000,1000,2.75", "Q1a,b,base_1,4000,3000,1000,3.5");
    inputs.edit("hbt_reach.csv", "Q1a,b,base_1,4000,3000,1000,3.25", "Q1a,b,base_1,4000,-419,500,2.5");
    inputs.edit("hbt_reach.csv", "Q1a,b,base_1,4000,2000,1000,1.0", "Q1a,b,base_1,4000,5000,1000,1.0");
    assert_ok(&inputs.splice());
    assert_eq!(resistor(&read(&inputs.out()), "Rhbt_Q1a_b").0, "base_1__label2xt0");
}

#[test]
fn net_with_no_magic_node_in_tolerance_fails() {
    let inputs = Inputs::new();
    inputs.edit_all("hbt_reach.csv", ",4000,1000,1000,", ",9000,1000,1000,");
    inputs.edit_all("hbt_reach.csv", ",4000,3000,1000,", ",9000,3000,1000,");
    inputs.edit_all("hbt_reach.csv", ",4000,2000,1000,", ",9000,2000,1000,");
    assert_splice_error(&inputs, "hbt_reach.csv", "no Magic node of net base_1 lies within tolerance");
}

// Q1a keeps only its nodes at the bare node, Q1b only its node at t0
#[test]
fn net_with_no_magic_node_for_every_strip_fails() {
    let inputs = Inputs::new();
    inputs.edit("hbt_reach.csv", "Q1a,b,base_1,4000,2000,1000,1.0", "Q1a,b,base_1,9000,2000,1000,1.0");
    inputs.edit("hbt_reach.csv", "Q1a,b,base_1,4000,3000,1000,3.25", "Q1a,b,base_1,9000,3000,1000,3.25");
    inputs.edit("hbt_reach.csv", "Q1b,b,base_1,4000,1000,1000,3.45", "Q1b,b,base_1,9000,1000,1000,3.45");
    inputs.edit("hbt_reach.csv", "Q1b,b,base_1,4000,2000,1000,1.2", "Q1b,b,base_1,9000,2000,1000,1.2");
    assert_splice_error(&inputs, "hbt_reach.csv:7", "no Magic node of net base_1 lies within tolerance of a node of the route report's network for every strip");
}

#[test]
fn stacked_nodes_give_the_least_resistance() {
    // a second node at the place of Magic's bare node, as a cut's far side would be
    let inputs = Inputs::new();
    let text = read(&inputs.path("hbt_reach.csv")) + "Q1b,b,base_1,4000,1000,300,12.0\n";
    fs::write(inputs.path("hbt_reach.csv"), text).unwrap();
    assert_ok(&inputs.splice());
    assert_reproduces(&read(&inputs.out()), "base_1", &[("base_1__Q1a_b", 2.75), ("base_1__Q1b_b", 3.45)], &[]);
}

#[test]
fn every_resistor_is_printed_with_its_magic_node() {
    let inputs = Inputs::new();
    let run = inputs.splice();
    assert_ok(&run);
    let printed: Vec<&str> = run.stdout.lines().filter(|l| l.contains("um from our node")).collect();
    assert_eq!(printed.len(), 12, "{}", run.stdout);
    assert!(printed.iter().any(|l| l.starts_with("Q1b    b") && l.contains("3.4500 ohm") && l.contains("to base_1 ") && l.contains("0.000 um")), "{}", run.stdout);
    // Magic's n0 of a_p sits 300 nm from our node
    assert!(run.stdout.contains("largest distance to our node 0.300 um"), "{}", run.stdout);
    assert!(run.stdout.contains("16 resistors spliced into 4 npn13G2, 4 of them between strips"), "{}", run.stdout);
}

// Magic reduces away the part of a track that leads to npn13G2 pins only, so
// the Magic nodes of a net can all lie far from the strip. The wire is then
// joined at a Magic node with our whole resistance to it, track included.
#[test]
fn strip_far_from_every_magic_node_gets_the_track_between() {
    let inputs = Inputs::new();
    let text = read(&inputs.path("hbt_reach.csv")) + "Q1b,b,base_1,4000,63000,300,0.05\n";
    fs::write(inputs.path("hbt_reach.csv"), text).unwrap();
    let run = inputs.splice();
    assert_ok(&run);
    assert_reproduces(&read(&inputs.out()), "base_1", &[("base_1__Q1a_b", 2.75), ("base_1__Q1b_b", 3.45)], &[]);
}

// A Magic node on a narrow wire beside a wide plate is put at the plate's node
// when our network has no node of the wire near it, so the wire between them
// is left out of the stand-in.
#[test]
#[ignore = "listed miss: the tolerance of a wide plate's node reaches Magic nodes on narrow wires beside the plate"]
fn magic_node_on_a_narrow_wire_beside_a_wide_plate_is_refused() {
    let inputs = Inputs::new();
    // base_1 t0 (4000, 3000) nm lies on a 300 nm wire 20 um from the centre of a 20 um plate
    inputs.edit("hbt_reach.csv", "Q1b,b,base_1,4000,3000,1000,3.0", "Q1b,b,base_1,4000,23000,20000,2.0");
    inputs.edit("hbt_reach.csv", "Q1b,b,base_1,4000,2000,1000,1.2", "Q1b,b,base_1,9000,2000,1000,1.2");
    // the pair fits t0 at 3.25 and 2.0 ohm
    inputs.edit("hbt_pairs.csv", "base_1,Q1a.b,Q1b.b,5.5", "base_1,Q1a.b,Q1b.b,5.0");
    let run = inputs.splice();
    if run.code == Some(0) {
        let text = read(&inputs.out());
        let far = resistor(&text, "Rhbt_Q1b_b").0;
        let ohm = solved(&text, &["base_1__Q1b_b", "base_1__Q1a_b", &far])[0][2];
        assert!(!(far == "base_1__label2xt0" && (ohm - 2.0).abs() <= 1e-6), "t0 joined to a node 20 um away:\n{}", run.stdout);
    }
}

// ---- Check of a stand-in against its inputs --------------------------------------

#[test]
fn check_passes_the_written_standin() {
    let inputs = Inputs::new();
    assert_ok(&inputs.splice());
    assert_ok(&inputs.check(&inputs.out()));
}

fn check_copy(inputs: &Inputs, from: &str, to: &str) -> Run {
    let text = read(&inputs.out());
    assert!(text.contains(from), "no '{from}' in the stand-in");
    let copy = inputs.path("copy.spice");
    fs::write(&copy, text.replacen(from, to, 1)).unwrap();
    let run = inputs.check(&copy);
    assert_eq!(run.code, Some(1), "{}{}", run.stdout, run.stderr);
    run
}

#[test]
fn check_fails_with_one_resistance_left_out() {
    let inputs = Inputs::new();
    assert_ok(&inputs.splice());
    let line = read(&inputs.out()).lines().find(|l| l.starts_with("Rhbt_Q2b_e ")).unwrap().to_string();
    let run = check_copy(&inputs, &format!("{line}\n"), "");
    assert!(run.stdout.contains("tail__Q2b_e is not joined"), "{}", run.stdout);
}

#[test]
fn check_fails_with_a_strap_left_out() {
    let inputs = Inputs::new();
    assert_ok(&inputs.splice());
    let line = read(&inputs.out()).lines().find(|l| l.starts_with("Rhbt_Q1a_e_Q2a_e ")).unwrap().to_string();
    let run = check_copy(&inputs, &format!("{line}\n"), "");
    assert!(run.stdout.contains("tail__Q1a_e is not joined to tail__Q2a_e"), "{}", run.stdout);
}

#[test]
fn check_fails_with_a_value_changed() {
    let inputs = Inputs::new();
    assert_ok(&inputs.splice());
    let run = check_copy(&inputs, "Rhbt_Q2a_b base_2__Q2a_b base_2 2.8", "Rhbt_Q2a_b base_2__Q2a_b base_2 2.81");
    assert!(run.stdout.contains("Rhbt_Q2a_b is 2.81 ohm, not the"), "{}", run.stdout);
}

#[test]
fn check_fails_with_a_resistor_on_a_farther_node() {
    let inputs = Inputs::new();
    assert_ok(&inputs.splice());
    check_copy(&inputs, "Rhbt_Q2a_b base_2__Q2a_b base_2 2.8", "Rhbt_Q2a_b base_2__Q2a_b base_2__label3xt0 2.8");
}

#[test]
fn check_fails_with_two_values_of_one_net_exchanged() {
    let inputs = Inputs::new();
    assert_ok(&inputs.splice());
    let text = read(&inputs.out())
        .replace("base_2__Q2a_b base_2 2.8", "base_2__Q2a_b base_2 3.5")
        .replace("base_2__Q2b_b base_2 3.5", "base_2__Q2b_b base_2 2.8");
    let copy = inputs.path("copy.spice");
    fs::write(&copy, text).unwrap();
    let run = inputs.check(&copy);
    assert_eq!(run.code, Some(1), "{}{}", run.stdout, run.stderr);
}

#[test]
fn check_fails_after_a_pair_changed() {
    let inputs = Inputs::new();
    assert_ok(&inputs.splice());
    inputs.edit("hbt_pairs.csv", "a_p,Q1a.c,Q1b.c,0.75", "a_p,Q1a.c,Q1b.c,0.8");
    let run = inputs.check(&inputs.out());
    assert_eq!(run.code, Some(1), "{}{}", run.stdout, run.stderr);
    assert!(run.stdout.contains("Rhbt_Q1a_c_Q1b_c is 0.875 ohm, not the"), "{}", run.stdout);
}

// ---- Inputs that must fail ------------------------------------------------------

fn assert_splice_error(inputs: &Inputs, file: &str, message: &str) {
    let run = inputs.splice();
    assert_error(&run, file, message);
    assert!(!inputs.out().exists(), "an output was written after an error");
}

#[test]
fn missing_netlist_fails() {
    let inputs = Inputs::new();
    fs::remove_file(inputs.path("netlist.spice")).unwrap();
    assert_splice_error(&inputs, "netlist.spice", "cannot be read");
}

#[test]
fn missing_res_ext_fails() {
    let inputs = Inputs::new();
    fs::remove_file(inputs.path("flat.res.ext")).unwrap();
    assert_splice_error(&inputs, "flat.res.ext", "cannot be read");
}

#[test]
fn missing_log_fails() {
    let inputs = Inputs::new();
    fs::remove_file(inputs.path("extract.log")).unwrap();
    assert_splice_error(&inputs, "extract.log", "cannot be read");
}

#[test]
fn missing_reach_fails() {
    let inputs = Inputs::new();
    fs::remove_file(inputs.path("hbt_reach.csv")).unwrap();
    assert_splice_error(&inputs, "hbt_reach.csv", "cannot be read");
}

#[test]
fn missing_reach_fails_the_check() {
    let inputs = Inputs::new();
    assert_ok(&inputs.splice());
    fs::remove_file(inputs.path("hbt_reach.csv")).unwrap();
    assert_error(&inputs.check(&inputs.out()), "hbt_reach.csv", "cannot be read");
}

#[test]
fn garbled_netlist_line_fails() {
    let inputs = Inputs::new();
    inputs.edit("netlist.spice", "Rw4 a_n__label1xn0 a_n__label1xt0 2.0", "Rw4 a_n__label1xn0 2.0");
    assert_splice_error(&inputs, "netlist.spice:17", "expected 'name node node value'");
}

#[test]
fn garbled_netlist_value_fails() {
    let inputs = Inputs::new();
    inputs.edit("netlist.spice", "Cw3 base_1__label2xt0 vss 2e-15", "Cw3 base_1__label2xt0 vss 2e-1x");
    assert_splice_error(&inputs, "netlist.spice:27", "is not a number");
}

#[test]
fn netlist_without_ends_fails() {
    let inputs = Inputs::new();
    inputs.edit("netlist.spice", ".ends bda", "");
    assert_splice_error(&inputs, "netlist.spice", "no .ends");
}

#[test]
fn unknown_netlist_card_fails() {
    let inputs = Inputs::new();
    inputs.edit("netlist.spice", "Rfloat0 net_n2_61_n69_3 0 1e15", "L1 net_n2_61_n69_3 0 1n");
    assert_splice_error(&inputs, "netlist.spice:30", "is not an X, R or C line");
}

#[test]
fn garbled_res_ext_line_fails() {
    let inputs = Inputs::new();
    inputs.edit("flat.res.ext", "rnode \"label2x.t0\" 0 2.0 800 600 0", "rnode \"label2x.t0\" 0 2.0 800");
    assert_splice_error(&inputs, "flat.res.ext:19", "expected 'rnode");
}

#[test]
fn res_ext_without_scale_fails() {
    let inputs = Inputs::new();
    inputs.edit("flat.res.ext", "scale 1000 1 0.5\n", "");
    assert_splice_error(&inputs, "flat.res.ext", "no 'scale' line");
}

#[test]
fn res_ext_scale_against_unit_fails() {
    let inputs = Inputs::new();
    inputs.edit("flat.res.ext", "scale 1000 1 0.5", "scale 1000 1 1");
    assert_splice_error(&inputs, "flat.res.ext", "disagrees with UNIT");
}

#[test]
fn log_without_unit_fails() {
    let inputs = Inputs::new();
    inputs.edit("extract.log", "UNIT 0.004999999888241291\n", "");
    assert_splice_error(&inputs, "extract.log", "no 'UNIT' line");
}

#[test]
fn piece_without_rnode_fails() {
    let inputs = Inputs::new();
    inputs.edit("flat.res.ext", "rnode \"label0x.t1\" 0 2.2 400 0 0\n", "");
    assert_splice_error(&inputs, "flat.res.ext", "no rnode for a_p__label0xt1");
}

#[test]
fn net_without_magic_node_fails() {
    let inputs = Inputs::new();
    inputs.edit("flat.res.ext", "rnode \"label2x\" 0 4.0 800 200 0\n", "");
    assert_splice_error(&inputs, "flat.res.ext", "no rnode for base_1");
}

#[test]
fn net_without_label_fails() {
    let inputs = Inputs::new();
    inputs.edit("netlist.spice", "Rw7 base_2 base_2__label3xt0 3.0", "Rw7 base_2 base_2 3.0");
    inputs.edit("netlist.spice", "base_2__label3xt0 cap_cmim", "base_2 cap_cmim");
    assert_splice_error(&inputs, "netlist.spice", "net base_2 has no labelled piece");
}

#[test]
fn reach_header_fails() {
    let inputs = Inputs::new();
    inputs.edit("hbt_reach.csv", "half,terminal,net,x_nm,y_nm,width_nm,ohm", "half,terminal,net,x_nm,y_nm,ohm");
    assert_splice_error(&inputs, "hbt_reach.csv:1", "header must be");
}

#[test]
fn empty_reach_fails() {
    let inputs = Inputs::new();
    fs::write(inputs.path("hbt_reach.csv"), "").unwrap();
    assert_splice_error(&inputs, "hbt_reach.csv:1", "header must be");
}

#[test]
fn reach_with_no_rows_fails() {
    let inputs = Inputs::new();
    fs::write(inputs.path("hbt_reach.csv"), "half,terminal,net,x_nm,y_nm,width_nm,ohm\n").unwrap();
    assert_splice_error(&inputs, "hbt_reach.csv", "no npn13G2 halves");
}

#[test]
fn reach_short_line_fails() {
    let inputs = Inputs::new();
    inputs.edit("hbt_reach.csv", "Q1a,b,base_1,4000,2000,1000,1.0", "Q1a,b,base_1,4000,2000,1.0");
    assert_splice_error(&inputs, "hbt_reach.csv:8", "expected 7 fields");
}

#[test]
fn reach_garbled_number_fails() {
    let inputs = Inputs::new();
    inputs.edit("hbt_reach.csv", "Q1a,b,base_1,4000,2000,1000,1.0", "Q1a,b,base_1,4000,2o00,1000,1.0");
    assert_splice_error(&inputs, "hbt_reach.csv:8", "y_nm '2o00' is not a number");
}

#[test]
fn garbled_reach_fails_the_check() {
    let inputs = Inputs::new();
    assert_ok(&inputs.splice());
    inputs.edit("hbt_reach.csv", "Q1a,b,base_1,4000,2000,1000,1.0", "Q1a,b,base_1,4000,2000,1000,1.O");
    assert_error(&inputs.check(&inputs.out()), "hbt_reach.csv:8", "ohm '1.O' is not a number");
}

#[test]
fn reach_unknown_terminal_fails() {
    let inputs = Inputs::new();
    inputs.edit("hbt_reach.csv", "Q1b,c,a_p,-10000", "Q1b,s,a_p,-10000");
    assert_splice_error(&inputs, "hbt_reach.csv:13", "is not c, b or e");
}

#[test]
fn reach_zero_width_fails() {
    let inputs = Inputs::new();
    inputs.edit("hbt_reach.csv", "Q1a,b,base_1,4000,2000,1000,1.0", "Q1a,b,base_1,4000,2000,0,1.0");
    assert_splice_error(&inputs, "hbt_reach.csv:8", "width 0 nm is not positive");
}

#[test]
fn reach_terminal_on_two_nets_fails() {
    let inputs = Inputs::new();
    inputs.edit("hbt_reach.csv", "Q1a,b,base_1,4000,2000", "Q1a,b,base_2,4000,2000");
    assert_splice_error(&inputs, "hbt_reach.csv:8", "Q1a b is on base_2 here and on base_1 at line 7");
}

#[test]
fn reach_half_missing_a_terminal_fails() {
    let inputs = Inputs::new();
    let kept: String = read(&inputs.path("hbt_reach.csv")).lines().filter(|l| !l.starts_with("Q2b,e,")).map(|l| format!("{l}\n")).collect();
    fs::write(inputs.path("hbt_reach.csv"), kept).unwrap();
    assert_splice_error(&inputs, "hbt_reach.csv:35", "Q2b has no line for terminal e");
}

#[test]
fn npn_line_without_half_fails() {
    let inputs = Inputs::new();
    let kept: String = read(&inputs.path("hbt_reach.csv")).lines().filter(|l| !l.starts_with("Q2b,")).map(|l| format!("{l}\n")).collect();
    fs::write(inputs.path("hbt_reach.csv"), kept).unwrap();
    assert_splice_error(&inputs, "netlist.spice:7", "npn13G2 X4 (a_n base_2 tail) has no half in");
}

#[test]
fn half_without_npn_line_fails() {
    let inputs = Inputs::new();
    let text = read(&inputs.path("hbt_reach.csv")) + "Q2c,c,a_n,0,0,500,1.5\nQ2c,b,base_2,0,0,500,3.0\nQ2c,e,tail,0,0,500,0.4\n";
    fs::write(inputs.path("hbt_reach.csv"), text).unwrap();
    assert_splice_error(&inputs, "hbt_reach.csv:46", "half Q2c (a_n base_2 tail) matches no npn13G2 line");
}

#[test]
fn half_on_other_nets_fails() {
    let inputs = Inputs::new();
    inputs.edit_all("hbt_reach.csv", "Q2b,b,base_2", "Q2b,b,base_1");
    let run = inputs.splice();
    assert_eq!(run.code, Some(2), "{}{}", run.stdout, run.stderr);
    assert!(run.stderr.contains("(a_n base_2 tail) has no half in"), "{}", run.stderr);
    assert!(!inputs.out().exists());
}

#[test]
fn negative_resistance_fails() {
    let inputs = Inputs::new();
    inputs.edit("hbt_reach.csv", "Q1a,e,tail,7000,-1000,2000,0.2", "Q1a,e,tail,7000,-1000,2000,-1e-9");
    assert_splice_error(&inputs, "hbt_reach.csv:11", "is negative");
}

#[test]
fn zero_resistance_to_the_chosen_node_fails() {
    let inputs = Inputs::new();
    inputs.edit("hbt_reach.csv", "Q1a,e,tail,6000,-1000,2000,0.35", "Q1a,e,tail,6000,-1000,2000,0");
    assert_splice_error(&inputs, "hbt_reach.csv:10", "Q1a e reaches tail through 0 ohm, which is not positive");
}

#[test]
fn zero_resistance_elsewhere_passes() {
    let inputs = Inputs::new();
    inputs.edit("hbt_reach.csv", "Q1a,e,tail,7000,-1000,2000,0.2", "Q1a,e,tail,7000,-1000,2000,0");
    assert_ok(&inputs.splice());
}

#[test]
fn smallest_positive_resistance_passes() {
    let inputs = Inputs::new();
    inputs.edit("hbt_reach.csv", "Q1a,e,tail,6000,-1000,2000,0.35", "Q1a,e,tail,6000,-1000,2000,1e-9");
    // pairs that fit a strip 1e-9 ohm from the node
    inputs.edit("hbt_pairs.csv", "tail,Q1a.e,Q1b.e,0.85", "tail,Q1a.e,Q1b.e,0.500000001");
    inputs.edit("hbt_pairs.csv", "tail,Q1a.e,Q2a.e,0.25", "tail,Q1a.e,Q2a.e,0.360000001");
    inputs.edit("hbt_pairs.csv", "tail,Q1a.e,Q2b.e,0.85", "tail,Q1a.e,Q2b.e,0.500000001");
    assert_ok(&inputs.splice());
    let (far, ohm) = resistor(&read(&inputs.out()), "Rhbt_Q1a_e");
    assert_eq!(far, "tail");
    assert!((ohm - 1e-9).abs() <= 1e-15, "{ohm}");
}

#[test]
fn infinite_resistance_fails() {
    let inputs = Inputs::new();
    inputs.edit("hbt_reach.csv", "Q1a,e,tail,7000,-1000,2000,0.2", "Q1a,e,tail,7000,-1000,2000,inf");
    assert_splice_error(&inputs, "hbt_reach.csv:11", "is not finite");
}

#[test]
fn nan_resistance_fails() {
    let inputs = Inputs::new();
    inputs.edit("hbt_reach.csv", "Q1a,e,tail,7000,-1000,2000,0.2", "Q1a,e,tail,7000,-1000,2000,nan");
    assert_splice_error(&inputs, "hbt_reach.csv:11", "is not finite");
}

// ---- Pairs file -------------------------------------------------------------------

fn assert_pairs_error(inputs: &Inputs, message: &str) {
    let run = inputs.splice();
    assert_one_line_error(&run, &inputs.path("hbt_pairs.csv"), message);
    assert!(!inputs.out().exists(), "an output was written after an error");
}

#[test]
fn missing_pairs_fails() {
    let inputs = Inputs::new();
    fs::remove_file(inputs.path("hbt_pairs.csv")).unwrap();
    assert_pairs_error(&inputs, "cannot be read");
}

#[test]
fn missing_pairs_fail_the_check() {
    let inputs = Inputs::new();
    assert_ok(&inputs.splice());
    fs::remove_file(inputs.path("hbt_pairs.csv")).unwrap();
    assert_error(&inputs.check(&inputs.out()), "hbt_pairs.csv", "cannot be read");
}

#[test]
fn pairs_missing_a_pair_fail() {
    let inputs = Inputs::new();
    inputs.edit("hbt_pairs.csv", "tail,Q1a.e,Q2a.e,0.25\n", "");
    assert_pairs_error(&inputs, "no pair Q1a.e Q2a.e of net tail");
}

#[test]
fn pairs_garbled_number_fails() {
    let inputs = Inputs::new();
    inputs.edit("hbt_pairs.csv", "tail,Q1a.e,Q2a.e,0.25", "tail,Q1a.e,Q2a.e,0.2S");
    let run = inputs.splice();
    assert_one_line_error(&run, &PathBuf::from(format!("{}:7", inputs.path("hbt_pairs.csv").display())), "ohm '0.2S' is not a number");
}

#[test]
fn pairs_header_fails() {
    let inputs = Inputs::new();
    inputs.edit("hbt_pairs.csv", "net,from,to,ohm", "net,from,to");
    assert_splice_error(&inputs, "hbt_pairs.csv:1", "header must be net,from,to,ohm");
}

#[test]
fn pair_of_strips_on_another_net_fails() {
    let inputs = Inputs::new();
    inputs.edit("hbt_pairs.csv", "base_1,Q1a.b,Q1b.b,5.5", "base_1,Q1a.b,Q1b.e,5.5");
    assert_splice_error(&inputs, "hbt_pairs.csv:4", "Q1b.e is no strip of net base_1");
}

#[test]
fn pair_given_twice_fails() {
    let inputs = Inputs::new();
    let text = read(&inputs.path("hbt_pairs.csv")) + "a_p,Q1b.c,Q1a.c,0.75\n";
    fs::write(inputs.path("hbt_pairs.csv"), text).unwrap();
    assert_splice_error(&inputs, "hbt_pairs.csv:12", "Q1b.c and Q1a.c are given twice");
}

// Q1a.e and Q2a.e reach tail through 0.35 and 0.36 ohm, so their pair may be
// at most 0.71 ohm: a strap of zero conductance, left out.
#[test]
fn pair_just_under_the_sum_passes() {
    let inputs = Inputs::new();
    inputs.edit("hbt_pairs.csv", "tail,Q1a.e,Q2a.e,0.25", "tail,Q1a.e,Q2a.e,0.7");
    assert_ok(&inputs.splice());
    let (_, ohm) = resistor(&read(&inputs.out()), "Rhbt_Q1a_e_Q2a_e");
    assert!((ohm - (0.35 * 0.36 - 0.005 * 0.005) / 0.005).abs() <= 1e-6, "{ohm}");
}

#[test]
fn pair_just_past_the_sum_fails() {
    let inputs = Inputs::new();
    inputs.edit("hbt_pairs.csv", "tail,Q1a.e,Q2a.e,0.25", "tail,Q1a.e,Q2a.e,0.72");
    assert_pairs_error(&inputs, "net tail: Q1a.e and Q2a.e would be joined by -");
}

// Q1a.c and Q1b.c reach n0 through 1.25 and 1.5 ohm, so their pair must be at
// least 0.25 ohm, or Q1b.c would be joined to n0 by a negative conductance.
#[test]
fn pair_below_the_difference_fails() {
    let inputs = Inputs::new();
    inputs.edit("hbt_pairs.csv", "a_p,Q1a.c,Q1b.c,0.75", "a_p,Q1a.c,Q1b.c,0.24");
    assert_pairs_error(&inputs, "net a_p: Q1b.c and the node would be joined by -");
}

#[test]
fn pair_at_the_difference_passes() {
    let inputs = Inputs::new();
    inputs.edit("hbt_pairs.csv", "a_p,Q1a.c,Q1b.c,0.75", "a_p,Q1a.c,Q1b.c,0.26");
    assert_ok(&inputs.splice());
    assert_reproduces(&read(&inputs.out()), "a_p__label0xn0", &[("a_p__Q1a_c", 1.25), ("a_p__Q1b_c", 1.5)], &[("a_p__Q1a_c", "a_p__Q1b_c", 0.26)]);
}

// Q1b.e and Q2b.e both reach tail through 0.5 ohm, so a pair of 0 ohm makes
// them one node and the matrix singular.
#[test]
fn singular_pairs_fail() {
    let inputs = Inputs::new();
    inputs.edit("hbt_pairs.csv", "tail,Q1b.e,Q2b.e,0.26", "tail,Q1b.e,Q2b.e,0");
    assert_pairs_error(&inputs, "net tail: the resistances of strips Q1a.e Q1b.e Q2a.e Q2b.e form a singular matrix");
}

#[test]
fn old_output_is_kept_after_an_error() {
    let inputs = Inputs::new();
    fs::write(inputs.out(), "old\n").unwrap();
    inputs.edit("hbt_reach.csv", "Q1a,e,tail,7000,-1000,2000,0.2", "Q1a,e,tail,7000,-1000,2000,nan");
    assert_eq!(inputs.splice().code, Some(2));
    assert_eq!(read(&inputs.out()), "old\n");
}

// ---- Output that cannot be written ----------------------------------------------

fn listing(folder: &Path) -> Vec<String> {
    let mut names: Vec<String> = fs::read_dir(folder).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
    names.sort();
    names
}

fn assert_one_line_error(run: &Run, file: &Path, message: &str) {
    assert_error(run, &format!("{}: {message}", file.display()), message);
    assert_eq!(run.stderr.lines().count(), 1, "{}", run.stderr);
    assert!(!run.stderr.contains("Traceback"), "{}", run.stderr);
}

#[test]
fn out_naming_a_folder_fails() {
    let inputs = Inputs::new();
    let folder = inputs.path("standin");
    fs::create_dir(&folder).unwrap();
    let before = listing(inputs.dir.path());
    let run = inputs.splice_to(&folder);
    assert_one_line_error(&run, &folder, "cannot be written (it is a folder)");
    assert_eq!(listing(inputs.dir.path()), before);
    assert!(listing(&folder).is_empty());
}

#[test]
fn out_in_a_missing_folder_fails() {
    let inputs = Inputs::new();
    let out = inputs.path("absent").join("standin.spice");
    let before = listing(inputs.dir.path());
    let run = inputs.splice_to(&out);
    assert_one_line_error(&run, &out, "cannot be written (no folder");
    assert_eq!(listing(inputs.dir.path()), before);
}

#[test]
fn out_that_the_system_refuses_fails() {
    // The temporary file's name is longer than the output's, so it exceeds
    // the 255 bytes of a file name while the output's own name does not.
    let inputs = Inputs::new();
    let out = inputs.path(&format!("{}.spice", "s".repeat(244)));
    let before = listing(inputs.dir.path());
    let run = inputs.splice_to(&out);
    assert_one_line_error(&run, &out, "cannot be written (");
    assert_eq!(listing(inputs.dir.path()), before);
}

// ---- Symmetry table ------------------------------------------------------------

struct Report {
    dir: tempfile::TempDir,
}

impl Report {
    fn new(netlist: &str) -> Report {
        let dir = tempfile::tempdir().expect("temporary folder");
        fs::write(dir.path().join("netlist.spice"), netlist).unwrap();
        fs::copy(case("route_report.md"), dir.path().join("route_report.md")).unwrap();
        Report { dir }
    }

    fn report(&self) -> PathBuf {
        self.dir.path().join("route_report.md")
    }

    fn run(&self) -> Run {
        run(&[
            "symmetry",
            "--netlist",
            self.dir.path().join("netlist.spice").to_str().unwrap(),
            "--report",
            self.report().to_str().unwrap(),
        ])
    }
}

fn row<'a>(text: &'a str, first: &str, second: &str) -> Vec<&'a str> {
    text.lines()
        .map(|l| l.split('|').map(str::trim).collect::<Vec<_>>())
        .find(|cells| cells.len() > 4 && cells[1] == first && cells[3] == second)
        .map(|cells| cells.into_iter().filter(|c| !c.is_empty()).collect())
        .unwrap_or_else(|| panic!("no row {first} {second} in:\n{text}"))
}

fn swapped(text: &str, one: &str, two: &str) -> String {
    let marker = "\u{1}";
    let pattern = |net: &str| format!(" {net}");
    text.replace(&pattern(one), &pattern(marker)).replace(&pattern(two), &pattern(one)).replace(&pattern(marker), &pattern(two))
}

// Hand sums of the case: a_p 2 + 1 + 0.5 + 0.25 + 0.75 = 4.5 fF (0.75 fF of
// it in two pieces of one capacitor line each), a_n 3 + 1 + 0.25 = 4.25 fF
#[test]
fn totals_match_hand_sums() {
    let report = Report::new(&read(&case("symmetry.spice")));
    let run = report.run();
    assert_ok(&run);
    let text = read(&report.report());
    assert_eq!(row(&text, "a_p", "a_n"), vec!["a_p", "4.500", "a_n", "4.250", "0.250", "5.7"]);
    assert_eq!(row(&text, "a_p", "b_p"), vec!["a_p", "4.500", "b_p", "4.000", "0.500", "11.8"]);
}

#[test]
fn coupling_matches_hand_sum() {
    let report = Report::new(&read(&case("symmetry.spice")));
    assert_ok(&report.run());
    let text = read(&report.report());
    let coupling = text
        .lines()
        .find(|l| l.contains("| a_p/tail_rev ") && l.contains("| a_n/tail_rev "))
        .unwrap_or_else(|| panic!("no coupling row in:\n{text}"));
    let cells: Vec<&str> = coupling.split('|').map(str::trim).collect();
    assert_eq!(&cells[2..8], &["a_p/tail_rev", "0.750", "a_n/tail_rev", "0.250", "0.500", "100.0"]);
}

#[test]
fn unequal_totals_in_both_orders_give_the_same_magnitude() {
    let netlist = read(&case("symmetry.spice"));
    let forward = Report::new(&netlist);
    let reverse = Report::new(&swapped(&netlist, "a_p", "a_n"));
    assert_ok(&forward.run());
    assert_ok(&reverse.run());
    let one = row(&read(&forward.report()), "a_p", "a_n").iter().map(|c| c.to_string()).collect::<Vec<_>>();
    let two = row(&read(&reverse.report()), "a_p", "a_n").iter().map(|c| c.to_string()).collect::<Vec<_>>();
    assert_eq!((one[1].as_str(), one[3].as_str()), (two[3].as_str(), two[1].as_str()));
    assert_eq!(one[4], "0.250");
    assert_eq!(two[4], "-0.250");
    assert_eq!(one[5], "5.7");
    assert_eq!(two[5], "-5.7");
}

#[test]
fn net_missing_from_netlist_fails() {
    let netlist: String =
        read(&case("symmetry.spice")).lines().filter(|l| !l.contains("bias_ct")).map(|l| format!("{l}\n")).collect();
    let report = Report::new(&netlist);
    let before = read(&report.report());
    let run = report.run();
    assert_eq!(run.code, Some(2), "{}{}", run.stdout, run.stderr);
    assert!(run.stderr.contains("net bias_ct is not in the netlist"), "{}", run.stderr);
    assert_eq!(read(&report.report()), before, "the report changed after an error");
}

#[test]
fn net_without_capacitor_fails() {
    let netlist: String = read(&case("symmetry.spice"))
        .lines()
        .filter(|l| !(l.starts_with('C') && l.contains("base_4")))
        .map(|l| format!("{l}\n"))
        .collect();
    let run = Report::new(&netlist).run();
    assert_eq!(run.code, Some(2), "{}{}", run.stdout, run.stderr);
    assert!(run.stderr.contains("net base_4 has no capacitor"), "{}", run.stderr);
}

#[test]
fn missing_report_fails() {
    let report = Report::new(&read(&case("symmetry.spice")));
    fs::remove_file(report.report()).unwrap();
    let run = report.run();
    assert_eq!(run.code, Some(2), "{}{}", run.stdout, run.stderr);
    assert!(run.stderr.contains("route_report.md: cannot be read"), "{}", run.stderr);
    assert!(!report.report().exists());
}

#[test]
fn section_is_added_once_and_replaced_on_rerun() {
    let report = Report::new(&read(&case("symmetry.spice")));
    let original = read(&report.report());
    assert_ok(&report.run());
    let first = read(&report.report());
    assert!(first.starts_with(&original), "the report's own sections changed");
    assert!(first.contains("## 3. Symmetry of the extracted netlist"), "{first}");
    assert_ok(&report.run());
    let second = read(&report.report());
    assert_eq!(first, second);
    assert_eq!(second.matches("Symmetry of the extracted netlist").count(), 1);
}

#[test]
fn section_in_the_middle_is_replaced_in_place() {
    let report = Report::new(&read(&case("symmetry.spice")));
    assert_ok(&report.run());
    let text = read(&report.report()) + "\n## 4. Later section\n\nText after.\n";
    fs::write(report.report(), &text).unwrap();
    assert_ok(&report.run());
    let again = read(&report.report());
    assert_eq!(again, text);
}

// ---- File mode ----------------------------------------------------------------

#[test]
fn the_standin_takes_the_mode_of_a_new_file() {
    use std::os::unix::fs::PermissionsExt;
    for (umask, mode) in [("022", 0o644), ("077", 0o600)] {
        let inputs = Inputs::new();
        let args: Vec<String> = INPUTS
            .iter()
            .map(|name| inputs.path(name).to_str().unwrap().to_string())
            .collect();
        let command = format!(
            "umask {umask} && exec python3 {SCRIPT} splice --netlist {} --res-ext {} --log {} --reach {} --pairs {} --out {}",
            args[0],
            args[1],
            args[2],
            args[3],
            args[4],
            inputs.out().display()
        );
        let output = Command::new("sh").arg("-c").arg(&command).current_dir(root()).output().expect("sh runs");
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
        let written = fs::metadata(inputs.out()).unwrap().permissions().mode() & 0o777;
        assert_eq!(written, mode, "umask {umask}: mode {written:o}");
    }
}
