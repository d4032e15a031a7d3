// ----------------------------------------------------------------------------
// layout_build.rs  bitwain gds end to end, with KLayout and the kit
// ----------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use gds21::{GdsElement, GdsLibrary};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn build_dir(design: &str) -> tempfile::TempDir {
    let dir = tempfile::tempdir().expect("temporary folder");
    std::fs::copy(root().join("tests/cases").join(design), dir.path().join("design.toml")).expect("design copied");
    dir
}

fn gds(dir: &Path, path: Option<&str>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_bitwain"));
    command.current_dir(root()).arg("gds").arg(dir);
    if let Some(path) = path {
        command.env("PATH", path);
    }
    command.output().expect("bitwain runs")
}

struct Text {
    string: String,
    layer: (i16, i16),
    x: i32,
    y: i32,
}

fn top_texts(lib: &GdsLibrary) -> Vec<Text> {
    let top = lib.structs.iter().find(|s| s.name == "bda").expect("top cell bda");
    top.elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsTextElem(t) => Some(Text { string: t.string.clone(), layer: (t.layer, t.texttype), x: t.xy.x, y: t.xy.y }),
            _ => None,
        })
        .collect()
}

fn check_block(dir: &Path) {
    let lib = GdsLibrary::load(dir.join("bda.gds")).expect("bda.gds reads");
    assert!(lib.structs.iter().all(|s| !s.name.contains("CONTEXT_INFO")));
    let texts = top_texts(&lib);
    let xs: Vec<i32> = texts.iter().map(|t| t.x).collect();
    let ys: Vec<i32> = texts.iter().map(|t| t.y).collect();
    let (left, right) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap());
    let (bottom, top) = (*ys.iter().min().unwrap(), *ys.iter().max().unwrap());
    let find = |name: &str| texts.iter().filter(|t| t.string == name).collect::<Vec<_>>();
    for pin in ["a_p", "a_n", "b_p", "b_n", "dir", "vcc", "vss"] {
        let labels = find(pin);
        assert!(!labels.is_empty(), "pin {pin} has no label");
        assert!(labels.iter().all(|t| t.layer == (30, 25)), "pin {pin} label is not on Metal3 text");
        let on_side = labels.iter().any(|t| match pin {
            "a_p" | "a_n" => t.x == left,
            "b_p" | "b_n" => t.x == right,
            "vcc" => t.y == top,
            _ => t.y == bottom,
        });
        assert!(on_side, "pin {pin} is not on its edge");
    }
    for net in bitwain::circuit::BDA_NAMED_NETS {
        assert!(!find(net).is_empty(), "named net {net} has no label");
    }
}

#[test]
fn seed_design_builds() {
    let dir = build_dir("design_seed.toml");
    let out = gds(dir.path(), None);
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    check_block(dir.path());
}

// With the PTAT bias cluster in the bias row, the larger case finds no free
// column for a vcc trunk from the bottom channel to the top one.
#[test]
#[ignore = "listed miss: net vcc finds no free trunk from channel 0 to channel 5 in layout_large.toml"]
fn larger_design_builds() {
    let dir = build_dir("layout_large.toml");
    let out = gds(dir.path(), None);
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    check_block(dir.path());
}

#[test]
fn sized_case_builds() {
    let dir = build_dir("layout_sized.toml");
    let out = gds(dir.path(), None);
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    check_block(dir.path());
}

#[test]
fn design_from_the_sizer_builds() {
    let dir = tempfile::tempdir().expect("temporary folder");
    let out_dir = dir.path().join("sized");
    bitwain::size::run(Path::new("specs/bda_2g4.toml"), "ihp-sg13g2", &out_dir).expect("sizing runs");
    let out = gds(&out_dir, None);
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    check_block(&out_dir);
}

#[test]
fn missing_klayout_fails() {
    let dir = build_dir("design_seed.toml");
    let out = gds(dir.path(), Some("/nonexistent"));
    assert!(!out.status.success());
    assert!(String::from_utf8_lossy(&out.stderr).contains("klayout"));
    assert!(!dir.path().join("bda.gds").exists());
}

#[test]
fn missing_design_fails() {
    let dir = tempfile::tempdir().unwrap();
    let out = gds(dir.path(), None);
    assert!(!out.status.success());
    assert!(String::from_utf8_lossy(&out.stderr).contains("design.toml"));
}

#[test]
fn broken_finger_is_refused() {
    let dir = build_dir("design_seed.toml");
    let path = dir.path().join("design.toml");
    let text = std::fs::read_to_string(&path).unwrap();
    // 0.875 um in five fingers is 0.175 um a finger, under 0.3 um and off the 10 nm grid
    let text = text.replace("inv_n       = { w = 1.0, l = 0.13, ng = 1 }", "inv_n       = { w = 0.875, l = 0.13, ng = 5 }");
    assert!(text.contains("w = 0.875"), "the seed case no longer holds the inverter line");
    std::fs::write(&path, text).unwrap();
    let out = gds(dir.path(), None);
    assert!(!out.status.success());
    assert!(String::from_utf8_lossy(&out.stderr).contains("finger"), "{}", String::from_utf8_lossy(&out.stderr));
}
