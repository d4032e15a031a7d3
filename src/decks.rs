// ----------------------------------------------------------------------------
// decks.rs  Standalone ngspice decks from the committed benches
// ----------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use crate::circuit::Cell;
use crate::kit::{Corner, KIT};
use crate::stage::{Kind, Stage};
use crate::start::{self, Nodeset};

pub const BENCH_DIR: &str = "benches/bda";
pub const NETLIST_FROM_DECK: &str = "../../bda.spice";

/// Benches whose figures come partly from a script that reads the netlist.
/// The script is copied beside the decks and called after the bench's own
/// control block, as signoff calls it after its run.
const POST: [(&str, &str, &str); 1] = [("op", "vce.py", "op_fwd.raw op_rev.raw op_fwd.show op_rev.show")];

// ---- Kit start-up file ------------------------------------------------------------

pub fn kit_spiceinit() -> Result<PathBuf> {
    let root = std::env::var_os("PDK_ROOT").filter(|value| !value.is_empty());
    let Some(root) = root else {
        bail!("PDK_ROOT is not set: it must name the folder that holds {KIT}");
    };
    let path = Path::new(&root).join(KIT).join("libs.tech/ngspice/.spiceinit");
    if !path.is_file() {
        bail!("{}: the kit's ngspice start-up file is missing", path.display());
    }
    Ok(path)
}

/// The kit's .spiceinit with PDK and PDK_ROOT fixed in front of it.
/// The machine may export another PDK, and ngspice takes its own variables
/// ahead of the environment's, so the copy runs wherever it is started.
pub fn spiceinit_text() -> Result<String> {
    let path = kit_spiceinit()?;
    let kit_text = fs::read_to_string(&path).with_context(|| format!("{}: cannot read", path.display()))?;
    let root = path.ancestors().nth(4).expect("kit path has four parents");
    Ok(format!(
        "* ngspice start-up for the {KIT} decks, the kit's file follows\nsetcs PDK_ROOT = {}\nsetcs PDK = {KIT}\nset num_threads=1\n\n{kit_text}",
        root.display()
    ))
}

// ---- Deck text ------------------------------------------------------------------

/// Benches that must find their own start. The startup bench ramps the supply
/// from zero, and a nodeset at the live point would hide a dead reference.
pub const UNSTARTED: [&str; 1] = ["startup"];

/// A standalone deck: the bench's title, the corner's models, temperature and
/// supply, the schematic and its nodesets, then the rest of the bench body.
pub fn standalone(name: &str, body: &str, corner: &Corner, cell: &Cell, netlist: &str, nodesets: &[Nodeset]) -> Result<String> {
    let mut lines = body.lines();
    let title = lines.next().unwrap_or("");
    if title.trim().is_empty() || title.trim_start().starts_with('.') {
        bail!("bench {name}: the first line must be the deck's title, found {title:?}");
    }
    let rest: Vec<&str> = lines.collect();
    for line in &rest {
        let lower = line.trim().to_ascii_lowercase();
        if lower.starts_with(".lib") || lower.starts_with(".temp") || lower.starts_with(".include") || lower.starts_with(".inc ") {
            bail!("bench {name}: {line:?} belongs to the deck writer and signoff, not to the bench body");
        }
    }
    let instance = rest.iter().find_map(|line| {
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = *words.first()?;
        (first.to_ascii_lowercase().starts_with('x') && words.iter().skip(1).any(|word| word.eq_ignore_ascii_case(&cell.name)))
            .then_some(first)
    });
    let Some(instance) = instance else {
        bail!("bench {name} does not instantiate {}", cell.name);
    };
    start::check(nodesets, cell, corner)?;

    let mut deck = String::new();
    deck.push_str(title);
    deck.push('\n');
    deck.push_str(&corner.lib_lines());
    deck.push_str(&format!(".temp {}\n.param vdd={}\n.include {netlist}\n", corner.temp, corner.vdd));
    if !UNSTARTED.contains(&name) {
        deck.push_str(&start::deck_lines(nodesets, instance));
    }
    for line in rest {
        if line.trim().eq_ignore_ascii_case(".end") {
            continue;
        }
        deck.push_str(line);
        deck.push('\n');
    }
    // ngspice's shell ignores the script's exit status and only sets
    // $shellstatus, so the deck quits with its own status on a failure.
    if let Some((_, script, outputs)) = POST.iter().find(|(bench, _, _)| *bench == name) {
        deck.push_str(&format!(
            ".control\nshell python3 {script} {netlist} {outputs}\nif $shellstatus ne 0\n  quit 1\nend\n.endc\n"
        ));
    }
    deck.push_str(".end\n");
    Ok(deck)
}

/// The committed bench bodies, NAME.sp in name order.
pub fn bench_bodies(benches: &Path) -> Result<Vec<(String, String)>> {
    let entries = match fs::read_dir(benches) {
        Ok(entries) => entries,
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => {
            bail!("{}: bench folder not found (run bitwain from the project root)", benches.display())
        }
        Err(error) => return Err(error).with_context(|| format!("{}: cannot list the benches", benches.display())),
    };
    let mut paths: Vec<PathBuf> = entries
        .filter_map(|entry| entry.ok().map(|entry| entry.path()))
        .filter(|path| path.extension().is_some_and(|ext| ext == "sp"))
        .collect();
    paths.sort();
    if paths.is_empty() {
        bail!("{}: no bench (NAME.sp) found", benches.display());
    }
    let mut bodies = Vec::new();
    for path in paths {
        let name = path.file_stem().and_then(|stem| stem.to_str()).context("bench name is not UTF-8")?.to_string();
        let body = fs::read_to_string(&path).with_context(|| format!("{}: cannot read", path.display()))?;
        bodies.push((name, body));
    }
    Ok(bodies)
}

// ---- Writer ---------------------------------------------------------------------

/// Writes DIR/decks/CORNER/ from the benches in benches/bda.
pub fn write(dir: &Path, corner: &Corner, cell: &Cell, nodesets: &[Nodeset]) -> Result<()> {
    write_from(Path::new(BENCH_DIR), dir, corner, cell, nodesets)
}

/// The corner's deck folder, relative to the build folder.
pub fn folder_name(corner: &Corner) -> String {
    format!("decks/{}", corner.name)
}

/// Writes DIR/decks/CORNER/ from the benches in `benches`, replacing the
/// earlier folder whole or leaving it as it was.
pub fn write_from(benches: &Path, dir: &Path, corner: &Corner, cell: &Cell, nodesets: &[Nodeset]) -> Result<()> {
    let name = folder_name(corner);
    let mut stage = Stage::new(dir, &[(name.as_str(), Kind::Folder)])?;
    fill(&stage.folder(&name)?, benches, corner, cell, nodesets)?;
    stage.commit()
}

/// Fills an empty folder with the start-up file, the decks and their scripts.
pub fn fill(folder: &Path, benches: &Path, corner: &Corner, cell: &Cell, nodesets: &[Nodeset]) -> Result<()> {
    let init = spiceinit_text()?;
    let bodies = bench_bodies(benches)?;
    let mut decks = Vec::new();
    for (name, body) in &bodies {
        decks.push((name.clone(), standalone(name, body, corner, cell, NETLIST_FROM_DECK, nodesets)?));
    }

    fs::write(folder.join(".spiceinit"), &init).with_context(|| format!("{}: cannot write .spiceinit", folder.display()))?;
    for (name, deck) in &decks {
        let path = folder.join(format!("{name}.sp"));
        fs::write(&path, deck).with_context(|| format!("{}: cannot write", path.display()))?;
    }
    for (bench, script, _) in POST {
        if decks.iter().any(|(name, _)| name == bench) {
            let source = benches.join(script);
            fs::copy(&source, folder.join(script)).with_context(|| format!("{}: cannot copy", source.display()))?;
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit;

    fn cell() -> Cell {
        Cell { name: "bda".to_string(), pins: vec!["a".to_string()], instances: Vec::new() }
    }

    const BODY: &str = "* title line\nVcc vcc 0 dc {vdd}\nXdut a_p a_n b_p b_n dir vcc 0 bda\n.control\nop\n.endc\n.end\n";

    #[test]
    fn deck_order_title_models_supply_netlist_body() {
        let corner = kit::corner("slow").unwrap();
        let deck = standalone("sp", BODY, &corner, &cell(), "../../bda.spice", &[]).unwrap();
        let lines: Vec<&str> = deck.lines().collect();
        assert_eq!(lines[0], "* title line");
        assert_eq!(lines[1], ".lib cornerMOSlv.lib mos_ss");
        assert_eq!(lines[2], ".lib cornerHBT.lib hbt_wcs");
        assert_eq!(lines[5], ".temp 85");
        assert_eq!(lines[6], ".param vdd=1.2");
        assert_eq!(lines[7], ".include ../../bda.spice");
        assert_eq!(lines[8], "Vcc vcc 0 dc {vdd}");
        assert_eq!(deck.matches(".end\n").count(), 1);
        assert!(deck.ends_with(".endc\n.end\n"));
    }

    #[test]
    fn startup_deck_has_no_nodesets() {
        let corner = kit::corner("typ").unwrap();
        let nodesets = [Nodeset { node: "bias_ct".to_string(), volts: 1.0 }];
        let mut cell = cell();
        cell.instances.push(crate::circuit::Instance {
            name: "RX".to_string(),
            device: crate::circuit::Device::Rppd(crate::devices::Rppd { w: 1.0, l: 2.0, b: 0 }),
            nets: ["bias_ct", "vss", "vss"].iter().map(|net| net.to_string()).collect(),
        });
        let op = standalone("op", BODY, &corner, &cell, "../../bda.spice", &nodesets).unwrap();
        let startup = standalone("startup", BODY, &corner, &cell, "../../bda.spice", &nodesets).unwrap();
        assert!(op.contains(".nodeset"), "{op}");
        assert!(!startup.contains(".nodeset"), "{startup}");
    }

    #[test]
    fn op_deck_calls_its_script() {
        let corner = kit::corner("typ").unwrap();
        let deck = standalone("op", BODY, &corner, &cell(), "../../bda.spice", &[]).unwrap();
        assert!(deck.contains("shell python3 vce.py ../../bda.spice op_fwd.raw op_rev.raw op_fwd.show op_rev.show\nif $shellstatus ne 0\n  quit 1\nend\n"));
        let other = standalone("sp", BODY, &corner, &cell(), "../../bda.spice", &[]).unwrap();
        assert!(!other.contains("shell"));
    }

    #[test]
    fn nodesets_follow_the_netlist_under_the_bench_instance() {
        let corner = kit::corner("typ").unwrap();
        let nodesets = [Nodeset { node: "a".to_string(), volts: 0.5 }];
        let deck = standalone("sp", BODY, &corner, &cell(), "../../bda.spice", &nodesets).unwrap();
        let lines: Vec<&str> = deck.lines().collect();
        assert_eq!(lines[7], ".include ../../bda.spice");
        assert_eq!(lines[9], ".nodeset v(xdut.a)=0.5000");
        assert_eq!(lines[10], "Vcc vcc 0 dc {vdd}");
    }

    #[test]
    fn nodeset_on_an_unknown_net_fails() {
        let corner = kit::corner("typ").unwrap();
        let nodesets = [Nodeset { node: "b".to_string(), volts: 0.5 }];
        assert!(standalone("sp", BODY, &corner, &cell(), "../../bda.spice", &nodesets).is_err());
    }

    #[test]
    fn body_without_title_fails() {
        let corner = kit::corner("typ").unwrap();
        assert!(standalone("sp", ".control\nop\n.endc\n", &corner, &cell(), "x", &[]).is_err());
        assert!(standalone("sp", "", &corner, &cell(), "x", &[]).is_err());
    }

    #[test]
    fn body_without_the_cell_fails() {
        let corner = kit::corner("typ").unwrap();
        let body = "* title\nXdut a b c d e f 0 other\n";
        assert!(standalone("sp", body, &corner, &cell(), "x", &[]).is_err());
    }

    #[test]
    fn body_with_its_own_models_or_temperature_fails() {
        let corner = kit::corner("typ").unwrap();
        for line in [".lib cornerHBT.lib hbt_typ", ".temp 85", ".include other.spice"] {
            let body = format!("* title\n{line}\nXdut a b c d e f 0 bda\n");
            assert!(standalone("sp", &body, &corner, &cell(), "x", &[]).is_err(), "{line}");
        }
    }
}
