// ----------------------------------------------------------------------------
// leaves.rs  Distinct kit devices, drawn by KLayout from the PCells
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;
use std::process::Command;

use anyhow::{bail, Context, Result};
use serde::Deserialize;
use serde_json::json;

use super::geom::{Layer, Rect};
use crate::circuit::Device;
use crate::devices::fmt_um;

pub const LIST_FILE: &str = "leaves.json";
pub const GDS_FILE: &str = "leaves.gds";
pub const SHAPES_FILE: &str = "leaves_shapes.json";

/// One request to the PCell script.
#[derive(Debug, Clone, PartialEq)]
pub struct LeafRequest {
    pub cell: String,
    pub kind: &'static str,
    pub params: Vec<(&'static str, String)>,
}

fn tag(value: f64) -> String {
    fmt_um(value).replace('.', "p")
}

/// The leaf that draws one device (one half for an npn13G2 with m > 1).
pub fn request(device: &Device) -> LeafRequest {
    match device {
        Device::Npn(q) => LeafRequest {
            cell: format!("npn13G2_nx{}", q.nx),
            kind: "npn",
            params: vec![("Nx", q.nx.to_string())],
        },
        Device::Rppd(r) => LeafRequest {
            cell: format!("rppd_w{}_l{}_b{}", tag(r.w), tag(r.l), r.b),
            kind: "rppd",
            params: vec![("w", format!("{}u", fmt_um(r.w))), ("l", format!("{}u", fmt_um(r.l))), ("b", r.b.to_string())],
        },
        Device::Cmim(c) => LeafRequest {
            cell: format!("cmim_w{}_l{}", tag(c.w), tag(c.l)),
            kind: "cmim",
            params: vec![("w", format!("{}u", fmt_um(c.w))), ("l", format!("{}u", fmt_um(c.l)))],
        },
        Device::Nmos(m) | Device::Pmos(m) => {
            let kind = if matches!(device, Device::Nmos(_)) { "nmos" } else { "pmos" };
            LeafRequest {
                cell: format!("{kind}_w{}_l{}_ng{}", tag(m.w), tag(m.l), m.ng),
                kind,
                params: vec![("w", format!("{}u", fmt_um(m.w))), ("l", format!("{}u", fmt_um(m.l))), ("ng", m.ng.to_string())],
            }
        }
    }
}

pub fn requests_json(requests: &[LeafRequest]) -> String {
    let leaves: Vec<_> = requests
        .iter()
        .map(|r| {
            let params: serde_json::Map<String, serde_json::Value> = r
                .params
                .iter()
                .map(|(k, v)| {
                    let value = if *k == "Nx" { json!(v.parse::<i64>().unwrap_or(1)) } else { json!(v) };
                    (k.to_string(), value)
                })
                .collect();
            json!({"cell": r.cell, "kind": r.kind, "params": params})
        })
        .collect();
    serde_json::to_string_pretty(&json!({ "leaves": leaves })).expect("leaf list serialises")
}

// ---- Shapes report ----------------------------------------------------------

#[derive(Debug, Deserialize)]
struct RawShape {
    layer: i16,
    datatype: i16,
    #[serde(rename = "box")]
    rect: Vec<i64>,
}

#[derive(Debug, Deserialize)]
struct RawCell {
    kind: String,
    bbox: Vec<i64>,
    terminals: BTreeMap<String, Vec<RawShape>>,
    metal: Vec<RawShape>,
}

#[derive(Debug, Deserialize)]
struct RawReport {
    cells: BTreeMap<String, RawCell>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// Outline and terminals of one leaf in its own frame (nm).
#[derive(Debug, Clone, PartialEq)]
pub struct Leaf {
    pub kind: String,
    pub bbox: Rect,
    pub terminals: BTreeMap<String, Vec<Shape>>,
    /// Routing-layer shapes that belong to no terminal.
    pub loose_metal: Vec<Shape>,
}

fn shape(raw: &RawShape, cell: &str) -> Result<Shape> {
    let rect = Rect::from_list(&raw.rect).with_context(|| format!("{cell}: a box needs four numbers"))?;
    Ok(Shape { layer: (raw.layer, raw.datatype), rect })
}

/// Reads leaves_shapes.json; every requested cell must be present with its terminals.
pub fn parse_shapes(text: &str, requests: &[LeafRequest]) -> Result<BTreeMap<String, Leaf>> {
    let report: RawReport = serde_json::from_str(text).context("leaf shapes report is not valid JSON")?;
    let mut leaves = BTreeMap::new();
    for request in requests {
        let raw = report.cells.get(&request.cell).with_context(|| format!("leaf {} is missing from the shapes report", request.cell))?;
        let bbox = Rect::from_list(&raw.bbox).with_context(|| format!("{}: bbox needs four numbers", request.cell))?;
        let expected: &[&str] = match request.kind {
            "npn" => &["c", "b", "e"],
            "rppd" => &["1", "2"],
            "cmim" => &["plus", "minus"],
            _ => &["d", "g", "s", "b"],
        };
        let mut terminals = BTreeMap::new();
        for name in expected {
            let shapes = raw.terminals.get(*name).with_context(|| format!("{}: terminal {name} is missing", request.cell))?;
            if shapes.is_empty() {
                bail!("{}: terminal {name} has no shape", request.cell);
            }
            let shapes = shapes.iter().map(|s| shape(s, &request.cell)).collect::<Result<Vec<_>>>()?;
            terminals.insert(name.to_string(), shapes);
        }
        let all_terminal: Vec<&Shape> = terminals.values().flatten().collect();
        let mut loose_metal = Vec::new();
        for raw_shape in &raw.metal {
            let s = shape(raw_shape, &request.cell)?;
            if !all_terminal.iter().any(|t| t.layer == s.layer && t.rect.contains(&s.rect)) {
                loose_metal.push(s);
            }
        }
        if raw.kind != request.kind {
            bail!("{}: shapes report says kind {} for a {} request", request.cell, raw.kind, request.kind);
        }
        leaves.insert(request.cell.clone(), Leaf { kind: raw.kind.clone(), bbox, terminals, loose_metal });
    }
    Ok(leaves)
}

// ---- KLayout run ------------------------------------------------------------

/// Draws the leaves into DIR/leaves.gds and DIR/leaves_shapes.json.
pub fn draw(dir: &Path, requests: &[LeafRequest]) -> Result<BTreeMap<String, Leaf>> {
    let script = Path::new("scripts/leaves.py");
    if !script.is_file() {
        bail!("{}: not found (run bitwain from the project root)", script.display());
    }
    let pdk_root = std::env::var("PDK_ROOT").context("PDK_ROOT is not set")?;
    let klayout_path = Path::new(&pdk_root).join("ihp-sg13g2/libs.tech/klayout");
    if !klayout_path.is_dir() {
        bail!("{}: the kit's KLayout folder is missing", klayout_path.display());
    }

    let list = dir.join(LIST_FILE);
    let gds = dir.join(GDS_FILE);
    let shapes = dir.join(SHAPES_FILE);
    std::fs::write(&list, requests_json(requests)).with_context(|| format!("{}: cannot write", list.display()))?;
    let _ = std::fs::remove_file(&shapes);

    // The kit's PCell library writes its generated *_code.py files into the kit
    // folder while it loads, so two KLayout runs at once can read a half-written
    // one. Runs of this tool take turns on one lock file.
    let lock_path = std::env::temp_dir().join("bitwain-sg13g2-pcells.lock");
    let lock = std::fs::File::create(&lock_path).with_context(|| format!("{}: cannot open the lock file", lock_path.display()))?;
    lock.lock().with_context(|| format!("{}: cannot take the lock", lock_path.display()))?;

    let output = Command::new("klayout")
        .env("KLAYOUT_PATH", &klayout_path)
        .arg("-zz")
        .arg("-r")
        .arg(script)
        .arg("-rd")
        .arg(format!("leaves={}", list.display()))
        .arg("-rd")
        .arg(format!("gds={}", gds.display()))
        .arg("-rd")
        .arg(format!("shapes={}", shapes.display()))
        .output()
        .context("klayout could not be started (is it installed and on PATH?)")?;
    if !output.status.success() {
        bail!(
            "klayout exited with {} while drawing the leaves:\n{}",
            output.status,
            String::from_utf8_lossy(&output.stderr).trim_end()
        );
    }
    let text = std::fs::read_to_string(&shapes).with_context(|| format!("{}: klayout wrote no shapes report", shapes.display()))?;
    parse_shapes(&text, requests)
}
