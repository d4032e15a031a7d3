// ----------------------------------------------------------------------------
// guard_ring.rs  Guard-ring check on drawn cases and the BDA
// ----------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::OnceLock;

mod common;
use common::{drawn_case, klayout_script, root, Run};

// ---- Drawn cases ------------------------------------------------------------

// Every case is drawn in one KLayout run per test binary. The kit's PCell
// library writes generated files into the kit folder while it loads, so the
// run holds the same lock file as bitwain gds.
fn cases() -> &'static Path {
    static CASES: OnceLock<tempfile::TempDir> = OnceLock::new();
    CASES
        .get_or_init(|| {
            let dir = tempfile::tempdir().expect("temporary folder");
            let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT is set");
            let klayout_path = Path::new(&pdk_root).join("ihp-sg13g2/libs.tech/klayout");
            assert!(klayout_path.is_dir(), "{}: the kit's KLayout folder is missing", klayout_path.display());

            let lock_path = std::env::temp_dir().join("bitwain-sg13g2-pcells.lock");
            let lock = std::fs::File::create(&lock_path).expect("lock file opens");
            lock.lock().expect("lock taken");
            let output = Command::new("klayout")
                .current_dir(root())
                .env("KLAYOUT_PATH", &klayout_path)
                .arg("-zz")
                .arg("-r")
                .arg("tests/cases/guard_ring/draw_cases.py")
                .arg("-rd")
                .arg(format!("out={}", dir.path().display()))
                .output()
                .expect("klayout runs (is it installed and on PATH?)");
            drop(lock);

            assert!(
                output.status.success(),
                "draw_cases.py failed:\n{}",
                String::from_utf8_lossy(&output.stderr)
            );
            dir
        })
        .path()
}

fn case(name: &str) -> PathBuf {
    drawn_case(cases(), name)
}

// ---- Check ------------------------------------------------------------------

fn check_with(args: &[String]) -> Run {
    klayout_script("scripts/guard_ring.py", args)
}

fn check_counted(gds: &Path, top: &str, expect: usize) -> Run {
    check_with(&[format!("gds={}", gds.display()), format!("top={top}"), format!("expect={expect}")])
}

/// The check of a case that must hold one npn13G2.
fn check(gds: &Path, top: &str) -> Run {
    check_counted(gds, top, 1)
}

/// Why a run is not a pass over exactly `total` npn13G2, or None.
fn pass_fault(run: &Run, total: usize) -> Option<String> {
    let last = format!("guard_ring: {total} of {total} npn13G2 enclosed by a closed vss ring");
    if run.code != Some(0) {
        return Some(format!("expected a pass, exit {:?}:\n{}{}", run.code, run.stdout, run.stderr));
    }
    if run.stdout.lines().last() != Some(last.as_str()) {
        return Some(format!("expected '{last}' last:\n{}", run.stdout));
    }
    let listed = run.stdout.lines().filter(|line| line.starts_with("npn13G2 at")).count();
    if listed != total || run.stdout.lines().count() != total + 1 {
        return Some(format!("expected {total} npn13G2 lines and the summary, found {listed} among {} lines:\n{}", run.stdout.lines().count(), run.stdout));
    }
    None
}

fn assert_pass(run: &Run, total: usize) {
    if let Some(fault) = pass_fault(run, total) {
        panic!("{fault}");
    }
}

fn assert_miss(run: &Run, enclosed: usize, total: usize, reason: &str) {
    let last = format!("guard_ring: {enclosed} of {total} npn13G2 enclosed by a closed vss ring");
    assert_eq!(run.code, Some(1), "expected a miss:\n{}{}", run.stdout, run.stderr);
    assert_eq!(run.stdout.lines().last(), Some(last.as_str()), "{}", run.stdout);
    assert_eq!(run.stdout.lines().filter(|l| l.contains("not enclosed")).count(), total - enclosed, "{}", run.stdout);
    assert!(run.stdout.contains(reason), "no '{reason}' in:\n{}", run.stdout);
}

fn assert_error(run: &Run, message: &str) {
    assert_eq!(run.code, Some(2), "expected an error:\n{}{}", run.stdout, run.stderr);
    assert!(run.stderr.contains("guard_ring: error:"), "{}", run.stderr);
    assert!(run.stderr.contains(message), "no '{message}' in:\n{}", run.stderr);
    assert!(!run.stdout.contains("enclosed by a closed"), "{}", run.stdout);
}

// ---- Single device ----------------------------------------------------------

#[test]
fn closed_vss_ring_passes() {
    let run = check(&case("closed"), "case");
    assert_pass(&run, 1);
    assert!(run.stdout.contains("1 emitter: enclosed by the vss ring"), "{}", run.stdout);
}

#[test]
fn no_ring_fails() {
    assert_miss(&check(&case("no_ring"), "case"), 0, 1, "no p+ ring with Cont and Metal1 around it");
}

#[test]
fn gap_just_past_psd_space_fails() {
    assert_miss(&check(&case("gap_all"), "case"), 0, 1, "ring around it is open");
}

#[test]
fn gap_of_5nm_fails() {
    assert_miss(&check(&case("gap_all_5nm"), "case"), 0, 1, "ring around it is open");
}

#[test]
fn gap_in_activ_alone_fails() {
    assert_miss(&check(&case("gap_activ"), "case"), 0, 1, "ring around it is open");
}

#[test]
fn gap_in_metal1_alone_fails() {
    assert_miss(&check(&case("gap_metal1"), "case"), 0, 1, "ring around it is open");
}

#[test]
fn ring_not_on_vss_fails() {
    assert_miss(&check(&case("floating"), "case"), 0, 1, "is not connected to vss");
}

#[test]
fn ring_without_contacts_fails() {
    assert_miss(&check(&case("no_contacts"), "case"), 0, 1, "has no contacts");
}

#[test]
fn ring_in_nwell_fails() {
    assert_miss(&check(&case("in_nwell"), "case"), 0, 1, "no p+ ring with Cont and Metal1 around it");
}

#[test]
fn ring_on_body_edge_passes() {
    assert_pass(&check(&case("ring_on_body"), "case"), 1);
}

#[test]
fn ring_5nm_into_body_fails() {
    assert_miss(&check(&case("ring_into_body"), "case"), 0, 1, "run over its TRANS area");
}

// ---- Two devices and two rings ----------------------------------------------

#[test]
fn two_hbts_left_enclosed_fails() {
    let run = check_counted(&case("two_left_enclosed"), "case", 2);
    assert_miss(&run, 1, 2, "no p+ ring");
    let lines: Vec<&str> = run.stdout.lines().collect();
    assert!(lines[0].starts_with("npn13G2 at (0.000,") && lines[0].contains(": enclosed"), "{}", run.stdout);
    assert!(lines[1].starts_with("npn13G2 at (20.000,") && lines[1].contains("not enclosed"), "{}", run.stdout);
}

#[test]
fn two_hbts_right_enclosed_fails() {
    let run = check_counted(&case("two_right_enclosed"), "case", 2);
    assert_miss(&run, 1, 2, "no p+ ring");
    let lines: Vec<&str> = run.stdout.lines().collect();
    assert!(lines[0].starts_with("npn13G2 at (0.000,") && lines[0].contains("not enclosed"), "{}", run.stdout);
    assert!(lines[1].starts_with("npn13G2 at (20.000,") && lines[1].contains(": enclosed"), "{}", run.stdout);
}

#[test]
fn inner_vss_ring_in_floating_ring_passes() {
    assert_pass(&check(&case("nested_inner_vss"), "case"), 1);
}

#[test]
fn floating_ring_in_outer_vss_ring_passes() {
    assert_pass(&check(&case("nested_outer_vss"), "case"), 1);
}

// ---- Inputs that must fail --------------------------------------------------

#[test]
fn missing_gds_fails() {
    let dir = tempfile::tempdir().expect("temporary folder");
    assert_error(&check(&dir.path().join("absent.gds"), "case"), "no such file");
}

#[test]
fn missing_top_cell_fails() {
    assert_error(&check(&case("closed"), "bda"), "no cell named bda");
}

#[test]
fn text_file_as_gds_fails() {
    let dir = tempfile::tempdir().expect("temporary folder");
    let path = dir.path().join("garbled.gds");
    std::fs::write(&path, "not a layout\n").expect("case written");
    assert_error(&check(&path, "case"), "cannot read the GDS");
}

#[test]
fn truncated_gds_fails() {
    let dir = tempfile::tempdir().expect("temporary folder");
    let path = dir.path().join("truncated.gds");
    let bytes = std::fs::read(case("closed")).expect("case reads");
    std::fs::write(&path, &bytes[..bytes.len() / 2]).expect("case written");
    assert_error(&check(&path, "case"), "cannot read the GDS");
}

#[test]
fn layout_without_hbt_fails() {
    assert_error(&check(&case("no_hbt"), "case"), "holds no npn13G2");
}

#[test]
fn layout_without_vss_label_fails() {
    assert_error(&check(&case("no_vss_label"), "case"), "has no vss label");
}

#[test]
fn vss_label_on_no_metal_fails() {
    assert_error(&check(&case("vss_label_off_metal"), "case"), "lie on no metal");
}

#[test]
fn missing_arguments_fail() {
    let gds = case("closed");
    assert_error(&check_with(&["top=case".to_string(), "expect=1".to_string()]), "no gds given");
    assert_error(&check_with(&[format!("gds={}", gds.display()), "expect=1".to_string()]), "no top given");
    assert_error(&check_with(&[format!("gds={}", gds.display()), "top=case".to_string()]), "no expect given");
}

#[test]
fn garbled_count_fails() {
    let gds = case("closed");
    for expect in ["0", "-1", "1.0", "one", " 1", "\u{b9}"] {
        let run = check_with(&[format!("gds={}", gds.display()), "top=case".to_string(), format!("expect={expect}")]);
        assert_error(&run, "is not a count of npn13G2");
    }
}

// ---- Expected count ---------------------------------------------------------

fn assert_count_miss(run: &Run, held: usize, expect: usize) {
    let last = format!("guard_ring: the layout holds {held} npn13G2, {expect} expected");
    assert_eq!(run.code, Some(1), "expected a count miss:\n{}{}", run.stdout, run.stderr);
    assert_eq!(run.stdout.lines().last(), Some(last.as_str()), "{}", run.stdout);
    assert!(run.stdout.contains(&format!("guard_ring: {held} of {held} npn13G2 enclosed")), "{}", run.stdout);
}

#[test]
fn count_just_past_either_side_fails() {
    assert_count_miss(&check_counted(&case("closed"), "case", 2), 1, 2);
    assert_pass(&check_counted(&case("nested_inner_vss"), "case", 1), 1);
    assert_count_miss(&check_counted(&case("nested_inner_vss"), "case", 2), 1, 2);
}

#[test]
fn two_enclosed_against_one_and_three_fail() {
    let gds = case("two_left_enclosed");
    for expect in [1, 3] {
        let run = check_counted(&gds, "case", expect);
        assert_eq!(run.code, Some(1), "{}", run.stdout);
        assert_eq!(run.stdout.lines().last(), Some(format!("guard_ring: the layout holds 2 npn13G2, {expect} expected").as_str()), "{}", run.stdout);
    }
}

// ---- BDA --------------------------------------------------------------------

fn bitwain(args: &[&str]) {
    let output = Command::new(env!("CARGO_BIN_EXE_bitwain"))
        .current_dir(root())
        .args(args)
        .output()
        .expect("bitwain runs");
    assert!(
        output.status.success(),
        "bitwain {} failed:\n{}",
        args.join(" "),
        String::from_utf8_lossy(&output.stderr)
    );
}

/// The npn13G2 of the netlist's bda cell, each counted m times.
fn netlist_hbts(path: &Path) -> Result<usize, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let mut cards: Vec<String> = Vec::new();
    for line in text.lines() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match line.strip_prefix('+') {
            Some(rest) => cards.last_mut().ok_or(format!("{}: continuation with nothing before it", path.display()))?.push_str(&format!(" {rest}")),
            None => cards.push(line.to_string()),
        }
    }
    let subcircuits: Vec<String> = cards
        .iter()
        .filter_map(|card| card.to_ascii_lowercase().strip_prefix(".subckt ").and_then(|rest| rest.split_whitespace().next().map(str::to_string)))
        .collect();

    let mut inside = false;
    let mut found = false;
    let mut total = 0;
    for card in &cards {
        let lower = card.to_ascii_lowercase();
        let words: Vec<&str> = lower.split_whitespace().collect();
        match words[0] {
            ".subckt" => {
                inside = words.get(1) == Some(&"bda");
                found |= inside;
            }
            ".ends" => inside = false,
            name if inside && name.starts_with('x') => {
                let nodes: Vec<&&str> = words[1..].iter().filter(|word| !word.contains('=')).collect();
                let Some(model) = nodes.last() else { return Err(format!("{}: {card}: no model", path.display())) };
                if subcircuits.iter().any(|cell| cell == *model) {
                    return Err(format!("{}: {card}: a subcircuit inside bda, whose npn13G2 are not counted here", path.display()));
                }
                if **model != "npn13g2" {
                    continue;
                }
                let m = match words.iter().find_map(|word| word.strip_prefix("m=")) {
                    None => 1,
                    Some(value) => match value.parse::<usize>() {
                        Ok(m) if m > 0 => m,
                        _ => return Err(format!("{}: {card}: m={value} is not a whole number above 0", path.display())),
                    },
                };
                total += m;
            }
            _ => {}
        }
    }
    if !found {
        return Err(format!("{}: no subcircuit bda", path.display()));
    }
    if total == 0 {
        return Err(format!("{}: no npn13G2 in bda", path.display()));
    }
    Ok(total)
}

/// The npn13G2 that the floorplan places for the netlist's devices, and its dummies.
fn floorplan_hbts(dir: &Path) -> Result<(usize, usize), String> {
    use bitwain::layout::{self, leaves};
    let design = bitwain::design::Design::load(dir).map_err(|error| format!("{error:#}"))?;
    let cell = bitwain::circuit::bda(&design);
    let requests = layout::leaf_requests(&cell);
    let path = dir.join("leaves_shapes.json");
    let text = std::fs::read_to_string(&path).map_err(|error| format!("{}: {error}", path.display()))?;
    let shapes = leaves::parse_shapes(&text, &requests).map_err(|error| format!("{error:#}"))?;
    let (plan, _) = layout::build(&cell, &shapes).map_err(|error| format!("{error:#}"))?;
    let hbts: Vec<_> = plan.placed.iter().filter(|placed| placed.leaf.starts_with("npn13G2")).collect();
    let dummies = hbts.iter().filter(|placed| placed.device.is_none()).count();
    Ok((hbts.len() - dummies, dummies))
}

/// The npn13G2 that the check must find in the drawn BDA of a build folder.
fn expected_hbts(dir: &Path) -> Result<usize, String> {
    let devices = netlist_hbts(&dir.join("bda.spice"))?;
    let (placed, dummies) = floorplan_hbts(dir)?;
    if placed != devices {
        return Err(format!("the floorplan places {placed} npn13G2 for the netlist's {devices}"));
    }
    Ok(devices + dummies)
}

struct Bda {
    dir: tempfile::TempDir,
    run: Run,
    expected: usize,
}

// The BDA is sized, netlisted and drawn once per test binary.
fn bda() -> &'static Bda {
    static BDA: OnceLock<Bda> = OnceLock::new();
    BDA.get_or_init(|| {
        let dir = tempfile::tempdir().expect("temporary folder");
        let out = dir.path().to_str().expect("temporary folder path is UTF-8");
        bitwain(&["size", "--spec", "specs/bda_2g4.toml", "--kit", "ihp-sg13g2", "--out", out]);
        bitwain(&["netlist", out, "--corner", "typ"]);
        bitwain(&["gds", out]);
        let expected = expected_hbts(dir.path()).unwrap_or_else(|error| panic!("{error}"));
        let run = check_counted(&dir.path().join("bda.gds"), "bda", expected);
        Bda { dir, run, expected }
    })
}

/// The BDA's check output with one npn13G2 line dropped or repeated, and the summary to match.
fn bda_output_with(total: usize) -> Run {
    let bda = bda();
    let mut lines: Vec<&str> = bda.run.stdout.lines().filter(|line| line.starts_with("npn13G2 at")).collect();
    lines.resize(total, lines[0]);
    let mut stdout: String = lines.iter().map(|line| format!("{line}\n")).collect();
    stdout.push_str(&format!("guard_ring: {total} of {total} npn13G2 enclosed by a closed vss ring\n"));
    Run { code: Some(0), stdout, stderr: String::new() }
}

#[test]
fn bda_passes() {
    let bda = bda();
    println!("{} npn13G2 expected from the netlist and the floorplan", bda.expected);
    assert_pass(&bda.run, bda.expected);
}

/// The count that the Makefile's guard-ring step passes, from scripts/hbt_count.py.
fn script_count(netlist: &Path, report: &Path) -> Result<usize, String> {
    let output = Command::new("python3").current_dir(root()).arg("scripts/hbt_count.py").arg(netlist).arg(report).output().expect("python3 runs");
    if !output.status.success() {
        return Err(String::from_utf8_lossy(&output.stderr).into_owned());
    }
    String::from_utf8_lossy(&output.stdout).trim().parse().map_err(|error| format!("{error}"))
}

#[test]
fn script_count_agrees_with_the_floorplan() {
    let bda = bda();
    let count = script_count(&bda.dir.path().join("bda.spice"), &bda.dir.path().join("route_report.md"));
    assert_eq!(count, Ok(bda.expected));
}

/// `make guard-ring` on a copy of the drawn BDA, after EDIT on its GDS.
fn make_guard_ring(edit: impl Fn(&mut gds21::GdsLibrary)) -> Output {
    let bda = bda();
    let copy = tempfile::tempdir().expect("temporary folder");
    for name in ["bda.spice", "route_report.md"] {
        std::fs::copy(bda.dir.path().join(name), copy.path().join(name)).expect("build file copied");
    }
    let mut library = gds21::GdsLibrary::load(bda.dir.path().join("bda.gds")).expect("bda.gds reads");
    edit(&mut library);
    library.save(copy.path().join("bda.gds")).expect("bda.gds written");
    Command::new("make")
        .current_dir(root())
        .arg("--no-print-directory")
        .arg("guard-ring")
        .arg(format!("BUILD={}", copy.path().display()))
        .output()
        .expect("make runs")
}

#[test]
fn make_step_passes_the_drawn_bda() {
    let output = make_guard_ring(|_| {});
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{stdout}{}", String::from_utf8_lossy(&output.stderr));
    let expected = bda().expected;
    assert!(stdout.contains(&format!("guard_ring: {expected} of {expected} npn13G2 enclosed")), "{stdout}");
}

#[test]
fn make_step_fails_with_one_hbt_lost() {
    let output = make_guard_ring(|library| {
        let top = library.structs.iter_mut().find(|s| s.name == "bda").expect("top cell bda");
        let first = top
            .elems
            .iter()
            .position(|element| matches!(element, gds21::GdsElement::GdsStructRef(r) if r.name.starts_with("npn13G2")))
            .expect("an npn13G2 instance");
        top.elems.remove(first);
    });
    let stdout = String::from_utf8_lossy(&output.stdout);
    let expected = bda().expected;
    assert!(!output.status.success(), "a layout with one npn13G2 lost passed:\n{stdout}");
    let line = format!("guard_ring: the layout holds {} npn13G2, {expected} expected", expected - 1);
    assert!(stdout.contains(&line), "no '{line}' in:\n{stdout}");
}

#[test]
fn bda_check_one_short_fails() {
    let bda = bda();
    let short = bda_output_with(bda.expected - 1);
    // taken from the output itself, the total would let it through
    assert!(pass_fault(&short, bda.expected - 1).is_none());
    let fault = pass_fault(&short, bda.expected).expect("a check that lost one npn13G2 must fail");
    assert!(fault.contains(&format!("expected 'guard_ring: {0} of {0}", bda.expected)), "{fault}");
}

#[test]
fn bda_check_one_over_fails() {
    let bda = bda();
    let over = bda_output_with(bda.expected + 1);
    assert!(pass_fault(&over, bda.expected).is_some(), "a check that found one npn13G2 too many must fail");
    assert!(pass_fault(&bda_output_with(bda.expected), bda.expected).is_none());
}

#[test]
fn bda_check_without_summary_fails() {
    let bda = bda();
    let mut cut = bda_output_with(bda.expected);
    let keep = cut.stdout.lines().count() - 1;
    cut.stdout = cut.stdout.lines().take(keep).map(|line| format!("{line}\n")).collect();
    assert!(pass_fault(&cut, bda.expected).is_some());
}

// ---- Expected count from bad inputs ---------------------------------------------

fn netlist_case(text: &str) -> Result<usize, String> {
    let dir = tempfile::tempdir().expect("temporary folder");
    let path = dir.path().join("bda.spice");
    std::fs::write(&path, text).expect("case written");
    netlist_hbts(&path)
}

const NETLIST: &str = "\
* count case
.subckt bda a_p a_n b_p b_n dir vcc vss
XQ1 b_p base_1 tail_fwd vss npn13G2 Nx=8 m=2
XQ3 a_p base_3 tail_rev vss npn13G2 Nx=8
+ m=3
XQREP bias_ct bias_ct tail_rep vss npn13G2 Nx=1 m=1
XRL1 a_p load_ct vss rppd w=4u l=2u b=0
.ends bda
";

#[test]
fn netlist_count_takes_every_m() {
    assert_eq!(netlist_case(NETLIST), Ok(6));
    assert_eq!(netlist_case(&NETLIST.replace(" m=1", "")), Ok(6));
    assert_eq!(netlist_case(&NETLIST.replace("+ m=3", "+ m=1")), Ok(4));
}

#[test]
fn netlist_count_from_bad_input_fails() {
    let dir = tempfile::tempdir().expect("temporary folder");
    assert!(netlist_hbts(&dir.path().join("absent.spice")).is_err());
    assert!(netlist_case("").is_err());
    assert!(netlist_case(&NETLIST.replace(".subckt bda", ".subckt amp")).is_err());
    assert!(netlist_case(&NETLIST.replace("npn13G2", "nomodel")).is_err());
    for m in ["m=two", "m=0", "m=2.5", "m="] {
        assert!(netlist_case(&NETLIST.replace("m=2", m)).is_err(), "{m}");
    }
    let nested = format!(".subckt pair c e\nXQN c b e vss npn13G2 Nx=1 m=1\n.ends pair\n{}", NETLIST.replace(".ends bda", "XP a_p vss pair\n.ends bda"));
    assert!(netlist_case(&nested).is_err());
}

#[test]
fn floorplan_count_without_a_drawn_build_fails() {
    let dir = tempfile::tempdir().expect("temporary folder");
    assert!(floorplan_hbts(dir.path()).is_err());
    std::fs::copy("tests/cases/design_seed.toml", dir.path().join("design.toml")).expect("design copied");
    let error = floorplan_hbts(dir.path()).unwrap_err();
    assert!(error.contains("leaves_shapes.json"), "{error}");
}

// ---- Count script on written cases --------------------------------------------

const PLACED: &str = "| npn13G2 | placed |\n|---|---:|\n| devices of the netlist | 6 |\n| dummies | 4 |\n";

fn script_case(netlist: &str, report: &str) -> Result<usize, String> {
    let dir = tempfile::tempdir().expect("temporary folder");
    let (netlist_path, report_path) = (dir.path().join("bda.spice"), dir.path().join("route_report.md"));
    std::fs::write(&netlist_path, netlist).expect("case written");
    std::fs::write(&report_path, report).expect("case written");
    script_count(&netlist_path, &report_path)
}

#[test]
fn script_count_adds_the_dummies() {
    assert_eq!(script_case(NETLIST, PLACED), Ok(10));
    assert_eq!(script_case(&NETLIST.replace("+ m=3", "+ m=1"), &PLACED.replace("| 6 |", "| 4 |")), Ok(8));
}

#[test]
fn script_count_with_placed_devices_off_the_netlist_fails() {
    for placed in ["| 5 |", "| 7 |"] {
        let error = script_case(NETLIST, &PLACED.replace("| 6 |", placed)).unwrap_err();
        assert!(error.contains("the floorplan places"), "{error}");
    }
}

#[test]
fn script_count_from_bad_input_fails() {
    let cases = [
        (NETLIST.to_string(), String::new(), "no 'devices of the netlist' row"),
        (NETLIST.to_string(), PLACED.replace("| dummies | 4 |\n", ""), "no 'dummies' row"),
        (NETLIST.to_string(), format!("{PLACED}| dummies | 4 |\n"), "a second 'dummies' row"),
        (NETLIST.to_string(), PLACED.replace("| 4 |", "| four |"), "is not a whole number"),
        (NETLIST.to_string(), PLACED.replace("| 4 |", "| -4 |"), "is not a whole number"),
        (NETLIST.to_string(), PLACED.replace("| 4 |", "|  |"), "is not a whole number"),
        (NETLIST.replace(".subckt bda", ".subckt amp"), PLACED.to_string(), "no subcircuit bda"),
        (NETLIST.replace("npn13G2", "nomodel"), PLACED.to_string(), "no npn13G2 in bda"),
        (NETLIST.replace("m=2", "m=two"), PLACED.to_string(), "is not a whole number"),
        (NETLIST.replace("m=2", "m=0"), PLACED.to_string(), "m = 0"),
    ];
    for (netlist, report, says) in cases {
        let error = script_case(&netlist, &report).unwrap_err();
        assert!(error.contains(says), "no '{says}' in: {error}");
    }
    let nested = format!(".subckt pair c e\nXQN c b e vss npn13G2 Nx=1 m=1\n.ends pair\n{}", NETLIST.replace(".ends bda", "XP a_p vss pair\n.ends bda"));
    assert!(script_case(&nested, PLACED).unwrap_err().contains("a subcircuit inside bda"));

    let dir = tempfile::tempdir().expect("temporary folder");
    let binary = dir.path().join("binary.spice");
    std::fs::write(&binary, [0xffu8, 0xfe, 0x00, 0x2a]).expect("case written");
    let report = dir.path().join("route_report.md");
    std::fs::write(&report, PLACED).expect("case written");
    assert!(script_count(&binary, &report).unwrap_err().contains("is not UTF-8 text"));
    assert!(script_count(&dir.path().join("absent.spice"), &report).unwrap_err().contains("cannot be read"));
}
