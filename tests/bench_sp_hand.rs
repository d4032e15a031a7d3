// ----------------------------------------------------------------------------
// bench_sp_hand.rs  sp bench figures against hand-worked two-ports
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;
use std::sync::Mutex;

use anyhow::{bail, Context, Result};
use num_complex::Complex64;

use bitwain::circuit::Cell;
use bitwain::{decks, kit, ngspice};

const FIGURES: [&str; 11] = [
    "gain_fwd_db", "gain_rev_db", "rl_in_fwd_db", "rl_out_fwd_db", "rl_in_rev_db", "rl_out_rev_db",
    "mu_fwd_min", "mu_rev_min", "iso_fwd_db", "iso_rev_db", "gain_delta_db",
];
const CASES: &str = "tests/cases/sp_hand";

// ---- Sweep and limits ------------------------------------------------------
const Z0:           f64   = 100.0;
const SWEEP_START:  f64   = 1e8;
const SWEEP_STEP:   f64   = 1e7;
const SWEEP_POINTS: usize = 1991;
const CENTRE:       f64   = 2.4e9;
const BAND_LOW:     f64   = 1e9;
const BAND_HIGH:    f64   = 3e9;
const DB_TOLERANCE: f64   = 0.01;
const MU_TOLERANCE: f64   = 0.01;

// Each ngspice run is single-threaded, and this lock keeps the test threads
// to one run at a time.
static NGSPICE: Mutex<()> = Mutex::new(());

// ---- Made-up cell values ---------------------------------------------------

#[derive(Debug, Clone, Copy)]
struct Port {
    shunt: f64,
    series: f64,
    cap: f64,
}

#[derive(Debug, Clone, Copy)]
struct Values {
    port_a: Port,
    port_b: Port,
    gm_ab_fwd: f64,
    gm_ab_rev: f64,
    gm_ba_fwd: f64,
    gm_ba_rev: f64,
}

const PARAMS: [&str; 10] =
    ["shunt_a", "series_a", "cap_a", "shunt_b", "series_b", "cap_b", "gm_ab_fwd", "gm_ab_rev", "gm_ba_fwd", "gm_ba_rev"];

/// The `.param NAME = VALUE` lines of a case cell. Every name must be given
/// exactly once as a plain finite number.
fn read_values(text: &str) -> Result<Values> {
    let mut found = BTreeMap::new();
    for line in text.lines() {
        let Some(rest) = line.trim().strip_prefix(".param") else {
            continue;
        };
        let Some((name, value)) = rest.split_once('=') else {
            bail!("{line:?}: no value");
        };
        let name = name.trim();
        if !PARAMS.contains(&name) {
            bail!("{line:?}: unknown value {name}");
        }
        let value: f64 = value.trim().parse().with_context(|| format!("{line:?}: not a number"))?;
        if !value.is_finite() {
            bail!("{line:?}: not a finite number");
        }
        if found.insert(name, value).is_some() {
            bail!("{line:?}: {name} given twice");
        }
    }
    let missing: Vec<&str> = PARAMS.iter().copied().filter(|name| !found.contains_key(name)).collect();
    if !missing.is_empty() {
        bail!("values not given: {}", missing.join(", "));
    }
    let value = |name: &str| found[name];
    Ok(Values {
        port_a: Port { shunt: value("shunt_a"), series: value("series_a"), cap: value("cap_a") },
        port_b: Port { shunt: value("shunt_b"), series: value("series_b"), cap: value("cap_b") },
        gm_ab_fwd: value("gm_ab_fwd"),
        gm_ab_rev: value("gm_ab_rev"),
        gm_ba_fwd: value("gm_ba_fwd"),
        gm_ba_rev: value("gm_ba_rev"),
    })
}

fn case_values(case: &str) -> Values {
    let path = Path::new(CASES).join(format!("{case}.spice"));
    let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    read_values(&text).unwrap_or_else(|error| panic!("{}: {error:#}", path.display()))
}

// ---- Hand two-port ---------------------------------------------------------

#[derive(Debug, Clone, Copy)]
struct Sparams {
    s11: Complex64,
    s12: Complex64,
    s21: Complex64,
    s22: Complex64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Mode {
    Forward,
    Reverse,
}

/// Differential admittance of a port: shunt R in parallel with R + C in series.
fn port_admittance(port: &Port, frequency: f64) -> Complex64 {
    let omega = 2.0 * std::f64::consts::PI * frequency;
    let series = Complex64::new(port.series, -1.0 / (omega * port.cap));
    1.0 / port.shunt + 1.0 / series
}

/// S from the admittance matrix, with y = Y Z0 and the transconductances
/// as current into the far port:
///   y11 = Ya Z0, y22 = Yb Z0, y21 = -gm_ab Z0, y12 = -gm_ba Z0
///   D   = (1 + y11)(1 + y22) - y12 y21
///   S11 = ((1 - y11)(1 + y22) + y12 y21) / D
///   S22 = ((1 + y11)(1 - y22) + y12 y21) / D
///   S21 = -2 y21 / D,  S12 = -2 y12 / D
fn sparams(values: &Values, mode: Mode, frequency: f64) -> Sparams {
    let (gm_ab, gm_ba) = match mode {
        Mode::Forward => (values.gm_ab_fwd, values.gm_ba_fwd),
        Mode::Reverse => (values.gm_ab_rev, values.gm_ba_rev),
    };
    let y11 = port_admittance(&values.port_a, frequency) * Z0;
    let y22 = port_admittance(&values.port_b, frequency) * Z0;
    let y21 = Complex64::new(-gm_ab * Z0, 0.0);
    let y12 = Complex64::new(-gm_ba * Z0, 0.0);
    let one = Complex64::new(1.0, 0.0);
    let d = (one + y11) * (one + y22) - y12 * y21;
    Sparams {
        s11: ((one - y11) * (one + y22) + y12 * y21) / d,
        s22: ((one + y11) * (one - y22) + y12 * y21) / d,
        s21: -2.0 * y21 / d,
        s12: -2.0 * y12 / d,
    }
}

fn db(value: Complex64) -> f64 {
    20.0 * value.norm().log10()
}

/// Edwards-Sinsky mu with port 1 as the input:
///   mu = (1 - |S11|^2) / (|S22 - conj(S11) Delta| + |S12 S21|),  Delta = S11 S22 - S12 S21
fn mu_port1(s: &Sparams) -> f64 {
    let delta = s.s11 * s.s22 - s.s12 * s.s21;
    (1.0 - s.s11.norm_sqr()) / ((s.s22 - s.s11.conj() * delta).norm() + (s.s12 * s.s21).norm())
}

/// The same with port 2 as the input:
///   mu' = (1 - |S22|^2) / (|S11 - conj(S22) Delta| + |S12 S21|)
fn mu_port2(s: &Sparams) -> f64 {
    let delta = s.s11 * s.s22 - s.s12 * s.s21;
    (1.0 - s.s22.norm_sqr()) / ((s.s11 - s.s22.conj() * delta).norm() + (s.s12 * s.s21).norm())
}

fn sweep() -> impl Iterator<Item = f64> {
    (0..SWEEP_POINTS).map(|index| SWEEP_START + SWEEP_STEP * index as f64)
}

/// Sweep points from `low` to `high`, both ends included.
fn sweep_between(low: f64, high: f64) -> impl Iterator<Item = f64> {
    sweep().filter(move |frequency| *frequency >= low - 1.0 && *frequency <= high + 1.0)
}

fn least(values: impl Iterator<Item = f64>) -> f64 {
    values.fold(f64::INFINITY, f64::min)
}

fn greatest(values: impl Iterator<Item = f64>) -> f64 {
    values.fold(f64::NEG_INFINITY, f64::max)
}

/// Return loss at port 1 (S11) or port 2 (S22) of one mode.
fn return_loss(values: &Values, mode: Mode, port: usize, frequency: f64) -> f64 {
    let s = sparams(values, mode, frequency);
    -db(if port == 1 { s.s11 } else { s.s22 })
}

fn band_least_rl(values: &Values, mode: Mode, port: usize) -> f64 {
    least(sweep_between(BAND_LOW, BAND_HIGH).map(|frequency| return_loss(values, mode, port, frequency)))
}

/// Every bench figure worked from the cell values on the bench's own sweep.
fn hand_figures(values: &Values) -> BTreeMap<&'static str, f64> {
    let forward = sparams(values, Mode::Forward, CENTRE);
    let reverse = sparams(values, Mode::Reverse, CENTRE);
    let gain_fwd = db(forward.s21);
    let gain_rev = db(reverse.s12);

    let mut figures = BTreeMap::new();
    figures.insert("gain_fwd_db", gain_fwd);
    figures.insert("gain_rev_db", gain_rev);
    figures.insert("iso_fwd_db", -db(forward.s12));
    figures.insert("iso_rev_db", -db(reverse.s21));
    figures.insert("rl_in_fwd_db", band_least_rl(values, Mode::Forward, 1));
    figures.insert("rl_out_fwd_db", band_least_rl(values, Mode::Forward, 2));
    figures.insert("rl_in_rev_db", band_least_rl(values, Mode::Reverse, 2));
    figures.insert("rl_out_rev_db", band_least_rl(values, Mode::Reverse, 1));
    figures.insert("mu_fwd_min", least(sweep().map(|frequency| mu_port1(&sparams(values, Mode::Forward, frequency)))));
    figures.insert("mu_rev_min", least(sweep().map(|frequency| mu_port2(&sparams(values, Mode::Reverse, frequency)))));
    figures.insert("gain_delta_db", (gain_rev - gain_fwd).abs());
    figures
}

// ---- Bench run -------------------------------------------------------------

fn read_figures(log: &str) -> Result<ngspice::Figures> {
    ngspice::parse_expecting(log, &FIGURES)
}

/// Writes the typ decks from the committed benches with `cell_text` as the
/// netlist, and runs sp.sp. A missing kit, ngspice or cell is an error.
fn bench_log(cell_text: Option<&str>) -> Result<String> {
    let build = tempfile::tempdir()?;
    if let Some(text) = cell_text {
        std::fs::write(build.path().join("bda.spice"), text)?;
    }
    let cell = Cell { name: "bda".to_string(), pins: Vec::new(), instances: Vec::new() };
    decks::write(build.path(), &kit::corner("typ")?, &cell, &[])?;
    let _running = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    ngspice::run(&build.path().join("decks/typ"), "sp.sp")
}

fn bench_figures(case: &str) -> ngspice::Figures {
    let path = Path::new(CASES).join(format!("{case}.spice"));
    let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    let log = bench_log(Some(&text)).unwrap_or_else(|error| panic!("{case}: {error:#}"));
    read_figures(&log).unwrap_or_else(|error| panic!("{case}: {error:#}"))
}

fn close(name: &str, hand: f64, bench: f64) -> bool {
    if name.starts_with("mu_") {
        (bench - hand).abs() <= MU_TOLERANCE * hand.abs()
    } else {
        (bench - hand).abs() <= DB_TOLERANCE
    }
}

/// Runs the case through the bench and compares every figure with its hand value.
fn check_case(case: &str) -> (BTreeMap<&'static str, f64>, ngspice::Figures) {
    let hand = hand_figures(&case_values(case));
    let bench = bench_figures(case);
    let mut misses = Vec::new();
    for name in FIGURES {
        let worked = hand[name];
        let printed = bench.get(name).unwrap();
        let mark = if close(name, worked, printed) { "" } else { "  MISS" };
        println!("{case:16} {name:14} hand {worked:11.5} bench {printed:11.5}{mark}");
        if !mark.is_empty() {
            misses.push(format!("{name}: hand {worked:.5}, bench {printed:.5}"));
        }
    }
    assert!(misses.is_empty(), "{case}: {}", misses.join("; "));
    (hand, bench)
}

/// A wrong reading must land outside the tolerance, or the case proves nothing.
fn assert_apart(what: &str, right: f64, wrong: f64, tolerance: f64) {
    assert!((right - wrong).abs() > 4.0 * tolerance, "{what}: {right:.5} and {wrong:.5} are too close to tell apart");
}

// ---- Cases -----------------------------------------------------------------

#[test]
fn unilateral_mu_takes_the_far_port_of_each_mode() {
    let values = case_values("unilateral");
    let (_, bench) = check_case("unilateral");

    // S11 = (Ra - Z0) / (Ra + Z0), S22 = (Rb - Z0) / (Rb + Z0), and with
    // S12 = 0 mu = 1 / |S22| forward and mu' = 1 / |S11| reverse. The cell
    // keeps a leak of 1e-7 S, because the isolation measure has no value at
    // exactly zero, and it moves these figures by less than 0.001 dB and 1e-4.
    let s11 = (values.port_a.shunt - Z0) / (values.port_a.shunt + Z0);
    let s22 = (values.port_b.shunt - Z0) / (values.port_b.shunt + Z0);
    let mu_fwd = 1.0 / s22.abs();
    let mu_rev = 1.0 / s11.abs();
    assert_apart("mu forward against mu reverse", mu_fwd, mu_rev, MU_TOLERANCE * mu_fwd);
    assert!(close("mu_fwd_min", mu_fwd, bench.get("mu_fwd_min").unwrap()), "mu_fwd_min against 1/|S22| = {mu_fwd}");
    assert!(close("mu_rev_min", mu_rev, bench.get("mu_rev_min").unwrap()), "mu_rev_min against 1/|S11| = {mu_rev}");

    // |S21| = 2 gm Z0 / ((1 + Z0/Ra)(1 + Z0/Rb)) with nothing coming back
    let load = (1.0 + Z0 / values.port_a.shunt) * (1.0 + Z0 / values.port_b.shunt);
    let gain_fwd = 20.0 * (2.0 * values.gm_ab_fwd * Z0 / load).log10();
    let gain_rev = 20.0 * (2.0 * values.gm_ba_rev * Z0 / load).log10();
    assert!(close("gain_fwd_db", gain_fwd, bench.get("gain_fwd_db").unwrap()), "gain_fwd_db against {gain_fwd}");
    assert!(close("gain_rev_db", gain_rev, bench.get("gain_rev_db").unwrap()), "gain_rev_db against {gain_rev}");
    assert!(close("rl_in_fwd_db", -20.0 * s11.abs().log10(), bench.get("rl_in_fwd_db").unwrap()));
    assert!(close("rl_in_rev_db", -20.0 * s22.abs().log10(), bench.get("rl_in_rev_db").unwrap()));
}

/// Least return loss of each port over the band sits at the named edge, and
/// neither the other edge, the band's greatest nor the whole sweep's least
/// comes near it.
fn assert_edges(values: &Values, figure: &str, mode: Mode, port: usize, edge: f64) {
    let other = if edge == BAND_LOW { BAND_HIGH } else { BAND_LOW };
    let at_edge = return_loss(values, mode, port, edge);
    let band = |frequency: f64| return_loss(values, mode, port, frequency);
    assert_eq!(band_least_rl(values, mode, port), at_edge, "{figure}: the band's least is not at {edge:e} Hz");
    assert_apart(&format!("{figure} at {edge:e} and {other:e} Hz"), at_edge, band(other), DB_TOLERANCE);
    assert_apart(&format!("{figure} least and greatest"), at_edge, greatest(sweep_between(BAND_LOW, BAND_HIGH).map(band)), DB_TOLERANCE);
    assert_apart(&format!("{figure} over the band and the sweep"), at_edge, least(sweep().map(band)), DB_TOLERANCE);
}

#[test]
fn return_loss_least_at_low_edge_on_port_a_high_edge_on_port_b() {
    let values = case_values("rc_a_low_b_high");
    assert_edges(&values, "rl_in_fwd_db", Mode::Forward, 1, BAND_LOW);
    assert_edges(&values, "rl_out_fwd_db", Mode::Forward, 2, BAND_HIGH);
    assert_edges(&values, "rl_in_rev_db", Mode::Reverse, 2, BAND_HIGH);
    assert_edges(&values, "rl_out_rev_db", Mode::Reverse, 1, BAND_LOW);
    check_case("rc_a_low_b_high");
}

#[test]
fn return_loss_least_at_high_edge_on_port_a_low_edge_on_port_b() {
    let values = case_values("rc_a_high_b_low");
    assert_edges(&values, "rl_in_fwd_db", Mode::Forward, 1, BAND_HIGH);
    assert_edges(&values, "rl_out_fwd_db", Mode::Forward, 2, BAND_LOW);
    assert_edges(&values, "rl_in_rev_db", Mode::Reverse, 2, BAND_LOW);
    assert_edges(&values, "rl_out_rev_db", Mode::Reverse, 1, BAND_HIGH);
    check_case("rc_a_high_b_low");
}

#[test]
fn unequal_gains_and_known_leakage() {
    let values = case_values("gain_leak");

    // Resistive ports, so D is real:
    //   D = (1 + Z0/Ra)(1 + Z0/Rb) - gm_ab gm_ba Z0^2
    //   gain = 20 log(2 gm_on Z0 / |D|),  isolation = -20 log(2 gm_leak Z0 / |D|)
    let ports = (1.0 + Z0 / values.port_a.shunt) * (1.0 + Z0 / values.port_b.shunt);
    let d_fwd = (ports - values.gm_ab_fwd * values.gm_ba_fwd * Z0 * Z0).abs();
    let d_rev = (ports - values.gm_ab_rev * values.gm_ba_rev * Z0 * Z0).abs();
    let gain_fwd = 20.0 * (2.0 * values.gm_ab_fwd * Z0 / d_fwd).log10();
    let gain_rev = 20.0 * (2.0 * values.gm_ba_rev * Z0 / d_rev).log10();
    let iso_fwd = -20.0 * (2.0 * values.gm_ba_fwd * Z0 / d_fwd).log10();
    let iso_rev = -20.0 * (2.0 * values.gm_ab_rev * Z0 / d_rev).log10();
    assert_apart("gain forward against reverse", gain_fwd, gain_rev, DB_TOLERANCE);
    assert_apart("isolation forward against reverse", iso_fwd, iso_rev, DB_TOLERANCE);
    assert_apart("gain delta against the forward gain", (gain_rev - gain_fwd).abs(), gain_fwd, DB_TOLERANCE);

    // The closed form leaves out the 1e12 ohm series branches, worth about 1e-9 dB.
    let (hand, bench) = check_case("gain_leak");
    for (name, worked) in [("gain_fwd_db", gain_fwd), ("gain_rev_db", gain_rev), ("iso_fwd_db", iso_fwd), ("iso_rev_db", iso_rev)] {
        assert!((hand[name] - worked).abs() < 1e-6, "{name}: matrix form {} and closed form {worked}", hand[name]);
        assert!(close(name, worked, bench.get(name).unwrap()), "{name} against {worked}");
    }
    let delta = (gain_rev - gain_fwd).abs();
    assert!(close("gain_delta_db", delta, bench.get("gain_delta_db").unwrap()), "gain_delta_db against {delta}");
}

// ---- Failing inputs --------------------------------------------------------

// With S12 exactly zero the bench's isolation measure has no finite value, so
// the run must fail rather than print a figure.
#[test]
fn zero_reverse_transfer_fails() {
    let text = std::fs::read_to_string(Path::new(CASES).join("zero_leak.spice")).unwrap();
    let log = bench_log(Some(&text)).unwrap();
    let error = read_figures(&log).unwrap_err();
    assert!(format!("{error:#}").contains("iso_fwd_db"), "{error:#}");
}

#[test]
fn missing_cell_fails() {
    let error = bench_log(None).and_then(|log| read_figures(&log)).unwrap_err();
    assert!(format!("{error:#}").contains("bda.spice"), "{error:#}");
}

#[test]
fn garbled_or_missing_figure_fails() {
    let text = std::fs::read_to_string(Path::new(CASES).join("unilateral.spice")).unwrap();
    let log = bench_log(Some(&text)).unwrap();
    assert!(read_figures(&log).is_ok());

    for name in FIGURES {
        let dropped: String = log.lines().filter(|line| !line.trim_start().starts_with(name)).map(|line| format!("{line}\n")).collect();
        assert!(read_figures(&dropped).is_err(), "{name} left out");

        for bad in ["nan", "4.0x", ""] {
            let garbled: String = log
                .lines()
                .map(|line| if line.trim_start().starts_with(name) { format!("{name} = {bad}\n") } else { format!("{line}\n") })
                .collect();
            assert!(read_figures(&garbled).is_err(), "{name} = {bad:?}");
        }
    }
    assert!(read_figures("").is_err());
}

#[test]
fn garbled_or_missing_cell_value_fails() {
    let text = std::fs::read_to_string(Path::new(CASES).join("unilateral.spice")).unwrap();
    assert!(read_values(&text).is_ok());
    let missing: String = text.lines().filter(|line| !line.contains("gm_ba_rev")).map(|line| format!("{line}\n")).collect();
    assert!(read_values(&missing).is_err());
    assert!(read_values(&text.replace("= 300", "= 3oo")).is_err());
    assert!(read_values(&format!("{text}.param shunt_a = 50\n")).is_err());
    assert!(read_values(&text.replace("shunt_b ", "shunt_c ")).is_err());
}
