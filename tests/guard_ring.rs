// ----------------------------------------------------------------------------
// guard_ring.rs  Guard-ring check on drawn cases and the BDA
// ----------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::OnceLock;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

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
    let path = cases().join(format!("{name}.gds"));
    assert!(path.is_file(), "{}: case not drawn", path.display());
    path
}

// ---- Check ------------------------------------------------------------------

struct Run {
    code: Option<i32>,
    stdout: String,
    stderr: String,
}

// The check needs no kit technology, so KLAYOUT_PATH is removed and the PCell
// library is never loaded.
fn check_with(args: &[String]) -> Run {
    let mut command = Command::new("klayout");
    command.current_dir(root()).env_remove("KLAYOUT_PATH").arg("-zz").arg("-r").arg("scripts/guard_ring.py");
    for arg in args {
        command.arg("-rd").arg(arg);
    }
    let output: Output = command.output().expect("klayout runs (is it installed and on PATH?)");
    Run {
        code: output.status.code(),
        stdout: String::from_utf8_lossy(&output.stdout).into_owned(),
        stderr: String::from_utf8_lossy(&output.stderr).into_owned(),
    }
}

fn check(gds: &Path, top: &str) -> Run {
    check_with(&[format!("gds={}", gds.display()), format!("top={top}")])
}

fn assert_pass(run: &Run, total: usize) {
    let last = format!("guard_ring: {total} of {total} npn13G2 enclosed by a closed vss ring");
    assert_eq!(run.code, Some(0), "expected a pass:\n{}{}", run.stdout, run.stderr);
    assert_eq!(run.stdout.lines().last(), Some(last.as_str()), "{}", run.stdout);
    assert_eq!(run.stdout.lines().count(), total + 1, "{}", run.stdout);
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
    let run = check(&case("two_left_enclosed"), "case");
    assert_miss(&run, 1, 2, "no p+ ring");
    let lines: Vec<&str> = run.stdout.lines().collect();
    assert!(lines[0].starts_with("npn13G2 at (0.000,") && lines[0].contains(": enclosed"), "{}", run.stdout);
    assert!(lines[1].starts_with("npn13G2 at (20.000,") && lines[1].contains("not enclosed"), "{}", run.stdout);
}

#[test]
fn two_hbts_right_enclosed_fails() {
    let run = check(&case("two_right_enclosed"), "case");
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
    assert_error(&check_with(&["top=case".to_string()]), "no gds given");
    assert_error(&check_with(&[format!("gds={}", gds.display())]), "no top given");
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

#[test]
fn bda_passes() {
    let dir = tempfile::tempdir().expect("temporary folder");
    let out = dir.path().to_str().expect("temporary folder path is UTF-8");
    bitwain(&["size", "--spec", "specs/bda_2g4.toml", "--kit", "ihp-sg13g2", "--out", out]);
    bitwain(&["gds", out]);

    let run = check(&dir.path().join("bda.gds"), "bda");
    let total = run.stdout.lines().filter(|l| l.starts_with("npn13G2 at")).count();
    assert!(total >= 10, "the quad and its dummies hold 10 npn13G2 at least:\n{}", run.stdout);
    assert_pass(&run, total);
}
