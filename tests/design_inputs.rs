// ----------------------------------------------------------------------------
// design_inputs.rs  Unknown keys, budgets and block of design.toml
// ----------------------------------------------------------------------------

use std::path::Path;

use bitwain::design::Design;

const EVERY_TABLE: &str = "tests/cases/design/every_table.toml";

fn build_with(text: &str) -> tempfile::TempDir {
    let scratch = tempfile::tempdir().unwrap();
    std::fs::write(scratch.path().join("design.toml"), text).unwrap();
    scratch
}

fn case_text(name: &str) -> String {
    std::fs::read_to_string(Path::new("tests/cases/design").join(name)).unwrap()
}

/// Key paths of every table below `table`, itself first, inline tables included.
fn table_paths(table: &toml::Table, path: Vec<String>, found: &mut Vec<Vec<String>>) {
    found.push(path.clone());
    for (key, value) in table {
        if let Some(inner) = value.as_table() {
            let mut below = path.clone();
            below.push(key.clone());
            table_paths(inner, below, found);
        }
    }
}

fn table_at<'a>(root: &'a mut toml::Table, path: &[String]) -> &'a mut toml::Table {
    path.iter().fold(root, |table, key| table.get_mut(key).and_then(|value| value.as_table_mut()).unwrap())
}

#[test]
fn every_table_case_reads() {
    let build = build_with(&case_text("every_table.toml"));
    let design = Design::load(build.path()).unwrap();
    assert!(design.core.re.is_some() && design.core.rx.is_some() && design.core.cx.is_some());
    assert!(design.routes.is_some());
    assert!(design.predicted.contains_key("typ"));
}

#[test]
fn every_table_refuses_an_unknown_key() {
    let root: toml::Table = toml::from_str(&std::fs::read_to_string(EVERY_TABLE).unwrap()).unwrap();
    let mut paths = Vec::new();
    table_paths(&root, Vec::new(), &mut paths);

    // the top level, core and its 11 devices, bias and its 17, routes,
    // predicted and its one corner
    assert_eq!(paths.len(), 34, "{paths:?}");

    for path in paths {
        let mut design = root.clone();
        let table = table_at(&mut design, &path);

        // predicted is keyed by corner, so the unknown key there is a corner
        // with a whole table of figures
        let value = if path == ["predicted"] { table["typ"].clone() } else { toml::Value::Integer(1) };
        table.insert("unknown_key".to_string(), value);

        let build = build_with(&toml::to_string(&design).unwrap());
        let place = if path.is_empty() { "the top level".to_string() } else { format!("[{}]", path.join(".")) };
        match Design::load(build.path()) {
            Ok(_) => panic!("an unknown key in {place} was taken"),
            Err(error) => assert!(format!("{error:#}").contains("unknown_key"), "{place}: error {error:#} does not name the key"),
        }
    }
}

#[test]
fn misspelt_optional_device_is_refused_by_netlist() {
    let build = build_with(&case_text("core_r_e.toml"));
    let error = bitwain::netlist::run(build.path(), "typ").unwrap_err();
    assert!(format!("{error:#}").contains("r_e"), "{error:#}");
    assert!(!build.path().join("bda.spice").exists());
}

#[test]
fn unknown_key_under_a_mos_is_refused() {
    let build = build_with(&case_text("mos_width.toml"));
    let error = Design::load(build.path()).unwrap_err();
    assert!(format!("{error:#}").contains("width"), "{error:#}");
}

#[test]
fn predicted_figures_at_an_unknown_corner_are_refused() {
    let build = build_with(&case_text("predicted_unknown_corner.toml"));
    let error = Design::load(build.path()).unwrap_err();
    assert!(format!("{error:#}").contains("tepid"), "{error:#}");
}

// ---- Route budgets and block -----------------------------------------------

/// every_table.toml with one route budget set to `ohm`.
fn with_budget(key: &str, ohm: f64) -> tempfile::TempDir {
    let mut design: toml::Table = toml::from_str(&case_text("every_table.toml")).unwrap();
    let routes = design["routes"].as_table_mut().unwrap();
    assert!(routes.contains_key(key), "every_table.toml has no routes.{key}");
    routes.insert(key.to_string(), toml::Value::Float(ohm));
    build_with(&toml::to_string(&design).unwrap())
}

/// What goes wrong when routes.KEY is just above zero or one of the bad values.
fn budget_misses(key: &str, bad: [(f64, &str); 5]) -> Vec<String> {
    let mut misses = Vec::new();
    let build = with_budget(key, 1e-12);
    if let Err(error) = Design::load(build.path()) {
        misses.push(format!("routes.{key} = 1e-12 was refused: {error:#}"));
    }
    for (value, shown) in bad {
        let build = with_budget(key, value);
        let file = build.path().join("design.toml").display().to_string();
        let needle = format!("routes.{key} = {shown} ");
        match Design::load(build.path()) {
            Ok(_) => misses.push(format!("routes.{key} = {shown} was taken")),
            Err(error) => {
                let text = format!("{error:#}");
                if !text.contains(&file) || !text.contains(&needle) {
                    misses.push(format!("routes.{key} = {shown}: error {text:?} does not name {file} and {needle:?}"));
                }
            }
        }
    }
    misses
}

#[test]
fn route_budgets_must_be_finite_and_above_zero() {
    let mut misses = Vec::new();
    for key in bitwain::size::Route::ALL.map(|route| route.key()) {
        misses.extend(budget_misses(key, [(0.0, "0"), (-0.72, "-0.72"), (f64::NAN, "NaN"), (f64::INFINITY, "inf"), (f64::NEG_INFINITY, "-inf")]));
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

#[test]
fn node_cap_budgets_must_be_given_finite_and_above_zero() {
    let mut misses = Vec::new();
    for key in ["port_node_ff", "base_node_ff"] {
        misses.extend(budget_misses(key, [(0.0, "0"), (-23.8, "-23.8"), (f64::NAN, "NaN"), (f64::INFINITY, "inf"), (f64::NEG_INFINITY, "-inf")]));

        // a [routes] table without the key
        let mut design: toml::Table = toml::from_str(&case_text("every_table.toml")).unwrap();
        design["routes"].as_table_mut().unwrap().remove(key);
        let build = build_with(&toml::to_string(&design).unwrap());
        let file = build.path().join("design.toml").display().to_string();
        match Design::load(build.path()) {
            Ok(_) => misses.push(format!("a [routes] table without {key} was taken")),
            Err(error) => {
                let text = format!("{error:#}");
                if !text.contains(&file) || !text.contains(key) {
                    misses.push(format!("without {key}: error {text:?} does not name {file} and the key"));
                }
            }
        }
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

#[test]
fn block_other_than_the_bda_is_refused() {
    let build = build_with(&case_text("block_lna.toml"));
    let error = format!("{:#}", Design::load(build.path()).unwrap_err());
    let file = build.path().join("design.toml").display().to_string();
    assert!(error.contains(&file) && error.contains("block \"lna\""), "{error}");
    assert!(Design::load(build_with(&case_text("block_lna.toml").replace("\"lna\"", "\"bda\"")).path()).is_ok());
}
