// ----------------------------------------------------------------------------
// ci_run.rs  CI job's tool check and clean-up
// ----------------------------------------------------------------------------

use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const ROOT: &str = env!("CARGO_MANIFEST_DIR");
const MACHINE_TOOLS: [&str; 5] = ["ngspice", "klayout", "magic", "netgen", "signoff"];

fn script(path: &Path, body: &str) {
    fs::write(path, format!("#!/bin/sh\n{body}\n")).unwrap();
    fs::set_permissions(path, fs::Permissions::from_mode(0o755)).unwrap();
}

struct Run {
    output: Output,
    made: bool,
    left_in_tmp: Vec<PathBuf>,
}

/// Runs .ci/run with stand-in tools, a stand-in kit and a `make` that only leaves a mark.
fn ci_run(version_line: &str) -> Run {
    let folder = tempfile::tempdir().unwrap();
    let bin = folder.path().join("bin");
    let tmp = folder.path().join("tmp");
    let home = folder.path().join("home");
    let spiceinit = folder.path().join("pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit");
    for dir in [&bin, &tmp, &home, &spiceinit.parent().unwrap().to_path_buf()] {
        fs::create_dir_all(dir).unwrap();
    }
    fs::write(&spiceinit, "* stand-in kit start-up\n").unwrap();
    for tool in MACHINE_TOOLS {
        script(&bin.join(tool), "exit 0");
    }
    script(&bin.join("ngspice"), &format!("echo '******'\necho '{version_line}'\nexit 0"));
    let mark = folder.path().join("made");
    script(&bin.join("make"), &format!("touch '{}'", mark.display()));

    let output = Command::new("/bin/bash")
        .arg(Path::new(ROOT).join(".ci/run"))
        .env_clear()
        .env("HOME", &home)
        .env("TMPDIR", &tmp)
        .env("PDK_ROOT", folder.path().join("pdk"))
        .env("PATH", format!("{}:/usr/bin:/bin", bin.display()))
        .output()
        .expect(".ci/run did not start");
    let left_in_tmp = fs::read_dir(&tmp).unwrap().map(|entry| entry.unwrap().path()).collect();
    Run { output, made: mark.exists(), left_in_tmp }
}

fn version_cases() -> Vec<(bool, String)> {
    let text = fs::read_to_string(Path::new(ROOT).join("tests/cases/ci/ngspice_versions.txt")).unwrap();
    let mut cases = Vec::new();
    for line in text.lines().filter(|line| !line.starts_with('#') && !line.trim().is_empty()) {
        let (verdict, rest) = line.split_at(line.find(' ').unwrap_or(line.len()));
        let pass = match verdict {
            "pass" => true,
            "fail" => false,
            other => panic!("ngspice_versions.txt: unknown verdict {other:?}"),
        };
        cases.push((pass, rest.trim().to_string()));
    }
    cases
}

// ---- ngspice version --------------------------------------------------------

#[test]
fn ngspice_45_or_later_is_taken_and_older_is_refused() {
    let cases = version_cases();
    assert!(cases.len() >= 8, "the version cases were not all read");
    for (pass, line) in cases {
        let run = ci_run(&line);
        let stdout = String::from_utf8_lossy(&run.output.stdout);
        assert_eq!(run.output.status.success(), pass, "{line:?}: {stdout}");
        assert_eq!(run.made, pass, "{line:?}: make check ran = {}", run.made);
        if !pass {
            assert!(stdout.contains("ngspice-45 or later"), "{line:?}: {stdout}");
        }
    }
}

// ---- Temporary cargo home ---------------------------------------------------

#[test]
fn the_cargo_home_is_removed_after_a_pass_and_after_a_failure() {
    for line in ["** ngspice-45 : Circuit level simulation program", "** ngspice-44 : Circuit level simulation program"] {
        let run = ci_run(line);
        assert!(run.left_in_tmp.is_empty(), "{line:?}: left behind {:?}", run.left_in_tmp);
    }
}

// ---- README tool table ------------------------------------------------------

#[test]
fn the_readme_names_every_tool_that_ci_requires() {
    let ci = fs::read_to_string(Path::new(ROOT).join(".ci/run")).unwrap();
    let readme = fs::read_to_string(Path::new(ROOT).join("README.md")).unwrap();
    let lists: Vec<&str> = ci.lines().filter(|line| line.starts_with("for tool in ")).collect();
    assert!(lists.iter().any(|line| line.starts_with("for tool in cargo ")), ".ci/run: no list of the machine's tools");
    assert!(lists.iter().any(|line| line.starts_with("for tool in make ")), ".ci/run: no list of the Debian packages");
    let tools: Vec<&str> = lists.iter().flat_map(|list| list.trim_start_matches("for tool in ").trim_end_matches("; do").split_whitespace()).collect();
    assert!(tools.len() >= 8, ".ci/run: tool lists not read: {lists:?}");

    let table: Vec<String> = readme
        .split("## 2. Tools")
        .nth(1)
        .expect("README: no Tools section")
        .lines()
        .take_while(|line| !line.starts_with("## "))
        .filter(|line| line.starts_with("| ") && !line.starts_with("| tool"))
        .map(|line| line.split('|').nth(1).unwrap().trim().to_lowercase())
        .collect();
    for tool in tools {
        assert!(table.iter().any(|cell| cell.contains(tool)), "README's tool table leaves out {tool}: {table:?}");
    }
}
