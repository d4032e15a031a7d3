// ----------------------------------------------------------------------------
// netlist_corner.rs  bitwain netlist with single corner overrides
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;
use std::process::{Command, Output};

use bitwain::design::Design;
use bitwain::kit::{self, Overrides};
use bitwain::{circuit, decks, netlist, start};

fn seed_build() -> tempfile::TempDir {
    let scratch = tempfile::tempdir().unwrap();
    std::fs::copy("tests/cases/design_seed.toml", scratch.path().join("design.toml")).unwrap();
    scratch
}

type Pairs = &'static [(&'static str, &'static str)];

fn overrides(pairs: &[(&str, &str)]) -> Overrides {
    let mut overrides = Overrides::default();
    for &(option, value) in pairs {
        let field = match option {
            "process" => &mut overrides.process,
            "res" => &mut overrides.res,
            "cap" => &mut overrides.cap,
            "hbt" => &mut overrides.hbt,
            "temp" => &mut overrides.temp,
            "vdd" => &mut overrides.vdd,
            other => panic!("no option --{other}"),
        };
        *field = Some(value.to_string());
    }
    overrides
}

/// Every file under a folder, by its path inside it, with its bytes.
fn files(folder: &Path) -> BTreeMap<String, Vec<u8>> {
    let mut found = BTreeMap::new();
    let mut pending = vec![folder.to_path_buf()];
    while let Some(current) = pending.pop() {
        for entry in std::fs::read_dir(&current).unwrap() {
            let path = entry.unwrap().path();
            if path.is_dir() {
                pending.push(path);
            } else {
                let inside = path.strip_prefix(folder).unwrap().to_string_lossy().into_owned();
                found.insert(inside, std::fs::read(&path).unwrap());
            }
        }
    }
    found
}

fn deck(build: &Path, folder: &str, name: &str) -> String {
    std::fs::read_to_string(build.join("decks").join(folder).join(name)).unwrap()
}

const DECKS: [&str; 3] = ["noise.sp", "op.sp", "sp.sp"];

// ---- Each option alone -----------------------------------------------------------

#[test]
fn each_option_alone_writes_its_decks() {
    let build = seed_build();
    netlist::run(build.path(), "typ").unwrap();
    let design = Design::load(build.path()).unwrap();
    let cell = circuit::bda(&design);

    let cases = [
        ("process", "sf", "typ-process_sf", ".lib cornerMOSlv.lib mos_sf"),
        ("res", "bcs", "typ-res_bcs", ".lib cornerRES.lib res_bcs"),
        ("cap", "wcs", "typ-cap_wcs", ".lib cornerCAP.lib cap_wcs"),
        ("hbt", "bcs", "typ-hbt_bcs", ".lib cornerHBT.lib hbt_bcs"),
        ("temp", "50", "typ-temp_50", ".temp 50"),
        ("vdd", "1.26", "typ-vdd_1.26", ".param vdd=1.26"),
    ];
    for (option, value, folder, line) in cases {
        let given = overrides(&[(option, value)]);
        netlist::run_with(build.path(), "typ", &given).unwrap();
        let corner = kit::corner_with("typ", &given).unwrap();
        assert_eq!(corner.name, folder);
        let nodesets = start::nodesets(&design, &corner, &cell).unwrap();

        for name in DECKS {
            let (typ, changed) = (deck(build.path(), "typ", name), deck(build.path(), folder, name));
            let head = |text: &str| text.lines().take(7).map(str::to_string).collect::<Vec<_>>();
            let (typ_head, changed_head) = (head(&typ), head(&changed));
            let differing: Vec<&str> = changed_head.iter().zip(&typ_head).filter(|(a, b)| a != b).map(|(a, _)| a.as_str()).collect();
            assert_eq!(differing, [line], "--{option} {value} {name}");

            let body = std::fs::read_to_string(Path::new(decks::BENCH_DIR).join(name)).unwrap();
            let stem = name.trim_end_matches(".sp");
            let expected = decks::standalone(stem, &body, &corner, &cell, decks::NETLIST_FROM_DECK, &nodesets).unwrap();
            assert_eq!(changed, expected, "--{option} {value} {name}");
        }
    }

    // the nodesets follow the deck's own temperature
    let nref = |text: &str| text.lines().find(|line| line.starts_with(".nodeset v(xdut.nref)")).unwrap().to_string();
    assert_ne!(nref(&deck(build.path(), "typ", "op.sp")), nref(&deck(build.path(), "typ-temp_50", "op.sp")));
}

#[test]
fn no_override_or_the_corner_own_value_keeps_the_folder_name() {
    let build = seed_build();
    netlist::run_with(build.path(), "slow", &Overrides::default()).unwrap();
    let plain = files(&build.path().join("decks/slow"));
    netlist::run_with(build.path(), "slow", &overrides(&[("temp", "85"), ("vdd", "1.2"), ("process", "ss")])).unwrap();
    let names: Vec<String> = std::fs::read_dir(build.path().join("decks")).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
    assert_eq!(names, ["slow"]);
    assert_eq!(files(&build.path().join("decks/slow")), plain);
}

// ---- Crossings -------------------------------------------------------------------

#[test]
fn every_crossing_is_reached_by_overrides() {
    let routes: [(&str, &str, Pairs, &str); 5] = [
        ("slow_cold", "slow", &[("temp", "-40"), ("vdd", "1.14")], "slow-temp_-40-vdd_1.14"),
        ("fast_hot_low", "fast", &[("temp", "85"), ("vdd", "1.14")], "fast-temp_85-vdd_1.14"),
        ("res_low_hbt_slow", "slow", &[("res", "bcs"), ("cap", "bcs")], "slow-res_bcs-cap_bcs"),
        ("res_high_hbt_fast", "fast", &[("cap", "wcs"), ("res", "wcs")], "fast-res_wcs-cap_wcs"),
        (
            "slow_cold",
            "typ",
            &[("vdd", "1.14"), ("temp", "-40"), ("hbt", "wcs"), ("cap", "wcs"), ("res", "wcs"), ("process", "ss")],
            "typ-process_ss-res_wcs-cap_wcs-hbt_wcs-temp_-40-vdd_1.14",
        ),
    ];
    let crossings: Vec<&str> = kit::corner_names().into_iter().filter(|name| !kit::MAIN_CORNERS.contains(name)).collect();
    for crossing in &crossings {
        assert!(routes.iter().any(|route| route.0 == *crossing), "{crossing} has no route");
    }

    for (crossing, base, pairs, folder) in routes {
        let build = seed_build();
        netlist::run(build.path(), crossing).unwrap();
        netlist::run_with(build.path(), base, &overrides(pairs)).unwrap();
        let named = files(&build.path().join("decks").join(crossing));
        let reached = files(&build.path().join("decks").join(folder));
        assert_eq!(named.keys().collect::<Vec<_>>(), [".spiceinit", "noise.sp", "op.sp", "sp.sp", "startup.sp", "vce.py"], "{crossing}");
        assert!(named == reached, "{folder} differs from {crossing}");
    }
}

// ---- Refusals --------------------------------------------------------------------

#[test]
fn refusals_name_the_value_and_leave_the_build_as_it_was() {
    let build = seed_build();
    netlist::run(build.path(), "typ").unwrap();
    let before = files(build.path());

    let cases: [(&str, Pairs, &str); 17] = [
        ("typ", &[("temp", "-40.1")], "--temp -40.1 is outside -40 to 85 C"),
        ("typ", &[("temp", "85.1")], "--temp 85.1 is outside -40 to 85 C"),
        ("typ", &[("vdd", "0.399")], "--vdd 0.399 is outside 0.4 to 1.5 V"),
        ("typ", &[("vdd", "1.501")], "--vdd 1.501 is outside 0.4 to 1.5 V"),
        ("typ", &[("temp", "abc")], "--temp \"abc\" is not a number"),
        ("typ", &[("temp", "1.1.4")], "--temp \"1.1.4\" is not a number"),
        ("typ", &[("vdd", "1,2")], "--vdd \"1,2\" is not a number"),
        ("typ", &[("temp", "nan")], "--temp \"nan\" is not a finite number"),
        ("typ", &[("vdd", "inf")], "--vdd \"inf\" is not a finite number"),
        ("typ", &[("temp", "27.25")], "--temp 27.25 is finer than 0.1 C"),
        ("typ", &[("vdd", "1.2005")], "--vdd 1.2005 is finer than 0.001 V"),
        ("typ", &[("process", "xx")], "--process \"xx\""),
        ("typ", &[("res", "mid")], "--res \"mid\""),
        ("typ", &[("cap", "nokit")], "--cap \"nokit\""),
        ("typ", &[("hbt", "TYP")], "--hbt \"TYP\""),
        ("slow", &[("temp", "50"), ("vdd", "9")], "--vdd 9 is outside"),
        ("tepid", &[("temp", "50")], "--corner \"tepid\""),
    ];
    for (corner, pairs, needle) in cases {
        let error = netlist::run_with(build.path(), corner, &overrides(pairs)).unwrap_err();
        let message = format!("{error:#}");
        assert!(message.contains(needle), "{corner} {pairs:?}: {message}");
        assert!(files(build.path()) == before, "{corner} {pairs:?} changed the build");
    }
}

// ---- Command line ------------------------------------------------------------------

fn bitwain(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_bitwain")).args(args).output().expect("bitwain did not start")
}

#[test]
fn command_line_takes_negative_values_and_names_bad_ones() {
    let build = seed_build();
    let dir = build.path().to_str().unwrap();

    for (args, folder) in [
        (vec!["--corner", "slow", "--temp", "-40", "--vdd", "1.14"], "slow-temp_-40-vdd_1.14"),
        (vec!["--temp=-12.5"], "typ-temp_-12.5"),
        (vec!["--corner", "fast", "--hbt", "typ", "--process", "fs"], "fast-process_fs-hbt_typ"),
    ] {
        let output = bitwain(&[&["netlist", dir][..], &args].concat());
        assert!(output.status.success(), "{args:?}: {}", String::from_utf8_lossy(&output.stderr));
        assert!(build.path().join("decks").join(folder).is_dir(), "{args:?}");
    }
    assert_eq!(
        files(&build.path().join("decks/slow-temp_-40-vdd_1.14"))["op.sp"].split(|&byte| byte == b'\n').nth(5).unwrap(),
        b".temp -40"
    );

    let before = files(build.path());
    for (args, needle) in [
        (vec!["--temp", "-4o"], "--temp \"-4o\" is not a number"),
        (vec!["--temp", "--vdd"], "--temp \"--vdd\" is not a number"),
        (vec!["--vdd", "-1.2"], "--vdd -1.2 is outside"),
        (vec!["--corner", "tepid"], "--corner \"tepid\""),
        (vec!["--process", "nokit"], "--process \"nokit\""),
    ] {
        let output = bitwain(&[&["netlist", dir][..], &args].concat());
        assert!(!output.status.success(), "{args:?} exited 0");
        let text = String::from_utf8_lossy(&output.stderr);
        assert!(text.contains(needle), "{args:?}: {text}");
        assert!(files(build.path()) == before, "{args:?} changed the build");
    }
}
