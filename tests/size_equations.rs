// ----------------------------------------------------------------------------
// size_equations.rs  Kit equations and the sizing choices
// ----------------------------------------------------------------------------

use bitwain::devices::{CapCmim, Rppd};
use bitwain::size::{self, Conditions};
use bitwain::spec::Spec;

fn close(value: f64, expected: f64, tolerance: f64) -> bool {
    (value - expected).abs() <= tolerance * expected.abs()
}

// ---- Kit passives -----------------------------------------------------------

// Expected values are what ngspice-45 prints for tests/cases/kit_passives.sp,
// run with the kit's .spiceinit beside it and PDK=ihp-sg13g2.
#[test]
fn rppd_matches_the_kit_model() {
    let typ = Conditions::named("typ").unwrap();
    let slow_temp = Conditions::named("res_low_hbt_slow").unwrap();
    let cases = [
        (Rppd { w: 1.0, l: 10.0, b: 0 }, 2639.20),
        (Rppd { w: 4.0, l: 2.0, b: 0 }, 147.137),
        (Rppd { w: 0.5, l: 7.7, b: 0 }, 4050.24),
        (Rppd { w: 1.0, l: 10.0, b: 2 }, 8428.85),
    ];
    for (r, ohm) in cases {
        let value = size::rppd_ohm(&r, &typ);
        assert!(close(value, ohm, 1e-3), "{r:?}: {value} against {ohm}");
    }

    // 85 C at bcs: the kit gives 2664.14 ohm at res_typ, scaled here by the sheet ratio of the body
    let at_85 = size::rppd_ohm(&Rppd { w: 1.0, l: 10.0, b: 0 }, &slow_temp);
    let expected = (2664.14 - 66.15) * 234.0 / 260.0 + 66.15;
    assert!(close(at_85, expected, 1e-3), "{at_85} against {expected}");
}

#[test]
fn cmim_matches_the_kit_model() {
    let typ = Conditions::named("typ").unwrap();
    let c = size::cmim_farad(&CapCmim { w: 10.0, l: 10.0 }, &typ);
    assert!(close(c, 151.6e-15, 1e-3), "{c}");
    let fast = Conditions::named("fast").unwrap();
    assert!(size::cmim_farad(&CapCmim { w: 10.0, l: 10.0 }, &fast) < c);
}

#[test]
fn corners_outside_the_fit_are_refused() {
    let mut corner = bitwain::kit::corner("typ").unwrap();
    corner.temp = 50.0;
    assert!(Conditions::new(&corner).is_err());
    let mut corner = bitwain::kit::corner("typ").unwrap();
    corner.res = "mid".to_string();
    assert!(Conditions::new(&corner).is_err());
}

// ---- HBT card ---------------------------------------------------------------

#[test]
fn npn_resistances_scale_with_nx_halves_and_corner() {
    let typ = Conditions::named("typ").unwrap();
    let q = size::Hbt::new(&bitwain::devices::Npn13G2 { nx: 8, m: 2 }, &typ);
    assert!(close(q.re, 7.13 * 0.5 / 2.0, 1e-9), "re {}", q.re);
    assert!(close(q.rb, 28.93 * 0.5f64.powf(0.95) / 2.0, 1e-9), "rb {}", q.rb);
    let slow = Conditions::named("slow").unwrap();
    let q_slow = size::Hbt::new(&bitwain::devices::Npn13G2 { nx: 8, m: 2 }, &slow);
    assert!(q_slow.rb > q.rb && q_slow.cjc0 > q.cjc0);
}

#[test]
fn gm_is_near_ic_over_vt() {
    let typ = Conditions::named("typ").unwrap();
    let q = size::Hbt::new(&bitwain::devices::Npn13G2 { nx: 8, m: 2 }, &typ);
    let bias = q.bias(3.25e-3, 0.0);
    assert!(bias.gm < bias.gm_ideal && bias.gm > 0.8 * bias.gm_ideal, "{bias:?}");
    assert!(bias.vbe > 0.75 && bias.vbe < 0.9, "{bias:?}");
}

// ---- Sizing choices ---------------------------------------------------------

#[test]
fn keep_better_takes_the_larger_margin_in_either_order() {
    let low = (100.0, 500.0, (-0.5, true));
    let high = (130.0, 600.0, (0.2, true));
    for order in [[low, high], [high, low]] {
        let mut best = None;
        for candidate in order {
            size::keep_better(&mut best, candidate);
        }
        assert_eq!(best, Some(high));
    }
}

#[test]
fn keep_better_puts_headroom_before_margin() {
    let wide = (100.0, 500.0, (1.0, false));
    let safe = (130.0, 600.0, (-1.0, true));
    for order in [[wide, safe], [safe, wide]] {
        let mut best = None;
        for candidate in order {
            size::keep_better(&mut best, candidate);
        }
        assert_eq!(best, Some(safe));
    }
}

#[test]
fn sized_design_keeps_the_budget_and_the_plan_ranges() {
    let spec = Spec::load(std::path::Path::new("tests/cases/spec_good.toml")).unwrap();
    let sized = size::size(&spec, "tests/cases/spec_good.toml").unwrap();
    let design = &sized.design;
    design.validate().unwrap();
    for name in bitwain::kit::corner_names() {
        let op = size::op_point(design, &Conditions::named(name).unwrap());
        assert!(op.idd <= (spec.supply.budget_ma - spec.sizing.current_margin_ma) * 1e-3, "{name}: {op:?}");
    }
    let typ = size::op_point(design, &Conditions::named("typ").unwrap());
    assert!(typ.i_tail >= 5.8e-3 && typ.i_tail <= 6.5e-3 * 1.001, "tail {}", typ.i_tail);
    assert!((typ.v_tail - 0.19).abs() < 0.005, "tail node {}", typ.v_tail);
    assert!(design.core.m_tail.w / design.core.m_tail.ng as f64 <= 10.0);
    assert_eq!(design.core.m_tail.l, 0.3);
    let predicted = &design.predicted["typ"];
    assert!(close(predicted.cbc_ff, 60.0, 0.2), "{predicted:?}");
}
