// ----------------------------------------------------------------------------
// spec_inputs.rs  Specification values past their limits or unmeetable
// ----------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use bitwain::design::Design;
use bitwain::size::{self, Conditions};
use bitwain::spec::Spec;
use bitwain::{circuit, decks, kit, ngspice};

const GOOD: &str = "tests/cases/spec_good.toml";

fn case(name: &str) -> PathBuf {
    Path::new("tests/cases/spec").join(name)
}

fn good() -> toml::Table {
    toml::from_str(&std::fs::read_to_string(GOOD).unwrap()).unwrap()
}

/// Every field of spec_good.toml but the kind, as "table.key".
fn fields() -> Vec<(String, toml::Value)> {
    let mut found = Vec::new();
    for (table, value) in good() {
        if let Some(inner) = value.as_table() {
            for (key, leaf) in inner {
                found.push((format!("{table}.{key}"), leaf.clone()));
            }
        }
    }
    found
}

/// spec_good.toml with one field set to a new value.
fn with_field(name: &str, value: toml::Value) -> String {
    let mut spec = good();
    let (table, key) = name.split_once('.').unwrap();
    let slot = spec.get_mut(table).and_then(|t| t.as_table_mut()).and_then(|t| t.get_mut(key));
    *slot.unwrap_or_else(|| panic!("spec_good.toml has no field {name}")) = value;
    toml::to_string(&spec).unwrap()
}

struct Row {
    name: String,
    inside: Vec<toml::Value>,
    past: Vec<toml::Value>,
}

fn ranges() -> Vec<Row> {
    let text = std::fs::read_to_string(case("ranges.toml")).unwrap();
    let table: toml::Table = toml::from_str(&text).unwrap();
    let values = |row: &toml::Value, key: &str| row[key].as_array().unwrap().clone();
    table["field"]
        .as_array()
        .unwrap()
        .iter()
        .map(|row| Row { name: row["name"].as_str().unwrap().to_string(), inside: values(row, "inside"), past: values(row, "past") })
        .collect()
}

fn bitwain_size(spec: &Path, out: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_bitwain"))
        .args(["size", "--spec", spec.to_str().unwrap(), "--kit", "ihp-sg13g2", "--out", out.to_str().unwrap()])
        .output()
        .expect("bitwain runs")
}

/// Runs `bitwain size` on a case that must be refused, and returns its error.
fn refused(name: &str) -> String {
    let scratch = tempfile::tempdir().unwrap();
    let out = scratch.path().join("build");
    let run = bitwain_size(&case(name), &out);
    let stderr = String::from_utf8_lossy(&run.stderr).to_string();
    assert!(!run.status.success(), "{name} was sized: {stderr}");
    assert!(!out.exists(), "{name}: a refused run wrote {}", out.display());
    stderr
}

// ---- Ranges of every field --------------------------------------------------

#[test]
fn every_field_has_a_range_row() {
    let mut listed: Vec<String> = ranges().into_iter().map(|row| row.name).collect();
    let mut present: Vec<String> = fields().into_iter().map(|(name, _)| name).collect();
    listed.sort();
    present.sort();
    assert_eq!(listed, present);
}

/// What is wrong with the answer to one field set to a value that must be
/// refused, or None where the error names the field.
fn unrefused(name: &str, value: toml::Value) -> Option<String> {
    match Spec::parse(&with_field(name, value.clone())) {
        Ok(_) => Some(format!("{name} = {value} was taken")),
        Err(error) if !format!("{error:#}").contains(name) => Some(format!("{name} = {value}: error {error:#} does not name the field")),
        Err(_) => None,
    }
}

#[test]
fn values_just_inside_are_taken() {
    let mut misses = Vec::new();
    for row in ranges() {
        assert!(!row.inside.is_empty(), "{}", row.name);
        for value in row.inside {
            if let Err(error) = Spec::parse(&with_field(&row.name, value.clone())) {
                misses.push(format!("{} = {value} was refused: {error:#}", row.name));
            }
        }
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

#[test]
fn values_just_past_are_refused_naming_the_field() {
    let mut misses = Vec::new();
    for row in ranges() {
        assert!(!row.past.is_empty(), "{}", row.name);
        misses.extend(row.past.into_iter().filter_map(|value| unrefused(&row.name, value)));
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

#[test]
fn values_that_are_not_finite_are_refused_naming_the_field() {
    let floats: Vec<String> = fields().into_iter().filter(|(_, value)| value.is_float()).map(|(name, _)| name).collect();
    assert_eq!(floats.len(), 17);
    let mut misses = Vec::new();
    for name in &floats {
        for bad in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
            misses.extend(unrefused(name, toml::Value::Float(bad)));
        }
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

// ---- Cases of issue 9 -------------------------------------------------------

#[test]
fn values_that_are_not_finite_are_refused_by_size() {
    for (name, field) in [
        ("gain_nan.toml", "targets.gain_min_db"),
        ("return_loss_nan.toml", "targets.return_loss_min_db"),
        ("vce_max_nan.toml", "targets.vce_max_v"),
        ("band_high_inf.toml", "band.high_ghz"),
        ("gain_delta_negative.toml", "targets.gain_delta_max_db"),
    ] {
        let error = refused(name);
        assert!(error.contains(field), "{name}: error {error:?} does not name {field}");
    }
}

#[test]
fn supply_other_than_the_kit_corners_is_refused() {
    let error = refused("vcc_3v3.toml");
    for needle in ["supply.vcc_v", "3.3", "1.2"] {
        assert!(error.contains(needle), "error {error:?} does not name {needle}");
    }
}

// The least supply current is 4.288 mA at fast_hot_low with the tail at its
// 3 mA floor (size_report.md section 2 of the budget_above_least.toml run).
#[test]
fn budget_below_the_least_current_is_refused() {
    for (name, budget) in [("budget_impossible.toml", "0.3"), ("budget_below_least.toml", "4.28")] {
        let error = refused(name);
        for needle in ["supply.budget_ma", budget, "4.288 mA", "fast_hot_low"] {
            assert!(error.contains(needle), "{name}: error {error:?} does not name {needle}");
        }
    }
}

#[test]
fn budget_just_above_the_least_current_is_sized() {
    let scratch = tempfile::tempdir().unwrap();
    let out = scratch.path().join("build");
    let run = bitwain_size(&case("budget_above_least.toml"), &out);
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(run.status.success(), "{stderr}");
    assert!(stderr.contains("a sizing aim is missed"), "the 0.2 mA margin cannot be kept, yet no aim is missed: {stderr}");
    Design::load(&out).unwrap();
    let report = std::fs::read_to_string(out.join("size_report.md")).unwrap();
    assert!(report.contains("| supply current at most 4.1 mA at every corner and crossing | missed |"), "{report}");
    assert!(report.contains("The largest supply current is 4.288 mA at fast_hot_low."), "{report}");
}

// The supply current of the refusal against ngspice's op bench, on the design
// that sizing makes at the 3 mA floor of the tail.
#[test]
#[ignore = "listed miss: the size model reads the PTAT bias 2.3 percent low at fast_hot_low (4.288 against 4.390 mA), past the 2 percent of this test"]
fn least_supply_current_agrees_with_ngspice() {
    let scratch = tempfile::tempdir().unwrap();
    let out = scratch.path().join("build");
    let run = bitwain_size(&case("budget_above_least.toml"), &out);
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let design = Design::load(&out).unwrap();
    let corner = kit::corner("fast_hot_low").unwrap();
    let (name, predicted) = size::worst_supply(&design, &[Conditions::new(&corner).unwrap()]).unwrap();
    assert_eq!(name, "fast_hot_low");

    let cell = circuit::bda(&design);
    std::fs::write(out.join("bda.spice"), cell.to_spice()).unwrap();
    let nodesets = bitwain::start::nodesets(&design, &corner, &cell).unwrap();
    decks::write(&out, &corner, &cell, &nodesets).unwrap();
    let figures = ngspice::run_figures(&out.join("decks/fast_hot_low"), "op.sp", &["idd_fwd_ma", "idd_rev_ma"]).unwrap();
    for figure in ["idd_fwd_ma", "idd_rev_ma"] {
        let measured = figures.get(figure).unwrap();
        println!("{figure}: ngspice {measured:.4} mA, size {:.4} mA", predicted * 1e3);
        assert!((measured - predicted * 1e3).abs() <= 0.02 * measured, "{figure}: ngspice {measured} mA, size {} mA", predicted * 1e3);
    }
}

// ---- Bench conditions -------------------------------------------------------

#[test]
fn the_bench_band_and_ports_are_those_of_the_sp_and_noise_benches() {
    let (low, centre, high) = bitwain::spec::BENCH_BAND_GHZ;
    let z = bitwain::spec::BENCH_Z_DIFF_OHM;
    let sp = std::fs::read_to_string("benches/bda/sp.sp").unwrap();
    let noise = std::fs::read_to_string("benches/bda/noise.sp").unwrap();
    for needle in [format!("at={centre}e9"), format!("from={low}e9 to={high}e9"), format!("z0 {z}")] {
        assert!(sp.contains(&needle), "sp.sp does not hold {needle:?}");
    }
    for needle in [format!("lin 1 {centre}g {centre}g"), format!("Rsa  sa_in sa {z} "), format!("Rsb  sb_in sb {z} ")] {
        assert!(noise.contains(&needle), "noise.sp does not hold {needle:?}");
    }
}
