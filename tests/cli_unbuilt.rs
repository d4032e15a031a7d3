// ----------------------------------------------------------------------------
// cli_unbuilt.rs  Commands not built yet exit non-zero
// ----------------------------------------------------------------------------

use std::process::Command;

fn bitwain(args: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_bitwain")).args(args).output().expect("bitwain did not start")
}

#[test]
fn probe_lef_and_sheet_say_not_built() {
    let folder = tempfile::tempdir().unwrap();
    let dir = folder.path().to_str().unwrap();
    for args in [vec!["probe", dir, "--node", "base_1"], vec!["lef", dir], vec!["sheet", dir]] {
        let output = bitwain(&args);
        assert!(!output.status.success(), "{args:?} exited 0");
        let text = String::from_utf8_lossy(&output.stderr);
        assert!(text.contains("not built yet"), "{args:?}: {text}");
        assert_eq!(std::fs::read_dir(folder.path()).unwrap().count(), 0, "{args:?} wrote a file");
    }
}

#[test]
fn unknown_command_fails() {
    assert!(!bitwain(&["route"]).status.success());
}
