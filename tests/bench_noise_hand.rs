// ----------------------------------------------------------------------------
// bench_noise_hand.rs  Noise bench against a matched pad at 290 K
// ----------------------------------------------------------------------------

use std::sync::Mutex;

use anyhow::Result;

use bitwain::circuit::Cell;
use bitwain::{decks, kit, ngspice};

const CASE: &str = "tests/cases/noise_hand/pad_6db.spice";
const REFERENCE_K: f64 = 290.0;
const KELVIN: f64 = 273.15;
const PAD_LOSS: f64 = 4.0;
const TOLERANCE_DB: f64 = 0.01;

static NGSPICE: Mutex<()> = Mutex::new(());

/// F = 1 + (L - 1) T / 290 for a matched lossy pad at T, fed from a 290 K source.
fn pad_nf_db(temp_c: f64) -> f64 {
    10.0 * (1.0 + (PAD_LOSS - 1.0) * (temp_c + KELVIN) / REFERENCE_K).log10()
}

/// The noise bench at one corner with the pad as the cell.
fn bench(corner: &str) -> Result<ngspice::Figures> {
    let build = tempfile::tempdir()?;
    std::fs::write(build.path().join("bda.spice"), std::fs::read_to_string(CASE)?)?;
    let cell = Cell { name: "bda".to_string(), pins: Vec::new(), instances: Vec::new() };
    decks::write(build.path(), &kit::corner(corner)?, &cell, &[])?;
    let _running = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let log = ngspice::run(&build.path().join(format!("decks/{corner}")), "noise.sp")?;
    ngspice::parse_expecting(&log, &["nf_fwd_db", "nf_rev_db"])
}

#[test]
fn hand_values_tell_the_corners_apart() {
    assert!((pad_nf_db(16.85) - 6.0206).abs() < 1e-3);
    assert!(pad_nf_db(85.0) - pad_nf_db(27.0) > 20.0 * TOLERANCE_DB);
    // a bench that took the source at circuit temperature would read the pad's loss
    assert!(pad_nf_db(85.0) - 10.0 * PAD_LOSS.log10() > 20.0 * TOLERANCE_DB);
}

#[test]
fn pad_at_85_c_reads_its_hand_noise_figure() {
    let figures = bench("slow").unwrap_or_else(|error| panic!("slow: {error:#}"));
    let hand = pad_nf_db(85.0);
    for name in ["nf_fwd_db", "nf_rev_db"] {
        let read = figures.get(name).unwrap();
        println!("slow {name}: bench {read:.4} dB, hand {hand:.4} dB");
        assert!((read - hand).abs() <= TOLERANCE_DB, "{name}: bench {read:.4} dB against {hand:.4} dB");
    }
}

#[test]
fn pad_at_27_c_reads_its_hand_noise_figure() {
    let figures = bench("typ").unwrap_or_else(|error| panic!("typ: {error:#}"));
    let hand = pad_nf_db(27.0);
    for name in ["nf_fwd_db", "nf_rev_db"] {
        let read = figures.get(name).unwrap();
        assert!((read - hand).abs() <= TOLERANCE_DB, "{name}: bench {read:.4} dB against {hand:.4} dB");
    }
}

#[test]
fn missing_cell_fails() {
    let build = tempfile::tempdir().unwrap();
    let cell = Cell { name: "bda".to_string(), pins: Vec::new(), instances: Vec::new() };
    decks::write(build.path(), &kit::corner("typ").unwrap(), &cell, &[]).unwrap();
    let _running = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let run = ngspice::run(&build.path().join("decks/typ"), "noise.sp");
    assert!(run.is_err() || ngspice::parse_expecting(&run.unwrap(), &["nf_fwd_db", "nf_rev_db"]).is_err());
}
