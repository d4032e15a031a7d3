// ----------------------------------------------------------------------------
// design.rs  Typed BDA design as written to design.toml
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::devices::{CapCmim, LvNmos, LvPmos, Mos, Npn13G2, RangeError, Rppd};

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Design {
    pub block: String,
    pub kit: String,
    pub spec: String,
    pub core: Core,
    pub bias: Bias,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub routes: Option<Routes>,
    #[serde(default, skip_serializing_if = "BTreeMap::is_empty")]
    pub predicted: BTreeMap<String, Predicted>,
}

/// Resistance budgets of the RF routes (ohm), each between two sets of device
/// pins, and wire capacitance budgets of the port and base nodes (fF). The
/// port node is the collector strips of the halves on a port.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Routes {
    /// port pin to the port node
    pub port_pin_ohm: f64,
    /// port node to the port plate of its Cc
    pub port_cc_ohm: f64,
    /// port node to its Cn plate
    pub port_cn_ohm: f64,
    /// port node to its RF terminal
    pub port_rf_ohm: f64,
    /// port node to its RL terminal
    pub port_rl_ohm: f64,
    /// base plate of a Cc to the base strips of its device
    pub base_cc_ohm: f64,
    /// base terminal of an Rb to the base strips of its device
    pub base_rb_ohm: f64,
    /// emitter strips of one device to those of the other device of its pair
    /// (to its RE terminal where RE is kept)
    pub emitter_ohm: f64,
    /// total wire capacitance of each port net
    pub port_node_ff: f64,
    /// total wire capacitance of each base net of the core
    pub base_node_ff: f64,
}

impl Routes {
    /// The schematic: no resistance in any route and no wire capacitance.
    pub const ZERO: Routes = Routes {
        port_pin_ohm: 0.0,
        port_cc_ohm: 0.0,
        port_cn_ohm: 0.0,
        port_rf_ohm: 0.0,
        port_rl_ohm: 0.0,
        base_cc_ohm: 0.0,
        base_rb_ohm: 0.0,
        emitter_ohm: 0.0,
        port_node_ff: 0.0,
        base_node_ff: 0.0,
    };
}

/// Figures that `size` predicts at one corner, for comparison with ngspice.
/// Gain and input resistance are differential, at the centre frequency.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Predicted {
    pub gm_s: f64,
    pub tail_ma: f64,
    pub idd_ma: f64,
    pub cbc_ff: f64,
    pub gain_db: f64,
    pub rl_in_db: f64,
    pub rin_ohm: f64,
    pub nf_db: f64,
}

/// Amplifier core: the two anti-parallel pairs and their passive network.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Core {
    pub q: Npn13G2,
    pub rl: Rppd,
    pub rf: Rppd,
    pub rb: Rppd,
    pub rcm: Rppd,
    pub cc: CapCmim,
    pub cn: CapCmim,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub re: Option<Rppd>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub rx: Option<Rppd>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub cx: Option<CapCmim>,
    pub m_tail: LvNmos,
}

/// Bias: PTAT reference with its start-up, switched tail mirrors, and the
/// replica of one half that drives bias_ct.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Bias {
    pub q_ptat_a: Npn13G2,
    pub q_ptat_b: Npn13G2,
    pub r_ptat: Rppd,
    pub p_mirror: LvPmos,
    pub p_ref: LvPmos,
    pub p_drive: LvPmos,
    pub m_ref: LvNmos,
    pub q_rep: Npn13G2,
    pub r_rep: Rppd,
    pub start_load: LvPmos,
    pub start_pull: LvNmos,
    pub start_sense: LvNmos,
    pub m_pass: LvNmos,
    pub m_off: LvNmos,
    pub m_hold: LvPmos,
    pub inv_n: LvNmos,
    pub inv_p: LvPmos,
}

impl Design {
    pub fn validate(&self) -> Result<(), RangeError> {
        let core = &self.core;
        core.q.validate()?;
        for r in [&core.rl, &core.rf, &core.rb, &core.rcm] {
            r.validate()?;
        }
        core.cc.validate()?;
        core.cn.validate()?;
        if let Some(re) = &core.re {
            re.validate()?;
        }
        if let Some(rx) = &core.rx {
            rx.validate()?;
        }
        if let Some(cx) = &core.cx {
            cx.validate()?;
        }
        core.m_tail.validate(Mos::NMOS_KIT_NAME)?;

        let bias = &self.bias;
        for r in [&bias.r_ptat, &bias.r_rep] {
            r.validate()?;
        }
        for q in [&bias.q_ptat_a, &bias.q_ptat_b, &bias.q_rep] {
            q.validate()?;
        }
        for m in [&bias.m_ref, &bias.start_pull, &bias.start_sense, &bias.m_pass, &bias.m_off, &bias.inv_n] {
            m.validate(Mos::NMOS_KIT_NAME)?;
        }
        for m in [&bias.p_mirror, &bias.p_ref, &bias.p_drive, &bias.start_load, &bias.m_hold, &bias.inv_p] {
            m.validate(Mos::PMOS_KIT_NAME)?;
        }
        Ok(())
    }

    /// Reads DIR/design.toml and checks its block, kit, route budgets and
    /// every device against its range.
    pub fn load(dir: &Path) -> Result<Design> {
        let path = dir.join("design.toml");
        if !path.is_file() {
            bail!("{}: no such build file (run `bitwain size` first)", path.display());
        }
        let text = std::fs::read_to_string(&path).with_context(|| format!("{}: cannot read", path.display()))?;
        let design: Design = toml::from_str(&text).with_context(|| format!("{}: malformed design file", path.display()))?;
        if !crate::spec::KINDS.contains(&design.block.as_str()) {
            bail!("{}: block {:?} is not built by bitwain (only {})", path.display(), design.block, crate::spec::KINDS.join(", "));
        }
        if design.kit != crate::kit::KIT {
            bail!("{}: kit {:?} is not supported (only {})", path.display(), design.kit, crate::kit::KIT);
        }

        // The route report and the route bench rank routes and nodes by their
        // share of the budget, and a zero, negative or NaN budget would rank the
        // worst as the best.
        if let Some(routes) = &design.routes {
            for route in crate::size::Route::ALL {
                let ohm = route.of(routes);
                if !(ohm.is_finite() && ohm > 0.0) {
                    bail!("{}: routes.{} = {ohm} is not a finite budget above 0 ohm", path.display(), route.key());
                }
            }
            for node in crate::size::NodeCap::ALL {
                let ff = node.of(routes);
                if !(ff.is_finite() && ff > 0.0) {
                    bail!("{}: routes.{} = {ff} is not a finite budget above 0 fF", path.display(), node.key());
                }
            }
        }

        for corner in design.predicted.keys() {
            crate::kit::corner(corner).with_context(|| format!("{}: [predicted.{corner}]", path.display()))?;
        }
        design.validate().with_context(|| format!("{}: device out of range", path.display()))?;
        Ok(design)
    }

    pub fn to_toml(&self) -> Result<String> {
        Ok(toml::to_string_pretty(self)?)
    }
}
