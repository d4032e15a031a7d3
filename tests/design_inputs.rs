// ----------------------------------------------------------------------------
// design_inputs.rs  Unknown keys in every table of design.toml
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
