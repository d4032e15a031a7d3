// ----------------------------------------------------------------------------
// ngspice.rs  Batch runs, printed figures and the worst-value picker
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;
use std::process::Command;

use anyhow::{bail, Context, Result};

/// Figures printed by a run as "name = number", in lower case.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Figures {
    values: BTreeMap<String, f64>,
}

impl Figures {
    pub fn get(&self, name: &str) -> Result<f64> {
        match self.values.get(&name.to_ascii_lowercase()) {
            Some(value) => Ok(*value),
            None => bail!("figure {name} was not printed"),
        }
    }

    pub fn names(&self) -> impl Iterator<Item = &str> {
        self.values.keys().map(String::as_str)
    }

    pub fn len(&self) -> usize {
        self.values.len()
    }

    pub fn is_empty(&self) -> bool {
        self.values.is_empty()
    }
}

// ---- Output lines ----------------------------------------------------------------

// ngspice writes these where a run or a measure went wrong.
const ERROR_MARKS: [&str; 10] = [
    "error:",
    "simulation(s) aborted",
    "interrupted due to error",
    "timestep too small",
    "no such command",
    "no such vector",
    "unable to open",
    "could not find a valid modelname",
    "cannot open",
    "singular matrix",
];

fn error_line(line: &str) -> bool {
    let lower = line.trim().to_ascii_lowercase();
    let starts = ["error", "fatal"].iter().any(|mark| lower.starts_with(mark));
    let failed_measure = lower.contains("failed!") || (lower.contains("meas") && lower.contains("failed"));
    starts || failed_measure || ERROR_MARKS.iter().any(|mark| lower.contains(mark))
}

fn is_name(word: &str) -> bool {
    let mut chars = word.chars();
    chars.next().is_some_and(|first| first.is_ascii_alphabetic() || first == '_')
        && chars.all(|rest| rest.is_ascii_alphanumeric() || rest == '_')
}

/// A number as ngspice prints it; nan, inf and unit suffixes are refused.
fn number(word: &str) -> Option<f64> {
    let value: f64 = word.parse().ok()?;
    let plain = word.chars().all(|c| c.is_ascii_digit() || matches!(c, '.' | 'e' | 'E' | '+' | '-'));
    (plain && value.is_finite()).then_some(value)
}

/// Reads one "name = number" line; Ok(None) for a line that is no figure.
fn figure_line(line: &str) -> Result<Option<(String, f64)>> {
    let Some((left, right)) = line.split_once('=') else {
        return Ok(None);
    };
    let name = left.trim();
    if !is_name(name) {
        return Ok(None);
    }
    let mut words = right.split_whitespace();
    let Some(first) = words.next() else {
        bail!("unparsed figure line {line:?}: no value");
    };
    let Some(value) = number(first) else {
        bail!("unparsed figure line {line:?}: {first:?} is not a finite number");
    };

    // measures add where they found the value: at= X, from= X to= Y
    let rest: Vec<&str> = words.collect();
    let mut index = 0;
    while index < rest.len() {
        let word = rest[index];
        let (key, inline) = match word.split_once('=') {
            Some((key, inline)) => (key, inline),
            None => bail!("unparsed figure line {line:?}: {word:?} after the value"),
        };
        if !matches!(key.to_ascii_lowercase().as_str(), "at" | "from" | "to") {
            bail!("unparsed figure line {line:?}: {word:?} after the value");
        }
        let place = if inline.is_empty() {
            index += 1;
            rest.get(index).copied().unwrap_or("")
        } else {
            inline
        };
        if number(place).is_none() {
            bail!("unparsed figure line {line:?}: {key}= {place:?} is not a finite number");
        }
        index += 1;
    }
    Ok(Some((name.to_ascii_lowercase(), value)))
}

/// Reads every figure of a batch log. An error line, a figure line that
/// doesn't parse, a name printed twice or an empty log is an error.
pub fn parse(text: &str) -> Result<Figures> {
    if text.trim().is_empty() {
        bail!("ngspice printed nothing");
    }
    let mut figures = Figures::default();
    for (number, line) in text.lines().enumerate() {
        if error_line(line) {
            bail!("ngspice reported an error on output line {}: {}", number + 1, line.trim());
        }
        let Some((name, value)) = figure_line(line).with_context(|| format!("output line {}", number + 1))? else {
            continue;
        };
        if figures.values.insert(name.clone(), value).is_some() {
            bail!("figure {name} is printed twice (output line {})", number + 1);
        }
    }
    Ok(figures)
}

/// As parse, and every expected figure must be there.
pub fn parse_expecting(text: &str, expected: &[&str]) -> Result<Figures> {
    let figures = parse(text)?;
    let missing: Vec<&str> = expected.iter().copied().filter(|name| figures.get(name).is_err()).collect();
    if !missing.is_empty() {
        bail!("figures not printed: {}", missing.join(", "));
    }
    Ok(figures)
}

// ---- Batch run --------------------------------------------------------------------

/// Runs `ngspice -b DECK` in the deck's folder, one thread, and returns
/// stdout and stderr together. A missing ngspice or a non-zero exit fails.
pub fn run(folder: &Path, deck: &str) -> Result<String> {
    let output = Command::new("ngspice")
        .arg("-b")
        .arg(deck)
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .with_context(|| format!("ngspice did not start for {}/{deck}", folder.display()))?;
    let mut text = String::from_utf8_lossy(&output.stdout).into_owned();
    text.push('\n');
    text.push_str(&String::from_utf8_lossy(&output.stderr));
    if !output.status.success() {
        let tail: Vec<&str> = text.lines().rev().take(5).collect();
        bail!("ngspice failed on {}/{deck} ({}): {}", folder.display(), output.status, tail.into_iter().rev().collect::<Vec<_>>().join(" | "));
    }
    Ok(text)
}

/// Runs a deck and reads the figures it must print.
pub fn run_figures(folder: &Path, deck: &str, expected: &[&str]) -> Result<Figures> {
    let text = run(folder, deck)?;
    parse_expecting(&text, expected).with_context(|| format!("{}/{deck}", folder.display()))
}

// ---- Worst value ----------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Extreme {
    Least,
    Greatest,
}

/// The least or greatest of labelled values, with its label. An empty set
/// or a value that is not finite is an error; of equal values the first wins.
pub fn worst<'a>(values: &[(&'a str, f64)], extreme: Extreme) -> Result<(&'a str, f64)> {
    let Some(&first) = values.first() else {
        bail!("no values to pick the worst from");
    };
    let mut chosen = first;
    for &(label, value) in values {
        if !value.is_finite() {
            bail!("{label}: {value} is not a finite number");
        }
        let beyond = match extreme {
            Extreme::Least => value < chosen.1,
            Extreme::Greatest => value > chosen.1,
        };
        if beyond {
            chosen = (label, value);
        }
    }
    Ok(chosen)
}

#[cfg(test)]
mod tests {
    use super::*;

    const LOG: &str = "\
Circuit: * BDA S-parameter bench
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
 Reference value :  1.00000e+08
No. of Data Rows : 1991
gain_fwd_db         =  5.064956e+00
rl_in_fwd_db        =  1.013856e+01 at=  3.000000e+09
area                =  -2.5e-3 from=  1.0e-9 to=  2.0e-9
xdut.base_1 = 1.069218e+00
v(xdut.tail_fwd) = 2.848382e-01
gain_delta_db = 4.000000e-06
Note: Simulation executed from .control section
";

    #[test]
    fn reads_measure_and_print_forms() {
        let figures = parse(LOG).unwrap();
        assert_eq!(figures.len(), 4);
        assert_eq!(figures.get("gain_fwd_db").unwrap(), 5.064956);
        assert_eq!(figures.get("rl_in_fwd_db").unwrap(), 10.13856);
        assert_eq!(figures.get("area").unwrap(), -2.5e-3);
        assert_eq!(figures.get("GAIN_DELTA_DB").unwrap(), 4e-6);
        assert!(figures.get("base_1").is_err());
    }

    #[test]
    fn garbled_figure_line_fails() {
        for line in ["gain_fwd_db = 5.06e+00x", "gain_fwd_db = ", "gain_fwd_db = 5.0 extra", "rl = 1.0 at= nowhere", "gain = 12dB"] {
            let text = format!("{LOG}{line}\n");
            assert!(parse(&text).is_err(), "{line}");
        }
    }

    #[test]
    fn nan_and_failed_values_fail() {
        for line in ["nf_fwd_db = nan", "nf_fwd_db = -nan", "nf_fwd_db = inf", "nf_fwd_db = failed"] {
            assert!(parse(&format!("{line}\n")).is_err(), "{line}");
        }
    }

    #[test]
    fn error_lines_fail() {
        for line in [
            "Error: no such vector gain",
            "ERROR: fatal error in ngspice, exit(1)",
            "meas sp gain_fwd_db failed!",
            "Error on line 12 :",
            "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
            "Unable to open input file bda.spice",
        ] {
            assert!(parse(&format!("{LOG}{line}\n")).is_err(), "{line}");
        }
    }

    #[test]
    fn missing_figure_fails() {
        assert!(parse_expecting(LOG, &["gain_fwd_db", "rl_in_fwd_db"]).is_ok());
        let error = parse_expecting(LOG, &["gain_fwd_db", "gain_rev_db"]).unwrap_err();
        assert!(error.to_string().contains("gain_rev_db"));
    }

    #[test]
    fn empty_input_fails() {
        assert!(parse("").is_err());
        assert!(parse("  \n\n").is_err());
    }

    #[test]
    fn name_printed_twice_fails() {
        assert!(parse("gain = 1.0\ngain = 2.0\n").is_err());
    }

    #[test]
    fn least_and_greatest_in_both_orders() {
        let rising = [("typ", 10.2), ("slow", 10.9)];
        let falling = [("slow", 10.9), ("typ", 10.2)];
        assert_eq!(worst(&rising, Extreme::Least).unwrap(), ("typ", 10.2));
        assert_eq!(worst(&falling, Extreme::Least).unwrap(), ("typ", 10.2));
        assert_eq!(worst(&rising, Extreme::Greatest).unwrap(), ("slow", 10.9));
        assert_eq!(worst(&falling, Extreme::Greatest).unwrap(), ("slow", 10.9));
        let three = [("a", 0.0), ("b", -1.0), ("c", 1.0)];
        assert_eq!(worst(&three, Extreme::Least).unwrap(), ("b", -1.0));
        assert_eq!(worst(&three, Extreme::Greatest).unwrap(), ("c", 1.0));
    }

    #[test]
    fn worst_of_nothing_or_nan_fails() {
        assert!(worst(&[], Extreme::Least).is_err());
        assert!(worst(&[("typ", 1.0), ("slow", f64::NAN)], Extreme::Greatest).is_err());
        assert!(worst(&[("typ", f64::NAN), ("slow", 1.0)], Extreme::Least).is_err());
    }
}
