// ----------------------------------------------------------------------------
// off_pair.rs  Off-pair transconductance against RF at 85 C
// ----------------------------------------------------------------------------

use std::path::Path;

use anyhow::{bail, Context, Result};
use bitwain::circuit::{self, Cell};
use bitwain::decks;
use bitwain::design::Design;
use bitwain::devices::Rppd;
use bitwain::kit::{self, Corner};
use bitwain::ngspice::{self, Extreme};
use bitwain::size::{self, Conditions};

// A design as `bitwain size` writes it for specs/bda_2g4.toml.
const SIZED: &str = "tests/cases/bias/sized.toml";
const LIMIT: f64 = 0.05;

// ---- Check -------------------------------------------------------------------------

/// g times RF, with g the off pair's summed collector current over VT. A
/// current out of the collectors counts by its magnitude.
fn g_rf(off_pair_ua: f64, vt: f64, rf_ohm: f64) -> Result<f64> {
    if !off_pair_ua.is_finite() {
        bail!("off-pair current {off_pair_ua} uA is not a number");
    }
    if !(vt.is_finite() && vt > 0.0 && rf_ohm.is_finite() && rf_ohm > 0.0) {
        bail!("VT {vt} V and RF {rf_ohm} ohm must be positive");
    }
    Ok(off_pair_ua.abs() * 1e-6 / vt * rf_ohm)
}

/// The greater g RF of the two directions, which must be at most 0.05.
fn check(forward: f64, reverse: f64) -> Result<f64> {
    let (direction, worst) = ngspice::worst(&[("forward", forward), ("reverse", reverse)], Extreme::Greatest)?;
    if worst > LIMIT {
        bail!("g RF is {worst:.4} in {direction}, above {LIMIT}");
    }
    Ok(worst)
}

/// The feedback rppd of a netlist; RF1 and RF2 must be drawn alike.
fn feedback_rppd(text: &str) -> Result<Rppd> {
    let mut found = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if !words.first().is_some_and(|name| name.to_ascii_lowercase().starts_with("xrf")) {
            continue;
        }
        let value = |key: &str| -> Result<f64> {
            let word = words.iter().find_map(|word| word.strip_prefix(key)).with_context(|| format!("{line}: no {key}"))?;
            word.trim_end_matches('u').parse::<f64>().with_context(|| format!("{line}: {key}{word}"))
        };
        let b = value("b=")?;
        found.push(Rppd { w: value("w=")?, l: value("l=")?, b: b as u32 });
    }
    match found.as_slice() {
        [] => bail!("no feedback rppd (XRF...) in the netlist"),
        [first, rest @ ..] if rest.iter().all(|other| other == first) => Ok(*first),
        _ => bail!("the feedback rppd are not drawn alike: {found:?}"),
    }
}

// ---- Runs --------------------------------------------------------------------------

fn sized_cell() -> Cell {
    let design: Design = toml::from_str(&std::fs::read_to_string(SIZED).unwrap()).unwrap();
    circuit::bda(&design)
}

/// The resistance of one rppd in ngspice at a corner, from 0.1 V across it.
fn simulated_rppd(folder: &Path, corner: &Corner, r: &Rppd) -> f64 {
    let deck = format!(
        "* feedback rppd alone\n{}.temp {}\nV1 a 0 dc 0.1\nXR a 0 0 rppd w={}u l={}u b={}\n.control\nop\nlet rf_ohm = 0.1 / abs(i(v1))\nprint rf_ohm\n.endc\n.end\n",
        corner.lib_lines(),
        corner.temp,
        r.w,
        r.l,
        r.b
    );
    std::fs::write(folder.join("rppd.sp"), deck).unwrap();
    ngspice::run_figures(folder, "rppd.sp", &["rf_ohm"]).unwrap().get("rf_ohm").unwrap()
}

/// Runs the op bench on the sized design at a corner and returns g RF forward and reverse.
fn g_rf_at(name: &str) -> (f64, f64) {
    let corner = kit::corner(name).unwrap();
    let build = tempfile::tempdir().unwrap();
    let cell = sized_cell();
    std::fs::write(build.path().join("bda.spice"), cell.to_spice()).unwrap();
    decks::write(build.path(), &corner, &cell, &[]).unwrap();
    let folder = build.path().join(decks::folder_name(&corner));
    let figures = ngspice::run_figures(&folder, "op.sp", &["off_pair_fwd_ua", "off_pair_rev_ua"]).unwrap();

    let at = Conditions::new(&corner).unwrap();
    let rf = feedback_rppd(&cell.to_spice()).unwrap();
    let rf_ohm = size::rppd_ohm(&rf, &at);
    let simulated = simulated_rppd(&folder, &corner, &rf);
    assert!((rf_ohm / simulated - 1.0).abs() < 0.01, "RF {rf_ohm:.2} ohm, ngspice {simulated:.2} ohm");

    let vt = at.vt();
    let forward = g_rf(figures.get("off_pair_fwd_ua").unwrap(), vt, rf_ohm).unwrap();
    let reverse = g_rf(figures.get("off_pair_rev_ua").unwrap(), vt, rf_ohm).unwrap();
    println!(
        "{name}: off pair {:.4} uA forward, {:.4} uA reverse; VT {vt:.6} V; RF {rf_ohm:.2} ohm (ngspice {simulated:.2}); g RF {forward:.4}, {reverse:.4}",
        figures.get("off_pair_fwd_ua").unwrap(),
        figures.get("off_pair_rev_ua").unwrap(),
    );
    (forward, reverse)
}

#[test]
fn off_pair_holds_at_slow() {
    let (forward, reverse) = g_rf_at("slow");
    check(forward, reverse).unwrap();
}

#[test]
fn off_pair_holds_at_res_low_hbt_slow() {
    let (forward, reverse) = g_rf_at("res_low_hbt_slow");
    check(forward, reverse).unwrap();
}

// The draft bias of this test, without MHF and MHR, passed 5.88 uA through
// the off pair here (g RF 0.123): the off tail leaked at ff and 85 C.
#[test]
fn off_pair_holds_at_fast_hot_low() {
    let (forward, reverse) = g_rf_at("fast_hot_low");
    check(forward, reverse).unwrap();
}

// ---- Check on computed values --------------------------------------------------------

#[test]
fn thermal_voltage_at_85_c() {
    // kT/q at 358.15 K by hand
    let vt = Conditions::named("slow").unwrap().vt();
    assert!((vt - 1.380649e-23 * 358.15 / 1.602176634e-19).abs() < 1e-9, "{vt}");
    assert!((vt - 0.030863).abs() < 1e-6, "{vt}");
}

#[test]
fn current_just_past_the_limit_fails() {
    let at = Conditions::named("slow").unwrap();
    let rf_ohm = size::rppd_ohm(&Rppd { w: 2.0, l: 5.225, b: 0 }, &at);
    let at_limit_ua = LIMIT * at.vt() / rf_ohm * 1e6;
    let above = g_rf(at_limit_ua * (1.0 + 1e-6), at.vt(), rf_ohm).unwrap();
    let below = g_rf(at_limit_ua * (1.0 - 1e-6), at.vt(), rf_ohm).unwrap();
    assert!(check(above, 0.0).is_err(), "{above}");
    assert!(check(0.0, above).is_err(), "{above}");
    assert!((check(below, 0.0).unwrap() - below).abs() < 1e-15);

    // a current out of the collectors counts by its magnitude
    let outward = g_rf(-at_limit_ua * (1.0 + 1e-6), at.vt(), rf_ohm).unwrap();
    assert!(check(outward, 0.0).is_err(), "{outward}");
}

#[test]
fn greater_direction_in_either_order() {
    assert_eq!(check(0.01, 0.04).unwrap(), 0.04);
    assert_eq!(check(0.04, 0.01).unwrap(), 0.04);
    assert!(check(0.01, 0.06).is_err());
    assert!(check(0.06, 0.01).is_err());
}

#[test]
fn missing_or_garbled_values_fail() {
    assert!(g_rf(f64::NAN, 0.03, 600.0).is_err());
    assert!(g_rf(1.0, 0.0, 600.0).is_err());
    assert!(g_rf(1.0, 0.03, f64::INFINITY).is_err());
    assert!(check(f64::NAN, 0.01).is_err());
    assert!(check(0.01, f64::NAN).is_err());
}

#[test]
fn feedback_rppd_is_read_from_the_netlist() {
    let design: Design = toml::from_str(&std::fs::read_to_string(SIZED).unwrap()).unwrap();
    let text = circuit::bda(&design).to_spice();
    assert_eq!(feedback_rppd(&text).unwrap(), design.core.rf);
    let rf2 = text.lines().find(|line| line.starts_with("XRF2 ")).unwrap();
    let longer = rf2.replace(" l=", " l=1");
    assert!(feedback_rppd(&text.replace(rf2, &longer)).is_err());
    let without: String = text.lines().filter(|line| !line.starts_with("XRF")).map(|line| format!("{line}\n")).collect();
    assert!(feedback_rppd(&without).is_err());
    let rf1 = text.lines().find(|line| line.starts_with("XRF1 ")).unwrap();
    let garbled = rf1.replacen("u ", "um ", 1);
    assert!(feedback_rppd(&text.replace(rf1, &garbled)).is_err());
}
