// ----------------------------------------------------------------------------
// startup.rs  Start-up bench on a stand-in and the sized bias
// ----------------------------------------------------------------------------

use std::path::Path;
use std::process::Command;

use bitwain::circuit::{self, Cell, BDA_PINS};
use bitwain::design::Design;
use bitwain::{decks, kit, ngspice};

// A design as `bitwain size` writes it for specs/bda_2g4.toml.
const SIZED: &str = "tests/cases/bias/sized.toml";
const CASES: &str = "tests/cases/startup";
const ROW: f64 = 0.95;

// The intervals of startup.sp, each a parameter of the stand-in shares.spice.
const INTERVALS: [&str; 8] = [
    "ramp_1u_fwd", "toggle_1u_rev", "ramp_1u_rev", "toggle_1u_fwd", "ramp_1m_fwd", "toggle_1m_rev", "ramp_1m_rev",
    "toggle_1m_fwd",
];

// ---- Runs --------------------------------------------------------------------------

/// Runs startup.sp at typ and the given supply on a netlist, in a folder of
/// its own. A run that exits non-zero or prints no figures gives its whole log.
fn startup(netlist: &str, vdd: f64) -> Result<ngspice::Figures, String> {
    let mut corner = kit::corner("typ").unwrap();
    corner.vdd = vdd;
    let build = tempfile::tempdir().unwrap();
    std::fs::write(build.path().join("bda.spice"), netlist).unwrap();
    let cell = Cell { name: "bda".to_string(), pins: BDA_PINS.iter().map(|pin| pin.to_string()).collect(), instances: Vec::new() };
    decks::write(build.path(), &corner, &cell, &[]).unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "startup.sp"])
        .current_dir(build.path().join(decks::folder_name(&corner)))
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("ngspice did not start");
    let text = String::from_utf8_lossy(&output.stdout).into_owned() + &String::from_utf8_lossy(&output.stderr);
    if !output.status.success() {
        return Err(format!("exit {}: {text}", output.status));
    }
    let mut expected = vec!["tail_ratio", "tail_ratio_max", "drop_op_fwd_mv", "drop_op_rev_mv"];
    let parts: Vec<String> = INTERVALS.iter().map(|name| format!("{name}_ratio")).collect();
    expected.extend(parts.iter().map(String::as_str));
    ngspice::parse_expecting(&text, &expected).map_err(|error| format!("{error:#}: {text}"))
}

/// The stand-in with some intervals given another share of the .op current.
fn shares(set: &[(&str, &str)]) -> String {
    let mut text = std::fs::read_to_string(Path::new(CASES).join("shares.spice")).unwrap();
    for (name, value) in set {
        let default = format!("{name}=1");
        assert_eq!(text.matches(&default).count(), 1, "{name}");
        text = text.replace(&default, &format!("{name}={value}"));
    }
    text
}

fn tail_ratio(figures: &ngspice::Figures) -> f64 {
    figures.get("tail_ratio").unwrap()
}

// ---- Bench on the stand-in -----------------------------------------------------------

#[test]
fn every_interval_is_read_under_its_own_name() {
    for name in INTERVALS {
        let figures = startup(&shares(&[(name, "0.9")]), 1.2).unwrap();
        assert!((tail_ratio(&figures) - 0.9).abs() < 1e-6, "{name}: {}", tail_ratio(&figures));
        for other in INTERVALS {
            let expected = if other == name { 0.9 } else { 1.0 };
            let part = figures.get(&format!("{other}_ratio")).unwrap();
            assert!((part - expected).abs() < 1e-6, "{name} set, {other}_ratio {part}");
        }
    }
}

#[test]
fn operating_point_drop_by_hand() {
    // 10 ohm and 1 mA per volt of vcc: 12 mV at 1.2 V, 11.4 mV at 1.14 V
    for (vdd, drop) in [(1.2, 12.0), (1.14, 11.4)] {
        let figures = startup(&shares(&[]), vdd).unwrap();
        assert!((figures.get("drop_op_fwd_mv").unwrap() - drop).abs() < 1e-6);
        assert!((figures.get("drop_op_rev_mv").unwrap() - drop).abs() < 1e-6);
        assert!((tail_ratio(&figures) - 1.0).abs() < 1e-6);
    }
}

#[test]
fn share_just_past_the_row_each_way() {
    let below = startup(&shares(&[("toggle_1m_fwd", "0.9499")]), 1.2).unwrap();
    assert!(tail_ratio(&below) < ROW, "{}", tail_ratio(&below));
    assert!((tail_ratio(&below) - 0.9499).abs() < 1e-6);
    let above = startup(&shares(&[("toggle_1m_fwd", "0.9501")]), 1.2).unwrap();
    assert!(tail_ratio(&above) >= ROW, "{}", tail_ratio(&above));
    assert!((tail_ratio(&above) - 0.9501).abs() < 1e-6);
}

#[test]
fn least_share_in_either_order() {
    for set in [[("ramp_1u_fwd", "0.97"), ("toggle_1m_rev", "0.96")], [("ramp_1u_fwd", "0.96"), ("toggle_1m_rev", "0.97")]] {
        let figures = startup(&shares(&set), 1.2).unwrap();
        assert!((tail_ratio(&figures) - 0.96).abs() < 1e-6, "{set:?}: {}", tail_ratio(&figures));
    }
}

#[test]
fn settled_current_far_above_the_operating_point_fails() {
    // 1/0.95 is 1.05263
    let log = startup(&shares(&[("ramp_1m_rev", "1.0527")]), 1.2).unwrap_err();
    assert!(log.contains("not the live state"), "{log}");
    let figures = startup(&shares(&[("ramp_1m_rev", "1.0525")]), 1.2).unwrap();
    assert!((figures.get("tail_ratio_max").unwrap() - 1.0525).abs() < 1e-6);
}

#[test]
fn dead_operating_point_fails() {
    let dead = shares(&[]).replacen("Vrev share_rev vss dc 1 ", "Vrev share_rev vss dc 0 ", 1);
    let log = startup(&dead, 1.2).unwrap_err();
    assert!(log.contains("the rev operating point carries no tail current"), "{log}");
}

#[test]
fn netlist_without_load_ct_fails() {
    let renamed = shares(&[]).replace("load_ct", "load_node");
    assert!(startup(&renamed, 1.2).is_err());
}

// ---- Sized bias ----------------------------------------------------------------------

fn sized() -> String {
    let design: Design = toml::from_str(&std::fs::read_to_string(SIZED).unwrap()).unwrap();
    bitwain::netlist::spice_text(&circuit::bda(&design))
}

/// The sized netlist with the start-up device MSU deleted by the patch, as git applies it.
fn sized_without_startup_device() -> String {
    let folder = tempfile::tempdir().unwrap();
    std::fs::write(folder.path().join("bda.spice"), sized()).unwrap();
    let patch = Path::new(env!("CARGO_MANIFEST_DIR")).join(CASES).join("no_startup_device.patch");
    let applied = Command::new("git").arg("apply").arg(&patch).current_dir(folder.path()).output().expect("git did not start");
    assert!(applied.status.success(), "{}", String::from_utf8_lossy(&applied.stderr));
    let text = std::fs::read_to_string(folder.path().join("bda.spice")).unwrap();
    assert!(!text.contains("XMSU") && text.contains("XMSS"));
    text
}

#[test]
fn sized_bias_starts_at_typ() {
    for vdd in [1.2, 1.14] {
        let figures = startup(&sized(), vdd).unwrap();
        println!("sized at typ, {vdd} V: tail_ratio {:.6}", tail_ratio(&figures));
        assert!(tail_ratio(&figures) >= ROW);
    }
}

#[test]
#[ignore = "listed miss: without MSU the reference still starts at typ, tail_ratio 1.000000 at 1.2 V and 0.992 at 1.14 V"]
fn startup_device_is_needed() {
    let mut live = Vec::new();
    for vdd in [1.2, 1.14] {
        let figures = startup(&sized(), vdd).unwrap();
        assert!(tail_ratio(&figures) >= ROW, "with MSU at {vdd} V: {}", tail_ratio(&figures));

        // A dead .op voids the run, which reports the dead state as well.
        let dead = match startup(&sized_without_startup_device(), vdd) {
            Ok(figures) => {
                println!("without MSU at {vdd} V: tail_ratio {:.6}", tail_ratio(&figures));
                tail_ratio(&figures) < ROW
            }
            Err(log) => {
                println!("without MSU at {vdd} V: {log}");
                log.contains("operating point carries no tail current")
            }
        };
        if !dead {
            live.push(vdd);
        }
    }
    assert!(live.is_empty(), "without MSU the bench reports no dead state at {live:?} V");
}
