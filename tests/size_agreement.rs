// ----------------------------------------------------------------------------
// size_agreement.rs  Size predictions against ngspice at typ
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{bail, Context, Result};
use bitwain::design::Design;
use bitwain::{circuit, decks, kit, ngspice};

const CORNER: &str = "typ";
const LIMIT: f64 = 0.25;
const COPY_LIMIT: f64 = 1e-3;
const DEFAULT_PDK_ROOT: &str = "/opt/pdk";
const AGREEMENT_BENCHES: &str = "benches/bda/agreement";
const CASES: &str = "tests/cases/size_agreement";

// ---- Compared quantities --------------------------------------------------------

/// Gain and noise figure are compared as the voltage ratio |S21| and the noise
/// factor, not in dB. A factor of 2 is then a ratio of 2 at every level, where a
/// 25 percent band on a dB value would pass a doubled gain above 24 dB.
#[derive(Debug, Clone, Copy, PartialEq)]
enum Scale {
    Linear,
    VoltageDb,
    PowerDb,
}

impl Scale {
    fn to_linear(self, value: f64) -> f64 {
        match self {
            Scale::Linear => value,
            Scale::VoltageDb => 10f64.powf(value / 20.0),
            Scale::PowerDb => 10f64.powf(value / 10.0),
        }
    }

    fn from_linear(self, value: f64) -> f64 {
        match self {
            Scale::Linear => value,
            Scale::VoltageDb => 20.0 * value.log10(),
            Scale::PowerDb => 10.0 * value.log10(),
        }
    }
}

struct Quantity {
    label: &'static str,
    unit: &'static str,
    predicted: &'static str,
    measured: &'static str,
    scale: Scale,
}

const QUANTITIES: [Quantity; 7] = [
    Quantity { label: "tail current",          unit: "mA",  predicted: "tail_ma", measured: "tail_ma",     scale: Scale::Linear },
    Quantity { label: "supply current",        unit: "mA",  predicted: "idd_ma",  measured: "idd_fwd_ma",  scale: Scale::Linear },
    Quantity { label: "gm of Q1",              unit: "S",   predicted: "gm_s",    measured: "gm_s",        scale: Scale::Linear },
    Quantity { label: "Cbc of Q1 and Q3",      unit: "fF",  predicted: "cbc_ff",  measured: "cbc_ff",      scale: Scale::Linear },
    Quantity { label: "gain |S21| at 2.4 GHz", unit: "V/V", predicted: "gain_db", measured: "gain_fwd_db", scale: Scale::VoltageDb },
    Quantity { label: "input resistance",      unit: "ohm", predicted: "rin_ohm", measured: "rin_ohm",     scale: Scale::Linear },
    Quantity { label: "noise factor",          unit: "",    predicted: "nf_db",   measured: "nf_fwd_db",   scale: Scale::PowerDb },
];

#[derive(Debug, Clone)]
struct Row {
    label: &'static str,
    unit: &'static str,
    predicted: f64,
    measured: f64,
    ratio: f64,
}

impl Row {
    fn agrees(&self) -> bool {
        (self.ratio - 1.0).abs() <= LIMIT
    }
}

// ---- Inputs ---------------------------------------------------------------------

/// The [predicted.CORNER] table of a design file.
fn predicted_at(design_text: &str, corner: &str) -> Result<toml::Table> {
    let design: toml::Table = design_text.parse().context("design file is not valid TOML")?;
    let Some(table) = design.get("predicted").and_then(|value| value.get(corner)).and_then(|value| value.as_table()) else {
        bail!("design file has no [predicted.{corner}] table");
    };
    Ok(table.clone())
}

/// The measured figures of every quantity from ngspice logs. A log that does
/// not parse, a figure that no log prints or one printed by two logs fails.
fn measured_from(logs: &[&str]) -> Result<BTreeMap<String, f64>> {
    let figures: Vec<ngspice::Figures> = logs
        .iter()
        .enumerate()
        .map(|(index, text)| ngspice::parse(text).with_context(|| format!("ngspice log {}", index + 1)))
        .collect::<Result<_>>()?;
    let mut measured = BTreeMap::new();
    for quantity in &QUANTITIES {
        let found: Vec<f64> = figures.iter().filter_map(|run| run.get(quantity.measured).ok()).collect();
        match found[..] {
            [value] => measured.insert(quantity.measured.to_string(), value),
            [] => bail!("ngspice figure {} was not printed", quantity.measured),
            _ => bail!("ngspice figure {} is printed by {} logs", quantity.measured, found.len()),
        };
    }
    Ok(measured)
}

// ---- Comparison -----------------------------------------------------------------

/// Predicted and measured value of every quantity on a linear scale, with
/// their ratio. A missing or non-numeric figure, or a predicted value that is
/// not a positive finite number, fails.
fn compare(predicted: &toml::Table, measured: &BTreeMap<String, f64>) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for quantity in &QUANTITIES {
        let Some(value) = predicted.get(quantity.predicted) else {
            bail!("predicted figure {} is missing", quantity.predicted);
        };
        let Some(raw) = value.as_float().or_else(|| value.as_integer().map(|whole| whole as f64)) else {
            bail!("predicted figure {} is not a number: {value}", quantity.predicted);
        };
        let Some(&measured_raw) = measured.get(quantity.measured) else {
            bail!("ngspice figure {} is missing", quantity.measured);
        };
        let predicted_value = quantity.scale.to_linear(raw);
        let measured_value = quantity.scale.to_linear(measured_raw);
        if !(predicted_value.is_finite() && predicted_value > 0.0) {
            bail!("predicted figure {} = {raw} gives no ratio", quantity.predicted);
        }
        if !measured_value.is_finite() {
            bail!("ngspice figure {} = {measured_raw} is not finite", quantity.measured);
        }
        rows.push(Row {
            label: quantity.label,
            unit: quantity.unit,
            predicted: predicted_value,
            measured: measured_value,
            ratio: measured_value / predicted_value,
        });
    }
    Ok(rows)
}

/// Every ratio of ngspice over size must lie within 25 percent of 1.
fn check(rows: &[Row]) -> Result<()> {
    let misses: Vec<String> = rows
        .iter()
        .filter(|row| !row.agrees())
        .map(|row| format!("{} ratio {:.4}", row.label, row.ratio))
        .collect();
    if !misses.is_empty() {
        bail!("outside {:.0} percent: {}", LIMIT * 100.0, misses.join(", "));
    }
    Ok(())
}

fn agreement(predicted: &toml::Table, measured: &BTreeMap<String, f64>) -> Result<()> {
    check(&compare(predicted, measured)?)
}

/// The device copies of the agreement bench must carry the collector current
/// of the cell's own Q1 and Q3, or their Cbc is taken at another bias.
fn copies_match(figures: &ngspice::Figures) -> Result<()> {
    for name in ["copy_on_ic_ratio", "copy_off_ic_ratio"] {
        let ratio = figures.get(name)?;
        if (ratio - 1.0).abs() > COPY_LIMIT {
            bail!("{name} = {ratio}: the device copy is not at the cell's operating point");
        }
    }
    Ok(())
}

fn print_rows(rows: &[Row]) {
    println!("{:24} {:>5} {:>12} {:>12} {:>8}", "quantity", "unit", "size", "ngspice", "ratio");
    for row in rows {
        println!("{:24} {:>5} {:>12.5} {:>12.5} {:>8.4}", row.label, row.unit, row.predicted, row.measured, row.ratio);
    }
}

// ---- Runs -----------------------------------------------------------------------

fn bitwain(args: &[&str], pdk_root: &str) -> Result<()> {
    let output = Command::new(env!("CARGO_BIN_EXE_bitwain"))
        .args(args)
        .env("PDK_ROOT", pdk_root)
        .output()
        .context("bitwain did not start")?;
    if !output.status.success() {
        bail!("bitwain {} failed: {}", args.join(" "), String::from_utf8_lossy(&output.stderr));
    }
    Ok(())
}

/// Writes an agreement bench as a standalone deck beside a copy of the
/// corner's .spiceinit. The core device's Nx and m go in ahead of the body.
fn write_agreement_deck(folder: &Path, name: &str, design: &Design, corner: &kit::Corner) -> Result<()> {
    let path = Path::new(AGREEMENT_BENCHES).join(format!("{name}.sp"));
    let body = std::fs::read_to_string(&path).with_context(|| format!("{}: cannot read", path.display()))?;
    let (title, rest) = body.split_once('\n').with_context(|| format!("{}: no title line", path.display()))?;
    let body = format!("{title}\n.param q_nx={} q_m={}\n{rest}", design.core.q.nx, design.core.q.m);
    let cell = circuit::bda(design);
    let deck = decks::standalone(name, &body, corner, &cell, decks::NETLIST_FROM_DECK, &[])?;
    std::fs::write(folder.join(format!("{name}.sp")), deck).with_context(|| format!("{}: cannot write", folder.display()))?;
    Ok(())
}

#[test]
fn size_report_agrees_with_ngspice_at_typ() {
    let pdk_root = std::env::var("PDK_ROOT").ok().filter(|root| !root.is_empty()).unwrap_or(DEFAULT_PDK_ROOT.to_string());
    let build = tempfile::tempdir().unwrap();
    let dir = build.path().to_str().unwrap();

    // size and netlist
    bitwain(&["size", "--spec", "specs/bda_2g4.toml", "--kit", kit::KIT, "--out", dir], &pdk_root).unwrap();
    bitwain(&["netlist", dir, "--corner", CORNER], &pdk_root).unwrap();
    let design_text = std::fs::read_to_string(build.path().join("design.toml")).unwrap();
    let predicted = predicted_at(&design_text, CORNER).unwrap();
    let design = Design::load(build.path()).unwrap();
    let corner = kit::corner(CORNER).unwrap();

    // committed benches in the corner folder
    let bench_folder = build.path().join("decks").join(CORNER);
    let sp_log = ngspice::run(&bench_folder, "sp.sp").unwrap();
    let noise_log = ngspice::run(&bench_folder, "noise.sp").unwrap();
    let op_log = ngspice::run(&bench_folder, "op.sp").unwrap();

    // agreement benches in a folder of their own, at the same depth
    let own_folder: PathBuf = build.path().join("agreement").join(CORNER);
    std::fs::create_dir_all(&own_folder).unwrap();
    std::fs::copy(bench_folder.join(".spiceinit"), own_folder.join(".spiceinit")).unwrap();
    for name in ["device", "input"] {
        write_agreement_deck(&own_folder, name, &design, &corner).unwrap();
    }
    let device_log = ngspice::run(&own_folder, "device.sp").unwrap();
    let input_log = ngspice::run(&own_folder, "input.sp").unwrap();
    let device = ngspice::parse(&device_log).unwrap();
    for name in ["cbc_on_ff", "cbc_off_ff"] {
        println!("{name:24} {:>12.3}", device.get(name).unwrap());
    }
    copies_match(&device).unwrap();

    let measured = measured_from(&[&sp_log, &noise_log, &op_log, &device_log, &input_log]).unwrap();
    let rows = compare(&predicted, &measured).unwrap();
    print_rows(&rows);
    check(&rows).unwrap();

    // a doubled or halved prediction of any quantity must be caught
    for quantity in &QUANTITIES {
        for factor in [2.0, 0.5] {
            let mut wrong = predicted.clone();
            let raw = predicted[quantity.predicted].as_float().unwrap();
            let moved = quantity.scale.from_linear(quantity.scale.to_linear(raw) * factor);
            wrong.insert(quantity.predicted.to_string(), toml::Value::Float(moved));
            assert!(agreement(&wrong, &measured).is_err(), "{} times {factor} passed", quantity.label);
        }
    }
}

// ---- Comparison cases -----------------------------------------------------------

fn case(name: &str) -> String {
    std::fs::read_to_string(Path::new(CASES).join(name)).unwrap()
}

fn case_predicted() -> toml::Table {
    predicted_at(&case("predicted.toml"), CORNER).unwrap()
}

/// Measured figures equal to the predicted ones, with one quantity's linear
/// value scaled by a factor.
fn measured_with(predicted: &toml::Table, scaled: Option<(&str, f64)>) -> BTreeMap<String, f64> {
    let mut measured = BTreeMap::new();
    for quantity in &QUANTITIES {
        let linear = quantity.scale.to_linear(predicted[quantity.predicted].as_float().unwrap());
        let factor = match scaled {
            Some((name, factor)) if name == quantity.predicted => factor,
            _ => 1.0,
        };
        measured.insert(quantity.measured.to_string(), quantity.scale.from_linear(linear * factor));
    }
    measured
}

#[test]
fn case_logs_agree_with_case_prediction() {
    let logs = [case("sp.out"), case("noise.out"), case("op.out"), case("device.out"), case("input.out")];
    let measured = measured_from(&logs.iter().map(String::as_str).collect::<Vec<_>>()).unwrap();
    let rows = compare(&case_predicted(), &measured).unwrap();
    print_rows(&rows);
    assert_eq!(rows.len(), QUANTITIES.len());
    check(&rows).unwrap();
}

#[test]
fn just_inside_either_side_passes() {
    let predicted = case_predicted();
    for quantity in &QUANTITIES {
        for factor in [1.2499, 0.7501] {
            let measured = measured_with(&predicted, Some((quantity.predicted, factor)));
            assert!(agreement(&predicted, &measured).is_ok(), "{} at {factor}", quantity.label);
        }
    }
}

#[test]
fn just_past_either_side_fails() {
    let predicted = case_predicted();
    for quantity in &QUANTITIES {
        for factor in [1.2501, 0.7499] {
            let measured = measured_with(&predicted, Some((quantity.predicted, factor)));
            let error = agreement(&predicted, &measured).unwrap_err().to_string();
            assert!(error.contains(quantity.label), "{} at {factor}: {error}", quantity.label);
        }
    }
}

#[test]
fn doubled_gain_in_a_copy_of_the_prediction_fails() {
    let predicted = case_predicted();
    let measured = measured_with(&predicted, None);
    assert!(agreement(&predicted, &measured).is_ok());
    for factor in [2.0, 0.5] {
        let mut wrong = predicted.clone();
        let gain = 10f64.powf(predicted["gain_db"].as_float().unwrap() / 20.0) * factor;
        wrong.insert("gain_db".to_string(), toml::Value::Float(20.0 * gain.log10()));
        let error = agreement(&wrong, &measured).unwrap_err().to_string();
        assert!(error.contains("gain"), "{error}");
    }
}

#[test]
fn factor_of_two_fails_for_every_quantity() {
    let predicted = case_predicted();
    for quantity in &QUANTITIES {
        for factor in [2.0, 0.5] {
            let measured = measured_with(&predicted, Some((quantity.predicted, factor)));
            assert!(agreement(&predicted, &measured).is_err(), "{} at {factor}", quantity.label);
        }
    }
}

#[test]
fn misses_are_listed_in_both_orders() {
    let predicted = case_predicted();
    let mut measured = measured_with(&predicted, None);
    measured.insert("tail_ma".to_string(), 6.501 * 1.3);
    measured.insert("rin_ohm".to_string(), 157.0 * 0.7);
    let error = agreement(&predicted, &measured).unwrap_err().to_string();
    assert!(error.contains("tail current") && error.contains("input resistance"), "{error}");
    measured.insert("tail_ma".to_string(), 6.501 * 0.7);
    measured.insert("rin_ohm".to_string(), 157.0 * 1.3);
    let error = agreement(&predicted, &measured).unwrap_err().to_string();
    assert!(error.contains("tail current") && error.contains("input resistance"), "{error}");
}

#[test]
fn missing_or_garbled_prediction_fails() {
    let measured = measured_with(&case_predicted(), None);
    let without_cbc = predicted_at(&case("predicted_without_cbc.toml"), CORNER).unwrap();
    assert!(compare(&without_cbc, &measured).unwrap_err().to_string().contains("cbc_ff"));
    let gain_as_text = predicted_at(&case("predicted_gain_as_text.toml"), CORNER).unwrap();
    assert!(compare(&gain_as_text, &measured).unwrap_err().to_string().contains("gain_db"));
    assert!(predicted_at(&case("predicted_without_typ.toml"), CORNER).is_err());
    assert!(predicted_at("[predicted.typ\ngm_s = 0.1\n", CORNER).is_err());

    let mut zero = case_predicted();
    zero.insert("tail_ma".to_string(), toml::Value::Float(0.0));
    assert!(compare(&zero, &measured).is_err());
}

#[test]
fn missing_or_garbled_ngspice_figure_fails() {
    let (sp, noise, op, input) = (case("sp.out"), case("noise.out"), case("op.out"), case("input.out"));
    let without_cbc = case("device_without_cbc.out");
    let error = measured_from(&[&sp, &noise, &op, &without_cbc, &input]).unwrap_err().to_string();
    assert!(error.contains("cbc_ff"), "{error}");
    let error = measured_from(&[&sp, &noise, &case("device.out"), &input]).unwrap_err().to_string();
    assert!(error.contains("idd_fwd_ma"), "{error}");
    assert!(measured_from(&[&sp, &noise, &op, &case("device_complex_cbc.out"), &input]).is_err());
    assert!(measured_from(&[&sp, &noise, &op, &case("device.out")]).is_err());
    assert!(measured_from(&[&sp, &noise, &op, &case("device.out"), &input, &input]).is_err());
    assert!(measured_from(&[&sp, &noise, &op, "", &input]).is_err());

    let mut measured = measured_with(&case_predicted(), None);
    measured.remove("nf_fwd_db");
    assert!(compare(&case_predicted(), &measured).unwrap_err().to_string().contains("nf_fwd_db"));
    measured.insert("nf_fwd_db".to_string(), f64::NAN);
    assert!(compare(&case_predicted(), &measured).is_err());
}

#[test]
fn device_copy_off_its_point_fails() {
    assert!(copies_match(&ngspice::parse(&case("device.out")).unwrap()).is_ok());
    assert!(copies_match(&ngspice::parse(&case("device_copy_off_point.out")).unwrap()).is_err());
    assert!(copies_match(&ngspice::parse("copy_on_ic_ratio = 0.998\ncopy_off_ic_ratio = 1.0\n").unwrap()).is_err());
    assert!(copies_match(&ngspice::parse("copy_on_ic_ratio = 1.0\n").unwrap()).is_err());
}
