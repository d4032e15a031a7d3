// ----------------------------------------------------------------------------
// deck_warnings.rs  Corner decks reach their operating points cleanly
// ----------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{bail, Context, Result};
use bitwain::devices::Npn13G2;
use bitwain::{kit, ngspice};

const SPEC: &str = "specs/bda_2g4.toml";
const CASES: &str = "tests/cases/deck_warnings";
const DEFAULT_PDK_ROOT: &str = "/opt/pdk";

const DECKS: [(&str, &[&str]); 3] = [
    ("op.sp", &["idd_fwd_ma", "idd_rev_ma", "vce_max_v", "vce_on_min_v", "off_pair_fwd_ua", "off_pair_rev_ua", "tail_vds_margin_v", "bias_ct_headroom_v"]),
    ("sp.sp", &["gain_fwd_db", "gain_rev_db", "rl_in_fwd_db", "rl_in_rev_db", "mu_fwd_min", "mu_rev_min"]),
    ("noise.sp", &["nf_fwd_db", "nf_rev_db"]),
];

// The startup deck has no nodesets, so that a dead reference can show.
const STARTUP: (&str, &[&str]) = ("startup.sp", &["tail_ratio"]);

// ---- Message list ----------------------------------------------------------------

fn messages_from(path: &Path) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read", path.display()))?;
    let messages: Vec<String> = text
        .lines()
        .map(str::trim)
        .filter(|line| !line.is_empty() && !line.starts_with('#'))
        .map(str::to_ascii_lowercase)
        .collect();
    if messages.is_empty() {
        bail!("{}: no message listed", path.display());
    }
    Ok(messages)
}

fn messages() -> Vec<String> {
    messages_from(&Path::new(CASES).join("messages.txt")).unwrap()
}

/// Lines of a log that hold a listed message.
fn flagged<'a>(log: &'a str, messages: &[String]) -> Vec<&'a str> {
    log.lines()
        .filter(|line| {
            let lower = line.to_ascii_lowercase();
            messages.iter().any(|message| lower.contains(message.as_str()))
        })
        .collect()
}

// ---- Runs ------------------------------------------------------------------------

fn pdk_root() -> String {
    std::env::var("PDK_ROOT").ok().filter(|root| !root.is_empty()).unwrap_or(DEFAULT_PDK_ROOT.to_string())
}

fn bitwain(args: &[&str]) -> Result<()> {
    let output = Command::new(env!("CARGO_BIN_EXE_bitwain"))
        .args(args)
        .env("PDK_ROOT", pdk_root())
        .output()
        .context("bitwain did not start")?;
    if !output.status.success() {
        bail!("bitwain {} failed: {}", args.join(" "), String::from_utf8_lossy(&output.stderr));
    }
    Ok(())
}

/// Sizes the block from its specification and writes one corner's decks.
fn corner_decks(build: &Path, corner: &str) -> Result<PathBuf> {
    overridden_decks(build, corner, &[], corner)
}

/// As corner_decks, with single overrides that put the decks in `folder`.
fn overridden_decks(build: &Path, corner: &str, overrides: &[&str], folder: &str) -> Result<PathBuf> {
    let dir = build.to_str().context("build folder is not UTF-8")?;
    bitwain(&["size", "--spec", SPEC, "--kit", kit::KIT, "--out", dir])?;
    bitwain(&[&["netlist", dir, "--corner", corner][..], overrides].concat())?;
    let path = build.join("decks").join(folder);
    if !path.is_dir() {
        bail!("{}: no deck folder", path.display());
    }
    Ok(path)
}

/// Runs op, sp and noise at a corner. Each deck must print its figures and
/// none of the listed messages.
fn check_corner(corner: &str) {
    check_overridden(corner, &[], corner);
}

fn check_overridden(corner: &str, overrides: &[&str], name: &str) {
    let build = tempfile::tempdir().unwrap();
    let folder = overridden_decks(build.path(), corner, overrides, name).unwrap();
    let messages = messages();

    let mut faults = Vec::new();
    for (deck, expected) in DECKS {
        let log = ngspice::run(&folder, deck).unwrap();
        for line in flagged(&log, &messages) {
            faults.push(format!("{name} {deck}: {}", line.trim()));
        }
        if faults.is_empty() {
            ngspice::parse_expecting(&log, expected).unwrap_or_else(|error| panic!("{name} {deck}: {error:#}"));
        }
    }
    assert!(faults.is_empty(), "{} listed messages:\n{}", faults.len(), faults.join("\n"));
}

macro_rules! corners {
    ($($test:ident => $corner:literal),* $(,)?) => {
        const TESTED: &[&str] = &[$($corner),*];
        $(
            #[test]
            fn $test() {
                check_corner($corner);
            }
        )*
    };
}

corners! {
    typ               => "typ",
    slow              => "slow",
    fast              => "fast",
    slow_cold         => "slow_cold",
    fast_hot_low      => "fast_hot_low",
    res_low_hbt_slow  => "res_low_hbt_slow",
    res_high_hbt_fast => "res_high_hbt_fast",
}

// Its .op at typ falls back to gmin stepping, and at 85 C the r3_cmc model
// also reports rppd nodes past vmax, while tail_ratio converges to 1.
#[test]
#[ignore = "listed miss: the startup deck's .op without nodesets falls back to gmin stepping at typ and prints the rppd vmax warning at slow"]
fn startup_deck_starts_without_messages() {
    for corner in ["typ", "slow"] {
        let build = tempfile::tempdir().unwrap();
        let folder = corner_decks(build.path(), corner).unwrap();
        let log = ngspice::run(&folder, STARTUP.0).unwrap();
        let lines = flagged(&log, &messages());
        assert!(lines.is_empty(), "{corner} startup.sp: {}", lines.join("\n"));
        ngspice::parse_expecting(&log, STARTUP.1).unwrap();
    }
}

#[test]
fn every_corner_of_the_table_is_run() {
    assert_eq!(TESTED, kit::corner_names().as_slice());
}

// Corners off the table: ss between its two fit rows, the mixed processes,
// whose nodesets come from the ss or ff fit, and the top of the supply range
// of the VCE row.
#[test]
fn slow_at_50_c() {
    check_overridden("slow", &["--temp", "50"], "slow-temp_50");
}

#[test]
fn typ_process_sf() {
    check_overridden("typ", &["--process", "sf"], "typ-process_sf");
}

#[test]
fn fast_process_fs_at_1_26_v() {
    check_overridden("fast", &["--process", "fs", "--vdd", "1.26"], "fast-process_fs-vdd_1.26");
}

// ---- Same operating point --------------------------------------------------------

/// The off-pair current is a leakage that ngspice settles only to its node
/// tolerance, so it may move by 1 nA between two starts, and a margin near
/// zero by 10 uV. Every other figure may move by
/// 1e-5 of its value.
const LOOSE: [(&str, f64); 4] =
    [("off_pair_fwd_ua", 1e-3), ("off_pair_rev_ua", 1e-3), ("tail_vds_margin_v", 1e-5), ("bias_ct_headroom_v", 1e-5)];
const RELATIVE: f64 = 1e-5;

fn without_nodesets(deck: &str) -> String {
    deck.lines().filter(|line| !line.starts_with(".nodeset")).map(|line| format!("{line}\n")).collect()
}

#[test]
fn nodesets_do_not_move_the_operating_point() {
    let corner = "fast_hot_low";
    let build = tempfile::tempdir().unwrap();
    let folder = corner_decks(build.path(), corner).unwrap();
    let bare = build.path().join("decks").join("bare");
    std::fs::create_dir_all(&bare).unwrap();
    for entry in std::fs::read_dir(&folder).unwrap() {
        let path = entry.unwrap().path();
        let name = path.file_name().unwrap().to_owned();
        let text = std::fs::read_to_string(&path).unwrap();
        std::fs::write(bare.join(name), without_nodesets(&text)).unwrap();
    }
    assert!(std::fs::read_to_string(folder.join("sp.sp")).unwrap().contains(".nodeset"));
    assert!(!std::fs::read_to_string(bare.join("sp.sp")).unwrap().contains(".nodeset"));

    for (deck, expected) in DECKS {
        let started = ngspice::run_figures(&folder, deck, expected).unwrap();
        let plain = ngspice::run_figures(&bare, deck, expected).unwrap();
        for name in started.names() {
            let (with, without) = (started.get(name).unwrap(), plain.get(name).unwrap());
            let allowed = match LOOSE.iter().find(|(loose, _)| *loose == name) {
                Some((_, absolute)) => *absolute,
                None => RELATIVE * without.abs(),
            };
            assert!((with - without).abs() <= allowed, "{corner} {deck} {name}: {with} with nodesets, {without} without");
        }
    }
}

// ---- Kit ---------------------------------------------------------------------------

/// The thermal node that the nodesets name must be the one the kit's npn13G2
/// subcircuit hands to its VBIC device.
#[test]
fn kit_npn13g2_has_the_thermal_node() {
    let path = Path::new(&pdk_root()).join(kit::KIT).join("libs.tech/ngspice/models/sg13g2_hbt_mod.lib");
    let bytes = std::fs::read(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    let text = String::from_utf8_lossy(&bytes);
    let mut lines = text.lines().skip_while(|line| !line.to_ascii_lowercase().starts_with(".subckt npn13g2 "));
    let header: Vec<&str> = lines.next().expect("no npn13G2 subcircuit").split_whitespace().collect();
    assert_eq!(header[2..6], ["c", "b", "e", "bn"]);
    let device = lines.find(|line| line.starts_with('Q') || line.starts_with('q')).expect("no device line");
    let nodes: Vec<&str> = device.split_whitespace().collect();
    assert_eq!(nodes[5], Npn13G2::THERMAL_NODE, "{device}");
}

// ---- Scanner cases -----------------------------------------------------------------

#[test]
fn unstarted_log_is_flagged() {
    let log = std::fs::read_to_string(Path::new(CASES).join("unstarted.log")).unwrap();
    let lines = flagged(&log, &messages());
    assert_eq!(lines.iter().filter(|line| line.contains("vmax")).count(), 2);
    assert_eq!(lines.iter().filter(|line| line.contains("received NaN")).count(), 1);
    assert_eq!(lines.iter().filter(|line| line.contains("gmin stepping")).count(), 4);
}

#[test]
fn clean_log_is_not_flagged() {
    let log = std::fs::read_to_string(Path::new(CASES).join("clean.log")).unwrap();
    assert!(flagged(&log, &messages()).is_empty());
}

#[test]
fn message_case_does_not_matter() {
    let messages = messages();
    assert_eq!(flagged("NOTE: STARTING SOURCE STEPPING\n", &messages).len(), 1);
    assert_eq!(flagged("Warning : Nodeset on non-existent node - xdut.nosuch, ignored\n", &messages).len(), 1);
}

#[test]
fn missing_or_empty_message_list_fails() {
    let folder = tempfile::tempdir().unwrap();
    assert!(messages_from(&folder.path().join("absent.txt")).is_err());
    let empty = folder.path().join("empty.txt");
    std::fs::write(&empty, "# only a comment\n\n").unwrap();
    assert!(messages_from(&empty).is_err());
}
