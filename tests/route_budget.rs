// ----------------------------------------------------------------------------
// route_budget.rs  Route and node budgets against ngspice, and their rule
// ----------------------------------------------------------------------------

use std::path::Path;
use std::process::Command;

use anyhow::{bail, Context, Result};
use bitwain::design::{Design, Routes};
use bitwain::size::{self, Conditions, HalfCircuit, NodeCap, Route, RouteRule, Spend, Weight};
use bitwain::spec::Spec;
use bitwain::{circuit, decks, kit, ngspice};

const CORNER: &str = "typ";
const SPEC: &str = "specs/bda_2g4.toml";
const CASES: &str = "tests/cases/route_budget";
const DEFAULT_PDK_ROOT: &str = "/opt/pdk";

// ---- Agreement limits -------------------------------------------------------------
//  quantity               relative    floor
const RELATIVE: f64 = 0.25;
const GAIN_FLOOR_DB: f64 = 0.01;
const NOISE_FLOOR: f64 = 0.005; //   noise factor
const RETURN_FLOOR_DB: f64 = 0.02;

// ---- Netlist edit -----------------------------------------------------------------

const PORTS: [&str; 4] = ["a_p", "a_n", "b_p", "b_n"];
const BASES: [&str; 4] = ["base_1", "base_2", "base_3", "base_4"];
const MODELS: [&str; 5] = ["npn13G2", "rppd", "cap_cmim", "sg13_lv_nmos", "sg13_lv_pmos"];

/// The terminals of every route class, as instance and terminal index in the
/// order of the kit's subcircuit. The pin route is drawn apart, in front of
/// every device on the port.
fn route_terminals(route: Route) -> Vec<(&'static str, usize)> {
    match route {
        Route::PortPin => Vec::new(),
        Route::PortCc => vec![("CC1", 0), ("CC2", 0), ("CC3", 0), ("CC4", 0)],
        Route::PortCn => vec![("CN1", 0), ("CN1", 1), ("CN2", 0), ("CN2", 1)],
        Route::PortRf => vec![("RF1", 0), ("RF1", 1), ("RF2", 0), ("RF2", 1)],
        Route::PortRl => vec![("RL1", 0), ("RL2", 0), ("RL3", 0), ("RL4", 0)],
        Route::BaseCc => vec![("CC1", 1), ("CC2", 1), ("CC3", 1), ("CC4", 1)],
        Route::BaseRb => vec![("RB1", 1), ("RB2", 1), ("RB3", 1), ("RB4", 1)],
        Route::Emitter => vec![("Q1", 2), ("Q2", 2), ("Q3", 2), ("Q4", 2)],
    }
}

/// Net tokens of an instance line: the words between its name and its model.
fn net_span(words: &[String]) -> Result<std::ops::Range<usize>> {
    match words.iter().position(|word| MODELS.contains(&word.as_str())) {
        Some(model) if model > 1 => Ok(1..model),
        _ => bail!("instance line {:?} names no kit model", words.join(" ")),
    }
}

/// The schematic netlist with a series resistor in every route of nonzero
/// value, and a capacitor to vss on every port node and base net of nonzero
/// node budget. Without RE the emitter link runs between the two devices of a
/// pair with the tail at its middle, so each emitter gets half of it.
fn routed_netlist(schematic: &str, routes: &Routes) -> Result<String> {
    if schematic.lines().any(|line| line.starts_with("XRE")) {
        bail!("the netlist keeps RE, which this edit does not cover");
    }
    let mut lines: Vec<Vec<String>> = schematic.lines().map(|line| line.split_whitespace().map(str::to_string).collect()).collect();
    let mut added = Vec::new();

    // pin to port node
    if routes.port_pin_ohm > 0.0 {
        for line in lines.iter_mut().filter(|words| words.first().is_some_and(|first| first.starts_with('X'))) {
            for index in net_span(line)? {
                if PORTS.contains(&line[index].as_str()) {
                    line[index] = format!("{}_node", line[index]);
                }
            }
        }
        for port in PORTS {
            added.push(format!("Rpin_{port} {port} {port}_node {}", routes.port_pin_ohm));
        }
    }

    // device terminals
    for route in Route::ALL {
        let ohm = if route == Route::Emitter { 0.5 * routes.emitter_ohm } else { route.of(routes) };
        if ohm == 0.0 {
            continue;
        }
        for (instance, terminal) in route_terminals(route) {
            let name = format!("X{instance}");
            let Some(line) = lines.iter_mut().find(|words| words.first() == Some(&name)) else {
                bail!("the netlist has no instance {name}");
            };
            let span = net_span(line)?;
            let index = span.start + terminal;
            if index >= span.end {
                bail!("{name} has no terminal {terminal}");
            }
            let net = line[index].clone();
            let inner = format!("{net}_{instance}_{terminal}");
            line[index] = inner.clone();
            added.push(format!("R{instance}_{terminal} {net} {inner} {ohm}"));
        }
    }

    // node capacitance, on the collector side of the pin route
    for (nets, ff) in [(&PORTS, routes.port_node_ff), (&BASES, routes.base_node_ff)] {
        if ff == 0.0 {
            continue;
        }
        for net in nets {
            let node = if PORTS.contains(net) && routes.port_pin_ohm > 0.0 { format!("{net}_node") } else { net.to_string() };
            if !lines.iter().any(|words| words.first().is_some_and(|first| first.starts_with('X')) && words.contains(&node)) {
                bail!("the netlist has no device on {node}");
            }
            added.push(format!("Cnode_{net} {node} vss {ff}f"));
        }
    }

    let Some(end) = lines.iter().position(|words| words.first().is_some_and(|first| first == ".ends")) else {
        bail!("the netlist has no .ends line");
    };
    let mut text = String::new();
    for words in &lines[..end] {
        text.push_str(&words.join(" "));
        text.push('\n');
    }
    for line in &added {
        text.push_str(line);
        text.push('\n');
    }
    for words in &lines[end..] {
        text.push_str(&words.join(" "));
        text.push('\n');
    }
    Ok(text)
}

// ---- Sensitivity runs ---------------------------------------------------------------

struct Run {
    name: String,
    routes: Routes,
}

/// Every class alone at 2 and 5 ohm, the emitters at 0.5 ohm each, every
/// other class together at 2 and 5 ohm, and all of them with the emitters.
fn runs() -> Vec<Run> {
    let mut runs = Vec::new();
    let others: Vec<Route> = Route::ALL.iter().copied().filter(|route| *route != Route::Emitter).collect();
    for &route in &others {
        for ohm in [2.0, 5.0] {
            runs.push(Run { name: format!("{} {ohm}", route.key()), routes: route.alone(ohm) });
        }
    }
    runs.push(Run { name: "emitter_ohm 1 (0.5 a device)".to_string(), routes: Route::Emitter.alone(1.0) });
    for ohm in [2.0, 5.0] {
        let mut routes = Routes::ZERO;
        for &route in &others {
            route.set(&mut routes, ohm);
        }
        runs.push(Run { name: format!("all but emitter {ohm}"), routes: routes.clone() });
        if ohm == 2.0 {
            routes.emitter_ohm = 1.0;
            runs.push(Run { name: "all 2, emitter_ohm 1".to_string(), routes });
        }
    }
    runs
}

#[derive(Debug, Clone, Copy, PartialEq)]
struct Figures {
    gain_db: f64,
    noise: f64,
    rl_in_db: f64,
    rl_out_db: f64,
}

fn noise_factor(nf_db: f64) -> f64 {
    10f64.powf(nf_db / 10.0)
}

/// Change of every figure from the schematic's by the model's weights.
fn predicted_change(weights: &[(Route, Weight)], routes: &Routes) -> Figures {
    let mut change = Figures { gain_db: 0.0, noise: 0.0, rl_in_db: 0.0, rl_out_db: 0.0 };
    for (route, weight) in weights {
        let ohm = route.of(routes);
        change.gain_db += weight.gain_db * ohm;
        change.noise += weight.noise * ohm;
        change.rl_in_db += weight.rl_in_db * ohm;
        change.rl_out_db += weight.rl_out_db * ohm;
    }
    change
}

fn agrees(model: f64, measured: f64, floor: f64) -> bool {
    model.is_finite() && measured.is_finite() && (measured - model).abs() <= RELATIVE * model.abs() + floor
}

/// Every change that ngspice and the weights disagree on, named.
fn disagreements(name: &str, model: &Figures, measured: &Figures) -> Vec<String> {
    let pairs = [
        ("gain", model.gain_db, measured.gain_db, GAIN_FLOOR_DB),
        ("noise factor", model.noise, measured.noise, NOISE_FLOOR),
        ("input return loss", model.rl_in_db, measured.rl_in_db, RETURN_FLOOR_DB),
        ("output return loss", model.rl_out_db, measured.rl_out_db, RETURN_FLOOR_DB),
    ];
    pairs
        .iter()
        .filter(|(_, model, measured, floor)| !agrees(*model, *measured, *floor))
        .map(|(what, model, measured, _)| format!("{name}: {what} change {measured:+.4} against {model:+.4} by the weights"))
        .collect()
}

fn simulate(folder: &Path, corner: &kit::Corner, cell: &circuit::Cell, name: &str, netlist: &str) -> Result<Figures> {
    let netlist_file = format!("{name}.spice");
    std::fs::write(folder.join(&netlist_file), netlist)?;
    let mut figures = Vec::new();
    for (bench, expected) in [("sp", &["gain_db", "rl_in_db", "rl_out_db"][..]), ("noise", &["nf_db"][..])] {
        let body = std::fs::read_to_string(Path::new(CASES).join(format!("{bench}.sp")))?;
        let deck_name = format!("{name}_{bench}.sp");
        let deck = decks::standalone(bench, &body, corner, cell, &netlist_file, &[])?;
        std::fs::write(folder.join(&deck_name), deck)?;
        figures.push(ngspice::run_figures(folder, &deck_name, expected).with_context(|| format!("run {name}"))?);
    }
    Ok(Figures {
        gain_db: figures[0].get("gain_db")?,
        rl_in_db: figures[0].get("rl_in_db")?,
        rl_out_db: figures[0].get("rl_out_db")?,
        noise: noise_factor(figures[1].get("nf_db")?),
    })
}

fn bitwain(args: &[&str], pdk_root: &str) -> Result<()> {
    let output = Command::new(env!("CARGO_BIN_EXE_bitwain"))
        .args(args)
        .env("PDK_ROOT", pdk_root)
        .output()
        .context("bitwain did not start")?;
    if !output.status.success() {
        bail!("bitwain {} failed: {}", args.join(" "), String::from_utf8_lossy(&output.stderr));
    }
    Ok(())
}

/// A sized build with its schematic netlist and the decks of a corner.
struct Build {
    folder: tempfile::TempDir,
    design: Design,
    schematic: String,
}

fn build(corner: &str) -> Build {
    let pdk_root = std::env::var("PDK_ROOT").ok().filter(|root| !root.is_empty()).unwrap_or(DEFAULT_PDK_ROOT.to_string());
    let folder = tempfile::tempdir().unwrap();
    let dir = folder.path().to_str().unwrap();
    bitwain(&["size", "--spec", SPEC, "--kit", kit::KIT, "--out", dir], &pdk_root).unwrap();
    bitwain(&["netlist", dir, "--corner", corner], &pdk_root).unwrap();
    let design = Design::load(folder.path()).unwrap();
    let schematic = std::fs::read_to_string(folder.path().join("bda.spice")).unwrap();
    Build { folder, design, schematic }
}

/// Runs the schematic and each set of routes at a corner; returns the change
/// of every figure from the schematic's.
fn changes(build: &Build, corner_name: &str, runs: &[Run]) -> Vec<Figures> {
    let corner = kit::corner(corner_name).unwrap();
    let cell = circuit::bda(&build.design);
    let folder = build.folder.path().join("decks").join(corner_name);
    let simulated: Vec<Figures> = std::iter::once(&Routes::ZERO)
        .chain(runs.iter().map(|run| &run.routes))
        .enumerate()
        .map(|(index, routes)| {
            let netlist = routed_netlist(&build.schematic, routes).unwrap();
            simulate(&folder, &corner, &cell, &format!("run{index}"), &netlist).unwrap()
        })
        .collect();
    let reference = simulated[0];
    println!("{corner_name}: schematic gain {:.3} dB, NF {:.3} dB", reference.gain_db, 10.0 * reference.noise.log10());
    simulated[1..]
        .iter()
        .map(|figures| Figures {
            gain_db: figures.gain_db - reference.gain_db,
            noise: figures.noise - reference.noise,
            rl_in_db: figures.rl_in_db - reference.rl_in_db,
            rl_out_db: figures.rl_out_db - reference.rl_out_db,
        })
        .collect()
}

fn print_change(name: &str, measured: &Figures, model: &Figures) {
    println!(
        "{name:30} gain {:+8.4} {:+8.4}  F {:+8.4} {:+8.4}  rl in {:+8.4} {:+8.4}  rl out {:+8.4} {:+8.4}",
        measured.gain_db, model.gain_db, measured.noise, model.noise, measured.rl_in_db, model.rl_in_db, measured.rl_out_db, model.rl_out_db
    );
}

#[test]
fn route_weights_agree_with_ngspice_at_typ() {
    let build = build(CORNER);
    let spec = Spec::load(Path::new(SPEC)).unwrap();
    let at = Conditions::named(CORNER).unwrap();
    let half = HalfCircuit::new(&build.design, &at, &size::op_point(&build.design, &at), 0.0);
    let weights = size::route_weights(&half, &spec);

    let runs = runs();
    let measured = changes(&build, CORNER, &runs);
    println!("{:30} change by ngspice, then by the weights", "run");
    let mut misses = Vec::new();
    for (run, measured) in runs.iter().zip(&measured) {
        let model = predicted_change(&weights, &run.routes);
        print_change(&run.name, measured, &model);
        misses.extend(disagreements(&run.name, &model, measured));
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

/// The report's cost of every route at budget at the sizing corner, by the
/// half circuit, against the same routes in the schematic under ngspice.
#[test]
fn budget_spend_agrees_with_ngspice_at_the_sizing_corner() {
    let spec = Spec::load(Path::new(SPEC)).unwrap();
    let corner = spec.sizing.corner.clone();
    let build = build(&corner);
    // the resistances alone, the node capacitances have their own test
    let routes = Routes { port_node_ff: 0.0, base_node_ff: 0.0, ..build.design.routes.clone().expect("size writes [routes]") };
    let at = Conditions::named(&corner).unwrap();
    let half = HalfCircuit::new(&build.design, &at, &size::op_point(&build.design, &at), 0.0);
    let spend = size::route_spend(&half, &spec, &routes);
    let model = Figures { gain_db: -spend.gain_db, noise: spend.noise, rl_in_db: -spend.rl_in_db, rl_out_db: -spend.rl_out_db };

    let measured = changes(&build, &corner, &[Run { name: "every route at budget".to_string(), routes }])[0];
    print_change("every route at budget", &measured, &model);
    let misses = disagreements("every route at budget", &model, &measured);
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

/// The cost of the port nodes at their budget, of the base nets at theirs,
/// and of every route and both nodes at budget, by the half circuit against
/// the schematic under ngspice with the same resistors and capacitors.
#[test]
fn node_cap_budgets_agree_with_ngspice_at_the_sizing_corner() {
    let spec = Spec::load(Path::new(SPEC)).unwrap();
    let corner = spec.sizing.corner.clone();
    let build = build(&corner);
    let routes = build.design.routes.clone().expect("size writes [routes]");
    let at = Conditions::named(&corner).unwrap();
    let half = HalfCircuit::new(&build.design, &at, &size::op_point(&build.design, &at), 0.0);
    let schematic = size::band_figures(&half, &spec);

    let runs = vec![
        Run { name: format!("port nodes {} fF", routes.port_node_ff), routes: Routes { port_node_ff: routes.port_node_ff, ..Routes::ZERO } },
        Run { name: format!("base nets {} fF", routes.base_node_ff), routes: Routes { base_node_ff: routes.base_node_ff, ..Routes::ZERO } },
        Run { name: "every route and node at budget".to_string(), routes: routes.clone() },
    ];
    let measured = changes(&build, &corner, &runs);
    let mut misses = Vec::new();
    for (run, measured) in runs.iter().zip(&measured) {
        let fig = size::band_figures(&size::extracted(&half, &run.routes), &spec);
        let model = Figures {
            gain_db: fig.gain_db - schematic.gain_db,
            noise: noise_factor(fig.nf_db) - noise_factor(schematic.nf_db),
            rl_in_db: fig.rl_in_db - schematic.rl_in_db,
            rl_out_db: fig.rl_out_db - schematic.rl_out_db,
        };
        print_change(&run.name, measured, &model);
        misses.extend(disagreements(&run.name, &model, measured));
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

// ---- Netlist edit cases ---------------------------------------------------------------

fn seed_netlist() -> String {
    let text = std::fs::read_to_string("tests/cases/design_seed.toml").unwrap();
    let design: Design = toml::from_str(&text).unwrap();
    circuit::bda(&design).to_spice()
}

#[test]
fn zero_routes_leave_the_netlist_as_it_was() {
    let schematic = seed_netlist();
    let routed = routed_netlist(&schematic, &Routes::ZERO).unwrap();
    let words = |text: &str| text.lines().map(|line| line.split_whitespace().collect::<Vec<_>>().join(" ")).collect::<Vec<_>>();
    assert_eq!(words(&routed), words(&schematic));
}

#[test]
fn every_route_class_puts_its_resistors_where_it_says() {
    let schematic = seed_netlist();
    for route in Route::ALL {
        let routed = routed_netlist(&schematic, &route.alone(3.0)).unwrap();
        let resistors: Vec<&str> = routed.lines().filter(|line| line.starts_with('R')).collect();
        assert_eq!(resistors.len(), 4, "{}: {resistors:?}", route.key());
        let value = if route == Route::Emitter { "1.5" } else { "3" };
        assert!(resistors.iter().all(|line| line.ends_with(&format!(" {value}"))), "{}: {resistors:?}", route.key());
    }
    let pin = routed_netlist(&schematic, &Route::PortPin.alone(1.0)).unwrap();
    assert!(pin.contains("XQ3 a_p_node base_3 tail_rev vss npn13G2"), "{pin}");
    assert!(pin.contains("XCN1 a_p_node b_n_node cap_cmim"), "{pin}");
    assert!(pin.contains("Rpin_a_p a_p a_p_node 1\n"));
    let both = routed_netlist(&schematic, &Routes { port_pin_ohm: 1.0, port_cc_ohm: 2.0, ..Routes::ZERO }).unwrap();
    assert!(both.contains("XCC1 a_p_node_CC1_0 base_1 cap_cmim"), "{both}");
    assert!(both.contains("RCC1_0 a_p_node a_p_node_CC1_0 2\n"), "{both}");
    let emitter = routed_netlist(&schematic, &Route::Emitter.alone(1.0)).unwrap();
    assert!(emitter.contains("RQ2_2 tail_fwd tail_fwd_Q2_2 0.5\n"), "{emitter}");
}

#[test]
fn node_caps_go_on_the_port_node_and_the_base_net() {
    let schematic = seed_netlist();
    let both = routed_netlist(&schematic, &Routes { port_node_ff: 23.8, base_node_ff: 17.7, ..Routes::ZERO }).unwrap();
    let capacitors: Vec<&str> = both.lines().filter(|line| line.starts_with('C')).collect();
    assert_eq!(capacitors.len(), 8, "{capacitors:?}");
    assert!(both.contains("Cnode_a_p a_p vss 23.8f\n"), "{both}");
    assert!(both.contains("Cnode_base_4 base_4 vss 17.7f\n"), "{both}");

    // behind a pin route the port node is the device side
    let pinned = routed_netlist(&schematic, &Routes { port_pin_ohm: 1.0, port_node_ff: 23.8, ..Routes::ZERO }).unwrap();
    assert!(pinned.contains("Cnode_b_n b_n_node vss 23.8f\n"), "{pinned}");
    assert!(!pinned.lines().any(|line| line.starts_with("Cnode_base")), "{pinned}");

    let without_base_3: String = schematic.lines().filter(|line| !line.contains("base_3")).map(|line| format!("{line}\n")).collect();
    let error = routed_netlist(&without_base_3, &Routes { base_node_ff: 17.7, ..Routes::ZERO }).unwrap_err().to_string();
    assert!(error.contains("base_3"), "{error}");
}

#[test]
fn netlist_without_a_route_device_or_end_fails() {
    let schematic = seed_netlist();
    let without_cc3: String = schematic.lines().filter(|line| !line.starts_with("XCC3")).map(|line| format!("{line}\n")).collect();
    assert!(routed_netlist(&without_cc3, &Route::PortCc.alone(1.0)).unwrap_err().to_string().contains("XCC3"));
    let without_end: String = schematic.lines().filter(|line| !line.starts_with(".ends")).map(|line| format!("{line}\n")).collect();
    assert!(routed_netlist(&without_end, &Route::PortCc.alone(1.0)).is_err());
    let garbled = schematic.replace("XRL1 a_p load_ct vss rppd", "XRL1 a_p load_ct vss nokit");
    assert!(routed_netlist(&garbled, &Route::PortPin.alone(1.0)).is_err());
    let with_re = format!("{schematic}XRE1 emit_1 tail_fwd vss rppd w=1u l=1u b=0\n");
    assert!(routed_netlist(&with_re, &Route::Emitter.alone(1.0)).is_err());
}

// ---- Agreement cases -------------------------------------------------------------------

#[test]
fn agreement_catches_a_factor_of_two_and_a_swapped_sign() {
    let model = Figures { gain_db: -0.30, noise: 0.10, rl_in_db: -0.20, rl_out_db: 0.25 };
    assert!(disagreements("case", &model, &model).is_empty());
    for factor in [2.0, 0.5, -1.0] {
        let measured = Figures {
            gain_db: model.gain_db * factor,
            noise: model.noise * factor,
            rl_in_db: model.rl_in_db * factor,
            rl_out_db: model.rl_out_db * factor,
        };
        assert_eq!(disagreements("case", &model, &measured).len(), 4, "factor {factor}");
    }
}

#[test]
fn agreement_limit_holds_just_inside_and_fails_just_past() {
    for (model, floor) in [(-0.3, GAIN_FLOOR_DB), (0.1, NOISE_FLOOR), (0.25, RETURN_FLOOR_DB)] {
        let edge = RELATIVE * f64::abs(model) + floor;
        for sense in [1.0, -1.0] {
            assert!(agrees(model, model + sense * edge * 0.999, floor), "{model} {sense}");
            assert!(!agrees(model, model + sense * edge * 1.001, floor), "{model} {sense}");
        }
    }
    assert!(!agrees(0.1, f64::NAN, NOISE_FLOOR));
    assert!(!agrees(f64::INFINITY, 0.1, NOISE_FLOOR));
}

// ---- Budget rule ---------------------------------------------------------------------

fn sized_at_aim() -> (Spec, Design, HalfCircuit) {
    let spec = Spec::load(Path::new(SPEC)).unwrap();
    let sized = size::size(&spec, SPEC).unwrap();
    let at = Conditions::named(&spec.sizing.corner).unwrap();
    let half = HalfCircuit::new(&sized.design, &at, &size::op_point(&sized.design, &at), 0.0);
    (spec, sized.design, half)
}

#[test]
fn budgets_keep_the_rule_and_a_step_past_them_breaks_it() {
    let (spec, design, half) = sized_at_aim();
    let routes = design.routes.clone().expect("size writes [routes]");
    assert_eq!(routes, size::route_budgets(&half, &spec).unwrap());
    size::check_routes(&half, &spec, &routes).unwrap();

    // the emitter two grid steps past its budget
    let mut emitter = routes.clone();
    emitter.emitter_ohm += 0.02;
    let error = size::check_routes(&half, &spec, &emitter).unwrap_err().to_string();
    assert!(error.contains("emitter"), "{error}");

    // every other route 5 percent past its budget
    let mut wider = routes.clone();
    for route in Route::ALL.iter().filter(|route| **route != Route::Emitter) {
        route.set(&mut wider, route.of(&routes) * 1.05);
    }
    assert!(size::check_routes(&half, &spec, &wider).is_err());
}

#[test]
fn budgets_are_drawable() {
    let (_, design, _) = sized_at_aim();
    let routes = design.routes.unwrap();
    for route in [Route::PortPin, Route::PortCc, Route::BaseCc] {
        assert!(route.of(&routes) >= 0.5, "{}: {}", route.key(), route.of(&routes));
    }
    assert!(routes.emitter_ohm >= 0.2, "emitter {}", routes.emitter_ohm);
    for route in Route::ALL {
        assert!(route.of(&routes) <= 10.0, "{}: {}", route.key(), route.of(&routes));
    }
}

#[test]
fn garbled_route_fails_the_check() {
    let (spec, design, half) = sized_at_aim();
    let routes = design.routes.unwrap();
    for value in [-0.1, f64::NAN, f64::INFINITY] {
        let mut wrong = routes.clone();
        wrong.port_cn_ohm = value;
        assert!(size::check_routes(&half, &spec, &wrong).is_err(), "{value}");
    }
}

#[test]
fn vanishing_routes_leave_the_half_circuit_as_it_was() {
    let (spec, _, half) = sized_at_aim();
    let schematic = size::band_figures(&half, &spec);
    let mut tiny = Routes::ZERO;
    for route in Route::ALL {
        route.set(&mut tiny, 1e-6);
    }
    for routes in [Routes::ZERO, tiny] {
        let routed = size::band_figures(&half.with_routes(&routes), &spec);
        assert_same_figures(&schematic, &routed, 1e-5, &format!("{routes:?}"));
    }
}

#[test]
fn report_lists_every_route_with_its_budget() {
    let spec = Spec::load(Path::new(SPEC)).unwrap();
    let sized = size::size(&spec, SPEC).unwrap();
    let report = size::report(&spec, &sized, SPEC).unwrap();
    assert!(report.contains("## 11. Route budgets"), "no route section");
    let routes = sized.design.routes.clone().unwrap();
    for route in Route::ALL {
        let row = report.lines().find(|line| line.starts_with(&format!("| {} | {} |", route.label(), route.key())));
        let row = row.unwrap_or_else(|| panic!("no row for {}", route.key()));
        assert!(row.contains(&format!("| {:.2} |", route.of(&routes))), "{row}");
    }
    assert!(report.contains("| every route at budget |"));

    let mut without = sized.clone();
    without.design.routes = None;
    assert!(size::report(&spec, &without, SPEC).unwrap_err().to_string().contains("route budgets"));
}

#[test]
fn no_noise_margin_leaves_no_budget() {
    let (mut spec, _, half) = sized_at_aim();
    let nf_db = size::band_figures(&half, &spec).nf_db;
    spec.targets.nf_max_db = nf_db - 0.01;
    assert!(size::route_budgets(&half, &spec).unwrap_err().to_string().contains("no margin"));
    spec.targets.nf_max_db = nf_db + 0.01;
    assert!(size::route_budgets(&half, &spec).unwrap_err().to_string().contains("emitter budget alone"));

    // a smaller margin gives smaller budgets for the routes that cost noise
    let full = size::route_budgets(&half, &Spec::load(Path::new(SPEC)).unwrap()).unwrap();
    spec.targets.nf_max_db = nf_db + 0.5;
    let tight = size::route_budgets(&half, &spec).unwrap();
    assert!(tight.port_cc_ohm < full.port_cc_ohm && tight.port_pin_ohm < full.port_pin_ohm, "{tight:?} against {full:?}");
    assert_eq!(tight.emitter_ohm, full.emitter_ohm);
}

fn spend(noise: f64, gain_db: f64, rl_in_db: f64, rl_out_db: f64) -> Spend {
    Spend { noise, gain_db, rl_in_db, rl_out_db }
}

#[test]
fn each_share_fails_just_past_it_in_either_order() {
    let rule = RouteRule { noise: 0.3, gain_db: 0.25, return_loss_db: 0.25, emitter_gain_db: 0.1 };
    let emitter = spend(0.0, 0.1, 0.0, 0.0);
    assert!(rule.misses(&spend(0.3, 0.25, 0.25, 0.25), &emitter).is_empty());
    let past = [
        (spend(0.301, 0.25, 0.25, 0.25), "noise"),
        (spend(0.3, 0.251, 0.25, 0.25), "gain lost"),
        (spend(0.3, 0.25, 0.251, 0.1), "input return loss"),
        (spend(0.3, 0.25, 0.1, 0.251), "output return loss"),
    ];
    for (all, what) in past {
        let misses = rule.misses(&all, &emitter);
        assert_eq!(misses.len(), 1, "{what}: {misses:?}");
        assert!(misses[0].contains(what), "{what}: {misses:?}");
    }
    let misses = rule.misses(&spend(0.0, 0.0, 0.0, 0.0), &spend(0.0, 0.101, 0.0, 0.0));
    assert!(misses.len() == 1 && misses[0].contains("emitter"), "{misses:?}");
    assert!(!rule.misses(&spend(f64::NAN, 0.0, 0.0, 0.0), &emitter).is_empty());
}

// ---- Node capacitance rule -------------------------------------------------------------

#[test]
fn node_cap_budgets_keep_their_shares_and_a_step_past_them_breaks_them() {
    let (spec, design, half) = sized_at_aim();
    let routes = design.routes.clone().expect("size writes [routes]");
    let rule = RouteRule::of(&half, &spec).unwrap();
    let spend = size::check_node_caps(&half, &spec, &routes).unwrap();
    assert!(spend.gain_db <= rule.gain_db && spend.rl_in_db <= rule.return_loss_db && spend.rl_out_db <= rule.return_loss_db, "{spend:?}");
    assert!(spend.gain_db > 0.0 && spend.rl_in_db > 0.0 && spend.rl_out_db > 0.0, "{spend:?}");

    // the largest common scale: one share is spent to within a grid step
    let most = spend.gain_db.max(spend.rl_in_db).max(spend.rl_out_db);
    assert!(most > 0.99 * rule.return_loss_db.min(rule.gain_db), "{spend:?}");

    // each node alone one fF past its budget, and both 2 percent past
    for node in NodeCap::ALL {
        let mut past = routes.clone();
        node.set(&mut past, node.of(&routes) + 1.0);
        let error = size::check_node_caps(&half, &spec, &past).unwrap_err().to_string();
        assert!(error.contains("node capacitances at budget break the rule"), "{}: {error}", node.key());
    }
    let mut wider = routes.clone();
    for node in NodeCap::ALL {
        node.set(&mut wider, node.of(&routes) * 1.02);
    }
    assert!(size::check_node_caps(&half, &spec, &wider).is_err());

    // the budgets do not change the route budgets, whose spend stays the same
    let bare = Routes { port_node_ff: 0.0, base_node_ff: 0.0, ..routes.clone() };
    assert_eq!(size::route_spend(&half, &spec, &routes), size::route_spend(&half, &spec, &bare));
    assert_eq!(size::node_cap_budgets(&half, &spec, &bare).unwrap(), routes);
}

#[test]
fn node_cap_weights_are_costs_and_the_budgets_follow_them() {
    let (spec, design, half) = sized_at_aim();
    let routes = design.routes.unwrap();
    let weights = size::node_cap_weights(&half, &spec, &routes);
    assert_eq!(weights.iter().map(|(node, _)| *node).collect::<Vec<_>>(), NodeCap::ALL.to_vec());
    for (node, weight) in &weights {
        assert!(weight.gain_db < 0.0 && weight.rl_in_db < 0.0 && weight.rl_out_db < 0.0, "{}: {weight:?}", node.key());
    }

    // the costlier node per fF gets the smaller budget, by the square root of the costs
    let rule = RouteRule::of(&half, &spec).unwrap();
    let cost = |weight: &Weight| -weight.gain_db / rule.gain_db - weight.rl_in_db.min(weight.rl_out_db) / rule.return_loss_db;
    let (port, base) = (cost(&weights[0].1), cost(&weights[1].1));
    let expected = (base / port).sqrt();
    let ratio = routes.port_node_ff / routes.base_node_ff;
    assert!((ratio - expected).abs() < 0.01 * expected, "port over base {ratio:.4} against {expected:.4}");
}

#[test]
fn garbled_node_cap_fails_the_check() {
    let (spec, design, half) = sized_at_aim();
    let routes = design.routes.unwrap();
    for node in NodeCap::ALL {
        for value in [-0.1, f64::NAN, f64::INFINITY] {
            let mut wrong = routes.clone();
            node.set(&mut wrong, value);
            let error = size::check_node_caps(&half, &spec, &wrong).unwrap_err().to_string();
            assert!(error.contains(node.key()), "{value}: {error}");
        }
    }
}

/// Gain, noise figure and both return losses of two half circuits within `tolerance` dB.
fn assert_same_figures(first: &size::Figures, second: &size::Figures, tolerance: f64, with: &str) {
    for (what, a, b) in [
        ("gain", first.gain_db, second.gain_db),
        ("noise figure", first.nf_db, second.nf_db),
        ("input return loss", first.rl_in_db, second.rl_in_db),
        ("output return loss", first.rl_out_db, second.rl_out_db),
    ] {
        assert!((a - b).abs() < tolerance, "{what}: {a} against {b} with {with}");
    }
}

#[test]
fn vanishing_node_caps_leave_the_half_circuit_as_it_was() {
    let (spec, _, half) = sized_at_aim();
    let schematic = size::band_figures(&half, &spec);
    for (port, base) in [(0.0, 0.0), (1e-6, 1e-6)] {
        let capped = size::band_figures(&half.with_node_caps(port, base), &spec);
        assert_same_figures(&schematic, &capped, 1e-6, &format!("{port} and {base} fF"));
    }
}

#[test]
fn node_cap_shares_fail_just_past_them_in_either_order() {
    let rule = RouteRule { noise: 0.3, gain_db: 0.25, return_loss_db: 0.25, emitter_gain_db: 0.1 };

    // capacitance has no noise share
    assert!(rule.gain_and_return_loss_misses(&spend(5.0, 0.25, 0.25, 0.25)).is_empty());
    let past = [
        (spend(0.0, 0.251, 0.25, 0.25), "gain lost"),
        (spend(0.0, 0.25, 0.251, 0.1), "input return loss"),
        (spend(0.0, 0.25, 0.1, 0.251), "output return loss"),
    ];
    for (all, what) in past {
        let misses = rule.gain_and_return_loss_misses(&all);
        assert_eq!(misses.len(), 1, "{what}: {misses:?}");
        assert!(misses[0].contains(what), "{what}: {misses:?}");
    }
    assert!(!rule.gain_and_return_loss_misses(&spend(0.0, f64::NAN, 0.0, 0.0)).is_empty());
}

#[test]
fn report_lists_both_node_budgets() {
    let spec = Spec::load(Path::new(SPEC)).unwrap();
    let sized = size::size(&spec, SPEC).unwrap();
    let report = size::report(&spec, &sized, SPEC).unwrap();
    let section = report.split("### 11.1. Node capacitance budgets").nth(1).expect("no node capacitance section");
    let section = section.split("\n## ").next().unwrap();
    let routes = sized.design.routes.clone().unwrap();
    for node in NodeCap::ALL {
        let row = section.lines().find(|line| line.starts_with(&format!("| {} | {} |", node.label(), node.key())));
        let row = row.unwrap_or_else(|| panic!("no row for {}", node.key()));
        assert!(row.contains(&format!("| {:.1} |", node.of(&routes))), "{row}");
    }
    assert!(section.contains("| both nodes at budget |"));
}

#[test]
fn design_routes_table_is_optional_but_never_partial() {
    let seed = std::fs::read_to_string("tests/cases/design_seed.toml").unwrap();
    assert!(toml::from_str::<Design>(&seed).unwrap().routes.is_none());
    let full = std::fs::read_to_string("tests/cases/design_routes.toml").unwrap();
    let design: Design = toml::from_str(&full).unwrap();
    assert_eq!(design.routes.unwrap().emitter_ohm, 0.38);
    for name in ["design_routes_missing_field.toml", "design_routes_unknown_field.toml"] {
        let text = std::fs::read_to_string(Path::new("tests/cases").join(name)).unwrap();
        assert!(toml::from_str::<Design>(&text).is_err(), "{name}");
    }
}
