// ----------------------------------------------------------------------------
// bench_route.rs  Route bench on written routes.csv cases
// ----------------------------------------------------------------------------

use std::path::Path;
use std::process::Command;

const SCRIPT: &str = "benches/bda/route.py";
const CASES: &str = "tests/cases/route";

fn run(path: &Path) -> (bool, String, String) {
    let output = Command::new("python3").arg(SCRIPT).arg(path).output().expect("python3 did not start");
    (output.status.success(), String::from_utf8_lossy(&output.stdout).into_owned(), String::from_utf8_lossy(&output.stderr).into_owned())
}

fn worst(case: &str) -> f64 {
    let (ok, out, err) = run(&Path::new(CASES).join(case));
    assert!(ok, "{case}: {err}");
    let figures: Vec<&str> = out.lines().filter(|l| l.contains(" = ")).collect();
    assert_eq!(figures.len(), 1, "{out}");
    figures[0].strip_prefix("worst_ratio = ").expect("worst_ratio line").parse().expect("a number")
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
    let past = worst("just_past.csv");
    assert!(past > 1.0 && past < 1.00001, "{past}");
    let under = worst("just_under.csv");
    assert!(under < 1.0 && under > 0.99999, "{under}");
}

#[test]
fn worst_in_either_order() {
    assert_eq!(worst("worst_first.csv"), 1.5);
    assert_eq!(worst("worst_last.csv"), 1.5);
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
