// ----------------------------------------------------------------------------
// tail_match.rs  Tail current of the stand-in against the schematic
// ----------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;

const CASES: &str = "tests/cases/tail_match";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join(CASES).join(name)
}

fn run(schematic: &Path, standin: &Path) -> (Option<i32>, String) {
    let output = Command::new("python3").current_dir(root()).arg("scripts/tail_match.py").arg(schematic).arg(standin).output().expect("python3 runs");
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.code(), text)
}

/// The stand-in log with its typ line's tail currents set.
fn standin_with(folder: &Path, forward: &str, reverse: &str) -> PathBuf {
    let text = std::fs::read_to_string(case("standin.log")).unwrap();
    let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
    let line = lines.iter_mut().find(|l| l.starts_with("op typ: ")).unwrap();
    *line = line.replace("tail_fwd_ma=5.3523", &format!("tail_fwd_ma={forward}")).replace("tail_rev_ma=5.4061", &format!("tail_rev_ma={reverse}"));
    assert!(line.contains(&format!("tail_fwd_ma={forward},")) && line.contains(&format!("tail_rev_ma={reverse},")));
    let path = folder.join(format!("standin_{forward}_{reverse}.log"));
    std::fs::write(&path, lines.join("\n") + "\n").unwrap();
    path
}

// ---- The runs of the layout -------------------------------------------------

#[test]
fn recorded_runs_are_within_the_limit() {
    let (code, text) = run(&case("schematic.log"), &case("standin.log"));
    assert_eq!(code, Some(0), "{text}");
    assert!(text.contains("| tail_fwd_ma | 5.3831 | 5.3523 | -0.57 |"), "{text}");
    assert!(text.contains("| tail_rev_ma | 5.3831 | 5.4061 | +0.43 |"), "{text}");
}

// ---- Limits -----------------------------------------------------------------

#[test]
fn just_past_two_percent_each_way_fails() {
    // the schematic carries 5.3831 mA in both directions
    let folder = tempfile::tempdir().unwrap();
    let cases = [
        ("5.4908", "5.3831", Some(1)), // +2.0006 percent forward
        ("5.4906", "5.3831", Some(0)), // +1.997 percent
        ("5.3831", "5.2754", Some(1)), // -2.0007 percent reverse
        ("5.3831", "5.2756", Some(0)),
    ];
    for (forward, reverse, expected) in cases {
        let (code, text) = run(&case("schematic.log"), &standin_with(folder.path(), forward, reverse));
        assert_eq!(code, expected, "{forward} {reverse}: {text}");
    }
}

#[test]
fn larger_change_is_named_in_either_order() {
    let folder = tempfile::tempdir().unwrap();
    let (code, text) = run(&case("schematic.log"), &standin_with(folder.path(), "5.6", "5.4"));
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("tail_fwd_ma after extraction is +4.03 percent"), "{text}");
    let (code, text) = run(&case("schematic.log"), &standin_with(folder.path(), "5.4", "5.1"));
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("tail_rev_ma after extraction is -5.26 percent"), "{text}");
}

// ---- Inputs -------------------------------------------------------------------

fn refused(folder: &Path, name: &str, text: &str, says: &str) {
    let path = folder.join(name);
    std::fs::write(&path, text).unwrap();
    let (code, out) = run(&case("schematic.log"), &path);
    assert_eq!(code, Some(2), "{name}: {out}");
    assert!(out.contains(&format!("{}", path.display())) && out.contains(says), "{name}: {out}");
}

#[test]
fn missing_or_garbled_logs_fail() {
    let folder = tempfile::tempdir().unwrap();
    let good = std::fs::read_to_string(case("standin.log")).unwrap();
    let line = good.lines().find(|l| l.starts_with("op typ: ")).unwrap().to_string();
    refused(folder.path(), "no_line.log", &good.replace(&line, ""), "no 'op typ:' line");
    refused(folder.path(), "twice.log", &format!("{good}{line}\n"), "a second 'op typ:' line");
    refused(folder.path(), "garbled.log", &good.replace("tail_rev_ma=5.4061", "tail_rev_ma=5.4x61"), "tail_rev_ma is '5.4x61', not a number");
    refused(folder.path(), "missing.log", &good.replace("tail_fwd_ma=5.3523, ", ""), "no tail_fwd_ma");
    refused(folder.path(), "zero.log", &good.replace("tail_fwd_ma=5.3523", "tail_fwd_ma=0"), "not a positive current");
    refused(folder.path(), "broken.log", &good.replace("tail_fwd_ma=5.3523", "tail_fwd_ma 5.3523"), "is not NAME=VALUE");

    let absent = folder.path().join("absent.log");
    let (code, out) = run(&case("schematic.log"), &absent);
    assert_eq!(code, Some(2), "{out}");
    assert!(out.contains(&format!("{}", absent.display())), "{out}");
}
