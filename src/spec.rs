// ----------------------------------------------------------------------------
// spec.rs  Block specification file
// ----------------------------------------------------------------------------

use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Spec {
    pub kind: String,
    pub band: Band,
    pub ports: Ports,
    pub supply: Supply,
    pub targets: Targets,
    pub sizing: Sizing,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Band {
    pub low_ghz: f64,
    pub high_ghz: f64,
    pub centre_ghz: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Ports {
    pub z_diff_ohm: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Supply {
    pub vcc_v: f64,
    pub budget_ma: f64,
}

/// Limits of the specification table that sizing must respect.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Targets {
    pub gain_min_db: f64,
    pub return_loss_min_db: f64,
    pub nf_max_db: f64,
    pub mu_min: f64,
    pub gain_delta_max_db: f64,
    pub vce_on_min_v: f64,
    pub vce_max_v: f64,
}

/// Aims of the hand sizing, on the schematic at one corner.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sizing {
    pub corner: String,
    pub gain_min_db: f64,
    pub return_loss_min_db: f64,
    pub vce_on_min_v: f64,
    pub current_margin_ma: f64,
}

pub const KINDS: [&str; 1] = ["bda"];

impl Spec {
    /// Reads and checks a specification file; every error names the file.
    pub fn load(path: &Path) -> Result<Spec> {
        if !path.is_file() {
            bail!("{}: no such specification file", path.display());
        }
        let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read", path.display()))?;
        Spec::parse(&text).with_context(|| format!("{}: malformed specification", path.display()))
    }

    pub fn parse(text: &str) -> Result<Spec> {
        let spec: Spec = toml::from_str(text)?;
        spec.check()?;
        Ok(spec)
    }

    fn check(&self) -> Result<()> {
        if !KINDS.contains(&self.kind.as_str()) {
            bail!("kind {:?} is not a known block (known: {})", self.kind, KINDS.join(", "));
        }
        let band = &self.band;
        positive("band.low_ghz", band.low_ghz)?;
        if !(band.low_ghz < band.centre_ghz && band.centre_ghz < band.high_ghz) {
            bail!(
                "band.centre_ghz = {} must lie between band.low_ghz = {} and band.high_ghz = {}",
                band.centre_ghz,
                band.low_ghz,
                band.high_ghz
            );
        }
        positive("ports.z_diff_ohm", self.ports.z_diff_ohm)?;
        positive("supply.vcc_v", self.supply.vcc_v)?;
        positive("supply.budget_ma", self.supply.budget_ma)?;
        let targets = &self.targets;
        positive("targets.nf_max_db", targets.nf_max_db)?;
        positive("targets.mu_min", targets.mu_min)?;
        positive("targets.vce_on_min_v", targets.vce_on_min_v)?;
        if targets.vce_max_v <= targets.vce_on_min_v {
            bail!("targets.vce_max_v = {} must exceed targets.vce_on_min_v = {}", targets.vce_max_v, targets.vce_on_min_v);
        }
        let sizing = &self.sizing;
        crate::kit::corner(&sizing.corner).context("sizing.corner")?;
        if sizing.gain_min_db < targets.gain_min_db {
            bail!("sizing.gain_min_db = {} is below targets.gain_min_db = {}", sizing.gain_min_db, targets.gain_min_db);
        }
        if sizing.return_loss_min_db < targets.return_loss_min_db {
            bail!(
                "sizing.return_loss_min_db = {} is below targets.return_loss_min_db = {}",
                sizing.return_loss_min_db,
                targets.return_loss_min_db
            );
        }
        if sizing.vce_on_min_v < targets.vce_on_min_v {
            bail!("sizing.vce_on_min_v = {} is below targets.vce_on_min_v = {}", sizing.vce_on_min_v, targets.vce_on_min_v);
        }
        if !(sizing.current_margin_ma >= 0.0 && sizing.current_margin_ma < self.supply.budget_ma) {
            bail!("sizing.current_margin_ma = {} must lie between 0 and supply.budget_ma", sizing.current_margin_ma);
        }
        Ok(())
    }

    /// Port reference of one side of the differential half circuit.
    pub fn z_side(&self) -> f64 {
        self.ports.z_diff_ohm / 2.0
    }
}

fn positive(name: &str, value: f64) -> Result<()> {
    if !(value.is_finite() && value > 0.0) {
        bail!("{name} = {value} must be a positive number");
    }
    Ok(())
}
