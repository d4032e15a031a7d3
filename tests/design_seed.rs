// ----------------------------------------------------------------------------
// design_seed.rs  Seed design reads and netlists
// ----------------------------------------------------------------------------

use bitwain::circuit;
use bitwain::design::Design;

#[test]
fn seed_design_reads_and_netlists() {
    let text = std::fs::read_to_string("tests/cases/design_seed.toml").unwrap();
    let design: Design = toml::from_str(&text).unwrap();
    design.validate().unwrap();
    let cell = circuit::bda(&design);
    let spice = cell.to_spice();
    assert!(spice.starts_with(".subckt bda a_p a_n b_p b_n dir vcc vss"));
    assert!(spice.contains("XQ1 b_p base_1 tail_fwd vss npn13G2 Nx=8 m=2"));
    for net in circuit::BDA_NAMED_NETS {
        assert!(cell.nets().iter().any(|n| n == net), "{net} missing");
    }
}
