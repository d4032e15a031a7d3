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

// ---- Single overrides -------------------------------------------------------

pub const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];
pub const LIBRARY_CORNERS: [&str; 3] = ["typ", "bcs", "wcs"];

// The npn13G2 card (sg13g2_hbt_mod.lib) is stated for -40 to 125 C, and the
// lv MOS cards state no range. The sg13_lv_nmos fit that starts the decks has
// no row above 85 C, so the option stops there.
pub const TEMP_RANGE: (f64, f64) = (-40.0, 85.0);
pub const TEMP_STEPS_PER_C: f64 = 10.0;

// The upper end is the largest drain-source voltage of the lv MOS cards
// (cornerMOSlv.lib). Below the least VCE of the npn13G2 card, 0.4 V, no HBT
// across the supply can be inside its model range.
pub const VDD_RANGE: (f64, f64) = (0.4, 1.5);
pub const VDD_STEPS_PER_V: f64 = 1000.0;

/// Changes to single fields of a named corner, as typed on the command line.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Overrides {
    pub process: Option<String>,
    pub res: Option<String>,
    pub cap: Option<String>,
    pub hbt: Option<String>,
    pub temp: Option<String>,
    pub vdd: Option<String>,
}

fn choice(option: &str, value: &str, known: &[&str]) -> Result<String> {
    if !known.contains(&value) {
        bail!("--{option} {value:?} is not one of {}", known.join(", "));
    }
    Ok(value.to_string())
}

/// A number inside `range` on a grid of `per_unit` steps to the unit, with -0
/// read as 0. The grid keeps the deck folder names short.
fn quantity(option: &str, value: &str, range: (f64, f64), per_unit: f64, unit: &str) -> Result<f64> {
    let Ok(number) = value.parse::<f64>() else {
        bail!("--{option} {value:?} is not a number");
    };
    if !number.is_finite() {
        bail!("--{option} {value:?} is not a finite number");
    }
    let (low, high) = range;
    if number < low || number > high {
        bail!("--{option} {value} is outside {low} to {high} {unit}");
    }
    let steps = number * per_unit;
    if (steps - steps.round()).abs() > 1e-6 {
        bail!("--{option} {value} is finer than {} {unit}", 1.0 / per_unit);
    }
    Ok(steps.round() / per_unit + 0.0)
}

impl Overrides {
    /// The base corner with every given field replaced. A changed field adds
    /// FIELD_VALUE to the name, in the order process, res, cap, hbt, temp,
    /// vdd. A value equal to the base's own changes nothing and is left out.
    pub fn apply(&self, base: &Corner) -> Result<Corner> {
        let mut corner = base.clone();
        let mut parts: Vec<String> = Vec::new();

        // library fields
        let libraries = [
            ("process", &self.process, &PROCESSES[..], &mut corner.process),
            ("res", &self.res, &LIBRARY_CORNERS[..], &mut corner.res),
            ("cap", &self.cap, &LIBRARY_CORNERS[..], &mut corner.cap),
            ("hbt", &self.hbt, &LIBRARY_CORNERS[..], &mut corner.hbt),
        ];
        for (option, given, known, field) in libraries {
            if let Some(value) = given {
                let value = choice(option, value, known)?;
                if value != *field {
                    parts.push(format!("{option}_{value}"));
                    *field = value;
                }
            }
        }

        // temperature and supply
        let quantities = [
            ("temp", &self.temp, TEMP_RANGE, TEMP_STEPS_PER_C, "C", &mut corner.temp),
            ("vdd", &self.vdd, VDD_RANGE, VDD_STEPS_PER_V, "V", &mut corner.vdd),
        ];
        for (option, given, range, per_unit, unit, field) in quantities {
            if let Some(value) = given {
                let value = quantity(option, value, range, per_unit, unit)?;
                if value != *field {
                    parts.push(format!("{option}_{value}"));
                    *field = value;
                }
            }
        }

        if !parts.is_empty() {
            corner.name = format!("{}-{}", base.name, parts.join("-"));
        }
        Ok(corner)
    }
}

/// A named corner with single fields overridden.
pub fn corner_with(name: &str, overrides: &Overrides) -> Result<Corner> {
    if !corner_names().contains(&name) {
        bail!("--corner {name:?} is not one of {}", corner_names().join(", "));
    }
    overrides.apply(&corner(name)?)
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

    fn with(set: impl FnOnce(&mut Overrides)) -> Overrides {
        let mut overrides = Overrides::default();
        set(&mut overrides);
        overrides
    }

    fn refusal(name: &str, overrides: &Overrides) -> String {
        format!("{:#}", corner_with(name, overrides).unwrap_err())
    }

    #[test]
    fn each_override_alone() {
        let typ = corner("typ").unwrap();
        let cases = [
            (with(|o| o.process = Some("sf".into())), "typ-process_sf"),
            (with(|o| o.res = Some("bcs".into())), "typ-res_bcs"),
            (with(|o| o.cap = Some("wcs".into())), "typ-cap_wcs"),
            (with(|o| o.hbt = Some("bcs".into())), "typ-hbt_bcs"),
            (with(|o| o.temp = Some("50".into())), "typ-temp_50"),
            (with(|o| o.vdd = Some("1.26".into())), "typ-vdd_1.26"),
        ];
        for (overrides, name) in cases {
            let changed = corner_with("typ", &overrides).unwrap();
            assert_eq!(changed.name, name);
            let fields = [
                (changed.process != typ.process, overrides.process.is_some()),
                (changed.res != typ.res, overrides.res.is_some()),
                (changed.cap != typ.cap, overrides.cap.is_some()),
                (changed.hbt != typ.hbt, overrides.hbt.is_some()),
                (changed.temp != typ.temp, overrides.temp.is_some()),
                (changed.vdd != typ.vdd, overrides.vdd.is_some()),
            ];
            for (index, (differs, given)) in fields.iter().enumerate() {
                assert_eq!(differs, given, "{name}: field {index}");
            }
        }
        let hot = corner_with("typ", &with(|o| o.temp = Some("50".into()))).unwrap();
        assert_eq!((hot.temp, hot.vdd), (50.0, 1.2));
        let low = corner_with("typ", &with(|o| o.vdd = Some("1.26".into()))).unwrap();
        assert_eq!((low.temp, low.vdd), (27.0, 1.26));
    }

    #[test]
    fn name_follows_the_field_order() {
        let every = Overrides {
            vdd: Some("1.14".into()),
            temp: Some("-40".into()),
            hbt: Some("wcs".into()),
            cap: Some("wcs".into()),
            res: Some("wcs".into()),
            process: Some("ss".into()),
        };
        let changed = corner_with("typ", &every).unwrap();
        assert_eq!(changed.name, "typ-process_ss-res_wcs-cap_wcs-hbt_wcs-temp_-40-vdd_1.14");
        let slow = with(|o| {
            o.temp = Some("-40".into());
            o.res = Some("bcs".into());
        });
        assert_eq!(corner_with("slow", &slow).unwrap().name, "slow-res_bcs-temp_-40");
    }

    #[test]
    fn no_or_equal_override_keeps_the_name() {
        assert_eq!(corner_with("slow", &Overrides::default()).unwrap(), corner("slow").unwrap());
        let same = Overrides {
            process: Some("ss".into()),
            res: Some("wcs".into()),
            cap: Some("wcs".into()),
            hbt: Some("wcs".into()),
            temp: Some("85.0".into()),
            vdd: Some("1.200".into()),
        };
        assert_eq!(corner_with("slow", &same).unwrap(), corner("slow").unwrap());
    }

    #[test]
    fn crossings_are_reached_from_the_main_corners() {
        let routes = [
            ("slow_cold", "slow", with(|o| {
                o.temp = Some("-40".into());
                o.vdd = Some("1.14".into());
            })),
            ("fast_hot_low", "fast", with(|o| {
                o.temp = Some("85".into());
                o.vdd = Some("1.14".into());
            })),
            ("res_low_hbt_slow", "slow", with(|o| {
                o.res = Some("bcs".into());
                o.cap = Some("bcs".into());
            })),
            ("res_high_hbt_fast", "fast", with(|o| {
                o.res = Some("wcs".into());
                o.cap = Some("wcs".into());
            })),
        ];
        for (crossing, base, overrides) in routes {
            let mut reached = corner_with(base, &overrides).unwrap();
            assert_ne!(reached.name, crossing);
            reached.name = crossing.to_string();
            assert_eq!(reached, corner(crossing).unwrap(), "{crossing}");
        }
    }

    #[test]
    fn range_ends_are_taken_and_values_past_them_refused() {
        assert_eq!((TEMP_RANGE, VDD_RANGE), ((-40.0, 85.0), (0.4, 1.5)));
        for value in ["-40", "85"] {
            assert_eq!(corner_with("typ", &with(|o| o.temp = Some(value.into()))).unwrap().temp.to_string(), value);
        }
        for value in ["0.4", "1.5"] {
            assert_eq!(corner_with("typ", &with(|o| o.vdd = Some(value.into()))).unwrap().vdd.to_string(), value);
        }
        for (value, range) in [("-40.1", "-40 to 85 C"), ("85.1", "-40 to 85 C")] {
            let message = refusal("typ", &with(|o| o.temp = Some(value.into())));
            assert!(message.contains(&format!("--temp {value} is outside {range}")), "{message}");
        }
        for (value, range) in [("0.399", "0.4 to 1.5 V"), ("1.501", "0.4 to 1.5 V")] {
            let message = refusal("typ", &with(|o| o.vdd = Some(value.into())));
            assert!(message.contains(&format!("--vdd {value} is outside {range}")), "{message}");
        }
    }

    #[test]
    fn garbled_or_unbounded_numbers_are_refused() {
        for value in ["abc", "1.1.4", "85C", "", " 27", "1,14", "nan", "NaN", "inf", "-inf", "1e999"] {
            for option in ["temp", "vdd"] {
                let overrides = with(|o| match option {
                    "temp" => o.temp = Some(value.into()),
                    _ => o.vdd = Some(value.into()),
                });
                let message = refusal("typ", &overrides);
                assert!(message.contains(&format!("--{option} {value:?}")), "{option} {value:?}: {message}");
            }
        }
    }

    #[test]
    fn values_off_the_grid_are_refused_and_spellings_agree() {
        assert!(corner_with("typ", &with(|o| o.temp = Some("27.25".into()))).is_err());
        assert!(corner_with("typ", &with(|o| o.vdd = Some("1.1405".into()))).is_err());
        let short = corner_with("typ", &with(|o| o.vdd = Some("1.14".into()))).unwrap();
        let long = corner_with("typ", &with(|o| o.vdd = Some("1.1400".into()))).unwrap();
        assert_eq!(short, long);
        assert_eq!(short.vdd, 1.14);
        let zero = corner_with("typ", &with(|o| o.temp = Some("-0".into()))).unwrap();
        assert_eq!(zero.name, "typ-temp_0");
        assert!(zero.temp.is_sign_positive());
        let tenth = corner_with("typ", &with(|o| o.temp = Some("-12.3".into()))).unwrap();
        assert_eq!((tenth.name.as_str(), tenth.temp), ("typ-temp_-12.3", -12.3));
    }

    #[test]
    fn unknown_names_are_refused() {
        let cases = [
            (with(|o| o.process = Some("nokit".into())), "--process \"nokit\""),
            (with(|o| o.process = Some("TT".into())), "--process \"TT\""),
            (with(|o| o.res = Some("mid".into())), "--res \"mid\""),
            (with(|o| o.cap = Some("tt".into())), "--cap \"tt\""),
            (with(|o| o.hbt = Some("".into())), "--hbt \"\""),
        ];
        for (overrides, needle) in cases {
            let message = refusal("typ", &overrides);
            assert!(message.contains(needle), "{needle}: {message}");
        }
        let message = refusal("tepid", &with(|o| o.temp = Some("50".into())));
        assert!(message.contains("--corner \"tepid\""), "{message}");
    }

    #[test]
    fn main_supply_is_that_of_every_main_corner() {
        assert_eq!(main_supply().unwrap(), 1.2);
        for name in MAIN_CORNERS {
            assert_eq!(corner(name).unwrap().vdd, main_supply().unwrap(), "{name}");
        }
    }
}
