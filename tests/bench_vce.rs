// ----------------------------------------------------------------------------
// bench_vce.rs  HBT and tail-source figures of the op bench
// ----------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;

use bitwain::circuit::{self, Device, Instance};
use bitwain::design::Design;
use bitwain::devices::Npn13G2;
use bitwain::{decks, kit, ngspice};

const SCRIPT: &str = "benches/bda/vce.py";
const CASES: &str = "tests/cases/vce";
// A design as `bitwain size` writes it for specs/bda_2g4.toml.
const SIZED: &str = "tests/cases/bias/sized.toml";
const FIGURES: [&str; 6] =
    ["vce_max_v", "vce_on_min_v", "off_pair_fwd_ua", "off_pair_rev_ua", "tail_vds_margin_v", "bias_ct_headroom_v"];
const PARTS: [&str; 14] = [
    "tail_fwd_ma", "tail_rev_ma", "tail_vds_margin_fwd_v", "tail_vds_fwd_v", "tail_vdss_fwd_v", "bias_ct_headroom_fwd_v", "bias_ct_vsd_fwd_v",
    "bias_ct_vdss_fwd_v", "tail_vds_margin_rev_v", "tail_vds_rev_v", "tail_vdss_rev_v", "bias_ct_headroom_rev_v",
    "bias_ct_vsd_rev_v", "bias_ct_vdss_rev_v",
];

/// vce.py on a netlist and raw files, with the hand case's device listings.
fn script(netlist: &Path, forward: &Path, reverse: &Path) -> (bool, String) {
    script_with(netlist, forward, reverse, &case("forward.show"), &case("reverse.show"))
}

fn script_with(netlist: &Path, forward: &Path, reverse: &Path, forward_show: &Path, reverse_show: &Path) -> (bool, String) {
    let output = Command::new("python3")
        .arg(SCRIPT)
        .args([netlist, forward, reverse, forward_show, reverse_show])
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
fn hand_case_tail_and_driver_figures() {
    let (ok, text) = script(&case("netlist.spice"), &case("forward.raw"), &case("reverse.raw"));
    assert!(ok, "{text}");
    let figures = ngspice::parse_expecting(&text, &[&FIGURES[..], &PARTS[..]].concat()).unwrap();
    // MTF2 is the worse forward finger, 0.20 - 0.17 V; MTR gives 0.20 - 0.16 V in reverse
    assert!(close(figures.get("tail_vds_margin_v").unwrap(), 0.03));
    assert!(close(figures.get("tail_vds_margin_fwd_v").unwrap(), 0.03));
    assert!(close(figures.get("tail_vds_fwd_v").unwrap(), 0.20));
    assert!(close(figures.get("tail_vdss_fwd_v").unwrap(), 0.17));
    assert!(close(figures.get("tail_vds_margin_rev_v").unwrap(), 0.04));
    // MPD has 1.2 - 1.0 V across it, with VDSS 0.12 V forward and 0.15 V reverse
    assert!(close(figures.get("bias_ct_headroom_v").unwrap(), 0.05));
    assert!(close(figures.get("bias_ct_headroom_fwd_v").unwrap(), 0.08));
    assert!(close(figures.get("bias_ct_vsd_fwd_v").unwrap(), 0.20));
    assert!(close(figures.get("bias_ct_vdss_fwd_v").unwrap(), 0.12));
    assert!(close(figures.get("bias_ct_headroom_rev_v").unwrap(), 0.05));
    // MTF1 and MTF2 carry 3.1 mA each forward, MTR 3.1 mA alone in reverse
    assert!(close(figures.get("tail_fwd_ma").unwrap(), 6.2));
    assert!(close(figures.get("tail_rev_ma").unwrap(), 3.1));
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
    // forward data read as reverse and back: the on pairs swap, the extremes stay.
    // The dir levels are exchanged with the data, since vce.py reads each run's
    // direction from dir.
    let folder = tempfile::tempdir().unwrap();
    let as_forward = folder.path().join("as_forward.raw");
    let as_reverse = folder.path().join("as_reverse.raw");
    std::fs::write(&as_forward, with_value(&std::fs::read_to_string(case("reverse.raw")).unwrap(), "v(dir)", HIGH)).unwrap();
    std::fs::write(&as_reverse, with_value(&forward_text(), "v(dir)", LOW)).unwrap();
    let (ok, text) = script_with(
        &case("netlist.spice"),
        &as_forward,
        &as_reverse,
        &case("reverse.show"),
        &case("forward.show"),
    );
    assert!(ok, "{text}");
    let figures = ngspice::parse_expecting(&text, &FIGURES).unwrap();
    assert!(close(figures.get("vce_max_v").unwrap(), 0.90));
    assert!(close(figures.get("vce_on_min_v").unwrap(), 0.50));
    // the off tail fingers and the other tail device are read as on now
    assert!(close(figures.get("tail_vds_margin_v").unwrap(), 0.49));
    assert!(close(figures.get("bias_ct_headroom_v").unwrap(), 0.05));
}

#[test]
fn nested_device_is_counted() {
    let text = std::fs::read_to_string(case("netlist.spice")).unwrap();
    let without: String = text.lines().filter(|line| !line.starts_with("XB1")).map(|line| format!("{line}\n")).collect();
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("without.spice");
    std::fs::write(&path, without).unwrap();
    // the run without XB1 holds no current of its npn13G2
    let mut raws = Vec::new();
    for name in ["forward.raw", "reverse.raw"] {
        let text = std::fs::read_to_string(case(name)).unwrap();
        let last = "\t16\ti(@q.xdut.xb1.xqn.qnpn13g2[ic])\tcurrent\n";
        assert_eq!(text.matches(last).count(), 1);
        let cut = text.trim_end_matches('\n').rfind('\n').unwrap() + 1;
        let text = text[..cut].replacen(last, "", 1).replacen("No. Variables: 17\n", "No. Variables: 16\n", 1);
        let copy = folder.path().join(name);
        std::fs::write(&copy, text).unwrap();
        raws.push(copy);
    }
    let figures = figures_of(&path, &raws[0], &raws[1]);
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

// ---- Runs against the netlist ---------------------------------------------------

// Values of a raw file as ngspice writes them.
const HIGH: &str = "1.200000000000000e+00";
const LOW: &str = "0.000000000000000e+00";

/// A raw file's text with the value of one vector replaced.
fn with_value(text: &str, vector: &str, value: &str) -> String {
    let (head, body) = text.split_once("Values:\n").unwrap();
    let index = head
        .lines()
        .find_map(|line| {
            let fields: Vec<&str> = line.split('\t').collect();
            (fields.len() == 4 && fields[2] == vector).then(|| fields[1].parse::<usize>().unwrap())
        })
        .unwrap_or_else(|| panic!("no {vector}"));
    let mut lines: Vec<String> = body.lines().map(String::from).collect();
    lines[index] = if index == 0 { format!(" 0\t{value}") } else { format!("\t{value}") };
    format!("{head}Values:\n{}\n", lines.join("\n"))
}

fn refused_naming(ok: bool, text: &str, says: &[&str]) {
    assert!(!ok, "read:\n{text}");
    assert!(!text.contains("vce_max_v ="), "{text}");
    assert!(!text.contains("Traceback"), "{text}");
    for part in says {
        assert!(text.contains(part), "no '{part}' in:\n{text}");
    }
}

#[test]
fn netlist_without_a_device_of_the_run_fails() {
    let netlist = case("netlist_no_qrep.spice");
    let (ok, text) = script(&netlist, &case("forward.raw"), &case("reverse.raw"));
    let raw = case("forward.raw").display().to_string();
    refused_naming(ok, &text, &[&format!("{raw}: xdut.xqrep is an npn13G2 of the run but not of {}", netlist.display())]);
}

#[test]
fn run_without_a_device_of_the_netlist_fails() {
    let netlist = case("netlist_added_npn.spice");
    let (ok, text) = script(&netlist, &case("forward.raw"), &case("reverse.raw"));
    let raw = case("forward.raw").display().to_string();
    refused_naming(ok, &text, &[&format!("{raw}: no collector current of xdut.xqadd, an npn13G2 of {}", netlist.display())]);
}

#[test]
fn raw_file_with_an_extra_npn_fails() {
    let raw = case("forward_extra_npn.raw");
    let (ok, text) = script(&case("netlist.spice"), &raw, &case("reverse.raw"));
    let netlist = case("netlist.spice").display().to_string();
    refused_naming(ok, &text, &[&format!("{}: xdut.xqx is an npn13G2 of the run but not of {netlist}", raw.display())]);
}

#[test]
fn raw_files_exchanged_fail() {
    let (ok, text) = script_with(
        &case("netlist.spice"),
        &case("reverse.raw"),
        &case("forward.raw"),
        &case("reverse.show"),
        &case("forward.show"),
    );
    let raw = case("reverse.raw").display().to_string();
    refused_naming(ok, &text, &[&format!("{raw}: dir is 0 V with vcc at 1.2 V, so it is a reverse run, given as the forward raw file")]);
}

#[test]
fn both_raw_files_of_one_direction_fail() {
    let (ok, text) = script_with(
        &case("netlist.spice"),
        &case("forward.raw"),
        &case("forward.raw"),
        &case("forward.show"),
        &case("forward.show"),
    );
    let raw = case("forward.raw").display().to_string();
    refused_naming(ok, &text, &[&format!("{raw}: dir is 1.2 V with vcc at 1.2 V, so it is a forward run, given as the reverse raw file")]);

    let (ok, text) = script_with(
        &case("netlist.spice"),
        &case("reverse.raw"),
        &case("reverse.raw"),
        &case("reverse.show"),
        &case("reverse.show"),
    );
    let raw = case("reverse.raw").display().to_string();
    refused_naming(ok, &text, &[&format!("{raw}: dir is 0 V with vcc at 1.2 V, so it is a reverse run, given as the forward raw file")]);
}

#[test]
fn dir_level_just_past_each_limit() {
    // vcc is 1.2 V, so dir is high above 0.84 V and low below 0.36 V
    let folder = tempfile::tempdir().unwrap();
    let reverse_text = std::fs::read_to_string(case("reverse.raw")).unwrap();
    let cases = [
        ("forward", "8.401000000000000e-01", true),
        ("forward", "8.399000000000000e-01", false),
        ("reverse", "3.599000000000000e-01", true),
        ("reverse", "3.601000000000000e-01", false),
    ];
    for (direction, level, read) in cases {
        let path = folder.path().join(format!("{direction}_{level}.raw"));
        let (forward, reverse) = if direction == "forward" {
            std::fs::write(&path, with_value(&forward_text(), "v(dir)", level)).unwrap();
            (path.clone(), case("reverse.raw"))
        } else {
            std::fs::write(&path, with_value(&reverse_text, "v(dir)", level)).unwrap();
            (case("forward.raw"), path.clone())
        };
        let (ok, text) = script(&case("netlist.spice"), &forward, &reverse);
        if read {
            assert!(ok, "{direction} dir {level}: {text}");
            assert!(close(figure(&text, "vce_max_v"), 0.90), "{text}");
        } else {
            refused_naming(ok, &text, &[&format!("{}: dir is ", path.display()), "neither high (above 0.7 vcc) nor low (below 0.3 vcc)"]);
        }
    }

    let path = folder.path().join("no_supply.raw");
    std::fs::write(&path, with_value(&forward_text(), "v(vcc)", LOW)).unwrap();
    let (ok, text) = script(&case("netlist.spice"), &path, &case("reverse.raw"));
    refused_naming(ok, &text, &[&format!("{}: dir is 1.2 V with vcc at 0 V, so dir has no level", path.display())]);
}

#[test]
fn binary_or_non_utf8_netlist_fails_with_one_line() {
    for (name, says) in [("netlist_binary.spice", "a binary file, not a netlist"), ("netlist_latin1.spice", "not a netlist (bytes that are not UTF-8)")] {
        let netlist = case(name);
        let output = Command::new("python3")
            .arg(SCRIPT)
            .args([netlist.clone(), case("forward.raw"), case("reverse.raw"), case("forward.show"), case("reverse.show")])
            .env_remove("SIGNOFF_NETLIST")
            .env_remove("SIGNOFF_DIR")
            .output()
            .expect("python3 did not start");
        let err = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(1), "{name}: {err}");
        assert!(output.stdout.is_empty(), "{name}");
        assert_eq!(err.lines().count(), 1, "{name}: {err}");
        assert!(err.contains(&format!("{}: {says}", netlist.display())), "{name}: {err}");
    }
}

// ---- Tail sources and the bias_ct driver ----------------------------------------

/// A copy of a case file with one exact piece of text replaced.
fn edited(folder: &Path, name: &str, old: &str, new: &str) -> PathBuf {
    let text = std::fs::read_to_string(case(name)).unwrap();
    assert_eq!(text.matches(old).count(), 1, "{old:?} in {name}");
    let path = folder.join(name);
    std::fs::write(&path, text.replace(old, new)).unwrap();
    path
}

fn run_edited(netlist: &Path, forward_show: &Path, reverse_show: &Path) -> (bool, String) {
    script_with(netlist, &case("forward.raw"), &case("reverse.raw"), forward_show, reverse_show)
}

fn figure(text: &str, name: &str) -> f64 {
    ngspice::parse_expecting(text, &[name]).unwrap().get(name).unwrap()
}

fn assert_fails(ok: bool, text: &str, reason: &str) {
    assert!(!ok, "read:\n{text}");
    assert!(!text.contains("tail_vds_margin_v ="), "{text}");
    assert!(text.contains(reason), "no '{reason}' in:\n{text}");
}

// The forward vdss row of MTF2 and MTF1, and the reverse one of MPD, MOF and MTR.
const FORWARD_TAIL_VDSS: &str = "vdss                  0.17                  0.15";
const REVERSE_DRIVER_VDSS: &str = "vdss                  0.15                   0.5                  0.16";

#[test]
fn tail_margin_just_past_zero_each_way() {
    let folder = tempfile::tempdir().unwrap();
    for (vdss, expected) in [("0.2001", -1e-4), ("0.1999", 1e-4)] {
        let show = edited(folder.path(), "forward.show", FORWARD_TAIL_VDSS, &format!("vdss {vdss} 0.15"));
        let (ok, text) = run_edited(&case("netlist.spice"), &show, &case("reverse.show"));
        assert!(ok, "{text}");
        let margin = figure(&text, "tail_vds_margin_v");
        assert!(close(margin, expected), "vdss {vdss}: {margin}");
    }
}

#[test]
fn driver_headroom_just_past_zero_each_way() {
    let folder = tempfile::tempdir().unwrap();
    for (vdss, expected) in [("0.2001", -1e-4), ("0.1999", 1e-4)] {
        let show = edited(folder.path(), "reverse.show", REVERSE_DRIVER_VDSS, &format!("vdss {vdss} 0.5 0.16"));
        let (ok, text) = run_edited(&case("netlist.spice"), &case("forward.show"), &show);
        assert!(ok, "{text}");
        let headroom = figure(&text, "bias_ct_headroom_v");
        assert!(close(headroom, expected), "vdss {vdss}: {headroom}");
    }
}

#[test]
fn least_finger_in_either_order() {
    let folder = tempfile::tempdir().unwrap();

    // the worse finger listed second (the hand case) or first
    let swapped = edited(folder.path(), "forward.show", FORWARD_TAIL_VDSS, "vdss 0.15 0.17");
    let (ok, text) = run_edited(&case("netlist.spice"), &swapped, &case("reverse.show"));
    assert!(ok, "{text}");
    assert!(close(figure(&text, "tail_vds_margin_fwd_v"), 0.03));

    // the fingers in the other order in the netlist
    let netlist = std::fs::read_to_string(case("netlist.spice")).unwrap();
    let first = "XMTF1 tail_fwd gate_fwd vss vss sg13_lv_nmos w=7.41u l=0.3u ng=1\n";
    let second = "XMTF2 vss gate_fwd tail_fwd vss sg13_lv_nmos w=7.41u l=0.3u ng=1\n";
    let reordered = folder.path().join("reordered.spice");
    std::fs::write(&reordered, netlist.replace(&format!("{first}{second}"), &format!("{second}{first}"))).unwrap();
    assert_ne!(std::fs::read_to_string(&reordered).unwrap(), netlist);
    for show in [case("forward.show"), swapped] {
        let (ok, text) = run_edited(&reordered, &show, &case("reverse.show"));
        assert!(ok, "{text}");
        assert!(close(figure(&text, "tail_vds_margin_fwd_v"), 0.03));
    }
}

#[test]
fn least_direction_in_either_order() {
    let folder = tempfile::tempdir().unwrap();

    // the hand case has the least tail margin forward, this copy in reverse
    let reverse = edited(folder.path(), "reverse.show", REVERSE_DRIVER_VDSS, "vdss 0.15 0.5 0.18");
    let (ok, text) = run_edited(&case("netlist.spice"), &case("forward.show"), &reverse);
    assert!(ok, "{text}");
    assert!(close(figure(&text, "tail_vds_margin_v"), 0.02));

    // the hand case has the least headroom in reverse, this copy forward
    let forward = edited(folder.path(), "forward.show", "vdss                  0.12 ", "vdss 0.17 ");
    let (ok, text) = run_edited(&case("netlist.spice"), &forward, &case("reverse.show"));
    assert!(ok, "{text}");
    assert!(close(figure(&text, "bias_ct_headroom_v"), 0.03));
}

#[test]
fn tail_and_driver_on_pieces_of_their_nets() {
    // an rc extraction puts a finger's ends on tail_fwd__N and vss__N, and
    // the raw file then holds their voltages
    let folder = tempfile::tempdir().unwrap();
    let netlist = edited(
        folder.path(),
        "netlist.spice",
        "XMTF2 vss gate_fwd tail_fwd vss",
        "XMTF2 vss__label17xt26 gate_fwd tail_fwd__label0xt5 vss__label17xt25",
    );
    let mut raws = Vec::new();
    for (name, tail) in [("forward.raw", "2.000000000000000e-01"), ("reverse.raw", "6.000000000000000e-01")] {
        let text = std::fs::read_to_string(case(name)).unwrap();
        let text = text
            .replacen("No. Variables: 17\n", "No. Variables: 19\n", 1)
            .replacen(
                "Values:\n",
                "\t17\tv(xdut.tail_fwd__label0xt5)\tvoltage\n\t18\tv(xdut.vss__label17xt26)\tvoltage\nValues:\n",
                1,
            )
            + &format!("\t{tail}\n\t0.000000000000000e+00\n");
        let path = folder.path().join(name);
        std::fs::write(&path, text).unwrap();
        raws.push(path);
    }
    let (ok, text) = script_with(&netlist, &raws[0], &raws[1], &case("forward.show"), &case("reverse.show"));
    assert!(ok, "{text}");
    assert!(close(figure(&text, "tail_vds_margin_fwd_v"), 0.03));
}

#[test]
fn missing_show_file_fails() {
    let absent = case("absent.show");
    let (ok, text) = run_edited(&case("netlist.spice"), &case("forward.show"), &absent);
    assert_fails(ok, &text, &format!("{}: ", absent.display()));
}

#[test]
fn device_missing_from_the_listing_fails() {
    let folder = tempfile::tempdir().unwrap();
    let netlist = edited(
        folder.path(),
        "netlist.spice",
        ".ends bda",
        "XMTF3 tail_fwd gate_fwd vss vss sg13_lv_nmos w=7.41u l=0.3u ng=1\n.ends bda",
    );
    let (ok, text) = run_edited(&netlist, &case("forward.show"), &case("reverse.show"));
    assert_fails(ok, &text, "n.xdut.xmtf3.nsg13_lv_nmos is not listed");
}

#[test]
fn missing_tail_or_driver_fails() {
    let folder = tempfile::tempdir().unwrap();
    let netlist = edited(folder.path(), "netlist.spice", "XMPD bias_ct pg vcc vcc sg13_lv_pmos w=100u l=1u ng=10\n", "");
    let (ok, text) = run_edited(&netlist, &case("forward.show"), &case("reverse.show"));
    assert_fails(ok, &text, "no sg13_lv_pmos between vcc and xdut.bias_ct");

    let netlist = edited(folder.path(), "netlist.spice", "XMTR tail_rev gate_rev vss", "XMTR tail_rev gate_rev vcc");
    let (ok, text) = run_edited(&netlist, &case("forward.show"), &case("reverse.show"));
    assert_fails(ok, &text, "no sg13_lv_nmos between 0 and xdut.tail_rev");
}

#[test]
fn cut_name_that_fits_two_devices_fails() {
    // Instance names of 15 characters are cut inside the name, so
    // n.xdut.xmtf_finger_00 fits both fingers.
    let folder = tempfile::tempdir().unwrap();
    let text = std::fs::read_to_string(case("netlist.spice")).unwrap();
    let netlist = folder.path().join("long.spice");
    let long = text.replace("XMTF1 ", "XMTF_FINGER_001 ").replace("XMOF ", "XMTF_FINGER_002 ");
    std::fs::write(&netlist, long).unwrap();
    let mut shows = Vec::new();
    for name in ["forward.show", "reverse.show"] {
        let text = std::fs::read_to_string(case(name)).unwrap();
        let path = folder.path().join(name);
        std::fs::write(&path, text.replace("n.xdut.xmtf1.nsg13_lv", "n.xdut.xmtf_finger_00")).unwrap();
        shows.push(path);
    }
    let (ok, text) = run_edited(&netlist, &shows[0], &shows[1]);
    assert_fails(ok, &text, "the listed name n.xdut.xmtf_finger_00 is cut and fits");

    // both cut names listed: the same name twice
    let twice = edited(folder.path(), "forward.show", "n.xdut.xmof.nsg13_lv_", "n.xdut.xmtf_finger_00");
    let twice = std::fs::read_to_string(&twice).unwrap().replace("n.xdut.xmtf1.nsg13_lv", "n.xdut.xmtf_finger_00");
    std::fs::write(&shows[0], twice).unwrap();
    let (ok, text) = run_edited(&netlist, &shows[0], &shows[1]);
    assert_fails(ok, &text, "n.xdut.xmtf_finger_00 is listed twice");
}

#[test]
fn garbled_listing_fails() {
    let folder = tempfile::tempdir().unwrap();
    let cases = [
        ("short row", FORWARD_TAIL_VDSS, "vdss 0.17", "garbled line"),
        ("no value", "vds                   0.2                   0.2", "vds 0.2 ?????????", "not a number"),
        ("unit", "vds                   0.2                   0.2", "vds 0.2 0.2V", "not a number"),
        ("nan", "vds                   0.2                   0.2", "vds 0.2 nan", "not a number"),
        ("no device line", "     device n.xdut.xmtf2.nsg13_lv n.xdut.xmtf1.nsg13_lv\n", "", "garbled device line"),
        ("row twice", FORWARD_TAIL_VDSS, &format!("{FORWARD_TAIL_VDSS}\n       {FORWARD_TAIL_VDSS}"), "listed twice"),
    ];
    for (label, old, new, reason) in cases {
        let show = edited(folder.path(), "forward.show", old, new);
        let (ok, text) = run_edited(&case("netlist.spice"), &show, &case("reverse.show"));
        assert!(!ok, "{label}: read:\n{text}");
        assert!(text.contains(reason), "{label}: no '{reason}' in:\n{text}");
    }
    for (label, bytes) in [("empty", &b""[..]), ("text", &b"no listing here\n"[..]), ("binary", &[0xff, 0xfe, 0x00][..])] {
        let show = folder.path().join("other.show");
        std::fs::write(&show, bytes).unwrap();
        let (ok, text) = run_edited(&case("netlist.spice"), &show, &case("reverse.show"));
        assert_fails(ok, &text, &format!("{}: ", show.display()));
        println!("{label}: {}", text.trim());
    }
}

#[test]
fn listing_of_another_run_fails() {
    // MTF1's vds no longer matches tail_fwd in the raw file
    let folder = tempfile::tempdir().unwrap();
    let show = edited(folder.path(), "forward.show", "vds                   0.2                   0.2", "vds 0.2 0.25");
    let (ok, text) = run_edited(&case("netlist.spice"), &show, &case("reverse.show"));
    assert_fails(ok, &text, "so the files are not of one run");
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

/// Decks of the sized design at one corner, without nodesets.
fn sized_decks(corner: &kit::Corner) -> tempfile::TempDir {
    let build = tempfile::tempdir().unwrap();
    let design: Design = toml::from_str(&std::fs::read_to_string(SIZED).unwrap()).unwrap();
    let cell = circuit::bda(&design);
    std::fs::write(build.path().join("bda.spice"), cell.to_spice()).unwrap();
    decks::write(build.path(), corner, &cell, &[]).unwrap();
    let body = std::fs::read_to_string(case("second_source.sp")).unwrap();
    let deck = decks::standalone("second_source", &body, corner, &cell, decks::NETLIST_FROM_DECK, &[]).unwrap();
    std::fs::write(build.path().join(decks::folder_name(corner)).join("second_source.sp"), deck).unwrap();
    build
}

#[test]
fn tail_and_driver_figures_agree_with_the_devices_by_name() {
    // fast_hot_low, where the driver's headroom is negative
    let corner = kit::corner("fast_hot_low").unwrap();
    let build = sized_decks(&corner);
    let folder = build.path().join(decks::folder_name(&corner));
    let bench = ngspice::run_figures(&folder, "op.sp", &[&FIGURES[..], &PARTS[..]].concat()).unwrap();
    let second = ngspice::run(&folder, "second_source.sp").unwrap();
    let second = ngspice::parse(&second).unwrap();

    let mut least_margin = f64::INFINITY;
    let mut least_headroom = f64::INFINITY;
    for side in ["fwd", "rev"] {
        let get = |name: &str| second.get(&format!("{name}_{side}")).unwrap();
        let margin = get("tail_vds_by_name") - get("tail_vdss_by_name");
        let headroom = get("driver_vds_by_name") - get("driver_vdss_by_name").abs();
        let pairs = [
            ("tail_vds_margin", margin),
            ("tail_vds", get("tail_node")),
            ("tail_vdss", get("tail_vdss_by_name")),
            ("bias_ct_headroom", headroom),
            ("bias_ct_vsd", get("driver_nodes")),
            ("bias_ct_vdss", get("driver_vdss_by_name").abs()),
        ];
        for (name, expected) in pairs {
            let value = bench.get(&format!("{name}_{side}_v")).unwrap();
            println!("{name}_{side}_v = {value:.6} V, by name or node {expected:.6} V");
            assert!((value - expected).abs() < 1e-5, "{name}_{side}_v {value} against {expected}");
        }
        least_margin = least_margin.min(margin);
        least_headroom = least_headroom.min(headroom);
    }
    assert!((bench.get("tail_vds_margin_v").unwrap() - least_margin).abs() < 1e-5);
    assert!((bench.get("bias_ct_headroom_v").unwrap() - least_headroom).abs() < 1e-5);
}


// ---- Tail current ----------------------------------------------------------------

// The forward ids row of MTF2 and MTF1.
const FORWARD_TAIL_IDS: &str = "ids                0.0031                0.0031";

#[test]
fn tail_current_sums_every_finger() {
    let folder = tempfile::tempdir().unwrap();
    let show = edited(folder.path(), "forward.show", FORWARD_TAIL_IDS, "ids 0.0031 0.0052");
    let (ok, text) = run_edited(&case("netlist.spice"), &show, &case("reverse.show"));
    assert!(ok, "{text}");
    assert!(close(figure(&text, "tail_fwd_ma"), 8.3));
    assert!(close(figure(&text, "tail_rev_ma"), 3.1));
}

#[test]
fn garbled_or_missing_tail_current_fails() {
    let folder = tempfile::tempdir().unwrap();
    let garbled = edited(folder.path(), "forward.show", FORWARD_TAIL_IDS, "ids 0.0031 ?????????");
    let (ok, text) = run_edited(&case("netlist.spice"), &garbled, &case("reverse.show"));
    assert_fails(ok, &text, "ids of n.xdut.xmtf1");

    let missing = folder.path().join("missing");
    std::fs::create_dir(&missing).unwrap();
    let cut = edited(&missing, "forward.show", &format!("        {FORWARD_TAIL_IDS}\n"), "");
    let (ok, text) = run_edited(&case("netlist.spice"), &cut, &case("reverse.show"));
    assert_fails(ok, &text, "no ids listed");
}
