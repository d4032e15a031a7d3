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

/// Band edges and centre of the sp and noise benches (low, centre, high).
pub const BENCH_BAND_GHZ: (f64, f64, f64) = (1.0, 2.4, 3.0);

/// Differential port impedance of the sp and noise benches.
pub const BENCH_Z_DIFF_OHM: f64 = 100.0;

impl Spec {
    /// Reads and checks a specification file; every error names the file.
    pub fn load(path: &Path) -> Result<Spec> {
        match std::fs::metadata(path) {
            Ok(meta) if meta.is_file() => {}
            Ok(meta) if meta.is_dir() => bail!("{}: is a folder, not a specification file", path.display()),
            Ok(_) => bail!("{}: is not a regular file", path.display()),
            Err(error) if error.kind() == std::io::ErrorKind::NotFound => bail!("{}: no such specification file", path.display()),
            Err(error) => return Err(error).with_context(|| format!("{}: cannot be read", path.display())),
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
        let (band, supply, targets, sizing) = (&self.band, &self.supply, &self.targets, &self.sizing);

        // Single fields. The mu row asks for mu above 1, so a floor below 1 is
        // refused.
        //  field                          value                          rule
        let table = [
            ("band.low_ghz",               band.low_ghz,                  Rule::Positive),
            ("band.centre_ghz",            band.centre_ghz,               Rule::Finite),
            ("band.high_ghz",              band.high_ghz,                 Rule::Finite),
            ("ports.z_diff_ohm",           self.ports.z_diff_ohm,         Rule::Positive),
            ("supply.vcc_v",               supply.vcc_v,                  Rule::Finite),
            ("supply.budget_ma",           supply.budget_ma,              Rule::Positive),
            ("targets.gain_min_db",        targets.gain_min_db,           Rule::Positive),
            ("targets.return_loss_min_db", targets.return_loss_min_db,    Rule::Positive),
            ("targets.nf_max_db",          targets.nf_max_db,             Rule::Positive),
            ("targets.mu_min",             targets.mu_min,                Rule::AtLeast(1.0)),
            ("targets.gain_delta_max_db",  targets.gain_delta_max_db,     Rule::AtLeast(0.0)),
            ("targets.vce_on_min_v",       targets.vce_on_min_v,          Rule::Positive),
            ("targets.vce_max_v",          targets.vce_max_v,             Rule::Finite),
            ("sizing.gain_min_db",         sizing.gain_min_db,            Rule::Finite),
            ("sizing.return_loss_min_db",  sizing.return_loss_min_db,     Rule::Finite),
            ("sizing.vce_on_min_v",        sizing.vce_on_min_v,           Rule::Finite),
            ("sizing.current_margin_ma",   sizing.current_margin_ma,      Rule::AtLeast(0.0)),
        ];
        for (name, value, rule) in table {
            rule.check(name, value)?;
        }

        // Band and ports. The benches take gain and noise at the centre,
        // return loss over the band and 100 ohm ports, so a spec that differs
        // would be sized for figures that no bench measures.
        let bench = [
            ("band.low_ghz",     band.low_ghz,          BENCH_BAND_GHZ.0, "GHz"),
            ("band.centre_ghz",  band.centre_ghz,       BENCH_BAND_GHZ.1, "GHz"),
            ("band.high_ghz",    band.high_ghz,         BENCH_BAND_GHZ.2, "GHz"),
            ("ports.z_diff_ohm", self.ports.z_diff_ohm, BENCH_Z_DIFF_OHM, "ohm"),
        ];
        for (name, value, taken, unit) in bench {
            if value != taken {
                bail!("{name} = {value} {unit} is not the benches' {taken} {unit}");
            }
        }

        // Supply. The sizer and every bench run at the supply of the kit's
        // main corners, so another value is refused rather than ignored.
        let kit_supply = crate::kit::main_supply()?;
        if supply.vcc_v != kit_supply {
            bail!("supply.vcc_v = {} V is not the supply of the kit's main corners, {kit_supply} V", supply.vcc_v);
        }
        if sizing.current_margin_ma >= supply.budget_ma {
            bail!(
                "sizing.current_margin_ma = {} must lie below supply.budget_ma = {}",
                sizing.current_margin_ma,
                supply.budget_ma
            );
        }

        // targets
        if targets.vce_max_v <= targets.vce_on_min_v {
            bail!("targets.vce_max_v = {} must exceed targets.vce_on_min_v = {}", targets.vce_max_v, targets.vce_on_min_v);
        }

        // sizing aims
        if !crate::kit::MAIN_CORNERS.contains(&sizing.corner.as_str()) {
            crate::kit::corner(&sizing.corner).context("sizing.corner")?;
            bail!(
                "sizing.corner = {:?} is a crossing, not one of the main corners ({})",
                sizing.corner,
                crate::kit::MAIN_CORNERS.join(", ")
            );
        }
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
        if sizing.vce_on_min_v >= targets.vce_max_v {
            bail!("sizing.vce_on_min_v = {} must lie below targets.vce_max_v = {}", sizing.vce_on_min_v, targets.vce_max_v);
        }
        Ok(())
    }

    /// Port reference of one side of the differential half circuit.
    pub fn z_side(&self) -> f64 {
        self.ports.z_diff_ohm / 2.0
    }
}

/// Range of one number of the file.
#[derive(Debug, Clone, Copy)]
enum Rule {
    Finite,
    Positive,
    AtLeast(f64),
}

impl Rule {
    fn check(self, name: &str, value: f64) -> Result<()> {
        if !value.is_finite() {
            bail!("{name} = {value} is not a finite number");
        }
        match self {
            Rule::Finite => {}
            Rule::Positive if value <= 0.0 => bail!("{name} = {value} must be above 0"),
            Rule::AtLeast(floor) if value < floor => bail!("{name} = {value} must be at least {floor}"),
            Rule::Positive | Rule::AtLeast(_) => {}
        }
        Ok(())
    }
}
