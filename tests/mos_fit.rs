// ----------------------------------------------------------------------------
// mos_fit.rs  sg13_lv_nmos fit between its table temperatures
// ----------------------------------------------------------------------------

use std::path::Path;

use bitwain::design::Design;
use bitwain::kit::{self, Overrides};
use bitwain::size::{self, fit_at, Conditions, FitRow, MosFit};
use bitwain::{decks, ngspice};

fn values(fit: &MosFit) -> [f64; 4] {
    [fit.vth, fit.n, fit.isq, fit.lambda]
}

fn fit(process: &str, temp_c: f64) -> [f64; 4] {
    values(&size::mos_fit(process, temp_c).unwrap())
}

fn close(value: f64, expected: f64, tolerance: f64) -> bool {
    (value - expected).abs() <= tolerance * expected.abs()
}

// ---- Table points ------------------------------------------------------------

// The rows as fitted, copied here so that a changed table shows.
const ROWS: [(&str, f64, [f64; 4]); 7] = [
    ("tt",  27.0, [0.264, 1.06, 2.4433e-7, 0.942]),
    ("tt",  85.0, [0.215, 1.01, 2.4116e-7, 0.931]),
    ("tt", -40.0, [0.312, 1.13, 2.1795e-7, 0.970]),
    ("ss",  85.0, [0.263, 1.00, 2.2292e-7, 0.932]),
    ("ss", -40.0, [0.357, 1.07, 1.8144e-7, 0.972]),
    ("ff",  85.0, [0.170, 1.01, 2.5785e-7, 0.915]),
    ("ff", -40.0, [0.267, 1.14, 2.3888e-7, 0.958]),
];

#[test]
fn table_points_give_their_rows_exactly() {
    assert_eq!(size::NMOS_FITS, ROWS);
    for (process, temp, row) in ROWS {
        assert_eq!(fit(process, temp), row, "{process} {temp}");
    }
    for name in kit::corner_names() {
        let at = Conditions::named(name).unwrap();
        let corner = kit::corner(name).unwrap();
        let row = ROWS.iter().find(|row| row.0 == corner.process && row.1 == corner.temp).unwrap();
        assert_eq!(values(&at.mos), row.2, "{name}");
    }
}

// ---- Between the rows ----------------------------------------------------------

fn between(value: f64, one: f64, other: f64) -> bool {
    value > one.min(other) && value < one.max(other)
}

#[test]
fn fifty_c_lies_between_its_neighbours() {
    // tt between its 27 and 85 C rows, share 23/58
    let tt = fit("tt", 50.0);
    for index in 0..4 {
        assert!(between(tt[index], ROWS[0].2[index], ROWS[1].2[index]), "tt value {index}: {tt:?}");
    }
    let hand = [0.244569, 1.040172, 2.430729e-7, 0.937638];
    for index in 0..4 {
        assert!(close(tt[index], hand[index], 1e-6), "tt value {index}: {} against {}", tt[index], hand[index]);
    }

    // ss between its -40 and 85 C rows, share 90/125
    let ss = fit("ss", 50.0);
    let hand = [0.28932, 1.0196, 2.113056e-7, 0.9432];
    for index in 0..4 {
        assert!(between(ss[index], ROWS[3].2[index], ROWS[4].2[index]), "ss value {index}: {ss:?}");
        assert!(close(ss[index], hand[index], 1e-6), "ss value {index}: {} against {}", ss[index], hand[index]);
    }

    let ff = fit("ff", 50.0);
    for index in 0..4 {
        assert!(between(ff[index], ROWS[5].2[index], ROWS[6].2[index]), "ff value {index}: {ff:?}");
    }

    // tt below 27 C takes the -40 and 27 C rows, not the 85 C row
    let cold = fit("tt", 0.0);
    for index in 0..4 {
        assert!(between(cold[index], ROWS[2].2[index], ROWS[0].2[index]), "tt 0 C value {index}: {cold:?}");
    }
}

#[test]
fn row_order_does_not_matter() {
    let low: FitRow<2> = ("tt", -40.0, [1.0, 4.0]);
    let mid: FitRow<2> = ("tt", 27.0, [2.0, 3.0]);
    let high: FitRow<2> = ("tt", 85.0, [5.0, 1.0]);
    let other: FitRow<2> = ("ss", 50.0, [9.0, 9.0]);
    let orders = [[low, mid, high, other], [high, other, mid, low], [other, mid, low, high]];
    for table in orders {
        assert_eq!(fit_at(&table, "tt", 27.0).unwrap(), [2.0, 3.0]);
        let warm = fit_at(&table, "tt", 56.0).unwrap();
        assert!(close(warm[0], 3.5, 1e-12) && close(warm[1], 2.0, 1e-12), "{warm:?}");
        let cold = fit_at(&table, "tt", -6.5).unwrap();
        assert!(close(cold[0], 1.5, 1e-12) && close(cold[1], 3.5, 1e-12), "{cold:?}");
    }
}

#[test]
fn temperatures_past_the_rows_are_refused() {
    for (process, temp) in [("tt", -40.1), ("tt", 85.1), ("ss", -40.1), ("ff", 85.1), ("tt", f64::NAN), ("ss", f64::INFINITY)] {
        let error = size::mos_fit(process, temp).unwrap_err();
        assert!(format!("{error:#}").contains("sg13_lv_nmos"), "{process} {temp}: {error:#}");
    }
    assert!(size::mos_fit("ss", -40.0).is_ok() && size::mos_fit("ss", 85.0).is_ok());
}

#[test]
fn mixed_processes_take_the_mean_of_tt_and_their_nmos_end() {
    let mean = |a: [f64; 4], b: [f64; 4]| -> [f64; 4] { std::array::from_fn(|index| 0.5 * (a[index] + b[index])) };
    for temp in [-40.0, 0.0, 50.0, 85.0] {
        assert_eq!(fit("sf", temp), mean(fit("tt", temp), fit("ss", temp)), "sf {temp}");
        assert_eq!(fit("fs", temp), mean(fit("tt", temp), fit("ff", temp)), "fs {temp}");
        assert_ne!(fit("sf", temp), fit("fs", temp));
    }
}

#[test]
fn unknown_process_or_broken_table_is_refused() {
    for process in ["nokit", "TT", ""] {
        assert!(size::mos_fit(process, 27.0).is_err(), "{process:?}");
    }
    let empty: [FitRow<1>; 0] = [];
    assert!(fit_at(&empty, "tt", 27.0).is_err());
    let twice: [FitRow<1>; 3] = [("tt", -40.0, [1.0]), ("tt", 27.0, [2.0]), ("tt", 27.0, [3.0])];
    assert!(fit_at(&twice, "tt", 0.0).is_err());
    let single: [FitRow<1>; 1] = [("tt", 27.0, [2.0])];
    assert_eq!(fit_at(&single, "tt", 27.0).unwrap(), [2.0]);
    assert!(fit_at(&single, "tt", 27.1).is_err());
}

// ss and ff have no middle row, so their fit between -40 and 85 C is the line
// through the ends. On tt that line, in place of the 27 C row, may move no
// nodeset of the seed design at typ by 2 mV or more.
#[test]
fn line_through_the_ends_moves_the_typ_nodesets_little() {
    let text = std::fs::read_to_string("tests/cases/design_seed.toml").unwrap();
    let design: Design = toml::from_str(&text).unwrap();
    let ends: Vec<FitRow<4>> = ROWS.iter().copied().filter(|row| !(row.0 == "tt" && row.1 == 27.0)).collect();
    let [vth, n, isq, lambda] = fit_at(&ends, "tt", 27.0).unwrap();
    assert!((ROWS[0].2[0] - vth - 0.004).abs() < 0.0005, "vth {vth}");
    assert!(close(isq, ROWS[0].2[2] * 0.943, 0.005), "isq {isq}");

    let at = Conditions::named("typ").unwrap();
    let mut on_line = at.clone();
    on_line.mos = MosFit { vth, n, isq, lambda };
    let (row, line) = (size::op_point(&design, &at), size::op_point(&design, &on_line));
    let pairs = [
        ("nref", row.vgs_ref, line.vgs_ref),
        ("rep_e", row.v_rep_e, line.v_rep_e),
        ("bias_ct", row.bias_ct, line.bias_ct),
        ("load_ct", row.load_ct, line.load_ct),
        ("tail", row.v_tail, line.v_tail),
    ];
    for (node, on_row, on_the_line) in pairs {
        println!("{node}: {:.2} mV", (on_the_line - on_row) * 1e3);
        assert!((on_the_line - on_row).abs() < 2e-3, "{node}: {on_row} on the row, {on_the_line} on the line");
    }
}

// ---- Against ngspice ---------------------------------------------------------------

const DIODE: &str = "tests/cases/mos_fit/diode.sp";
const DIODE_AMPS: f64 = 100e-6;
const DIODE_SQUARES: f64 = 10.0 / 0.3;
const AGREE_VOLTS: f64 = 3e-3;

fn at(process: &str, temp: &str) -> Conditions {
    let overrides = Overrides { process: Some(process.to_string()), temp: Some(temp.to_string()), ..Overrides::default() };
    Conditions::new(&kit::corner_with("typ", &overrides).unwrap()).unwrap()
}

/// Gate voltage of the diode from the fit, by bisection.
fn fit_vgs(at: &Conditions) -> f64 {
    let (mut low, mut high) = (0.0, 1.2);
    for _ in 0..60 {
        let mid = 0.5 * (low + high);
        if at.mos.id(DIODE_SQUARES, mid, mid, at.vt()) > DIODE_AMPS {
            high = mid;
        } else {
            low = mid;
        }
    }
    0.5 * (low + high)
}

/// The diode deck with the corner's libraries and temperature after its title.
fn diode_deck(body: &str, at: &Conditions) -> anyhow::Result<String> {
    let Some((title, rest)) = body.split_once('\n') else {
        anyhow::bail!("diode deck has no body");
    };
    if !title.starts_with('*') || !rest.contains("sg13_lv_nmos") {
        anyhow::bail!("diode deck is not the sg13_lv_nmos diode");
    }
    Ok(format!("{title}\n{}.temp {}\n{rest}", at.corner.lib_lines(), at.temp_c))
}

fn ngspice_vgs(at: &Conditions) -> f64 {
    let folder = tempfile::tempdir().unwrap();
    let body = std::fs::read_to_string(DIODE).unwrap();
    std::fs::write(folder.path().join(".spiceinit"), decks::spiceinit_text().unwrap()).unwrap();
    std::fs::write(folder.path().join("diode.sp"), diode_deck(&body, at).unwrap()).unwrap();
    let figures = ngspice::run_figures(folder.path(), "diode.sp", &["vgs_diode"]).unwrap();
    figures.get("vgs_diode").unwrap()
}

fn agree(process: &str, temp: &str) {
    let at = at(process, temp);
    let (fitted, simulated) = (fit_vgs(&at), ngspice_vgs(&at));
    println!("{process} {temp} C: fit {:.2} mV, ngspice {:.2} mV", fitted * 1e3, simulated * 1e3);
    assert!((fitted - simulated).abs() < AGREE_VOLTS, "{process} {temp} C: fit {fitted} V, ngspice {simulated} V");
}

#[test]
fn fit_agrees_with_ngspice_between_the_rows() {
    agree("tt", "50");
    agree("ss", "50");
    agree("ff", "27");
}

#[test]
fn fit_agrees_with_ngspice_on_a_row() {
    agree("ss", "85");
}

// mos_sf and mos_fs of cornerMOSlv.lib put the NMOS half way between tt and
// ss or ff, so the fit takes the mean of those rows. Taking the ss or ff rows
// alone gave 474.5 mV at sf and 27 C against 448.6 mV from ngspice-45.
#[test]
fn fit_agrees_with_ngspice_at_mixed_processes() {
    agree("sf", "27");
    agree("fs", "27");
}

#[test]
fn garbled_diode_deck_is_refused() {
    let at = at("tt", "50");
    assert!(diode_deck("", &at).is_err());
    assert!(diode_deck(".op\nXM1 d d 0 0 sg13_lv_nmos\n", &at).is_err());
    assert!(diode_deck("* title\nR1 d 0 1k\n", &at).is_err());
    let body = std::fs::read_to_string(DIODE).unwrap();
    let deck = diode_deck(&body, &at).unwrap();
    assert!(deck.contains(".lib cornerMOSlv.lib mos_tt\n") && deck.contains("\n.temp 50\n"), "{deck}");
    assert!(Path::new(DIODE).is_file());
}
