// ----------------------------------------------------------------------------
// ngspice_noise_agreement.rs  .noise against .sp noise figure at typ
// ----------------------------------------------------------------------------

use bitwain::circuit;
use bitwain::design::Design;
use bitwain::{decks, kit, ngspice};

const LIMIT_DB: f64 = 0.3;
const REFERENCE_K: f64 = 290.0;

/// ngspice's .sp noise figure takes the circuit temperature as its reference,
/// the noise bench 290 K, so the .sp figure is moved to 290 K before comparing.
fn referred_to_290k(nf_db: f64, temp_c: f64) -> f64 {
    let excess = 10f64.powf(nf_db / 10.0) - 1.0;
    10.0 * (1.0 + excess * (temp_c + 273.15) / REFERENCE_K).log10()
}

#[test]
fn reference_temperature_conversion() {
    assert!((referred_to_290k(3.0, 16.85) - 3.0).abs() < 1e-9);
    assert!(referred_to_290k(3.0, 27.0) > 3.0);
    assert!(referred_to_290k(3.0, -40.0) < 3.0);
}

#[test]
fn noise_bench_agrees_with_sp_noise_at_typ() {
    let text = std::fs::read_to_string("tests/cases/design_seed.toml").unwrap();
    let design: Design = toml::from_str(&text).unwrap();
    let cell = circuit::bda(&design);
    let corner = kit::corner("typ").unwrap();

    let build = tempfile::tempdir().unwrap();
    std::fs::write(build.path().join("bda.spice"), cell.to_spice()).unwrap();
    decks::write(build.path(), &corner, &cell, &[]).unwrap();
    let folder = build.path().join("decks/typ");
    let bench = ngspice::run_figures(&folder, "noise.sp", &["nf_fwd_db", "nf_rev_db"]).unwrap();

    for (direction, figure) in [("fwd", "nf_fwd_db"), ("rev", "nf_rev_db")] {
        let name = format!("sp_noise_{direction}");
        let body = std::fs::read_to_string(format!("tests/cases/{name}.sp")).unwrap();
        let deck = decks::standalone(&name, &body, &corner, &cell, decks::NETLIST_FROM_DECK, &[]).unwrap();
        std::fs::write(folder.join(format!("{name}.sp")), deck).unwrap();
        let sp = ngspice::run_figures(&folder, &format!("{name}.sp"), &["nf_sp_db"]).unwrap();

        let from_noise = bench.get(figure).unwrap();
        let from_sp = sp.get("nf_sp_db").unwrap();
        let moved = referred_to_290k(from_sp, corner.temp);
        println!("{direction}: .noise {from_noise:.3} dB, .sp {from_sp:.3} dB at {} C, {moved:.3} dB at 290 K", corner.temp);
        assert!((from_noise - moved).abs() <= LIMIT_DB, "{direction}: {from_noise} against {moved}");
    }
}
