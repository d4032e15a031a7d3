// ----------------------------------------------------------------------------
// bench_vce.rs  HBT figures of the op bench read from the netlist
// ----------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;

use bitwain::circuit::{self, Device, Instance};
use bitwain::design::Design;
use bitwain::devices::Npn13G2;
use bitwain::{decks, kit, ngspice};

const SCRIPT: &str = "benches/bda/vce.py";
const CASES: &str = "tests/cases/vce";
const FIGURES: [&str; 4] = ["vce_max_v", "vce_on_min_v", "off_pair_fwd_ua", "off_pair_rev_ua"];

fn script(netlist: &Path, forward: &Path, reverse: &Path) -> (bool, String) {
    let output = Command::new("python3")
        .arg(SCRIPT)
        .args([netlist, forward, reverse])
        .env_remove("SIGNOFF_NETLIST")
        .env_remove("SIGNOFF_DIR")
        .output()
        .expect("python3 did not start");
    let text = String::from_utf8_lossy(&output.stdout).into_owned() + &String::from_utf8_lossy(&output.stderr);
    (output.status.success(), text)
}

fn case(name: &str) -> PathBuf {
    Path::new(CASES).join(name)
}

fn figures_of(netlist: &Path, forward: &Path, reverse: &Path) -> ngspice::Figures {
    let (ok, text) = script(netlist, forward, reverse);
    assert!(ok, "vce.py failed: {text}");
    ngspice::parse_expecting(&text, &FIGURES).unwrap()
}

fn close(value: f64, expected: f64) -> bool {
    (value - expected).abs() < 1e-9
}

// ---- Hand cases ------------------------------------------------------------------

#[test]
fn hand_case_figures() {
    let figures = figures_of(&case("netlist.spice"), &case("forward.raw"), &case("reverse.raw"));
    // the nested device's 0.90 V is the largest, Q4 in reverse the least on-pair VCE
    assert!(close(figures.get("vce_max_v").unwrap(), 0.90));
    assert!(close(figures.get("vce_on_min_v").unwrap(), 0.74));
    assert!(close(figures.get("off_pair_fwd_ua").unwrap(), 0.003));
    assert!(close(figures.get("off_pair_rev_ua").unwrap(), 0.009));
}

#[test]
fn device_order_does_not_change_the_worst() {
    let text = std::fs::read_to_string(case("netlist.spice")).unwrap();
    let mut lines: Vec<&str> = text.lines().collect();
    let first = lines.iter().position(|line| line.starts_with("XQ1")).unwrap();
    let last = lines.iter().position(|line| line.starts_with("XRL1")).unwrap();
    lines[first..=last].reverse();
    let folder = tempfile::tempdir().unwrap();
    let reversed = folder.path().join("reversed.spice");
    std::fs::write(&reversed, lines.join("\n")).unwrap();

    let forward = figures_of(&case("netlist.spice"), &case("forward.raw"), &case("reverse.raw"));
    let backward = figures_of(&reversed, &case("forward.raw"), &case("reverse.raw"));
    for name in FIGURES {
        assert!(close(forward.get(name).unwrap(), backward.get(name).unwrap()), "{name}");
    }
}

#[test]
fn directions_exchanged_pick_the_other_extremes() {
    // forward data read as reverse and back: the on pairs swap, the extremes stay
    let figures = figures_of(&case("netlist.spice"), &case("reverse.raw"), &case("forward.raw"));
    assert!(close(figures.get("vce_max_v").unwrap(), 0.90));
    assert!(close(figures.get("vce_on_min_v").unwrap(), 0.50));
}

#[test]
fn nested_device_is_counted() {
    let text = std::fs::read_to_string(case("netlist.spice")).unwrap();
    let without: String = text.lines().filter(|line| !line.starts_with("XB1")).map(|line| format!("{line}\n")).collect();
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("without.spice");
    std::fs::write(&path, without).unwrap();
    let figures = figures_of(&path, &case("forward.raw"), &case("reverse.raw"));
    assert!(close(figures.get("vce_max_v").unwrap(), 0.77));
}

#[test]
fn pieces_of_a_port_net_keep_their_pair() {
    // an rc extraction puts Q1's collector on b_p__2, a piece of b_p inside the cell
    let folder = tempfile::tempdir().unwrap();
    let netlist = std::fs::read_to_string(case("netlist.spice")).unwrap();
    let path = folder.path().join("pieces.spice");
    std::fs::write(&path, netlist.replace("XQ1 b_p ", "XQ1 b_p__2 ")).unwrap();
    let mut raws = Vec::new();
    for name in ["forward.raw", "reverse.raw"] {
        let text = std::fs::read_to_string(case(name)).unwrap();
        let moved = folder.path().join(name);
        std::fs::write(&moved, text.replacen("\tv(b_p)\t", "\tv(xdut.b_p__2)\t", 1)).unwrap();
        raws.push(moved);
    }
    let figures = figures_of(&path, &raws[0], &raws[1]);
    assert!(close(figures.get("vce_on_min_v").unwrap(), 0.74));
    assert!(close(figures.get("off_pair_rev_ua").unwrap(), 0.009));
}

// ---- Inputs that must fail -----------------------------------------------------------

#[test]
fn missing_raw_file_fails() {
    let (ok, text) = script(&case("netlist.spice"), &case("forward.raw"), &case("absent.raw"));
    assert!(!ok, "{text}");
    assert!(!text.contains("vce_max_v ="));
}

#[test]
fn missing_netlist_fails() {
    let (ok, _) = script(&case("absent.spice"), &case("forward.raw"), &case("reverse.raw"));
    assert!(!ok);
}

#[test]
fn garbled_raw_file_fails() {
    let folder = tempfile::tempdir().unwrap();
    let text = std::fs::read_to_string(case("forward.raw")).unwrap();

    let truncated = folder.path().join("truncated.raw");
    let keep = text.lines().count() - 3;
    std::fs::write(&truncated, text.lines().take(keep).collect::<Vec<_>>().join("\n")).unwrap();
    assert!(!script(&case("netlist.spice"), &truncated, &case("reverse.raw")).0);

    let word = folder.path().join("word.raw");
    std::fs::write(&word, text.replacen("9.500000000000000e-01", "9.5e-01volt", 1)).unwrap();
    assert!(!script(&case("netlist.spice"), &word, &case("reverse.raw")).0);

    let nan = folder.path().join("nan.raw");
    std::fs::write(&nan, text.replacen("9.500000000000000e-01", "nan", 1)).unwrap();
    assert!(!script(&case("netlist.spice"), &nan, &case("reverse.raw")).0);

    let other = folder.path().join("other.raw");
    std::fs::write(&other, "no raw file\n").unwrap();
    assert!(!script(&case("netlist.spice"), &other, &case("reverse.raw")).0);
}

#[test]
fn node_missing_from_the_run_fails() {
    let folder = tempfile::tempdir().unwrap();
    let netlist = std::fs::read_to_string(case("netlist.spice")).unwrap();
    let path = folder.path().join("renamed.spice");
    std::fs::write(&path, netlist.replace("XQREP bias_ct bias_ct tail_rep", "XQREP bias_ct bias_ct emit_rep")).unwrap();
    let (ok, text) = script(&path, &case("forward.raw"), &case("reverse.raw"));
    assert!(!ok);
    assert!(text.contains("emit_rep"), "{text}");
}

#[test]
fn netlist_without_the_cell_or_its_hbts_fails() {
    let folder = tempfile::tempdir().unwrap();
    let netlist = std::fs::read_to_string(case("netlist.spice")).unwrap();

    let renamed = folder.path().join("renamed.spice");
    std::fs::write(&renamed, netlist.replace("bda", "amp")).unwrap();
    assert!(!script(&renamed, &case("forward.raw"), &case("reverse.raw")).0);

    let empty = folder.path().join("empty.spice");
    std::fs::write(&empty, ".subckt bda a_p a_n b_p b_n dir vcc vss\n.ends bda\n").unwrap();
    assert!(!script(&empty, &case("forward.raw"), &case("reverse.raw")).0);

    let unclosed = folder.path().join("unclosed.spice");
    std::fs::write(&unclosed, netlist.replace(".ends bda", "")).unwrap();
    assert!(!script(&unclosed, &case("forward.raw"), &case("reverse.raw")).0);
}

// ---- Cut and miscounted raw files -----------------------------------------------------

fn forward_text() -> String {
    std::fs::read_to_string(case("forward.raw")).unwrap()
}

fn read_as_forward(name: &str, bytes: &[u8]) -> (bool, String, PathBuf, tempfile::TempDir) {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join(name);
    std::fs::write(&path, bytes).unwrap();
    let (ok, text) = script(&case("netlist.spice"), &path, &case("reverse.raw"));
    (ok, text, path, folder)
}

fn assert_refused(name: &str, bytes: &[u8], reason: &str) {
    let (ok, text, path, _folder) = read_as_forward(name, bytes);
    assert!(!ok, "{name} was read:\n{text}");
    assert!(!text.contains("vce_max_v ="), "{text}");
    assert!(text.contains(&format!("{}: ", path.display())), "{name}: the file is not named in:\n{text}");
    assert!(text.contains(reason), "{name}: no '{reason}' in:\n{text}");
}

#[test]
fn whole_raw_file_is_read_with_or_without_the_closing_blank_line() {
    // ngspice ends every point with a blank line, the hand cases have none
    for (name, text) in [("plain.raw", forward_text()), ("blank.raw", forward_text() + "\n")] {
        let (ok, output, _, _folder) = read_as_forward(name, text.as_bytes());
        assert!(ok, "{name}: {output}");
        let figures = ngspice::parse_expecting(&output, &FIGURES).unwrap();
        assert!(close(figures.get("vce_max_v").unwrap(), 0.90), "{name}");
        assert!(close(figures.get("off_pair_rev_ua").unwrap(), 0.009), "{name}");
    }
}

#[test]
fn raw_file_cut_inside_its_last_value_fails() {
    // The last value is 1.000000000000000e-05. Both cuts still read as 1.0.
    let text = forward_text();
    assert!(text.ends_with("\t1.000000000000000e-05\n"));
    let in_exponent = &text[..text.len() - 2];
    let in_mantissa = &text[..text.len() - 14];
    assert!(in_exponent.ends_with("e-0") && in_mantissa.ends_with("\t1.000000"));
    assert_refused("exponent.raw", in_exponent.as_bytes(), "ends inside its last line");
    assert_refused("mantissa.raw", in_mantissa.as_bytes(), "ends inside its last line");
}

#[test]
fn raw_file_missing_its_last_line_fails() {
    let text = forward_text();
    let cut = text.trim_end_matches('\n').rfind('\n').unwrap() + 1;
    assert_refused("short.raw", text[..cut].as_bytes(), "17 variables need 17 value lines, the file holds 16");
}

#[test]
fn raw_file_with_a_value_line_too_many_fails() {
    let text = forward_text() + "\t2.000000000000000e-05\n";
    assert_refused("long.raw", text.as_bytes(), "17 variables need 17 value lines, the file holds 18");
}

#[test]
fn raw_header_count_one_larger_fails() {
    let text = forward_text();
    let variables = text.replacen("No. Variables: 17\n", "No. Variables: 18\n", 1);
    assert_refused("variables.raw", variables.as_bytes(), "the header gives 18 variables, 17 are listed");
    let points = text.replacen("No. Points: 1\n", "No. Points: 2\n", 1);
    assert_refused("points.raw", points.as_bytes(), "the header gives 2 points");
}

#[test]
fn raw_header_count_one_smaller_or_missing_fails() {
    let text = forward_text();
    let variables = text.replacen("No. Variables: 17\n", "No. Variables: 16\n", 1);
    assert_refused("variables.raw", variables.as_bytes(), "the header gives 16 variables, 17 are listed");
    let points = text.replacen("No. Points: 1\n", "No. Points: 0\n", 1);
    assert_refused("points.raw", points.as_bytes(), "the header gives 0 points");
    let missing = text.replacen("No. Points: 1\n", "", 1);
    assert_refused("missing.raw", missing.as_bytes(), "no 'No. Points:' line");
    let garbled = text.replacen("No. Points: 1\n", "No. Points: one\n", 1);
    assert_refused("garbled.raw", garbled.as_bytes(), "is not a count");
}

#[test]
fn binary_raw_file_fails() {
    // The deck sets filetype=ascii, so binary values mean that setting was lost.
    let text = forward_text();
    let head = &text[..text.find("Values:\n").unwrap()];
    let mut bytes = format!("{head}Binary:\n").into_bytes();
    for _ in 0..17 {
        bytes.extend_from_slice(&1.0f64.to_le_bytes());
    }
    assert_refused("binary.raw", &bytes, "a binary raw file");
}

// ---- Through ngspice ---------------------------------------------------------------

fn seed_cell() -> circuit::Cell {
    let text = std::fs::read_to_string("tests/cases/design_seed.toml").unwrap();
    let design: Design = toml::from_str(&text).unwrap();
    circuit::bda(&design)
}

fn op_figures(cell: &circuit::Cell) -> ngspice::Figures {
    let build = tempfile::tempdir().unwrap();
    std::fs::write(build.path().join("bda.spice"), cell.to_spice()).unwrap();
    let corner = kit::corner("typ").unwrap();
    decks::write(build.path(), &corner, cell, &[]).unwrap();
    let folder = build.path().join("decks/typ");
    let mut expected = vec!["idd_fwd_ma", "idd_rev_ma"];
    expected.extend(FIGURES);
    ngspice::run_figures(&folder, "op.sp", &expected).unwrap()
}

#[test]
fn added_npn_is_picked_up() {
    let mut cell = seed_cell();
    let plain = op_figures(&cell);

    // collector on vcc, base and emitter on vss: VCE is the full supply
    cell.instances.push(Instance {
        name: "QADD".to_string(),
        device: Device::Npn(Npn13G2 { nx: 1, m: 1 }),
        nets: ["vcc", "vss", "vss", "vss"].iter().map(|net| net.to_string()).collect(),
    });
    let added = op_figures(&cell);

    let before = plain.get("vce_max_v").unwrap();
    let after = added.get("vce_max_v").unwrap();
    println!("vce_max_v without QADD {before:.4} V, with QADD {after:.4} V");
    assert!(before < 1.1, "{before}");
    assert!((after - 1.2).abs() < 1e-3, "{after}");
}
