// ----------------------------------------------------------------------------
// wide_space.rs  Wide-line space check on drawn cases
// ----------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::sync::OnceLock;

mod common;
use common::{drawn_case, klayout_script, Run};

/// The kit's table of DRC values, which the check reads its rules from.
fn kit_rules() -> PathBuf {
    let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT is set");
    let path = Path::new(&pdk_root).join("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json");
    assert!(path.is_file(), "{}: the kit's rule table is missing", path.display());
    path
}

// ---- Drawn cases ------------------------------------------------------------

// Every case is drawn in one KLayout run per test binary. The cases use no
// PCell, so the kit's library is not loaded.
fn cases() -> &'static Path {
    static CASES: OnceLock<tempfile::TempDir> = OnceLock::new();
    CASES
        .get_or_init(|| {
            let dir = tempfile::tempdir().expect("temporary folder");
            let run = klayout_script("tests/cases/wide_space/draw_cases.py", &[format!("out={}", dir.path().display())]);
            assert_eq!(run.code, Some(0), "draw_cases.py failed:\n{}{}", run.stdout, run.stderr);
            dir
        })
        .path()
}

fn case(name: &str) -> PathBuf {
    drawn_case(cases(), name)
}

// ---- Check ------------------------------------------------------------------

fn check_with(args: &[String]) -> Run {
    klayout_script("scripts/wide_space.py", args)
}

fn check_rules(gds: &Path, top: &str, rules: &Path) -> Run {
    check_with(&[format!("gds={}", gds.display()), format!("top={top}"), format!("rules={}", rules.display())])
}

fn check(name: &str) -> Run {
    check_rules(&case(name), "case", &kit_rules())
}

fn assert_pass(run: &Run) {
    assert_eq!(run.code, Some(0), "expected a pass:\n{}{}", run.stdout, run.stderr);
    assert_eq!(run.stdout.lines().last(), Some("wide_space: 0 violations of 10 rules in case"), "{}", run.stdout);
    assert_eq!(run.stdout.lines().filter(|line| line.contains(": 0 on Metal")).count(), 10, "{}", run.stdout);
}

/// A run that finds exactly the listed violations, each as (rule, marker line).
fn assert_found(run: &Run, found: &[(&str, &str)]) {
    assert_eq!(run.code, Some(1), "expected violations:\n{}{}", run.stdout, run.stderr);
    let noun = if found.len() == 1 { "violation" } else { "violations" };
    let last = format!("wide_space: {} {noun} of 10 rules in case", found.len());
    assert_eq!(run.stdout.lines().last(), Some(last.as_str()), "{}", run.stdout);
    for (rule, marker) in found {
        let count = found.iter().filter(|(other, _)| other == rule).count();
        assert!(run.stdout.contains(&format!("{rule}: {count} on Metal")), "no count {count} for {rule} in:\n{}", run.stdout);
        assert!(run.stdout.lines().any(|line| line == format!("{rule}: {marker}")), "no '{rule}: {marker}' in:\n{}", run.stdout);
    }
    let markers = run.stdout.lines().filter(|line| line.contains(" um at (")).count();
    assert_eq!(markers, found.len(), "{}", run.stdout);
}

fn assert_error(run: &Run, message: &str) {
    assert_eq!(run.code, Some(2), "expected an error:\n{}{}", run.stdout, run.stderr);
    assert!(run.stderr.contains("wide_space: error:"), "{}", run.stderr);
    assert!(run.stderr.contains(message), "no '{message}' in:\n{}", run.stderr);
    assert!(!run.stdout.contains("wide_space:"), "{}", run.stdout);
}

// ---- Metal1, M1.e -----------------------------------------------------------

#[test]
fn m1e_space_at_the_rule_passes() {
    assert_pass(&check("m1e_at_space"));
}

#[test]
fn m1e_space_just_under_fails() {
    assert_found(&check("m1e_under_space"), &[("M1.e", "0.219 um at (1.500, 0.709), over 1.200 um")]);
}

// The kit's deck does not flag this case, where both lines are wide.
#[test]
fn m1e_bda_head_pad_over_tap_strip_fails() {
    assert_found(&check("m1e_bda_pad"), &[("M1.e", "0.200 um at (1.500, 0.700), over 1.200 um")]);
}

#[test]
fn m1e_run_at_the_rule_passes() {
    assert_pass(&check("m1e_run_at"));
}

#[test]
fn m1e_run_just_past_fails() {
    assert_found(&check("m1e_run_past"), &[("M1.e", "0.200 um at (1.500, 0.700), over 1.001 um")]);
}

#[test]
fn m1e_lines_at_the_width_pass() {
    assert_pass(&check("m1e_width_at"));
}

#[test]
fn m1e_line_just_past_the_width_fails() {
    assert_found(&check("m1e_width_past"), &[("M1.e", "0.200 um at (1.500, 0.400), over 3.000 um")]);
}

#[test]
fn m1e_narrow_line_above_or_below_a_wide_one_fails() {
    assert_found(&check("m1e_narrow_above"), &[("M1.e", "0.200 um at (1.000, 0.700), over 2.000 um")]);
    assert_found(&check("m1e_narrow_below"), &[("M1.e", "0.200 um at (1.000, 0.300), over 2.000 um")]);
}

#[test]
fn m1e_beside_a_vertical_strip_fails() {
    assert_found(&check("m1e_vertical"), &[("M1.e", "0.219 um at (0.709, 1.500), over 1.200 um")]);
}

// ---- Metal1, M1.f and Metal5, M5.f ------------------------------------------

#[test]
fn m1f_space_at_the_rule_passes() {
    assert_pass(&check("m1f_at_space"));
}

#[test]
fn m1f_space_just_under_fails() {
    assert_found(&check("m1f_under_space"), &[("M1.f", "0.599 um at (6.000, 10.799), over 12.000 um")]);
}

#[test]
fn m1f_block_at_the_width_passes() {
    assert_pass(&check("m1f_width_at"));
}

#[test]
fn m1f_block_just_past_the_width_fails() {
    assert_found(&check("m1f_width_past"), &[("M1.f", "0.599 um at (6.000, 10.300), over 12.000 um")]);
}

#[test]
fn m1f_run_at_the_rule_passes() {
    assert_pass(&check("m1f_run_at"));
}

#[test]
fn m1f_run_just_past_fails() {
    assert_found(&check("m1f_run_past"), &[("M1.f", "0.599 um at (6.000, 10.799), over 10.001 um")]);
}

#[test]
fn m5f_space_just_under_fails() {
    assert_found(&check("m5f_under_space"), &[("M5.f", "0.599 um at (6.000, 10.799), over 12.000 um")]);
}

// ---- Metal2 to Metal5, Mn.e -------------------------------------------------

#[test]
fn m2e_space_at_the_rule_passes() {
    assert_pass(&check("m2e_at_space"));
}

#[test]
fn m2e_space_just_under_fails() {
    assert_found(&check("m2e_under_space"), &[("M2.e", "0.239 um at (1.500, 0.719), over 1.200 um")]);
}

#[test]
fn m2e_run_at_the_rule_passes() {
    assert_pass(&check("m2e_run_at"));
}

#[test]
fn m2e_run_just_past_fails() {
    assert_found(&check("m2e_run_past"), &[("M2.e", "0.220 um at (1.500, 0.710), over 1.001 um")]);
}

#[test]
fn m2e_lines_at_the_width_pass() {
    assert_pass(&check("m2e_width_at"));
}

#[test]
fn m2e_line_just_past_the_width_fails() {
    assert_found(&check("m2e_width_past"), &[("M2.e", "0.220 um at (1.500, 0.501), over 3.000 um")]);
}

#[test]
fn mne_is_judged_on_each_metal_by_its_own_layer() {
    assert_found(
        &check("mne_each_metal"),
        &[
            ("M2.e", "0.239 um at (21.500, 0.719), over 1.200 um"),
            ("M3.e", "0.239 um at (31.500, 0.719), over 1.200 um"),
            ("M4.e", "0.239 um at (41.500, 0.719), over 1.200 um"),
            ("M5.e", "0.239 um at (51.500, 0.719), over 1.200 um"),
        ],
    );
}

// ---- Inputs that must fail --------------------------------------------------

#[test]
fn missing_gds_fails() {
    let dir = tempfile::tempdir().expect("temporary folder");
    assert_error(&check_rules(&dir.path().join("absent.gds"), "case", &kit_rules()), "no such file");
}

#[test]
fn missing_top_cell_fails() {
    assert_error(&check_rules(&case("m1e_at_space"), "bda", &kit_rules()), "no cell named bda");
}

#[test]
fn text_or_truncated_gds_fails() {
    let dir = tempfile::tempdir().expect("temporary folder");
    let text = dir.path().join("garbled.gds");
    std::fs::write(&text, "not a layout\n").expect("case written");
    assert_error(&check_rules(&text, "case", &kit_rules()), "cannot read the GDS");
    let truncated = dir.path().join("truncated.gds");
    let bytes = std::fs::read(case("m1e_at_space")).expect("case reads");
    std::fs::write(&truncated, &bytes[..bytes.len() / 2]).expect("case written");
    assert_error(&check_rules(&truncated, "case", &kit_rules()), "cannot read the GDS");
}

#[test]
fn empty_metal_fails() {
    assert_error(&check("no_metal4"), "case holds no Metal4, so M4.e cannot be judged");
}

#[test]
fn missing_arguments_fail() {
    let gds = format!("gds={}", case("m1e_at_space").display());
    let rules = format!("rules={}", kit_rules().display());
    assert_error(&check_with(&["top=case".to_string(), rules.clone()]), "no gds given");
    assert_error(&check_with(&[gds.clone(), rules]), "no top given");
    assert_error(&check_with(&[gds, "top=case".to_string()]), "no rules given");
}

#[test]
fn missing_or_garbled_rule_table_fails() {
    let dir = tempfile::tempdir().expect("temporary folder");
    assert_error(&check_rules(&case("m1e_at_space"), "case", &dir.path().join("absent.json")), "no such file");
    let garbled = dir.path().join("garbled.json");
    std::fs::write(&garbled, "{\"drc_rules\": {\"M1_e\": 0.22,\n").expect("case written");
    assert_error(&check_rules(&case("m1e_at_space"), "case", &garbled), "cannot read the rule table");
    let flat = dir.path().join("flat.json");
    std::fs::write(&flat, "{\"M1_e\": 0.22, \"M1_e_w\": 0.3, \"M1_e_cr\": 1.0}\n").expect("case written");
    assert_error(&check_rules(&case("m1e_at_space"), "case", &flat), "no drc_rules in the rule table");
    let inner = dir.path().join("inner.json");
    std::fs::write(&inner, "{\"drc_rules\": [0.22]}\n").expect("case written");
    assert_error(&check_rules(&case("m1e_at_space"), "case", &inner), "drc_rules is not a JSON object");
    let list = dir.path().join("list.json");
    std::fs::write(&list, "[0.22, 0.3, 1.0]\n").expect("case written");
    assert_error(&check_rules(&case("m1e_at_space"), "case", &list), "is not a JSON object");
}

/// The kit's table with one value replaced, or removed when `value` is None.
fn kit_rules_with(dir: &Path, key: &str, value: Option<serde_json::Value>) -> PathBuf {
    let text = std::fs::read_to_string(kit_rules()).expect("kit's rule table reads");
    let mut table: serde_json::Value = serde_json::from_str(&text).expect("kit's rule table parses");
    let rules = table.get_mut("drc_rules").and_then(|v| v.as_object_mut()).expect("drc_rules in the kit's table");
    assert!(rules.contains_key(key), "{key} is not in the kit's table");
    match value {
        Some(value) => rules.insert(key.to_string(), value),
        None => rules.remove(key),
    };
    let path = dir.join(format!("{key}.json"));
    std::fs::write(&path, serde_json::to_string(&table).unwrap()).expect("case written");
    path
}

#[test]
fn rule_table_without_a_value_fails() {
    let dir = tempfile::tempdir().expect("temporary folder");
    for key in ["M1_e", "M1_e_w", "M1_f_cr", "Mn_e_cr", "Mn_f"] {
        let path = kit_rules_with(dir.path(), key, None);
        assert_error(&check_rules(&case("m1e_at_space"), "case", &path), &format!("no rule value {key}"));
    }
}

#[test]
fn rule_value_not_a_length_fails() {
    let dir = tempfile::tempdir().expect("temporary folder");
    for value in [serde_json::json!(0), serde_json::json!(-0.22), serde_json::json!("0.22"), serde_json::json!(null), serde_json::json!(true)] {
        let path = kit_rules_with(dir.path(), "M1_e", Some(value.clone()));
        assert_error(&check_rules(&case("m1e_at_space"), "case", &path), "M1_e = ");
    }
    let nan = dir.path().join("nan.json");
    let text = std::fs::read_to_string(kit_rules_with(dir.path(), "Mn_e", Some(serde_json::json!(12345.5)))).unwrap();
    std::fs::write(&nan, text.replace("12345.5", "NaN")).expect("case written");
    assert_error(&check_rules(&case("m1e_at_space"), "case", &nan), "Mn_e = nan is not a length above 0");
}
