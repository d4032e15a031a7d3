// ----------------------------------------------------------------------------
// deck_pdk_root.rs  Deck writer without the kit
// ----------------------------------------------------------------------------

// This file holds one test because it changes PDK_ROOT for its whole process.

use bitwain::circuit;
use bitwain::design::Design;
use bitwain::{decks, kit};

#[test]
fn unset_or_wrong_pdk_root_fails() {
    let text = std::fs::read_to_string("tests/cases/design_seed.toml").unwrap();
    let design: Design = toml::from_str(&text).unwrap();
    let cell = circuit::bda(&design);
    let corner = kit::corner("typ").unwrap();
    let build = tempfile::tempdir().unwrap();

    std::env::remove_var("PDK_ROOT");
    let error = decks::write(build.path(), &corner, &cell, &[]).unwrap_err();
    assert!(error.to_string().contains("PDK_ROOT"), "{error}");

    let empty_kit = tempfile::tempdir().unwrap();
    std::env::set_var("PDK_ROOT", empty_kit.path());
    let error = decks::write(build.path(), &corner, &cell, &[]).unwrap_err();
    assert!(error.to_string().contains(".spiceinit"), "{error}");
    assert!(!build.path().join("decks/typ").exists());
}
