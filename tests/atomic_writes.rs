// ----------------------------------------------------------------------------
// atomic_writes.rs  Failed commands leave the build folder as found
// ----------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const SIZE_OUTPUTS: [&str; 2] = ["design.toml", "size_report.md"];
const GDS_OUTPUTS: [&str; 9] = [
    "leaves.json", "leaves.gds", "leaves_shapes.json", "bda.gds",
    "route_report.md", "routes.csv", "hbt_wires.csv", "hbt_reach.csv", "hbt_pairs.csv",
];

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn bitwain(args: &[&str], path: Option<&str>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_bitwain"));
    command.current_dir(root()).env("PDK", "ihp-sg13g2").args(args);
    if let Some(path) = path {
        command.env("PATH", path);
    }
    command.output().expect("bitwain runs")
}

// ---- Folder snapshot ----------------------------------------------------------

#[derive(Debug, PartialEq)]
enum Entry {
    Folder(u32),
    File(u32, Vec<u8>),
    Link(PathBuf),
}

/// Every entry under `dir`, hidden ones included, with its mode and whole contents.
fn snapshot(dir: &Path) -> BTreeMap<PathBuf, Entry> {
    let mut entries = BTreeMap::new();
    let mut pending = vec![dir.to_path_buf()];
    while let Some(folder) = pending.pop() {
        for item in fs::read_dir(&folder).expect("folder lists") {
            let path = item.expect("entry reads").path();
            let meta = fs::symlink_metadata(&path).expect("entry has metadata");
            let mode = meta.permissions().mode();
            let name = path.strip_prefix(dir).unwrap().to_path_buf();
            if meta.file_type().is_symlink() {
                entries.insert(name, Entry::Link(fs::read_link(&path).unwrap()));
            } else if meta.is_dir() {
                entries.insert(name, Entry::Folder(mode));
                pending.push(path);
            } else {
                entries.insert(name, Entry::File(mode, fs::read(&path).expect("file reads")));
            }
        }
    }
    entries
}

fn assert_unchanged(before: &BTreeMap<PathBuf, Entry>, dir: &Path, what: &str) {
    let after = snapshot(dir);
    let names: BTreeSet<&PathBuf> = before.keys().chain(after.keys()).collect();
    let changed: Vec<String> = names
        .into_iter()
        .filter(|name| before.get(*name) != after.get(*name))
        .map(|name| name.display().to_string())
        .collect();
    assert!(changed.is_empty(), "{what}: the build folder changed at {changed:?}");
}

/// A failed run names `blocked` and leaves `dir` as it was.
fn assert_refused(run: &Output, blocked: &Path, before: &BTreeMap<PathBuf, Entry>, dir: &Path, what: &str) {
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success(), "{what}: exited 0");
    assert!(stderr.contains(&blocked.display().to_string()), "{what}: message does not name {}: {stderr}", blocked.display());
    assert_unchanged(before, dir, what);
}

// ---- Build folders --------------------------------------------------------------

fn write(path: &Path, text: &str) {
    fs::create_dir_all(path.parent().unwrap()).unwrap();
    fs::write(path, text).unwrap();
}

/// Replaces a file output by a folder of its name with one file in it.
fn block_with_folder(path: &Path) {
    if path.exists() {
        fs::remove_file(path).unwrap();
    }
    write(&path.join("keep"), "in the way\n");
}

/// A build folder holding `design_case` and an earlier file of every name.
fn build_with(design_case: Option<&str>, names: &[&str]) -> tempfile::TempDir {
    let dir = tempfile::tempdir().unwrap();
    if let Some(case) = design_case {
        fs::copy(root().join("tests/cases").join(case), dir.path().join("design.toml")).unwrap();
    }
    for name in names {
        write(&dir.path().join(name), &format!("earlier {name}\n"));
    }
    dir
}

fn netlist_build() -> tempfile::TempDir {
    let dir = build_with(Some("design_seed.toml"), &["bda.spice", "decks/typ/.spiceinit", "decks/typ/sp.sp", "decks/slow/sp.sp"]);
    fs::set_permissions(dir.path().join("decks/typ/sp.sp"), fs::Permissions::from_mode(0o640)).unwrap();
    dir
}

fn size_args(out: &Path) -> Vec<String> {
    ["size", "--spec", "tests/cases/spec_good.toml", "--kit", "ihp-sg13g2", "--out"]
        .iter()
        .map(|word| word.to_string())
        .chain([out.display().to_string()])
        .collect()
}

fn run(args: &[String], path: Option<&str>) -> Output {
    let words: Vec<&str> = args.iter().map(String::as_str).collect();
    bitwain(&words, path)
}

/// Makes a folder read-only by its mode, and puts its own mode back when dropped.
struct ReadOnly(PathBuf, u32);

impl ReadOnly {
    fn new(path: &Path) -> ReadOnly {
        let mode = fs::metadata(path).unwrap().permissions().mode();
        fs::set_permissions(path, fs::Permissions::from_mode(0o555)).unwrap();
        ReadOnly(path.to_path_buf(), mode)
    }
}

impl Drop for ReadOnly {
    fn drop(&mut self) {
        let _ = fs::set_permissions(&self.0, fs::Permissions::from_mode(self.1));
    }
}

/// Sets the immutable flag on a folder, which stops even root from renaming
/// or changing it, and clears it when dropped.
struct Immutable(PathBuf);

impl Immutable {
    fn new(path: &Path) -> Immutable {
        let status = Command::new("chattr").arg("+i").arg(path).status().expect("chattr runs");
        assert!(status.success(), "chattr +i {} failed: the test needs root on ext4", path.display());
        Immutable(path.to_path_buf())
    }
}

impl Drop for Immutable {
    fn drop(&mut self) {
        let _ = Command::new("chattr").arg("-i").arg(&self.0).status();
    }
}

// ---- size -----------------------------------------------------------------------

#[test]
fn size_with_a_blocked_output_leaves_the_folder_as_found() {
    for blocked in SIZE_OUTPUTS {
        let dir = build_with(None, &SIZE_OUTPUTS);
        let target = dir.path().join(blocked);
        block_with_folder(&target);
        let before = snapshot(dir.path());
        let output = run(&size_args(dir.path()), None);
        assert_refused(&output, &target, &before, dir.path(), blocked);
    }
}

// ---- netlist ----------------------------------------------------------------------

#[test]
fn netlist_with_a_blocked_output_leaves_the_folder_as_found() {
    let dir = netlist_build();
    let target = dir.path().join("bda.spice");
    block_with_folder(&target);
    let before = snapshot(dir.path());
    let output = bitwain(&["netlist", dir.path().to_str().unwrap(), "--corner", "typ"], None);
    assert_refused(&output, &target, &before, dir.path(), "bda.spice");

    // the corner folder, then the decks folder, blocked by a file
    for blocked in ["decks/typ", "decks"] {
        let dir = netlist_build();
        let target = dir.path().join(blocked);
        fs::remove_dir_all(&target).unwrap();
        write(&target, "in the way\n");
        let before = snapshot(dir.path());
        let output = bitwain(&["netlist", dir.path().to_str().unwrap(), "--corner", "typ"], None);
        assert_refused(&output, &target, &before, dir.path(), blocked);
    }
}

/// The old corner folder cannot be moved aside, so the rename of bda.spice,
/// already done, must be undone.
#[test]
fn netlist_failing_after_its_first_rename_puts_the_netlist_back() {
    let dir = netlist_build();
    let target = dir.path().join("decks/typ");
    let before = snapshot(dir.path());
    let output = {
        let _frozen = Immutable::new(&target);
        bitwain(&["netlist", dir.path().to_str().unwrap(), "--corner", "typ"], None)
    };
    assert_refused(&output, &target, &before, dir.path(), "decks/typ immutable");
    assert!(String::from_utf8_lossy(&output.stderr).contains("put back"), "the failure came before the renames");
}

// ---- gds --------------------------------------------------------------------------

#[test]
fn gds_with_a_blocked_output_leaves_the_folder_as_found() {
    for blocked in GDS_OUTPUTS {
        let dir = build_with(Some("design_seed.toml"), &GDS_OUTPUTS);
        let target = dir.path().join(blocked);
        block_with_folder(&target);
        let before = snapshot(dir.path());
        let output = bitwain(&["gds", dir.path().to_str().unwrap()], None);
        assert_refused(&output, &target, &before, dir.path(), blocked);
    }
}

#[test]
fn gds_failing_without_klayout_leaves_the_folder_as_found() {
    let dir = build_with(Some("design_seed.toml"), &GDS_OUTPUTS);
    let before = snapshot(dir.path());
    let output = bitwain(&["gds", dir.path().to_str().unwrap()], Some("/nonexistent"));
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("klayout"));
    assert_unchanged(&before, dir.path(), "no klayout");
}

// ---- Outputs of an earlier design ------------------------------------------------

const DERIVED: [&str; 14] = [
    "bda.spice", "decks/typ/.spiceinit", "decks/typ/sp.sp", "decks/slow/sp.sp",
    "leaves.json", "leaves.gds", "leaves_shapes.json", "bda.gds",
    "route_report.md", "routes.csv", "hbt_wires.csv", "hbt_reach.csv", "hbt_pairs.csv",
    "bda_extracted.spice",
];

/// A build folder of the seed design with every output made from it, which
/// `bitwain size` of another design must remove.
fn derived_build() -> tempfile::TempDir {
    build_with(Some("design_seed.toml"), &DERIVED)
}

#[test]
fn size_with_a_blocked_earlier_output_leaves_the_folder_as_found() {
    type Block = fn(&Path);
    let read_only: Block = |path| fs::set_permissions(path, fs::Permissions::from_mode(0o444)).unwrap();
    let cases: [(&str, Block); 6] = [
        ("bda.spice", read_only),
        ("bda.gds", read_only),
        ("bda_extracted.spice", read_only),
        ("bda.spice", block_with_folder),
        ("decks", |path| {
            fs::remove_dir_all(path).unwrap();
            write(path, "in the way\n");
        }),
        ("decks/typ", |path| fs::set_permissions(path, fs::Permissions::from_mode(0o555)).unwrap()),
    ];
    for (blocked, block) in cases {
        let dir = derived_build();
        let target = dir.path().join(blocked);
        block(&target);
        let before = snapshot(dir.path());
        let output = run(&size_args(dir.path()), None);
        assert_refused(&output, &target, &before, dir.path(), blocked);
        if target.is_dir() {
            fs::set_permissions(&target, fs::Permissions::from_mode(0o755)).unwrap();
        }
    }
}

/// The decks folder cannot be moved aside, so design.toml, size_report.md
/// and bda.spice, already renamed or moved, must be put back.
#[test]
fn size_failing_while_removing_puts_back_the_new_outputs() {
    let dir = derived_build();
    let target = dir.path().join("decks");
    let before = snapshot(dir.path());
    let output = {
        let _frozen = Immutable::new(&target);
        run(&size_args(dir.path()), None)
    };
    assert_refused(&output, &target, &before, dir.path(), "decks immutable");
    assert!(String::from_utf8_lossy(&output.stderr).contains("put back"), "the failure came before the renames");
}

// ---- Refused designs --------------------------------------------------------------

#[test]
fn refused_designs_leave_the_folder_as_found() {
    let cases = [
        ("design/routes_port_pin_nan.toml", "routes.port_pin_ohm = NaN "),
        ("design/routes_port_pin_negative.toml", "routes.port_pin_ohm = -0.72 "),
        ("design/block_lna.toml", "block \"lna\""),
    ];
    for (case, needle) in cases {
        for command in ["netlist", "gds"] {
            let dir = build_with(Some(case), &["bda.spice", "decks/typ/sp.sp", "bda.gds", "routes.csv"]);
            let design = dir.path().join("design.toml");
            let before = snapshot(dir.path());
            let output = bitwain(&[command, dir.path().to_str().unwrap()], None);
            let what = format!("{command} {case}");
            assert_refused(&output, &design, &before, dir.path(), &what);
            let stderr = String::from_utf8_lossy(&output.stderr);
            assert!(stderr.contains(needle), "{what}: message does not name {needle:?}: {stderr}");
        }
    }
}

// ---- Outside the project root ----------------------------------------------------

#[test]
fn netlist_outside_the_project_root_says_where_to_run() {
    let dir = netlist_build();
    let elsewhere = tempfile::tempdir().unwrap();
    let before = snapshot(dir.path());
    let output = Command::new(env!("CARGO_BIN_EXE_bitwain"))
        .current_dir(elsewhere.path())
        .args(["netlist", dir.path().to_str().unwrap(), "--corner", "typ"])
        .output()
        .expect("bitwain runs");
    assert_refused(&output, Path::new("benches/bda"), &before, dir.path(), "netlist elsewhere");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.contains("run bitwain from the project root"), "{stderr}");
    assert_eq!(fs::read_dir(elsewhere.path()).unwrap().count(), 0);
}

// ---- Read-only files --------------------------------------------------------------

/// Permissions do not stop root, so the mode of a target file is read.
#[test]
fn read_only_files_are_refused_before_any_write() {
    let mut cases: Vec<(&str, &str)> = SIZE_OUTPUTS.iter().map(|name| ("size", *name)).collect();
    cases.push(("netlist", "bda.spice"));
    cases.extend(GDS_OUTPUTS.iter().map(|name| ("gds", *name)));
    for (command, blocked) in cases {
        let dir = match command {
            "size" => build_with(None, &SIZE_OUTPUTS),
            "netlist" => netlist_build(),
            _ => build_with(Some("design_seed.toml"), &GDS_OUTPUTS),
        };
        let target = dir.path().join(blocked);
        fs::set_permissions(&target, fs::Permissions::from_mode(0o444)).unwrap();
        let before = snapshot(dir.path());
        let output = match command {
            "size" => run(&size_args(dir.path()), None),
            "netlist" => bitwain(&["netlist", dir.path().to_str().unwrap(), "--corner", "typ"], None),
            _ => bitwain(&["gds", dir.path().to_str().unwrap()], None),
        };
        let what = format!("{command} {blocked}");
        assert_refused(&output, &target, &before, dir.path(), &what);
        assert!(String::from_utf8_lossy(&output.stderr).contains("read-only"), "{what}");
    }
}

// ---- Read-only folders ------------------------------------------------------------

/// Permissions do not stop root, so the mode of a folder is checked as well.
#[test]
fn read_only_folders_are_refused_before_any_write() {
    let dir = build_with(None, &SIZE_OUTPUTS);
    let before = snapshot(dir.path());
    let output = {
        let _locked = ReadOnly::new(dir.path());
        run(&size_args(dir.path()), None)
    };
    assert_refused(&output, dir.path(), &before, dir.path(), "size");

    let dir = netlist_build();
    let target = dir.path().join("decks/typ");
    let before = snapshot(dir.path());
    let output = {
        let _locked = ReadOnly::new(&target);
        bitwain(&["netlist", dir.path().to_str().unwrap(), "--corner", "typ"], None)
    };
    assert_refused(&output, &target, &before, dir.path(), "netlist");

    let dir = build_with(Some("design_seed.toml"), &GDS_OUTPUTS);
    let before = snapshot(dir.path());
    let output = {
        let _locked = ReadOnly::new(dir.path());
        bitwain(&["gds", dir.path().to_str().unwrap()], None)
    };
    assert_refused(&output, dir.path(), &before, dir.path(), "gds");
}
