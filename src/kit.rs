// ----------------------------------------------------------------------------
// kit.rs  Process kit name and the corner table
// ----------------------------------------------------------------------------

use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

pub const KIT: &str = "ihp-sg13g2";

pub fn check_kit(name: &str) -> Result<()> {
    if name != KIT {
        bail!("kit {name:?} is not supported: bitwain sizes for {KIT} only");
    }
    Ok(())
}

/// One simulation condition: process, resistor, capacitor and HBT libraries, temperature, supply.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub res: String,
    pub cap: String,
    pub hbt: String,
    pub temp: f64,
    pub vdd: f64,
}

// ---- Corners and crossings --------------------------------------------------
//  name               process  res   cap   hbt   temp   vdd
const TABLE: [(&str, &str, &str, &str, &str, f64, f64); 7] = [
    ("typ",               "tt", "typ", "typ", "typ",  27.0, 1.20),
    ("slow",              "ss", "wcs", "wcs", "wcs",  85.0, 1.20),
    ("fast",              "ff", "bcs", "bcs", "bcs", -40.0, 1.20),
    ("slow_cold",         "ss", "wcs", "wcs", "wcs", -40.0, 1.14),
    ("fast_hot_low",      "ff", "bcs", "bcs", "bcs",  85.0, 1.14),
    ("res_low_hbt_slow",  "ss", "bcs", "bcs", "wcs",  85.0, 1.20),
    ("res_high_hbt_fast", "ff", "wcs", "wcs", "bcs", -40.0, 1.20),
];

pub const MAIN_CORNERS: [&str; 3] = ["typ", "slow", "fast"];

/// Supply of the main corners, which all share one value.
pub fn main_supply() -> Result<f64> {
    let supplies: Vec<f64> = MAIN_CORNERS.iter().map(|name| corner(name).map(|c| c.vdd)).collect::<Result<_>>()?;
    if supplies.iter().any(|&vdd| vdd != supplies[0]) {
        bail!("the main corners {} differ in supply", MAIN_CORNERS.join(", "));
    }
    Ok(supplies[0])
}

pub fn corner_names() -> Vec<&'static str> {
    TABLE.iter().map(|row| row.0).collect()
}

pub fn corner(name: &str) -> Result<Corner> {
    match TABLE.iter().find(|row| row.0 == name) {
        Some(&(name, process, res, cap, hbt, temp, vdd)) => Ok(Corner {
            name: name.to_string(),
            process: process.to_string(),
            res: res.to_string(),
            cap: cap.to_string(),
            hbt: hbt.to_string(),
            temp,
            vdd,
        }),
        None => bail!("unknown corner {name:?} (known: {})", corner_names().join(", ")),
    }
}

impl Corner {
    /// The kit's corner library lines for ngspice.
    pub fn lib_lines(&self) -> String {
        format!(
            ".lib cornerMOSlv.lib mos_{}\n.lib cornerHBT.lib hbt_{}\n.lib cornerRES.lib res_{}\n.lib cornerCAP.lib cap_{}\n",
            self.process, self.hbt, self.res, self.cap
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn nokit_is_refused() {
        assert!(check_kit("nokit").is_err());
        assert!(check_kit(KIT).is_ok());
    }

    #[test]
    fn unknown_corner_is_refused() {
        assert!(corner("tepid").is_err());
        assert_eq!(corner("slow").unwrap().temp, 85.0);
        assert_eq!(corner("fast_hot_low").unwrap().vdd, 1.14);
    }

    #[test]
    fn main_supply_is_that_of_every_main_corner() {
        assert_eq!(main_supply().unwrap(), 1.2);
        for name in MAIN_CORNERS {
            assert_eq!(corner(name).unwrap().vdd, main_supply().unwrap(), "{name}");
        }
    }
}
