// ----------------------------------------------------------------------------
// devices.rs  Typed SG13G2 devices with kit names and ranges
// ----------------------------------------------------------------------------

use serde::{Deserialize, Serialize};
use thiserror::Error;

#[derive(Debug, Error, PartialEq)]
#[error("{device} {param} = {value} is outside its range {min} to {max}")]
pub struct RangeError {
    pub device: &'static str,
    pub param: &'static str,
    pub value: f64,
    pub min: f64,
    pub max: f64,
}

fn within(device: &'static str, param: &'static str, value: f64, min: f64, max: f64) -> Result<(), RangeError> {
    if value.is_finite() && value >= min && value <= max {
        Ok(())
    } else {
        Err(RangeError { device, param, value, min, max })
    }
}

// ---- npn13G2 ----------------------------------------------------------------

/// One HBT of the kit, `m` equal halves of `nx` emitters each.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Npn13G2 {
    pub nx: u32,
    pub m: u32,
}

impl Npn13G2 {
    pub const KIT_NAME: &'static str = "npn13G2";
    pub const NX_MIN: u32 = 1;
    pub const NX_MAX: u32 = 10;
    pub const M_MAX: u32 = 16;
    /// Node of the VBIC self-heating network inside the kit's subcircuit
    pub const THERMAL_NODE: &'static str = "t";

    pub fn validate(&self) -> Result<(), RangeError> {
        within(Self::KIT_NAME, "nx", self.nx as f64, Self::NX_MIN as f64, Self::NX_MAX as f64)?;
        within(Self::KIT_NAME, "m", self.m as f64, 1.0, Self::M_MAX as f64)
    }

    pub fn spice_params(&self) -> String {
        format!("Nx={} m={}", self.nx, self.m)
    }
}

// ---- rppd -------------------------------------------------------------------

/// Unsalicided p+ poly resistor; w and l in um, b bends.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Rppd {
    pub w: f64,
    pub l: f64,
    #[serde(default)]
    pub b: u32,
}

impl Rppd {
    pub const KIT_NAME: &'static str = "rppd";
    pub const W_MIN: f64 = 0.5;
    pub const W_MAX: f64 = 20.0;
    pub const L_MIN: f64 = 0.5;
    pub const L_MAX: f64 = 200.0;
    pub const B_MAX: u32 = 20;

    pub fn validate(&self) -> Result<(), RangeError> {
        within(Self::KIT_NAME, "w", self.w, Self::W_MIN, Self::W_MAX)?;
        within(Self::KIT_NAME, "l", self.l, Self::L_MIN, Self::L_MAX)?;
        within(Self::KIT_NAME, "b", self.b as f64, 0.0, Self::B_MAX as f64)
    }

    pub fn spice_params(&self) -> String {
        format!("w={}u l={}u b={}", fmt_um(self.w), fmt_um(self.l), self.b)
    }
}

// ---- cap_cmim ---------------------------------------------------------------

/// MIM capacitor; w and l in um.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CapCmim {
    pub w: f64,
    pub l: f64,
}

impl CapCmim {
    pub const KIT_NAME: &'static str = "cap_cmim";
    pub const SIDE_MIN: f64 = 1.14;
    pub const SIDE_MAX: f64 = 75.0;

    pub fn validate(&self) -> Result<(), RangeError> {
        within(Self::KIT_NAME, "w", self.w, Self::SIDE_MIN, Self::SIDE_MAX)?;
        within(Self::KIT_NAME, "l", self.l, Self::SIDE_MIN, Self::SIDE_MAX)
    }

    pub fn spice_params(&self) -> String {
        format!("w={}u l={}u", fmt_um(self.w), fmt_um(self.l))
    }
}

// ---- MOS --------------------------------------------------------------------

/// Thin-oxide MOS; w is the total width in um over ng fingers, l in um.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Mos {
    pub w: f64,
    pub l: f64,
    pub ng: u32,
}

pub type LvNmos = Mos;
pub type LvPmos = Mos;

impl Mos {
    pub const NMOS_KIT_NAME: &'static str = "sg13_lv_nmos";
    pub const PMOS_KIT_NAME: &'static str = "sg13_lv_pmos";
    pub const FINGER_W_MIN: f64 = 0.15;
    pub const FINGER_W_MAX: f64 = 10.0;
    pub const L_MIN: f64 = 0.13;
    pub const L_MAX: f64 = 10.0;
    pub const NG_MAX: u32 = 100;

    pub fn validate(&self, kit_name: &'static str) -> Result<(), RangeError> {
        within(kit_name, "ng", self.ng as f64, 1.0, Self::NG_MAX as f64)?;
        within(kit_name, "w/ng", self.w / self.ng.max(1) as f64, Self::FINGER_W_MIN, Self::FINGER_W_MAX)?;
        within(kit_name, "l", self.l, Self::L_MIN, Self::L_MAX)
    }

    pub fn spice_params(&self) -> String {
        format!("w={}u l={}u ng={}", fmt_um(self.w), fmt_um(self.l), self.ng)
    }
}

/// A length in um, rounded to the 5 nm grid, without trailing zeros.
pub fn fmt_um(value: f64) -> String {
    let snapped = (value * 200.0).round() / 200.0;
    let text = format!("{:.3}", snapped);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn npn_nx_just_past_range() {
        assert!(Npn13G2 { nx: 10, m: 2 }.validate().is_ok());
        assert!(Npn13G2 { nx: 11, m: 2 }.validate().is_err());
        assert!(Npn13G2 { nx: 0, m: 2 }.validate().is_err());
    }

    #[test]
    fn rppd_width_just_past_range() {
        assert!(Rppd { w: 0.5, l: 2.0, b: 0 }.validate().is_ok());
        assert!(Rppd { w: 0.495, l: 2.0, b: 0 }.validate().is_err());
        assert!(Rppd { w: 20.005, l: 2.0, b: 0 }.validate().is_err());
        assert!(Rppd { w: 1.0, l: 200.005, b: 0 }.validate().is_err());
    }

    #[test]
    fn cmim_side_just_past_range() {
        assert!(CapCmim { w: 1.14, l: 75.0 }.validate().is_ok());
        assert!(CapCmim { w: 1.13, l: 10.0 }.validate().is_err());
        assert!(CapCmim { w: 10.0, l: 75.01 }.validate().is_err());
    }

    #[test]
    fn mos_finger_and_length_just_past_range() {
        let kit = Mos::NMOS_KIT_NAME;
        assert!(Mos { w: 10.0, l: 0.13, ng: 1 }.validate(kit).is_ok());
        assert!(Mos { w: 10.01, l: 0.13, ng: 1 }.validate(kit).is_err());
        assert!(Mos { w: 1.0, l: 0.125, ng: 1 }.validate(kit).is_err());
        assert!(Mos { w: 1.0, l: 0.13, ng: 0 }.validate(kit).is_err());
        assert!(Mos { w: 1000.0, l: 0.13, ng: 100 }.validate(kit).is_ok());
        assert!(Mos { w: 1010.0, l: 0.13, ng: 101 }.validate(kit).is_err());
    }

    #[test]
    fn nan_is_out_of_range() {
        assert!(Rppd { w: f64::NAN, l: 2.0, b: 0 }.validate().is_err());
    }

    #[test]
    fn um_format() {
        assert_eq!(fmt_um(2.0), "2");
        assert_eq!(fmt_um(0.5), "0.5");
        assert_eq!(fmt_um(12.3456), "12.345");
    }
}
