// ----------------------------------------------------------------------------
// fit_pmos_script.rs  Input checks of the sg13_lv_pmos fit script
// ----------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

const SCRIPT: &str = "scripts/fit_pmos.py";
const TABLE: &str = "scripts/fit_pmos.txt";
const CASES: &str = "tests/cases/fit_pmos";
const LOG: &str = "tt_27.log";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

struct Run {
    ok: bool,
    stdout: String,
    stderr: String,
}

fn run_with(args: &[&str], setup: impl FnOnce(&mut Command)) -> Run {
    let mut command = Command::new("python3");
    command.current_dir(root()).arg(SCRIPT).args(args);
    setup(&mut command);
    let output = command.output().expect("python3 runs");
    Run {
        ok: output.status.success(),
        stdout: String::from_utf8_lossy(&output.stdout).into_owned(),
        stderr: String::from_utf8_lossy(&output.stderr).into_owned(),
    }
}

fn run(args: &[&str]) -> Run {
    run_with(args, |_| {})
}

fn case_log() -> String {
    fs::read_to_string(root().join(CASES).join(LOG)).unwrap()
}

/// Runs the script on the case log after an edit, from a folder of its own.
fn run_edited(edit: impl FnOnce(String) -> String) -> Run {
    let folder = tempfile::tempdir().unwrap();
    fs::write(folder.path().join(LOG), edit(case_log())).unwrap();
    run(&["--from-logs", folder.path().to_str().unwrap(), "--corners", "tt:27"])
}

fn set_figure(log: String, name: &str, value: &str) -> String {
    let prefix = format!("{name} = ");
    let mut found = false;
    let lines: Vec<String> = log
        .lines()
        .map(|line| {
            if line.starts_with(&prefix) {
                found = true;
                format!("{prefix}{value}")
            } else {
                line.to_string()
            }
        })
        .collect();
    assert!(found, "{name} is not in the case log");
    lines.join("\n") + "\n"
}

fn row(text: &str) -> String {
    text.lines().find(|line| line.trim_start().starts_with("(\"tt\",  27.0")).expect("tt 27 row").to_string()
}

fn assert_fails(run: &Run, words: &str) {
    assert!(!run.ok, "the run passed:\n{}", run.stdout);
    assert!(run.stderr.contains(words), "expected {words:?} in: {}", run.stderr);
}

// ---- Case log -------------------------------------------------------------------

#[test]
fn case_log_gives_the_committed_row() {
    let result = run(&["--from-logs", CASES, "--corners", "tt:27"]);
    assert!(result.ok, "{}", result.stderr);
    let committed = fs::read_to_string(root().join(TABLE)).unwrap();
    assert_eq!(row(&result.stdout), row(&committed));
}

#[test]
fn figure_order_does_not_change_the_fit() {
    let forward = run(&["--from-logs", CASES, "--corners", "tt:27"]);
    let reversed = run_edited(|log| {
        let mut lines: Vec<&str> = log.lines().collect();
        lines.reverse();
        lines.join("\n") + "\n"
    });
    assert!(forward.ok && reversed.ok, "{}{}", forward.stderr, reversed.stderr);
    let table = |text: &str| text.lines().skip_while(|line| !line.contains("const TABLE")).map(str::to_string).collect::<Vec<_>>();
    assert!(!table(&forward.stdout).is_empty());
    assert_eq!(table(&forward.stdout), table(&reversed.stdout));
}

// ---- Garbled and missing figures ------------------------------------------------

#[test]
fn garbled_figure_fails() {
    assert_fails(&run_edited(|log| set_figure(log, "id_b05", "1.0e-05x")), "id_b05");
    assert_fails(&run_edited(|log| set_figure(log, "id_b05", "nan")), "id_b05");
    assert_fails(&run_edited(|log| set_figure(log, "vsg_a03", "")), "vsg_a03");
}

#[test]
fn missing_figure_fails() {
    let result = run_edited(|log| log.lines().filter(|line| !line.starts_with("id_b31 = ")).collect::<Vec<_>>().join("\n"));
    assert_fails(&result, "id_b31");
}

#[test]
fn repeated_figure_fails() {
    let result = run_edited(|log| {
        let line = log.lines().find(|line| line.starts_with("vsg_a01 = ")).unwrap().to_string();
        format!("{log}{line}\n")
    });
    assert_fails(&result, "printed twice");
}

#[test]
fn error_and_warning_lines_fail() {
    assert_fails(&run_edited(|log| format!("{log}Error: no such vector id_b40\n")), "ngspice reported");
    assert_fails(&run_edited(|log| format!("{log}Warning: Dynamic gmin stepping failed\n")), "ngspice reported");
}

#[test]
fn empty_or_absent_log_fails() {
    assert_fails(&run_edited(|_| String::new()), "printed nothing");
    let folder = tempfile::tempdir().unwrap();
    assert_fails(&run(&["--from-logs", folder.path().to_str().unwrap(), "--corners", "tt:27"]), "cannot be read");
}

// ---- Limits ---------------------------------------------------------------------

#[test]
fn diode_current_just_past_its_tolerance_fails() {
    assert!(run_edited(|log| set_figure(log, "id_a01", "1.0099e-06")).ok);
    assert!(run_edited(|log| set_figure(log, "id_a01", "0.9901e-06")).ok);
    assert_fails(&run_edited(|log| set_figure(log, "id_a01", "1.0101e-06")), "id_a01");
    assert_fails(&run_edited(|log| set_figure(log, "id_a01", "0.9899e-06")), "id_a01");
    assert_fails(&run_edited(|log| set_figure(log, "id_a01", "-1.0e-06")), "id_a01");
}

#[test]
fn diode_voltage_just_past_its_range_fails() {
    assert_fails(&run_edited(|log| set_figure(log, "vsg_a24", "1.5001")), "vsg_a24");
    assert_fails(&run_edited(|log| set_figure(log, "vsg_a01", "-0.0001")), "vsg_a01");
}

#[test]
fn output_current_of_the_wrong_sign_fails() {
    assert_fails(&run_edited(|log| set_figure(log, "id_b10", "-1.0e-05")), "id_b10");
    assert_fails(&run_edited(|log| set_figure(log, "id_b10", "0")), "id_b10");
    assert_fails(&run_edited(|log| set_figure(log, "id_e2_4", "-1.0e-04")), "id_e2_4");
}

// ---- Worst error ----------------------------------------------------------------

#[test]
fn worst_error_is_the_largest_magnitude_in_either_order() {
    // -3 percent against +2 percent, then the same two the other way round
    let code = "import sys; sys.path.insert(0, 'scripts'); import fit_pmos as f\n\
                p = (0.3, 1.1, 1e-7, 0.05)\n\
                a = ('a', 10.0, 0.5, 0.5, 0.0259, f.current(p, 10.0, 0.5, 0.5, 0.0259) / 0.97)\n\
                b = ('b', 10.0, 0.6, 0.5, 0.0259, f.current(p, 10.0, 0.6, 0.5, 0.0259) / 1.02)\n\
                for data in ([a, b], [b, a]):\n    e, label = f.worst_error(p, data)\n    print(label, round(e, 6))\n\
                print(f.worst_error(p, [b])[1])\n";
    let output = Command::new("python3")
        .current_dir(root())
        .args(["-c", code])
        .env("PYTHONDONTWRITEBYTECODE", "1")
        .output()
        .expect("python3 runs");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = String::from_utf8_lossy(&output.stdout);
    let lines: Vec<&str> = text.lines().collect();
    assert_eq!(lines, ["a -0.03", "a -0.03", "b"]);
}

// ---- Arguments and tools --------------------------------------------------------

#[test]
fn unknown_corner_fails() {
    assert_fails(&run(&["--from-logs", CASES, "--corners", "nokit:27"]), "unknown process");
    assert_fails(&run(&["--from-logs", CASES, "--corners", "tt:26"]), "no temperature");
    assert_fails(&run(&["--from-logs", CASES, "--corners", "tt"]), "not PROCESS:TEMP");
    assert_fails(&run(&["--from-logs", CASES, "--corners", "tt:27,tt:27"]), "named twice");
}

#[test]
fn missing_kit_root_fails() {
    let result = run_with(&["--corners", "tt:27"], |command| {
        command.env_remove("PDK_ROOT");
    });
    assert_fails(&result, "PDK_ROOT");
    let result = run_with(&["--corners", "tt:27"], |command| {
        command.env("PDK_ROOT", "/nonexistent/nokit");
    });
    assert_fails(&result, "start-up file is missing");
}

#[test]
fn missing_ngspice_fails() {
    let python = Command::new("python3").args(["-c", "import sys; print(sys.executable)"]).output().unwrap();
    let python = String::from_utf8_lossy(&python.stdout).trim().to_string();
    let empty = tempfile::tempdir().unwrap();
    let output = Command::new(&python)
        .current_dir(root())
        .args([SCRIPT, "--corners", "tt:27"])
        .env("PATH", empty.path())
        .env("PDK_ROOT", std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string()))
        .output()
        .unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("ngspice did not start"));
}

#[test]
fn failed_run_leaves_no_file() {
    let folder = tempfile::tempdir().unwrap();
    fs::write(folder.path().join(LOG), set_figure(case_log(), "id_b05", "garbled")).unwrap();
    let out = folder.path().join("table.txt");
    let result = run(&["--from-logs", folder.path().to_str().unwrap(), "--corners", "tt:27", "--out", out.to_str().unwrap()]);
    assert!(!result.ok);
    let names: Vec<String> = fs::read_dir(folder.path()).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
    assert_eq!(names, [LOG]);
    assert!(!Path::new(&out).exists());
}

#[test]
fn out_naming_a_folder_or_a_missing_folder_fails_with_one_line() {
    let folder = tempfile::tempdir().unwrap();
    let missing = folder.path().join("absent").join("table.txt");
    for out in [folder.path().to_path_buf(), missing] {
        let result = run(&["--from-logs", CASES, "--corners", "tt:27", "--out", out.to_str().unwrap()]);
        assert!(!result.ok, "{}", result.stdout);
        assert!(!result.stderr.contains("Traceback"), "{}", result.stderr);
        assert_eq!(result.stderr.trim().lines().count(), 1, "{}", result.stderr);
        assert!(result.stderr.contains(out.to_str().unwrap()) && result.stderr.contains("cannot be written"), "{}", result.stderr);
    }
    let names: Vec<_> = fs::read_dir(folder.path()).unwrap().collect();
    assert!(names.is_empty());
}
