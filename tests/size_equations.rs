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
    for temp in [-40.1, 85.1] {
        let mut corner = bitwain::kit::corner("typ").unwrap();
        corner.temp = temp;
        assert!(Conditions::new(&corner).is_err(), "{temp}");
    }
    let mut corner = bitwain::kit::corner("typ").unwrap();
    corner.process = "nokit".to_string();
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
fn keep_better_never_keeps_a_margin_that_is_not_a_number() {
    let lost = (100.0, 500.0, (f64::NAN, true));
    let kept = (130.0, 600.0, (-2.0, true));
    for order in [[lost, kept], [kept, lost]] {
        let mut best = None;
        for candidate in order {
            size::keep_better(&mut best, candidate);
        }
        assert_eq!(best.map(|(rl, rf, _)| (rl, rf)), Some((130.0, 600.0)));
    }
}

// ---- Figures ----------------------------------------------------------------

// A load that is not a number must leave the return loss and mu not numbers,
// never the infinity that a least-of pick starts from.
#[test]
fn figures_that_are_not_numbers_stay_so() {
    let text = std::fs::read_to_string("tests/cases/design_seed.toml").unwrap();
    let design: bitwain::design::Design = toml::from_str(&text).unwrap();
    let spec = Spec::load(std::path::Path::new("tests/cases/spec_good.toml")).unwrap();
    let typ = Conditions::named("typ").unwrap();
    let mut half = size::HalfCircuit::new(&design, &typ, &size::op_point(&design, &typ), 0.0);
    let fig = size::figures(&half, &spec);
    assert!(fig.rl_in_db.is_finite() && fig.rl_out_db.is_finite() && fig.mu_min.is_finite(), "{fig:?}");
    half.rl = f64::NAN;
    let fig = size::figures(&half, &spec);
    assert!(fig.rl_in_db.is_nan(), "return loss in {}", fig.rl_in_db);
    assert!(fig.rl_out_db.is_nan(), "return loss out {}", fig.rl_out_db);
    assert!(fig.mu_min.is_nan(), "mu {}", fig.mu_min);
}

fn seed_figures() -> (size::Figures, Spec) {
    let text = std::fs::read_to_string("tests/cases/design_seed.toml").unwrap();
    let design: bitwain::design::Design = toml::from_str(&text).unwrap();
    let spec = Spec::load(std::path::Path::new("tests/cases/spec_good.toml")).unwrap();
    let typ = Conditions::named("typ").unwrap();
    let half = size::HalfCircuit::new(&design, &typ, &size::op_point(&design, &typ), 0.0);
    (size::figures(&half, &spec), spec)
}

// The aims of spec_good.toml are 10.5 dB of gain and of return loss.
#[test]
fn aim_margin_is_the_least_in_every_order() {
    let (mut fig, spec) = seed_figures();
    for (gain, rl_in, rl_out, least) in [
        (9.5, 11.5, 10.5, -1.0),
        (11.5, 9.5, 10.5, -1.0),
        (11.5, 10.5, 9.5, -1.0),
        (10.5, 11.5, 12.0, 0.0),
    ] {
        (fig.gain_db, fig.rl_in_db, fig.rl_out_db) = (gain, rl_in, rl_out);
        let margin = size::aim_margin(&fig, &spec).unwrap();
        assert!((margin - least).abs() < 1e-9, "{gain}, {rl_in}, {rl_out}: {margin}");
    }
}

#[test]
fn aim_margin_of_a_figure_that_is_not_a_number_fails() {
    let (fig, spec) = seed_figures();
    assert!(size::aim_margin(&fig, &spec).is_ok());
    for k in 0..3 {
        let mut bad = fig.clone();
        *[&mut bad.gain_db, &mut bad.rl_in_db, &mut bad.rl_out_db][k] = f64::NAN;
        assert!(size::aim_margin(&bad, &spec).is_err(), "figure {k}");
    }
}

// The seed design draws most at fast_hot_low and least at slow_cold.
#[test]
fn worst_supply_in_either_order() {
    let text = std::fs::read_to_string("tests/cases/design_seed.toml").unwrap();
    let design: bitwain::design::Design = toml::from_str(&text).unwrap();
    let hot = Conditions::named("fast_hot_low").unwrap();
    let cold = Conditions::named("slow_cold").unwrap();
    let most = size::op_point(&design, &hot).idd;
    assert!(most > size::op_point(&design, &cold).idd);
    for order in [[hot.clone(), cold.clone()], [cold.clone(), hot.clone()]] {
        let (name, idd) = size::worst_supply(&design, &order).unwrap();
        assert_eq!((name.as_str(), idd), ("fast_hot_low", most));
    }
}

#[test]
fn worst_supply_that_is_not_a_number_or_of_nothing_fails() {
    let text = std::fs::read_to_string("tests/cases/design_seed.toml").unwrap();
    let mut design: bitwain::design::Design = toml::from_str(&text).unwrap();
    assert!(size::worst_supply(&design, &[]).is_err());
    let clean = design.clone();
    design.bias.r_ptat.l = f64::NAN;
    let error = size::worst_supply(&design, &[Conditions::named("typ").unwrap()]).unwrap_err();
    assert!(format!("{error:#}").contains("typ"), "{error:#}");
    let mut design = clean.clone();
    design.bias.r_rep.l = f64::NAN;
    assert!(size::worst_supply(&design, &[Conditions::named("typ").unwrap()]).is_err());
    let mut design = clean;
    design.bias.p_drive.w = f64::NAN;
    assert!(size::worst_supply(&design, &[Conditions::named("typ").unwrap()]).is_err());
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
        assert!(op.i_bias <= 0.3e-3, "{name}: reference, replica and start-up take {} A", op.i_bias);
    }
    let typ = size::op_point(design, &Conditions::named("typ").unwrap());
    // a T/R law within 8 mA at fast_hot_low leaves at most about 5.9 mA at typ
    assert!(typ.i_tail >= 5.0e-3 && typ.i_tail <= 5.9e-3, "tail {}", typ.i_tail);
    assert!((typ.v_tail - 0.22).abs() < 0.005, "tail node {}", typ.v_tail);
    assert!(design.core.m_tail.w / design.core.m_tail.ng as f64 <= 10.0);
    assert_eq!(design.core.m_tail.l, 0.3);
    let predicted = &design.predicted["typ"];
    assert!(close(predicted.cbc_ff, 60.0, 0.2), "{predicted:?}");
}

// ---- PMOS fit -----------------------------------------------------------------

fn table_rows(text: &str) -> Vec<String> {
    text.lines()
        .map(str::trim)
        .filter(|line| line.starts_with("(\""))
        .map(|line| line.split_whitespace().collect::<String>().replace(['[', ']'], ""))
        .collect()
}

#[test]
fn pmos_table_is_the_generated_one() {
    let generated = table_rows(&std::fs::read_to_string("scripts/fit_pmos.txt").unwrap());
    let source = std::fs::read_to_string("src/size.rs").unwrap();
    let start = source.find("pub const PMOS_FITS").unwrap();
    let end = start + source[start..].find("];").unwrap();
    assert_eq!(generated.len(), 9);
    assert_eq!(table_rows(&source[start..end]), generated);
}

// The fit file gives the 10 uA mirror diode of 10 squares at 0.4980 V at typ.
#[test]
fn pmos_fit_gives_the_mirror_diode_current() {
    let typ = Conditions::named("typ").unwrap();
    let id = typ.pmos.id(10.0, 0.4980, 0.4980, typ.vt());
    assert!(close(id, 10.001e-6, 0.05), "{id}");
    assert!(!close(2.0 * id, 10.001e-6, 0.05) && !close(0.5 * id, 10.001e-6, 0.05));
}
