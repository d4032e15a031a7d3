// ----------------------------------------------------------------------------
// bench_route.rs  Route bench on written routes.csv and netlist cases
// ----------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;

const SCRIPT: &str = "benches/bda/route.py";
const CASES: &str = "tests/cases/route";

fn run_with(path: &Path, netlist: &str) -> (bool, String, String) {
    let cases = Path::new(CASES);
    run_files(path, &cases.join("reach.csv"), &cases.join(netlist), &cases.join("schematic.spice"))
}

fn run_files(routes: &Path, reach: &Path, netlist: &Path, schematic: &Path) -> (bool, String, String) {
    run_design(routes, reach, netlist, schematic, &Path::new(CASES).join("design.toml"))
}

fn run_design(routes: &Path, reach: &Path, netlist: &Path, schematic: &Path, design: &Path) -> (bool, String, String) {
    let output = Command::new("python3").arg(SCRIPT).args([routes, reach, netlist, schematic, design]).output().expect("python3 did not start");
    (output.status.success(), String::from_utf8_lossy(&output.stdout).into_owned(), String::from_utf8_lossy(&output.stderr).into_owned())
}

/// The value of the one figure line `name = value` of the output.
fn figure(out: &str, name: &str) -> f64 {
    let figures: Vec<&str> = out.lines().filter(|l| l.contains(" = ")).collect();
    assert_eq!(figures.len(), 2, "{out}");
    let prefix = format!("{name} = ");
    let line = figures.iter().find(|l| l.starts_with(&prefix)).unwrap_or_else(|| panic!("no {name} line: {out}"));
    line[prefix.len()..].parse().expect("a number")
}

fn run(path: &Path) -> (bool, String, String) {
    run_with(path, "netlist.spice")
}

fn worst(case: &str) -> f64 {
    let (ok, out, err) = run(&Path::new(CASES).join(case));
    assert!(ok, "{case}: {err}");
    figure(&out, "worst_ratio")
}

fn refused(case: &str, says: &str) {
    let path = Path::new(CASES).join(case);
    let (ok, out, err) = run(&path);
    assert!(!ok, "{case} passed: {out}");
    assert!(!out.contains("worst_ratio"), "{case}: {out}");
    assert!(err.contains(&path.display().to_string()), "{case}: the message names no file: {err}");
    assert!(err.contains(says), "{case}: {err}");
}

#[test]
fn route_just_past_its_budget() {
    let past = worst("complete_just_past.csv");
    assert!(past > 1.0 && past < 1.00001, "{past}");
    let under = worst("complete_just_under.csv");
    assert!(under < 1.0 && under > 0.99999, "{under}");
}

#[test]
fn worst_in_either_order() {
    assert_eq!(worst("complete_worst_first.csv"), 1.5);
    assert_eq!(worst("complete_worst_last.csv"), 1.5);
}

#[test]
fn whole_route_report_is_read() {
    // routes.csv as `bitwain gds` wrote it for schematic.spice, worst base_cc of base_1
    let whole = worst("complete.csv");
    assert!((whole - 9.799298 / 1.61).abs() < 1e-6, "{whole}");
}

#[test]
fn missing_empty_and_garbled_files_fail() {
    refused("no_such_file.csv", "cannot read");
    refused("empty.csv", "empty");
    refused("header_only.csv", "no routes");
    refused("wrong_header.csv", ":1:");
    refused("garbled.csv", ":2:");
    refused("short.csv", ":2:");
    refused("no_budget.csv", "no budget");
    refused("negative.csv", "negative");
    refused("not_finite.csv", "not finite");
    refused("wrong_ratio.csv", "ratio");
}

// ---- Simulated netlist -------------------------------------------------------

fn netlist_refused(netlist: &str, says: &str) {
    let (ok, out, err) = run_with(&Path::new(CASES).join("complete_worst_first.csv"), netlist);
    assert!(!ok, "{netlist} passed: {out}");
    assert!(!out.contains("worst_ratio"), "{netlist}: {out}");
    assert!(err.contains(netlist), "{netlist}: the message names no file: {err}");
    assert!(err.contains(says), "{netlist}: {err}");
}

#[test]
fn netlist_without_this_layouts_wires_fails() {
    netlist_refused("netlist_stale.spice", "which no node of");
    netlist_refused("netlist_missing.spice", "no Rhbt_Q1a_b");
    netlist_refused("netlist_extra.spice", "Rhbt_Q9a_c");
    netlist_refused("netlist_magic.spice", "no Rhbt_Q1a_");
    netlist_refused("no_such_netlist.spice", "cannot read");
}

#[test]
fn wrong_argument_count_fails() {
    let output = Command::new("python3").arg(SCRIPT).arg(Path::new(CASES).join("worst_first.csv")).output().expect("python3 did not start");
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stdout).is_empty());
}

#[test]
fn wire_joined_at_any_node_of_its_terminal_passes() {
    let (ok, out, err) = run_with(&Path::new(CASES).join("complete_worst_first.csv"), "netlist_far.spice");
    assert!(ok, "{err}");
    assert!(out.contains("worst_ratio = 1.5\n"), "{out}");
}

// The emitters of Q1a and Q2a reach tail_fwd through 2 || (1 + 3) = 1.333 ohm
// and 3 || (1 + 2) = 1.5 ohm, which reach_kron.csv gives.
fn kron_run(netlist: &str) -> (bool, String, String) {
    let cases = Path::new(CASES);
    run_files(&cases.join("complete_worst_first.csv"), &cases.join("reach_kron.csv"), &cases.join(netlist), &cases.join("schematic.spice"))
}

#[test]
fn strips_strapped_to_each_other_pass() {
    let (ok, out, err) = kron_run("netlist_kron.spice");
    assert!(ok, "{err}");
    assert!(out.contains("worst_ratio = 1.5"), "{out}");
}

#[test]
fn strapped_stand_in_missing_a_wire_fails() {
    for (netlist, says) in [
        ("netlist_kron_unstrapped.spice", "Q1a e reaches tail_fwd through 2 ohm, which no node of"),
        ("netlist_kron_missing.spice", "Q1a e reaches tail_fwd through 2 ohm, which no node of"),
        ("netlist_kron_foreign.spice", "Rhbt_Q1a_b_Q2a_e not in"),
    ] {
        let (ok, out, err) = kron_run(netlist);
        assert!(!ok, "{netlist} passed: {out}");
        assert!(err.contains(netlist) && err.contains(says), "{netlist}: {err}");
        assert_eq!(err.lines().count(), 1, "{err}");
    }
}

// ---- Every route of the design, once ----------------------------------------

#[test]
fn rows_under_budget_alone_fail() {
    refused("under_budget.csv", "no route base_cc of base_1 from CC1.minus to Q1a.b+Q1b.b and 21 more, which");
}

#[test]
fn one_missing_row_fails() {
    refused("one_missing.csv", "no route port_cn of a_n from Q4a.c+Q4b.c to CN2.minus, which tests/cases/route/schematic.spice has");
}

#[test]
fn one_doubled_row_fails() {
    refused("one_doubled.csv", ":29: route emitter of tail_fwd from Q1a.e+Q1b.e to Q2a.e+Q2b.e is given twice, first at line 28");
}

#[test]
fn row_of_a_route_the_design_lacks_fails() {
    refused("foreign_row.csv", ":32: route port_cc of a_p from Q3a.c+Q3b.c to CC5.plus is not a route of tests/cases/route/schematic.spice");
}

#[test]
fn partial_files_fail() {
    for case in ["just_past.csv", "just_under.csv", "worst_first.csv", "worst_last.csv"] {
        refused(case, "more, which tests/cases/route/schematic.spice has");
    }
}

#[test]
fn halves_of_a_strip_in_either_order_pass() {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("routes.csv");
    let text = std::fs::read_to_string(Path::new(CASES).join("complete.csv")).unwrap();
    std::fs::write(&path, text.replace("Q1a.b+Q1b.b", "Q1b.b+Q1a.b").replace("Q4a.c+Q4b.c", "Q4b.c+Q4a.c")).unwrap();
    let (ok, out, err) = run(&path);
    assert!(ok, "{err}");
    assert!(out.contains("worst_ratio = 6.0865"), "{out}");
}

/// A copy of the case schematic with one exact piece of text replaced.
fn schematic_with(folder: &Path, old: &str, new: &str) -> PathBuf {
    let text = std::fs::read_to_string(Path::new(CASES).join("schematic.spice")).unwrap();
    assert_eq!(text.matches(old).count(), 1, "{old:?}");
    let path = folder.join("schematic.spice");
    std::fs::write(&path, text.replace(old, new)).unwrap();
    path
}

fn run_schematic(routes: &Path, schematic: &Path) -> (bool, String, String) {
    let cases = Path::new(CASES);
    run_files(routes, &cases.join("reach.csv"), &cases.join("netlist.spice"), schematic)
}

#[test]
fn route_added_to_the_schematic_is_missing() {
    let folder = tempfile::tempdir().unwrap();
    let schematic = schematic_with(folder.path(), "XRCM ", "XRL5 a_p load_ct vss rppd w=4u l=1.765u b=0\nXRCM ");
    let (ok, out, err) = run_schematic(&Path::new(CASES).join("complete.csv"), &schematic);
    assert!(!ok, "{out}");
    assert!(err.contains("no route port_rl of a_p from Q3a.c+Q3b.c to RL5.1, which"), "{err}");
}

#[test]
fn emitter_resistors_give_a_route_each() {
    // Q1 and Q2 reach tail_fwd through RE1 and RE2, so each takes its own emitter route
    let folder = tempfile::tempdir().unwrap();
    let text = std::fs::read_to_string(Path::new(CASES).join("schematic.spice")).unwrap();
    let text = text
        .replace("XQ1 b_p base_1 tail_fwd ", "XQ1 b_p base_1 emit_1 ")
        .replace("XQ2 b_n base_2 tail_fwd ", "XQ2 b_n base_2 emit_2 ")
        .replace(".ends bda", "XRE1 emit_1 tail_fwd vss rppd w=2u l=1u b=0\nXRE2 emit_2 tail_fwd vss rppd w=2u l=1u b=0\n.ends bda");
    let schematic = folder.path().join("schematic.spice");
    std::fs::write(&schematic, text).unwrap();

    let routes = std::fs::read_to_string(Path::new(CASES).join("complete.csv")).unwrap();
    let own = folder.path().join("routes.csv");
    std::fs::write(&own, routes.replace(
        "tail_fwd,emitter,Q1a.e+Q1b.e,Q2a.e+Q2b.e,0.223367,0.37,0.603696\n",
        "emit_1,emitter,Q1a.e+Q1b.e,RE1.1,0.2,0.37,0.540541\nemit_2,emitter,Q2a.e+Q2b.e,RE2.1,0.2,0.37,0.540541\n",
    ))
    .unwrap();
    let (ok, out, err) = run_schematic(&own, &schematic);
    assert!(ok, "{err}");
    assert!(out.contains("worst_ratio = 6.0865"), "{out}");

    let (ok, out, err) = run_schematic(&Path::new(CASES).join("complete.csv"), &schematic);
    assert!(!ok, "{out}");
    assert!(err.contains("route emitter of tail_fwd from Q1a.e+Q1b.e to Q2a.e+Q2b.e is not a route of"), "{err}");
}

#[test]
fn garbled_or_foreign_schematic_fails() {
    let folder = tempfile::tempdir().unwrap();
    let cases = [
        (".subckt bda ", ".subckt amp ", "no subcircuit bda"),
        ("XRF1 a_p b_p vss rppd", "XRF1 a_p b_p vss inner", "XRF1 is of inner, which is no kit device"),
        ("XQ1 b_p base_1 tail_fwd vss npn13G2 Nx=8 m=2", "XQ1 b_p base_1 tail_fwd vss npn13G2 Nx=8 m=4", "XQ1 has m = 4"),
        ("XCN1 a_p b_n cap_cmim", "XCN1 a_p cap_cmim", "XCN1 gives 1 of the 2 nodes of cap_cmim"),
        ("XRB1 bias_ct base_1", "RB1 bias_ct base_1", "RB1 is no instance of a kit device"),
        ("XCC2 a_n base_2 cap_cmim", "XCC2 a_n base_9 cap_cmim", "base net base_2 has no CC terminal"),
        ("XRF2 a_n b_n", "XRF2 vcc b_n", "port a_n has no RF terminal"),
    ];
    for (old, new, says) in cases {
        let schematic = schematic_with(folder.path(), old, new);
        let (ok, out, err) = run_schematic(&Path::new(CASES).join("complete.csv"), &schematic);
        assert!(!ok, "{new}: {out}");
        assert!(err.contains(&schematic.display().to_string()), "{new}: the message names no file: {err}");
        assert!(err.contains(says), "{new}: {err}");
    }
    let (ok, _, err) = run_schematic(&Path::new(CASES).join("complete.csv"), &Path::new(CASES).join("no_such_schematic.spice"));
    assert!(!ok);
    assert!(err.contains("no_such_schematic.spice: cannot read"), "{err}");
}

// ---- Files that are not text --------------------------------------------------

#[test]
fn non_utf8_file_in_any_place_fails_with_one_line() {
    let cases = Path::new(CASES);
    let folder = tempfile::tempdir().unwrap();
    let bad = std::fs::read(cases.join("not_utf8.csv")).unwrap();
    let good = [cases.join("complete.csv"), cases.join("reach.csv"), cases.join("netlist.spice"), cases.join("schematic.spice"), cases.join("design.toml")];
    for (place, name) in ["routes.csv", "hbt_reach.csv", "netlist.spice", "bda.spice", "design.toml"].iter().enumerate() {
        let path = folder.path().join(name);
        std::fs::write(&path, &bad).unwrap();
        let mut files = good.clone();
        files[place] = path.clone();
        let output = Command::new("python3").arg(SCRIPT).args(&files).output().expect("python3 did not start");
        let err = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(1), "{name}: {err}");
        assert!(output.stdout.is_empty(), "{name}");
        assert_eq!(err.lines().count(), 1, "{name}: {err}");
        assert!(err.contains(&format!("{}: not UTF-8 text", path.display())), "{name}: {err}");
    }
}

// ---- Port and base net capacitance ---------------------------------------------

/// The worst capacitance ratio of a netlist case and the net that the output names.
fn worst_cap(netlist: &str) -> (f64, String) {
    let (ok, out, err) = run_with(&Path::new(CASES).join("complete.csv"), netlist);
    assert!(ok, "{netlist}: {err}");
    let named = out.lines().find_map(|l| l.strip_prefix("worst capacitance on ")).unwrap_or_else(|| panic!("no worst net: {out}"));
    (figure(&out, "worst_cap_ratio"), named.split(',').next().unwrap().to_string())
}

fn caps_refused(netlist: &Path, design: &Path, names: &Path, says: &str) {
    let cases = Path::new(CASES);
    let (ok, out, err) = run_design(&cases.join("complete.csv"), &cases.join("reach.csv"), netlist, &cases.join("schematic.spice"), design);
    assert!(!ok, "{} with {} passed: {out}", netlist.display(), design.display());
    assert!(!out.contains("worst_cap_ratio") && !out.contains("worst_ratio"), "{out}");
    assert_eq!(err.lines().count(), 1, "{err}");
    assert!(err.contains(&names.display().to_string()), "the message names no {}: {err}", names.display());
    assert!(err.contains(says), "{err}");
}

#[test]
fn net_totals_follow_the_symmetry_table() {
    // a_p 15 fF to vss and 3 fF to a_n against 20 fF; b_n's 40 fF with both ends on it is left out
    let (ok, out, err) = run_with(&Path::new(CASES).join("complete.csv"), "netlist.spice");
    assert!(ok, "{err}");
    assert_eq!(figure(&out, "worst_cap_ratio"), 0.9);
    let rows = [
        ("a_p", "port", "18.000", "20.0", "0.900"),
        ("a_n", "port", "15.000", "20.0", "0.750"),
        ("b_n", "port", "10.000", "20.0", "0.500"),
        ("base_1", "base", "9.000", "16.0", "0.562"),
        ("base_4", "base", "7.000", "16.0", "0.438"),
    ];
    for (net, node, total, budget, ratio) in rows {
        let expected = [net, node, total, "fF", "budget", budget, "fF", "ratio", ratio];
        assert!(out.lines().any(|l| l.split_whitespace().eq(expected)), "{net}: {out}");
    }
}

#[test]
fn net_just_past_its_capacitance_budget() {
    let (past, net) = worst_cap("caps_just_past.spice");
    assert!(past > 1.0 && past < 1.00002 && net == "a_p", "{past} {net}");
    let (under, net) = worst_cap("caps_just_under.spice");
    assert!(under < 1.0 && under > 0.99998 && net == "a_p", "{under} {net}");
}

#[test]
fn worst_capacitance_in_either_order() {
    assert_eq!(worst_cap("caps_worst_first.spice"), (1.5, "a_p".to_string()));
    assert_eq!(worst_cap("caps_worst_last.spice"), (1.5, "base_4".to_string()));
}

#[test]
fn missing_net_or_garbled_capacitor_fails_with_one_line() {
    let cases = Path::new(CASES);
    let design = cases.join("design.toml");
    for (netlist, says) in [
        ("caps_missing_net.spice", "net base_3 is not in the netlist"),
        ("caps_no_capacitor.spice", "net base_3 has no capacitor"),
        ("caps_garbled.spice", ":12: C5: expected 'name node node value', found 3 fields"),
        ("caps_garbled_value.spice", ":12: C5 value '9e-15x' is not a number"),
    ] {
        let path = cases.join(netlist);
        caps_refused(&path, &design, &path, says);
    }
}

#[test]
fn missing_or_garbled_budget_file_fails_with_one_line() {
    let cases = Path::new(CASES);
    let netlist = cases.join("netlist.spice");
    let missing = cases.join("no_such_design.toml");
    caps_refused(&netlist, &missing, &missing, "cannot read");

    let folder = tempfile::tempdir().unwrap();
    let text = std::fs::read_to_string(cases.join("design.toml")).unwrap();
    let cases = [
        ("port_node_ff = 20.0\n", "", "no routes.port_node_ff"),
        ("base_node_ff = 16.0", "base_node_ff = 0.0", "routes.base_node_ff = 0.0 is not a finite budget above 0 fF"),
        ("base_node_ff = 16.0", "base_node_ff = -16.0", "routes.base_node_ff = -16.0 is not a finite budget above 0 fF"),
        ("port_node_ff = 20.0", "port_node_ff = nan", "routes.port_node_ff = nan is not a finite budget"),
        ("port_node_ff = 20.0", "port_node_ff = inf", "routes.port_node_ff = inf is not a finite budget"),
        ("port_node_ff = 20.0", "port_node_ff = \"20\"", "routes.port_node_ff is not a number"),
        ("port_node_ff = 20.0", "port_node_ff = true", "routes.port_node_ff is not a number"),
        ("port_node_ff = 20.0", "port_node_ff = 20.0 fF", "not a TOML file"),
        ("[routes]", "[route]", "no [routes] table"),
    ];
    for (old, new, says) in cases {
        assert_eq!(text.matches(old).count(), 1, "{old:?}");
        let design = folder.path().join("design.toml");
        std::fs::write(&design, text.replace(old, new)).unwrap();
        caps_refused(&netlist, &design, &design, says);
    }
}
