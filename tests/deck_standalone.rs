// ----------------------------------------------------------------------------
// deck_standalone.rs  Corner decks of the seed design run in ngspice
// ----------------------------------------------------------------------------

use std::path::Path;
use std::process::Command;

use bitwain::circuit;
use bitwain::design::Design;
use bitwain::{decks, kit, ngspice, start};

const SP: [&str; 11] = [
    "gain_fwd_db", "gain_rev_db", "rl_in_fwd_db", "rl_out_fwd_db", "rl_in_rev_db", "rl_out_rev_db",
    "mu_fwd_min", "mu_rev_min", "iso_fwd_db", "iso_rev_db", "gain_delta_db",
];
const NOISE: [&str; 2] = ["nf_fwd_db", "nf_rev_db"];
const OP: [&str; 6] = ["idd_fwd_ma", "idd_rev_ma", "vce_max_v", "vce_on_min_v", "off_pair_fwd_ua", "off_pair_rev_ua"];

fn seed_design() -> Design {
    let text = std::fs::read_to_string("tests/cases/design_seed.toml").unwrap();
    toml::from_str(&text).unwrap()
}

fn seed_cell() -> circuit::Cell {
    circuit::bda(&seed_design())
}

#[test]
fn every_bench_runs_at_typ() {
    let cell = seed_cell();
    let build = tempfile::tempdir().unwrap();
    std::fs::write(build.path().join("bda.spice"), cell.to_spice()).unwrap();
    let corner = kit::corner("typ").unwrap();
    let nodesets = start::nodesets(&seed_design(), &corner, &cell).unwrap();
    decks::write(build.path(), &corner, &cell, &nodesets).unwrap();
    let folder = build.path().join("decks/typ");
    assert!(folder.join(".spiceinit").is_file());

    for (deck, expected) in [("sp.sp", &SP[..]), ("noise.sp", &NOISE[..]), ("op.sp", &OP[..])] {
        let figures = ngspice::run_figures(&folder, deck, expected).unwrap();
        for name in expected {
            println!("{deck:9} {name:16} = {:.4}", figures.get(name).unwrap());
        }
    }
}

#[test]
fn rewrite_replaces_the_corner_folder() {
    let cell = seed_cell();
    let build = tempfile::tempdir().unwrap();
    let corner = kit::corner("slow").unwrap();
    decks::write(build.path(), &corner, &cell, &[]).unwrap();
    let stale = build.path().join("decks/slow/stale.sp");
    std::fs::write(&stale, "* left from an old run\n").unwrap();
    decks::write(build.path(), &corner, &cell, &[]).unwrap();
    assert!(!stale.exists());
    let deck = std::fs::read_to_string(build.path().join("decks/slow/sp.sp")).unwrap();
    assert!(deck.contains(".lib cornerHBT.lib hbt_wcs\n.lib cornerRES.lib res_wcs\n"));
    assert!(deck.contains(".temp 85\n.param vdd=1.2\n.include ../../bda.spice\n"));
}

#[test]
fn failed_write_keeps_the_old_decks() {
    let cell = seed_cell();
    let build = tempfile::tempdir().unwrap();
    let corner = kit::corner("typ").unwrap();
    decks::write(build.path(), &corner, &cell, &[]).unwrap();
    let before = std::fs::read_to_string(build.path().join("decks/typ/sp.sp")).unwrap();

    let benches = tempfile::tempdir().unwrap();
    std::fs::write(benches.path().join("sp.sp"), ".control\nop\n.endc\n").unwrap();
    assert!(decks::write_from(benches.path(), build.path(), &corner, &cell, &[]).is_err());
    assert_eq!(std::fs::read_to_string(build.path().join("decks/typ/sp.sp")).unwrap(), before);
}

#[test]
fn empty_bench_folder_fails() {
    let cell = seed_cell();
    let build = tempfile::tempdir().unwrap();
    let benches = tempfile::tempdir().unwrap();
    let corner = kit::corner("typ").unwrap();
    assert!(decks::write_from(benches.path(), build.path(), &corner, &cell, &[]).is_err());
    assert!(decks::write_from(&benches.path().join("absent"), build.path(), &corner, &cell, &[]).is_err());
}

// ---- Op deck run as the README gives it ------------------------------------------

fn typ_decks() -> tempfile::TempDir {
    let cell = seed_cell();
    let build = tempfile::tempdir().unwrap();
    std::fs::write(build.path().join("bda.spice"), cell.to_spice()).unwrap();
    decks::write(build.path(), &kit::corner("typ").unwrap(), &cell, &[]).unwrap();
    build
}

// ngspice -b op.sp in the corner's folder.
fn run_op_deck(folder: &Path) -> (Option<i32>, String) {
    let output = Command::new("ngspice")
        .args(["-b", "op.sp"])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .env_remove("SIGNOFF_NETLIST")
        .env_remove("SIGNOFF_DIR")
        .output()
        .expect("ngspice did not start");
    let text = String::from_utf8_lossy(&output.stdout).into_owned() + &String::from_utf8_lossy(&output.stderr);
    (output.status.code(), text)
}

#[test]
fn op_deck_with_its_vce_passes() {
    let build = typ_decks();
    let (code, text) = run_op_deck(&build.path().join("decks/typ"));
    assert_eq!(code, Some(0), "{text}");
    let figures = ngspice::parse_expecting(&text, &OP).unwrap();
    println!("vce_max_v = {:.4}", figures.get("vce_max_v").unwrap());
}

// The deck folder's own copy of vce.py gets the deliberate bug.
fn break_vce(folder: &Path) {
    let patch = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/vce/vce_finds_no_hbt.patch");
    let applied = Command::new("git").arg("apply").arg(&patch).current_dir(folder).output().expect("git did not start");
    assert!(applied.status.success(), "{}", String::from_utf8_lossy(&applied.stderr));
    assert!(std::fs::read_to_string(folder.join("vce.py")).unwrap().contains("HBT = \"nomodel\""));
}

#[test]
fn op_deck_with_a_failing_vce_exits_non_zero() {
    let build = typ_decks();
    let folder = build.path().join("decks/typ");
    break_vce(&folder);
    let (code, text) = run_op_deck(&folder);
    assert!(code.is_some_and(|code| code != 0), "exit {code:?}:\n{text}");
    assert!(text.contains("vce.py: error: no npn13G2 under bda"), "{text}");
}
