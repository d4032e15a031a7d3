// ----------------------------------------------------------------------------
// size.rs  Hand sizing of the BDA from its specification
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{bail, Context, Result};
use num_complex::Complex64;

use crate::design::{Bias, Core, Design, Predicted, Routes};
use crate::devices::{CapCmim, Mos, Npn13G2, Rppd};
use crate::kit::{self, Corner};
use crate::ngspice::{self, Extreme};
use crate::spec::Spec;
use crate::stage::{Kind, Stage};

// ---- Physical constants -----------------------------------------------------

const BOLTZMANN: f64 = 1.380649e-23;
const CHARGE: f64 = 1.602176634e-19;
const KELVIN: f64 = 273.15;
const T_NOISE: f64 = 290.0;
const T_NOM_C: f64 = 27.0;

// ---- Design choices ---------------------------------------------------------
//  name              value       unit
const CORE_NX: u32 = 8;
const CORE_HALVES: u32 = 2;
const TAIL_V: f64 = 0.22; //      V at typ
const TAIL_MAX: f64 = 6.5e-3; //  A, upper end of the plan's second scan
const TAIL_MIN: f64 = 3.0e-3; //  A
const PTAT_NX: u32 = 8; //        emitters of QPB over the one of QPA
const PMOS_L: f64 = 1.0; //       um, every mirror of the PTAT current
const PMOS_FINGER: f64 = 10.0; // um
const MIRROR_FINGERS: u32 = 2; // MPA and MPB each
const REF_FINGERS: u32 = 12; //   MPC, into MREF
const DRIVE_FINGERS: u32 = 20; // MPD, into the replica
const MOS_L: f64 = 0.3; //        um, tail and reference
const TAIL_W: f64 = 600.0; //     um
const TAIL_FINGERS: u32 = 100; // MREF is one of them
const RB_OHM: f64 = 4000.0;
const RCM_OHM: f64 = 10.0;
const CC_RATIO: f64 = 20.0; //    Cc over the base input capacitance
const OFF_VBE: f64 = 0.45; //     V, off pair with its emitters floating
const RE_TRIAL: f64 = 5.0; //     ohm, emitter degeneration priced in the report
const VCE_ALLOWANCE: f64 = 0.015; // V, the model's VCE reads 10 mV high at fast_hot_low

//  rppd widths in um
const W_RL: f64 = 4.0;
const L_RF: f64 = 5.2; //          RF is drawn this long, with its width for its value
const W_RB: f64 = 0.5;
const W_RCM: f64 = 20.0;
const W_RPTAT: f64 = 1.0;
const W_RREP: f64 = 1.0;

// ---- Kit: rppd (resistors_mod.lib, cornerRES.lib) ---------------------------

const RPPD_XW: f64 = 0.012; //     um, weff offset plus the model's xw
const RPPD_RZ: f64 = 35.0; //      ohm um, each contact
const RPPD_KAPPA: f64 = 1.85;
const RPPD_PS: f64 = 0.18; //      um
const RPPD_LHEAD: f64 = 0.86; //   um
const RPPD_CA: f64 = 90e-18; //    F/um2
const RPPD_CP: f64 = 25e-18; //    F/um
const RPPD_TC1: f64 = 170e-6;
const RPPD_TC2: f64 = 0.4e-6;
const RPPD_TC1RC: f64 = -950e-6;

fn rppd_sheet(res: &str) -> Result<f64> {
    match res {
        "typ" => Ok(260.0),
        "bcs" => Ok(234.0),
        "wcs" => Ok(286.0),
        other => bail!("no rppd sheet resistance for res corner {other:?}"),
    }
}

fn rppd_leff(r: &Rppd) -> f64 {
    let b = r.b as f64;
    (b + 1.0) * r.l + (2.0 / RPPD_KAPPA * (r.w + 0.006) + RPPD_PS) * b
}

/// Resistance of an rppd, body and both contacts, at a corner.
pub fn rppd_ohm(r: &Rppd, at: &Conditions) -> f64 {
    let dt = at.temp_c - T_NOM_C;
    let body = at.rsh * rppd_leff(r) / (r.w + RPPD_XW) * (1.0 + RPPD_TC1 * dt + RPPD_TC2 * dt * dt);
    let ends = 2.0 * RPPD_RZ / r.w * (1.0 + RPPD_TC1RC * dt);
    body + ends
}

/// Capacitance of one end of an rppd to the substrate.
fn rppd_end_cap(r: &Rppd) -> f64 {
    let leff = rppd_leff(r);
    RPPD_CA * 0.5 * (leff + RPPD_LHEAD) * r.w + RPPD_CP * (leff + RPPD_LHEAD + r.w)
}

fn rppd_sized(target: f64, w: f64, at: &Conditions) -> Result<Rppd> {
    let body = target - 2.0 * RPPD_RZ / w;
    if body <= 0.0 {
        bail!("rppd of {target:.1} ohm cannot be drawn {w} um wide");
    }
    let l = snap(body * (w + RPPD_XW) / at.rsh);
    let r = Rppd { w, l, b: 0 };
    r.validate().with_context(|| format!("rppd for {target:.1} ohm"))?;
    Ok(r)
}

/// An rppd of a given length, its width found for the value. RF is drawn at
/// one length, because the crossover of RF2 over RF1 and the port tracks
/// beside them route only near it.
fn rppd_of_length(target: f64, l: f64, at: &Conditions) -> Result<Rppd> {
    let w = falling_root(Rppd::W_MIN, Rppd::W_MAX, |w| rppd_ohm(&Rppd { w, l, b: 0 }, at) - target);
    let r = Rppd { w: snap(w), l, b: 0 };
    r.validate().with_context(|| format!("rppd for {target:.1} ohm at {l} um long"))?;
    let drawn = rppd_ohm(&r, at);
    if !((drawn / target - 1.0).abs() <= 0.01) {
        bail!("rppd for {target:.1} ohm at {l} um long: the widths from {} to {} um give {drawn:.1} ohm at best", Rppd::W_MIN, Rppd::W_MAX);
    }
    Ok(r)
}

// ---- Kit: cap_cmim (capacitors_mod.lib, cornerCAP.lib) ----------------------

const CMIM_AREA: f64 = 1.5e-15; //  F/um2 at typ
const CMIM_SIDE: f64 = 40e-18; //   F/um of perimeter
const CMIM_TC1: f64 = 3.6e-6;
const CMIM_TC2: f64 = 2e-9;

fn cmim_factor(cap: &str) -> Result<f64> {
    match cap {
        "typ" => Ok(1.0),
        "bcs" => Ok(0.9),
        "wcs" => Ok(1.1),
        other => bail!("no cap_cmim factor for cap corner {other:?}"),
    }
}

pub fn cmim_farad(c: &CapCmim, at: &Conditions) -> f64 {
    let dt = at.temp_c - T_NOM_C;
    (CMIM_AREA * at.cap_factor * c.w * c.l + CMIM_SIDE * 2.0 * (c.w + c.l)) * (1.0 + CMIM_TC1 * dt + CMIM_TC2 * dt * dt)
}

/// A square cap_cmim of the given value at typ.
fn cmim_sized(farad: f64) -> Result<CapCmim> {
    let (a, p) = (CMIM_AREA, 4.0 * CMIM_SIDE);
    let side = snap((-p + (p * p + 4.0 * a * farad).sqrt()) / (2.0 * a));
    let c = CapCmim { w: side, l: side };
    c.validate().with_context(|| format!("cap_cmim for {:.1} fF", farad * 1e15))?;
    Ok(c)
}

// ---- Kit: npn13G2 VBIC card (sg13g2_hbt_mod.lib, cornerHBT.lib) -------------

#[derive(Debug, Clone, Copy)]
struct HbtFactors {
    cje: f64,
    cjc: f64,
    cjcp: f64,
    is: f64,
    ibei: f64,
    re: f64,
    rbx: f64,
    tf: f64,
}

fn hbt_factors(hbt: &str) -> Result<HbtFactors> {
    //                          cje   cjc   cjcp  is    ibei  re    rbx   tf
    let row = match hbt {
        "typ" => [1.00, 1.00, 1.00, 1.00, 1.00, 1.00, 1.00, 1.00],
        "bcs" => [0.83, 0.87, 0.89, 1.26, 0.67, 0.73, 0.88, 0.89],
        "wcs" => [1.17, 1.13, 1.11, 0.74, 1.33, 1.27, 1.12, 1.11],
        other => bail!("no npn13G2 corner factors for hbt corner {other:?}"),
    };
    Ok(HbtFactors { cje: row[0], cjc: row[1], cjcp: row[2], is: row[3], ibei: row[4], re: row[5], rbx: row[6], tf: row[7] })
}

const VBIC_NF: f64 = 1.018;
const VBIC_NEI: f64 = 1.066;
const VBIC_NEN: f64 = 2.0;
const VBIC_EA: f64 = 1.056;
const VBIC_EANE: f64 = 1.12;
const VBIC_XIS: f64 = 2.3;
const VBIC_XII: f64 = 3.3;
const VBIC_XIN: f64 = 3.3;
const VBIC_XRE: f64 = -0.42;
const VBIC_XRB: f64 = 0.90;
const VBIC_VER: f64 = 5.3;
const VBIC_VEF: f64 = 189.0;
const VBIC_PE: f64 = 0.92;
const VBIC_ME: f64 = 0.12;
const VBIC_PC: f64 = 0.558;
const VBIC_MC: f64 = 0.12;
const VBIC_PS: f64 = 0.46;
const VBIC_MS: f64 = 0.23;
const VBIC_FC: f64 = 0.80;

/// One npn13G2 instance (all its halves) at a corner, parameters of the VBIC card.
#[derive(Debug, Clone, Copy)]
pub struct Hbt {
    pub is: f64,
    pub ibei: f64,
    pub iben: f64,
    pub ikf: f64,
    pub re: f64,
    pub rb: f64,
    pub cje0: f64,
    pub cbeo: f64,
    pub cjc0: f64,
    pub cjep0: f64,
    pub cbco: f64,
    pub cjcp0: f64,
    pub tf: f64,
    pub rsub: f64,
    pub csub: f64,
    vt: f64,
}

impl Hbt {
    pub fn new(q: &Npn13G2, at: &Conditions) -> Hbt {
        let f = at.hbt;
        let s = q.nx as f64 * 0.25;
        let m = q.m as f64;
        let ratio = at.temp_k() / (T_NOM_C + KELVIN);
        let vt = at.vt();
        let is_t = (ratio.powf(VBIC_XIS) * (-VBIC_EA * (1.0 - ratio) / vt).exp()).powf(1.0 / VBIC_NF);
        let ibei_t = (ratio.powf(VBIC_XII) * (-VBIC_EA * (1.0 - ratio) / vt).exp()).powf(1.0 / VBIC_NEI);
        let iben_t = (ratio.powf(VBIC_XIN) * (-VBIC_EANE * (1.0 - ratio) / vt).exp()).powf(1.0 / VBIC_NEN);
        Hbt {
            is: 4.81e-17 * s * f.is * is_t * m,
            ibei: 1.9e-19 * s * f.ibei * ibei_t * m,
            iben: 4.0e-16 * s * iben_t * m,
            ikf: 0.009 * s * m,
            re: 7.13 / s * f.re * ratio.powf(VBIC_XRE) / m,
            rb: (6.93 + 22.0) * (1.0 / s).powf(0.95) * f.rbx * ratio.powf(VBIC_XRB) / m,
            cje0: 8.418e-15 * s.powf(0.975) * f.cje * m,
            cbeo: 8.0e-16 * s.powf(0.975) * m,
            cjc0: 1.53e-15 * s * f.cjc * m,
            cjep0: 3.56e-15 * s * f.cjc * m,
            cbco: 2.36e-15 * s * m,
            cjcp0: 4.56e-15 * s.powf(0.8) * f.cjcp * m,
            tf: 2.08e-13 * f.tf * ((at.temp_c + 273.0) / 300.0).powf(0.7),
            rsub: (300.0 + 100.0 * q.nx as f64) / m,
            csub: (2.3e-14 - 1.5e-15 * q.nx as f64) * m,
            vt,
        }
    }

    /// Collector and base current at an internal base-emitter voltage.
    fn currents(&self, vbei: f64, vbci: f64) -> (f64, f64) {
        let itf = self.is * ((vbei / (VBIC_NF * self.vt)).exp() - 1.0);
        let q1 = 1.0 + depletion_charge(vbei, VBIC_PE, VBIC_ME) / VBIC_VER + depletion_charge(vbci, VBIC_PC, VBIC_MC) / VBIC_VEF;
        let q2 = itf / self.ikf;
        let qb = 0.5 * q1 * (1.0 + (1.0 + 4.0 * q2).sqrt());
        let ib = self.ibei * ((vbei / (VBIC_NEI * self.vt)).exp() - 1.0) + self.iben * ((vbei / (VBIC_NEN * self.vt)).exp() - 1.0);
        (itf / qb, ib)
    }

    /// Operating point at a given emitter current.
    pub fn bias(&self, ie: f64, vbci: f64) -> HbtBias {
        let (mut low, mut high) = (0.2, 1.3);
        for _ in 0..40 {
            let mid = 0.5 * (low + high);
            let (ic, ib) = self.currents(mid, vbci);
            if ic + ib > ie {
                high = mid;
            } else {
                low = mid;
            }
        }
        let vbei = 0.5 * (low + high);
        let (ic, ib) = self.currents(vbei, vbci);
        let dv = 1e-5;
        let (ic_up, ib_up) = self.currents(vbei + dv, vbci);
        let gm = (ic_up - ic) / dv;
        let gpi = (ib_up - ib) / dv;
        let cje = self.cje0 * depletion_cap(vbei, VBIC_PE, VBIC_ME);
        HbtBias {
            ic,
            ib,
            vbei,
            vbe: vbei + (ic + ib) * self.re + ib * self.rb,
            gm,
            gm_ideal: ic / self.vt,
            rpi: 1.0 / gpi,
            cpi: cje + self.tf * gm,
            beta: ic / ib,
        }
    }

    /// Collector-base capacitance of the instance at an external VBC.
    pub fn cbc(&self, vbc: f64) -> f64 {
        (self.cjc0 + self.cjep0) * depletion_cap(vbc, VBIC_PC, VBIC_MC) + self.cbco
    }

    pub fn cbe(&self, vbe: f64) -> f64 {
        self.cje0 * depletion_cap(vbe, VBIC_PE, VBIC_ME) + self.cbeo
    }

    /// Collector-substrate junction at a reverse voltage.
    pub fn cjcp(&self, vcs: f64) -> f64 {
        self.cjcp0 * depletion_cap(-vcs, VBIC_PS, VBIC_MS)
    }
}

#[derive(Debug, Clone, Copy)]
pub struct HbtBias {
    pub ic: f64,
    pub ib: f64,
    pub vbei: f64,
    pub vbe: f64,
    pub gm: f64,
    pub gm_ideal: f64,
    pub rpi: f64,
    pub cpi: f64,
    pub beta: f64,
}

/// Junction capacitance over its zero-bias value, linear above fc times the potential.
fn depletion_cap(v: f64, p: f64, m: f64) -> f64 {
    if v < VBIC_FC * p {
        (1.0 - v / p).powf(-m)
    } else {
        (1.0 - VBIC_FC).powf(-1.0 - m) * (1.0 - VBIC_FC * (1.0 + m) + m * v / p)
    }
}

/// Junction charge over its zero-bias capacitance, the integral of `depletion_cap`.
fn depletion_charge(v: f64, p: f64, m: f64) -> f64 {
    let knee = VBIC_FC * p;
    if v < knee {
        p / (1.0 - m) * (1.0 - (1.0 - v / p).powf(1.0 - m))
    } else {
        let below = p / (1.0 - m) * (1.0 - (1.0 - VBIC_FC).powf(1.0 - m));
        let slope = (1.0 - VBIC_FC).powf(-1.0 - m);
        below + slope * ((1.0 - VBIC_FC * (1.0 + m)) * (v - knee) + m / (2.0 * p) * (v * v - knee * knee))
    }
}

// ---- Kit: sg13_lv_nmos ------------------------------------------------------

/// An EKV-style fit of the kit's PSP model at L = 0.3 um: threshold, slope
/// factor, specific current of one square and output factor. It was fitted to
/// ngspice-45 .op runs of a W = 10 um diode at 10 to 300 uA and of a 600 um
/// mirror device from 0.1 to 0.6 V, with the kit's cornerMOSlv libraries.
#[derive(Debug, Clone, Copy)]
pub struct MosFit {
    pub vth: f64,
    pub n: f64,
    pub isq: f64,
    pub lambda: f64,
}

/// One fitted row: process, temperature in C and the fitted values.
pub type FitRow<const N: usize> = (&'static str, f64, [f64; N]);

pub const NMOS_FITS: [FitRow<4>; 7] = [
    // process  temp   vth    n     isq        lambda
    ("tt",  27.0, [0.264, 1.06, 2.4433e-7, 0.942]),
    ("tt",  85.0, [0.215, 1.01, 2.4116e-7, 0.931]),
    ("tt", -40.0, [0.312, 1.13, 2.1795e-7, 0.970]),
    ("ss",  85.0, [0.263, 1.00, 2.2292e-7, 0.932]),
    ("ss", -40.0, [0.357, 1.07, 1.8144e-7, 0.972]),
    ("ff",  85.0, [0.170, 1.01, 2.5785e-7, 0.915]),
    ("ff", -40.0, [0.267, 1.14, 2.3888e-7, 0.958]),
];

/// The fitted values of a process at a temperature. A temperature of the
/// table gives its row exactly, and one between two of the process's
/// temperatures gives each value on the line through those two rows.
pub fn fit_at<const N: usize>(table: &[FitRow<N>], process: &str, temp_c: f64) -> Result<[f64; N]> {
    let mut rows: Vec<&FitRow<N>> = table.iter().filter(|row| row.0 == process).collect();
    if rows.is_empty() {
        bail!("no fit for process {process:?}");
    }
    rows.sort_by(|a, b| a.1.total_cmp(&b.1));
    if rows.windows(2).any(|pair| pair[0].1 == pair[1].1) {
        bail!("the fit of process {process:?} has two rows at one temperature");
    }
    if let Some(row) = rows.iter().find(|row| row.1 == temp_c) {
        return Ok(row.2);
    }

    let (coldest, hottest) = (rows[0].1, rows[rows.len() - 1].1);
    if !(temp_c > coldest && temp_c < hottest) {
        bail!("no fit for process {process:?} at {temp_c} C: its rows span {coldest} to {hottest} C");
    }
    let above = rows.iter().position(|row| row.1 > temp_c).expect("a row above a temperature inside the span");
    let (low, high) = (rows[above - 1], rows[above]);
    let share = (temp_c - low.1) / (high.1 - low.1);
    Ok(std::array::from_fn(|index| low.2[index] + share * (high.2[index] - low.2[index])))
}

/// The sg13_lv_nmos fit at a process and temperature.
///
/// mos_sf and mos_fs of cornerMOSlv.lib set each device about half way
/// between mos_tt and its own slow or fast corner, so a mixed corner takes
/// the mean of the tt fit and that of the device's own end.
///
/// ss and ff have rows at -40 and 85 C only. On tt the line through those two
/// rows lies 4 mV below the fitted 27 C row in vth and 6 percent below it in
/// isq, which moves the nodesets of the seed design at typ by less than 2 mV
/// (tests/mos_fit.rs). The nodesets are all that a temperature off the rows
/// feeds, and ngspice drops them after its first iterations.
pub fn mos_fit(process: &str, temp_c: f64) -> Result<MosFit> {
    let own = match process {
        "sf" => "ss",
        "fs" => "ff",
        other => other,
    };
    fit_of(&NMOS_FITS, process, own, temp_c).context("sg13_lv_nmos fit")
}

/// A fit at a process, or at a mixed corner the mean of tt and `own`.
fn fit_of(table: &[FitRow<4>], process: &str, own: &str, temp_c: f64) -> Result<MosFit> {
    let values = match process {
        "tt" | "ss" | "ff" => fit_at(table, process, temp_c)?,
        "sf" | "fs" => {
            let (typical, end) = (fit_at(table, "tt", temp_c)?, fit_at(table, own, temp_c)?);
            std::array::from_fn(|index| 0.5 * (typical[index] + end[index]))
        }
        other => bail!("no fit for process {other:?}"),
    };
    let [vth, n, isq, lambda] = values;
    Ok(MosFit { vth, n, isq, lambda })
}

impl MosFit {
    /// Drain current of a device of w over l squares.
    pub fn id(&self, squares: f64, vgs: f64, vds: f64, vt: f64) -> f64 {
        let forward = ((vgs - self.vth) / (2.0 * self.n * vt)).exp().ln_1p();
        let reverse = ((vgs - self.vth - self.n * vds) / (2.0 * self.n * vt)).exp().ln_1p();
        self.isq * squares * (forward * forward - reverse * reverse) * (1.0 + self.lambda * vds)
    }
}

// ---- Kit: sg13_lv_pmos ------------------------------------------------------

/// The same form fitted to sg13_lv_pmos at L = 1 um, with gate and drain
/// voltages taken from the source as magnitudes. The rows are the output of
/// scripts/fit_pmos.py (scripts/fit_pmos.txt).
pub const PMOS_FITS: [FitRow<4>; 9] = [
    // process  temp   vth    n     isq         lambda
    ("tt",  27.0, [0.335, 1.13, 1.1922e-7, 0.062]),
    ("tt",  85.0, [0.298, 1.14, 1.4759e-7, 0.028]),
    ("tt", -40.0, [0.369, 1.12, 8.8143e-8, 0.102]),
    ("ss",  27.0, [0.382, 1.14, 1.1978e-7, 0.067]),
    ("ss",  85.0, [0.345, 1.15, 1.4658e-7, 0.035]),
    ("ss", -40.0, [0.415, 1.13, 8.8667e-8, 0.112]),
    ("ff",  27.0, [0.288, 1.12, 1.2192e-7, 0.049]),
    ("ff",  85.0, [0.251, 1.13, 1.5191e-7, 0.015]),
    ("ff", -40.0, [0.321, 1.11, 8.7562e-8, 0.102]),
];

/// The sg13_lv_pmos fit; at sf the PMOS is the fast device, at fs the slow one.
pub fn pmos_fit(process: &str, temp_c: f64) -> Result<MosFit> {
    let own = match process {
        "sf" => "ff",
        "fs" => "ss",
        other => other,
    };
    fit_of(&PMOS_FITS, process, own, temp_c).context("sg13_lv_pmos fit")
}

// ---- Corner conditions ------------------------------------------------------

/// Everything the equations need at one corner.
#[derive(Debug, Clone)]
pub struct Conditions {
    pub corner: Corner,
    pub temp_c: f64,
    pub vcc: f64,
    pub rsh: f64,
    pub cap_factor: f64,
    hbt: HbtFactors,
    pub mos: MosFit,
    pub pmos: MosFit,
}

impl Conditions {
    pub fn new(corner: &Corner) -> Result<Conditions> {
        Ok(Conditions {
            corner: corner.clone(),
            temp_c: corner.temp,
            vcc: corner.vdd,
            rsh: rppd_sheet(&corner.res)?,
            cap_factor: cmim_factor(&corner.cap)?,
            hbt: hbt_factors(&corner.hbt)?,
            mos: mos_fit(&corner.process, corner.temp)?,
            pmos: pmos_fit(&corner.process, corner.temp)?,
        })
    }

    pub fn named(name: &str) -> Result<Conditions> {
        Conditions::new(&kit::corner(name)?)
    }

    pub fn temp_k(&self) -> f64 {
        self.temp_c + KELVIN
    }

    pub fn vt(&self) -> f64 {
        BOLTZMANN * self.temp_k() / CHARGE
    }
}

// ---- Operating point --------------------------------------------------------

#[derive(Debug, Clone)]
pub struct OpPoint {
    pub ptat: Ptat,
    pub i_ref: f64,
    pub vgs_ref: f64,
    pub i_tail: f64,
    pub i_drive: f64,
    pub i_rep: f64,
    pub i_bias: f64,
    pub idd: f64,
    pub bias_ct: f64,
    pub v_rep_e: f64,
    pub vbe_rep: f64,
    pub v_tail: f64,
    pub tail_dropout: f64,
    pub drive_dropout: f64,
    pub core: HbtBias,
    pub load_ct: f64,
    pub rcm_drop: f64,
    pub out_resistance: f64,
    pub v_out: f64,
    pub v_in: f64,
    pub v_base: f64,
    pub vce_on: f64,
    pub vbc_on: f64,
    pub vbc_off: f64,
    pub r: Resistors,
}

/// Resistor values of a design at a corner.
#[derive(Debug, Clone, Copy)]
pub struct Resistors {
    pub rl: f64,
    pub rf: f64,
    pub rb: f64,
    pub rcm: f64,
    pub r_ptat: f64,
    pub r_rep: f64,
}

impl Resistors {
    fn of(design: &Design, at: &Conditions) -> Resistors {
        Resistors {
            rl: rppd_ohm(&design.core.rl, at),
            rf: rppd_ohm(&design.core.rf, at),
            rb: rppd_ohm(&design.core.rb, at),
            rcm: rppd_ohm(&design.core.rcm, at),
            r_ptat: rppd_ohm(&design.bias.r_ptat, at),
            r_rep: rppd_ohm(&design.bias.r_rep, at),
        }
    }
}

fn squares(m: &Mos) -> f64 {
    m.w / m.l
}

/// Root of a decreasing function on an interval by bisection; NaN where the
/// function is not a number.
fn falling_root(mut low: f64, mut high: f64, f: impl Fn(f64) -> f64) -> f64 {
    for _ in 0..40 {
        let mid = 0.5 * (low + high);
        let value = f(mid);
        if value.is_nan() {
            return f64::NAN;
        }
        if value > 0.0 {
            low = mid;
        } else {
            high = mid;
        }
    }
    0.5 * (low + high)
}

/// Root of a decreasing function of a current, bisected on its logarithm
/// between 1 nA and 0.1 A.
fn falling_current(f: impl Fn(f64) -> f64) -> f64 {
    10f64.powf(falling_root(-9.0, -1.0, |x| f(10f64.powf(x))))
}

/// Drain-source voltage below which a saturated device has lost 5 percent of
/// its current, by the fit without its output factor.
pub fn dropout(fit: &MosFit, vgs: f64, vt: f64) -> f64 {
    let sat = fit.id(1.0, vgs, 2.0, vt) / (1.0 + fit.lambda * 2.0);
    falling_root(0.0, 2.0, |v| 0.95 - fit.id(1.0, vgs, v, vt) / (1.0 + fit.lambda * v) / sat)
}

/// The PTAT pair at one corner. MPA and MPB are equal, so QPA and QPB carry
/// nearly equal currents, and RPTAT takes the difference of their VBE.
#[derive(Debug, Clone, Copy)]
pub struct Ptat {
    /// current of MPB, the collector current of QPB
    pub i_b: f64,
    /// current of MPA into QPA and both bases
    pub i_a: f64,
    /// source-gate voltage of the mirror; pg sits at vcc less this
    pub vsg: f64,
    /// ptat_a, the VBE of QPA
    pub vbe_a: f64,
    /// ptat_e, the drop across RPTAT
    pub v_e: f64,
}

/// PTAT pair with its mirror for a given MPB current, and the gap between
/// QPA's VBE and QPB's VBE plus the RPTAT drop, which the loop takes to zero.
fn ptat_at(design: &Design, at: &Conditions, r_ptat: f64, i_b: f64) -> (Ptat, f64) {
    let vt = at.vt();
    let pmos = at.pmos;
    let sq = squares(&design.bias.p_mirror);
    let qa = Hbt::new(&design.bias.q_ptat_a, at);
    let qb = Hbt::new(&design.bias.q_ptat_b, at);
    let vsg = falling_root(0.0, at.vcc, |v| i_b - pmos.id(sq, v, v, vt));
    let b = qb.bias(i_b, 0.0);
    let ie_b = b.ic + b.ib;
    let mut vbe_a = b.vbe;
    let mut i_a = i_b;
    for _ in 0..6 {
        i_a = pmos.id(sq, vsg, at.vcc - vbe_a, vt);
        vbe_a = qa.bias((i_a - b.ib).max(1e-12), 0.0).vbe;
    }
    let v_e = ie_b * r_ptat;
    (Ptat { i_b, i_a, vsg, vbe_a, v_e }, vbe_a - b.vbe - v_e)
}

/// The live solution of the PTAT loop at a corner.
pub fn ptat_point(design: &Design, at: &Conditions, r_ptat: f64) -> Ptat {
    let i_b = falling_current(|i| ptat_at(design, at, r_ptat, i).1);
    ptat_at(design, at, r_ptat, i_b).0
}

/// Bias part of the operating point, which RL, RF and RCM do not change.
#[derive(Debug, Clone)]
pub struct BiasPoint {
    pub ptat: Ptat,
    pub i_ref: f64,
    pub vgs_ref: f64,
    pub i_tail: f64,
    pub i_drive: f64,
    pub i_rep: f64,
    pub bias_ct: f64,
    pub v_rep_e: f64,
    pub vbe_rep: f64,
    pub v_tail: f64,
    pub core: HbtBias,
}

impl BiasPoint {
    /// Reference, replica and start-up together. MSL's leak is left out.
    pub fn i_bias(&self) -> f64 {
        self.ptat.i_a + self.ptat.i_b + self.i_ref + self.i_drive
    }

    pub fn idd(&self) -> f64 {
        self.i_bias() + self.i_tail
    }
}

pub fn bias_point(design: &Design, at: &Conditions) -> BiasPoint {
    let r = Resistors::of(design, at);
    let vt = at.vt();
    let (mos, pmos) = (at.mos, at.pmos);
    let core_q = Hbt::new(&design.core.q, at);
    let rep_q = Hbt::new(&design.bias.q_rep, at);
    let ptat = ptat_point(design, at, r.r_ptat);

    // MPC into the MREF diode
    let ref_sq = squares(&design.bias.m_ref);
    let pref_sq = squares(&design.bias.p_ref);
    let vgs_ref = falling_root(0.0, at.vcc, |v| pmos.id(pref_sq, ptat.vsg, at.vcc - v, vt) - mos.id(ref_sq, v, v, vt));
    let i_ref = mos.id(ref_sq, vgs_ref, vgs_ref, vt);

    // core at a given bias_ct: the tail node settles where the mirror and the pair agree
    let tail_sq = squares(&design.core.m_tail);
    let core_at = |bias_ct: f64| {
        let v_tail = falling_root(0.0, bias_ct, |v| {
            let i_tail = mos.id(tail_sq, vgs_ref, v, vt);
            let q = core_q.bias(0.5 * i_tail, 0.0);
            bias_ct - q.ib * r.rb - q.vbe - v
        });
        let i_tail = mos.id(tail_sq, vgs_ref, v_tail, vt);
        (v_tail, i_tail, core_q.bias(0.5 * i_tail, 0.0))
    };

    // replica current that puts its diode and RREP at a given bias_ct
    let rep_at = |bias_ct: f64| falling_current(|i| bias_ct - rep_q.bias(i, 0.0).vbe - i * r.r_rep);

    // bias_ct: MPD feeds the replica and both on-pair base currents
    let drive_sq = squares(&design.bias.p_drive);
    let bias_ct = falling_root(0.3, at.vcc, |b| {
        let (_, _, q) = core_at(b);
        pmos.id(drive_sq, ptat.vsg, at.vcc - b, vt) - 2.0 * q.ib - rep_at(b)
    });
    let (v_tail, i_tail, core) = core_at(bias_ct);
    let i_rep = rep_at(bias_ct);
    let i_drive = pmos.id(drive_sq, ptat.vsg, at.vcc - bias_ct, vt);
    let v_rep_e = i_rep * r.r_rep;
    BiasPoint { ptat, i_ref, vgs_ref, i_tail, i_drive, i_rep, bias_ct, v_rep_e, vbe_rep: bias_ct - v_rep_e, v_tail, core }
}

/// DC operating point of the forward direction at a corner.
pub fn op_point(design: &Design, at: &Conditions) -> OpPoint {
    op_from_bias(design, at, &bias_point(design, at))
}

pub fn op_from_bias(design: &Design, at: &Conditions, bias: &BiasPoint) -> OpPoint {
    let r = Resistors::of(design, at);
    let core = bias.core;
    let vt = at.vt();

    // port nodes: the on collector pulls b_p down, a_p follows through RF
    let rcm_drop = r.rcm * 2.0 * core.ic;
    let load_ct = at.vcc - rcm_drop;
    let i_rf = core.ic * r.rl / (2.0 * r.rl + r.rf);
    let out_resistance = r.rl * (r.rl + r.rf) / (2.0 * r.rl + r.rf);
    let v_out = load_ct - core.ic * out_resistance;
    let v_in = load_ct - i_rf * r.rl;
    let v_base = bias.bias_ct - core.ib * r.rb;

    OpPoint {
        ptat: bias.ptat,
        i_ref: bias.i_ref,
        vgs_ref: bias.vgs_ref,
        i_tail: bias.i_tail,
        i_drive: bias.i_drive,
        i_rep: bias.i_rep,
        i_bias: bias.i_bias(),
        idd: bias.idd(),
        bias_ct: bias.bias_ct,
        v_rep_e: bias.v_rep_e,
        vbe_rep: bias.vbe_rep,
        v_tail: bias.v_tail,
        tail_dropout: dropout(&at.mos, bias.vgs_ref, vt),
        drive_dropout: dropout(&at.pmos, bias.ptat.vsg, vt),
        core,
        load_ct,
        rcm_drop,
        out_resistance,
        v_out,
        v_in,
        v_base,
        vce_on: v_out - bias.v_tail,
        vbc_on: v_base - v_out,
        vbc_off: bias.bias_ct - v_in,
        r,
    }
}

// ---- Small-signal half circuit ----------------------------------------------

/// Dense complex nodal matrix with ground left out.
struct Nodal {
    y: Vec<Vec<Complex64>>,
}

impl Nodal {
    fn new(size: usize) -> Nodal {
        Nodal { y: vec![vec![Complex64::new(0.0, 0.0); size]; size] }
    }

    /// Admittance between two nodes; None is ground.
    fn branch(&mut self, a: Option<usize>, b: Option<usize>, y: Complex64) {
        if let Some(i) = a {
            self.y[i][i] += y;
        }
        if let Some(j) = b {
            self.y[j][j] += y;
        }
        if let (Some(i), Some(j)) = (a, b) {
            self.y[i][j] -= y;
            self.y[j][i] -= y;
        }
    }

    /// Current gm v(cp, cn) leaving node `out` and entering node `into`.
    fn vccs(&mut self, out: usize, into: Option<usize>, cp: usize, cn: Option<usize>, gm: f64) {
        let g = Complex64::new(gm, 0.0);
        self.y[out][cp] += g;
        if let Some(n) = cn {
            self.y[out][n] -= g;
        }
        if let Some(i) = into {
            self.y[i][cp] -= g;
            if let Some(n) = cn {
                self.y[i][n] += g;
            }
        }
    }

    /// Inverse by Gauss-Jordan elimination with partial pivoting.
    fn inverse(&self) -> Vec<Vec<Complex64>> {
        let n = self.y.len();
        let mut a = self.y.clone();
        let mut inv: Vec<Vec<Complex64>> =
            (0..n).map(|i| (0..n).map(|j| Complex64::new(if i == j { 1.0 } else { 0.0 }, 0.0)).collect()).collect();
        for col in 0..n {
            let pivot = (col..n).max_by(|&p, &q| a[p][col].norm().total_cmp(&a[q][col].norm())).unwrap();
            a.swap(col, pivot);
            inv.swap(col, pivot);
            let d = a[col][col];
            for k in 0..n {
                a[col][k] /= d;
                inv[col][k] /= d;
            }
            for row in 0..n {
                if row != col {
                    let f = a[row][col];
                    if f.norm() != 0.0 {
                        for k in 0..n {
                            let (ak, ik) = (a[col][k], inv[col][k]);
                            a[row][k] -= f * ak;
                            inv[row][k] -= f * ik;
                        }
                    }
                }
            }
        }
        inv
    }
}

// ---- Half-circuit nodes -------------------------------------------------------

/// Node numbers of the half circuit. A route of zero ohm shares the node it
/// starts from, so the schematic keeps exactly its own eight nodes.
#[derive(Debug, Clone, Copy)]
struct Nodes {
    pin_a: usize,
    a: usize,
    cc_a: usize,
    cn_a: usize,
    rf_a: usize,
    rl_a: usize,
    pin_b: usize,
    b: usize,
    cc_b: usize,
    cn_b: usize,
    rf_b: usize,
    rl_b: usize,
    base: usize,
    base_cc: usize,
    base_rb: usize,
    bi: usize,
    ei: usize,
    off_base: usize,
    off_cc: usize,
    off_rb: usize,
    sub_on: usize,
    sub_off: usize,
    count: usize,
}

/// A route resistor of the half circuit: its two nodes and its value.
type Wire = (usize, usize, f64);

impl Nodes {
    /// Port A is the off device's collector, port B the on device's.
    fn lay_out(routes: &Routes) -> (Nodes, Vec<Wire>) {
        let (a, b, base, bi, ei, off_base, sub_on, sub_off) = (0, 1, 2, 3, 4, 5, 6, 7);
        let mut count = 8;
        let mut wires = Vec::new();
        let mut behind = |from: usize, ohm: f64| {
            if ohm == 0.0 {
                return from;
            }
            wires.push((from, count, ohm));
            count += 1;
            count - 1
        };
        let pin_a = behind(a, routes.port_pin_ohm);
        let cc_a = behind(a, routes.port_cc_ohm);
        let cn_a = behind(a, routes.port_cn_ohm);
        let rf_a = behind(a, routes.port_rf_ohm);
        let rl_a = behind(a, routes.port_rl_ohm);
        let pin_b = behind(b, routes.port_pin_ohm);
        let cc_b = behind(b, routes.port_cc_ohm);
        let cn_b = behind(b, routes.port_cn_ohm);
        let rf_b = behind(b, routes.port_rf_ohm);
        let rl_b = behind(b, routes.port_rl_ohm);
        let base_cc = behind(base, routes.base_cc_ohm);
        let base_rb = behind(base, routes.base_rb_ohm);
        let off_cc = behind(off_base, routes.base_cc_ohm);
        let off_rb = behind(off_base, routes.base_rb_ohm);
        let nodes = Nodes {
            pin_a,
            a,
            cc_a,
            cn_a,
            rf_a,
            rl_a,
            pin_b,
            b,
            cc_b,
            cn_b,
            rf_b,
            rl_b,
            base,
            base_cc,
            base_rb,
            bi,
            ei,
            off_base,
            off_cc,
            off_rb,
            sub_on,
            sub_off,
            count,
        };
        (nodes, wires)
    }
}

/// Element values of the differential half circuit in the forward direction.
#[derive(Debug, Clone)]
pub struct HalfCircuit {
    pub rl: f64,
    pub rf: f64,
    pub rb: f64,
    pub re_extra: f64,
    pub cc: f64,
    pub cn: f64,
    pub q: HbtBias,
    pub hbt: Hbt,
    pub cbc_on: f64,
    pub cbc_off: f64,
    pub cbe_off: f64,
    pub cjcp_on: f64,
    pub cjcp_off: f64,
    pub go: f64,
    pub cpar_rl: f64,
    pub cpar_rf: f64,
    pub cpar_rb: f64,
    pub temp_k: f64,
    pub routes: Routes,
    /// wire capacitance at each port node and at each base node (F)
    pub port_cap: f64,
    pub base_cap: f64,
    re_kept: bool,
    nodes: Nodes,
    wires: Vec<Wire>,
}

/// Small-signal figures at one frequency.
#[derive(Debug, Clone, Copy)]
pub struct SmallSignal {
    pub s11: Complex64,
    pub s21: Complex64,
    pub s12: Complex64,
    pub s22: Complex64,
    pub zin: Complex64,
    pub nf_db: f64,
}

impl SmallSignal {
    pub fn mu(&self) -> f64 {
        let delta = self.s11 * self.s22 - self.s12 * self.s21;
        (1.0 - self.s11.norm_sqr()) / ((self.s22 - delta * self.s11.conj()).norm() + (self.s12 * self.s21).norm())
    }
}

pub fn db(x: f64) -> f64 {
    20.0 * x.log10()
}

impl HalfCircuit {
    pub fn new(design: &Design, at: &Conditions, op: &OpPoint, re_extra: f64) -> HalfCircuit {
        let hbt = Hbt::new(&design.core.q, at);
        let core = &design.core;
        HalfCircuit {
            rl: op.r.rl,
            rf: op.r.rf,
            rb: op.r.rb,
            re_extra,
            cc: cmim_farad(&core.cc, at),
            cn: cmim_farad(&core.cn, at),
            q: op.core,
            hbt,
            cbc_on: hbt.cbc(op.vbc_on),
            cbc_off: hbt.cbc(op.vbc_off),
            cbe_off: hbt.cbe(OFF_VBE),
            cjcp_on: hbt.cjcp(op.v_out),
            cjcp_off: hbt.cjcp(op.v_in),
            go: op.core.ic / VBIC_VEF,
            cpar_rl: rppd_end_cap(&core.rl),
            cpar_rf: rppd_end_cap(&core.rf),
            cpar_rb: rppd_end_cap(&core.rb),
            temp_k: at.temp_k(),
            routes: Routes::ZERO,
            port_cap: 0.0,
            base_cap: 0.0,
            re_kept: core.re.is_some(),
            nodes: Nodes::lay_out(&Routes::ZERO).0,
            wires: Vec::new(),
        }
    }

    /// The same half circuit with a series resistance in every route. The
    /// node capacitances of `routes` are left out, see with_node_caps.
    pub fn with_routes(&self, routes: &Routes) -> HalfCircuit {
        let (nodes, wires) = Nodes::lay_out(routes);
        HalfCircuit { routes: routes.clone(), nodes, wires, ..self.clone() }
    }

    /// The same half circuit with a shunt capacitance to ground at each port
    /// node and at each base node, the on and the off device's alike.
    pub fn with_node_caps(&self, port_ff: f64, base_ff: f64) -> HalfCircuit {
        HalfCircuit { port_cap: port_ff * 1e-15, base_cap: base_ff * 1e-15, ..self.clone() }
    }

    /// Emitter route of one device. Without RE the route runs from one
    /// device's emitter strips to the other's, and the tail node sits at its
    /// middle for differential signals, so each device sees half of it.
    pub fn emitter_route(&self) -> f64 {
        if self.re_kept {
            self.routes.emitter_ohm
        } else {
            0.5 * self.routes.emitter_ohm
        }
    }

    /// Emitter resistance of one device: the card's re, any RE and the route.
    pub fn emitter_ohm(&self) -> f64 {
        self.hbt.re + self.re_extra + self.emitter_route()
    }

    fn matrix(&self, f: f64, z0: f64) -> Nodal {
        let w = 2.0 * std::f64::consts::PI * f;
        let g = |r: f64| Complex64::new(1.0 / r, 0.0);
        let c = |cap: f64| Complex64::new(0.0, w * cap);
        let n = &self.nodes;
        let at = |node: usize| Some(node);
        let mut y = Nodal::new(n.count);
        let q = &self.q;

        // ports and routes
        y.branch(at(n.pin_a), None, g(z0));
        y.branch(at(n.pin_b), None, g(z0));
        for &(from, to, ohm) in &self.wires {
            y.branch(at(from), at(to), g(ohm));
        }

        // loads, feedback, coupling, base bias
        y.branch(at(n.rl_a), None, g(self.rl) + c(self.cpar_rl));
        y.branch(at(n.rl_b), None, g(self.rl) + c(self.cpar_rl));
        y.branch(at(n.rf_a), at(n.rf_b), g(self.rf));
        y.branch(at(n.rf_a), None, c(self.cpar_rf));
        y.branch(at(n.rf_b), None, c(self.cpar_rf));
        y.branch(at(n.cc_a), at(n.base_cc), c(self.cc));
        y.branch(at(n.cc_b), at(n.off_cc), c(self.cc));
        y.branch(at(n.base_rb), None, g(self.rb) + c(self.cpar_rb));
        y.branch(at(n.off_rb), None, g(self.rb) + c(self.cpar_rb));

        // wire capacitance
        y.branch(at(n.a), None, c(self.port_cap));
        y.branch(at(n.b), None, c(self.port_cap));
        y.branch(at(n.base), None, c(self.base_cap));
        y.branch(at(n.off_base), None, c(self.base_cap));

        // neutralisation from a_p to b_n, which is minus b_p in the half circuit
        let yn = c(self.cn);
        y.y[n.cn_a][n.cn_a] += yn;
        y.y[n.cn_b][n.cn_b] += yn;
        y.y[n.cn_a][n.cn_b] += yn;
        y.y[n.cn_b][n.cn_a] += yn;

        // on device
        y.branch(at(n.base), at(n.bi), g(self.hbt.rb));
        y.branch(at(n.bi), at(n.ei), g(q.rpi) + c(q.cpi));
        y.branch(at(n.base), None, c(self.hbt.cbeo));
        y.branch(at(n.base), at(n.b), c(self.cbc_on));
        y.branch(at(n.ei), None, g(self.emitter_ohm()));
        y.branch(at(n.b), at(n.ei), g(1.0 / self.go));
        y.vccs(n.b, at(n.ei), n.bi, at(n.ei), q.gm);
        y.branch(at(n.b), at(n.sub_on), c(self.cjcp_on));
        y.branch(at(n.sub_on), None, g(self.hbt.rsub) + c(self.hbt.csub));

        // off device, emitters at the floating tail
        y.branch(at(n.off_base), at(n.a), c(self.cbc_off));
        y.branch(at(n.off_base), None, c(self.cbe_off));
        y.branch(at(n.a), at(n.sub_off), c(self.cjcp_off));
        y.branch(at(n.sub_off), None, g(self.hbt.rsub) + c(self.hbt.csub));
        y
    }

    /// S-parameters of the half circuit with each side at z0, and its noise figure.
    pub fn at(&self, f: f64, z0: f64) -> SmallSignal {
        let z = self.matrix(f, z0).inverse();
        let n = &self.nodes;

        // port Z at the pins with both ports terminated; strip the terminations to get S
        let zt = [[z[n.pin_a][n.pin_a], z[n.pin_a][n.pin_b]], [z[n.pin_b][n.pin_a], z[n.pin_b][n.pin_b]]];
        let one = Complex64::new(1.0, 0.0);
        let s11 = 2.0 * zt[0][0] / z0 - one;
        let s22 = 2.0 * zt[1][1] / z0 - one;
        let s21 = 2.0 * zt[1][0] / z0;
        let s12 = 2.0 * zt[0][1] / z0;
        let zin = z0 * (one + s11) / (one - s11);

        // noise: current sources as (from, to, psd), each to the output pin;
        // the wires are thermal at the circuit temperature
        let kt = BOLTZMANN * self.temp_k;
        let q = &self.q;
        let mut sources: Vec<(usize, Option<usize>, f64)> = vec![
            (n.rl_a, None, 4.0 * kt / self.rl),
            (n.rl_b, None, 4.0 * kt / self.rl),
            (n.rf_a, Some(n.rf_b), 4.0 * kt / self.rf),
            (n.base_rb, None, 4.0 * kt / self.rb),
            (n.off_rb, None, 4.0 * kt / self.rb),
            (n.base, Some(n.bi), 4.0 * kt / self.hbt.rb),
            (n.ei, None, 4.0 * kt / self.emitter_ohm()),
            (n.b, Some(n.ei), 2.0 * CHARGE * q.ic),
            (n.bi, Some(n.ei), 2.0 * CHARGE * q.ib),
            (n.sub_on, None, 4.0 * kt / self.hbt.rsub),
            (n.sub_off, None, 4.0 * kt / self.hbt.rsub),
        ];
        sources.extend(self.wires.iter().map(|&(from, to, ohm)| (from, Some(to), 4.0 * kt / ohm)));
        let gain_to_out = |from: usize, to: Option<usize>| {
            let mut t = z[n.pin_b][from];
            if let Some(k) = to {
                t -= z[n.pin_b][k];
            }
            t.norm_sqr()
        };
        let source = gain_to_out(n.pin_a, None) * 4.0 * BOLTZMANN * T_NOISE / z0;
        let added: f64 = sources.iter().map(|&(from, to, psd)| gain_to_out(from, to) * psd).sum();
        let nf_db = 10.0 * ((source + added) / source).log10();

        SmallSignal { s11, s21, s12, s22, zin, nf_db }
    }

    /// Gain, input and output resistance of the shunt-shunt loop with every capacitance left out.
    pub fn low_frequency(&self, z0: f64) -> (f64, f64, f64, f64) {
        let gm_eff = self.q.gm / (1.0 + self.q.gm * self.emitter_ohm());
        let g_base = 1.0 / (self.hbt.rb + (self.q.beta + 1.0) * (self.emitter_ohm() + 1.0 / self.q.gm));
        let gf = 1.0 / self.rf;
        let ga = 1.0 / self.rl + 1.0 / self.rb + g_base + gf;
        let gb = 1.0 / self.rl + 1.0 / self.rb + gf;
        let yin = ga + gf * (gm_eff - gf) / (gb + 1.0 / z0);
        let yout = gb + gf * (gm_eff - gf) / (ga + 1.0 / z0);
        let gain_v = (gm_eff - gf) / (gb + 1.0 / z0);
        let rin = 1.0 / yin;
        let s21 = 2.0 * gain_v * rin / (rin + z0);
        (gm_eff, db(s21), rin, 1.0 / yout)
    }
}

// ---- Band figures -----------------------------------------------------------

#[derive(Debug, Clone)]
pub struct Figures {
    pub gain_db: f64,
    pub rl_in_db: f64,
    pub rl_out_db: f64,
    pub nf_db: f64,
    pub mu_min: f64,
    pub rin_ohm: f64,
    pub centre: SmallSignal,
}

/// The lesser of two figures. A figure that is not a number is kept, because
/// f64::min would drop it and report the other one as the worst.
fn least(a: f64, b: f64) -> f64 {
    if a.is_nan() || b.is_nan() {
        f64::NAN
    } else {
        a.min(b)
    }
}

/// Gain and return loss over the band; mu is left at infinity.
pub fn band_figures(half: &HalfCircuit, spec: &Spec) -> Figures {
    let z0 = spec.z_side();
    let band = &spec.band;
    let centre = half.at(band.centre_ghz * 1e9, z0);
    let mut rl_in: f64 = f64::INFINITY;
    let mut rl_out: f64 = f64::INFINITY;
    for k in 0..=20 {
        let f = (band.low_ghz + (band.high_ghz - band.low_ghz) * k as f64 / 20.0) * 1e9;
        let s = half.at(f, z0);
        rl_in = least(rl_in, -db(s.s11.norm()));
        rl_out = least(rl_out, -db(s.s22.norm()));
    }
    Figures {
        gain_db: db(centre.s21.norm()),
        rl_in_db: rl_in,
        rl_out_db: rl_out,
        nf_db: centre.nf_db,
        mu_min: f64::INFINITY,
        rin_ohm: 2.0 * centre.zin.re,
        centre,
    }
}

/// Band figures and the least mu from 0.1 to 20 GHz.
pub fn figures(half: &HalfCircuit, spec: &Spec) -> Figures {
    let z0 = spec.z_side();
    let mut fig = band_figures(half, spec);
    for k in 0..=40 {
        let f = 0.1e9 * (200.0f64).powf(k as f64 / 40.0);
        fig.mu_min = least(fig.mu_min, half.at(f, z0).mu());
    }
    fig
}

// ---- Route classes ------------------------------------------------------------

/// The route classes of design.toml [routes]. Each figure is the resistance
/// on one side of the differential circuit.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Route {
    PortPin,
    PortCc,
    PortCn,
    PortRf,
    PortRl,
    BaseCc,
    BaseRb,
    Emitter,
}

impl Route {
    pub const ALL: [Route; 8] =
        [Route::PortPin, Route::PortCc, Route::PortCn, Route::PortRf, Route::PortRl, Route::BaseCc, Route::BaseRb, Route::Emitter];

    /// Key in design.toml [routes].
    pub fn key(self) -> &'static str {
        match self {
            Route::PortPin => "port_pin_ohm",
            Route::PortCc => "port_cc_ohm",
            Route::PortCn => "port_cn_ohm",
            Route::PortRf => "port_rf_ohm",
            Route::PortRl => "port_rl_ohm",
            Route::BaseCc => "base_cc_ohm",
            Route::BaseRb => "base_rb_ohm",
            Route::Emitter => "emitter_ohm",
        }
    }

    pub fn label(self) -> &'static str {
        match self {
            Route::PortPin => "port pin to port node",
            Route::PortCc => "port node to Cc",
            Route::PortCn => "port node to Cn",
            Route::PortRf => "port node to RF",
            Route::PortRl => "port node to RL",
            Route::BaseCc => "Cc to base strips",
            Route::BaseRb => "Rb to base strips",
            Route::Emitter => "emitter to emitter of the pair",
        }
    }

    pub fn of(self, routes: &Routes) -> f64 {
        match self {
            Route::PortPin => routes.port_pin_ohm,
            Route::PortCc => routes.port_cc_ohm,
            Route::PortCn => routes.port_cn_ohm,
            Route::PortRf => routes.port_rf_ohm,
            Route::PortRl => routes.port_rl_ohm,
            Route::BaseCc => routes.base_cc_ohm,
            Route::BaseRb => routes.base_rb_ohm,
            Route::Emitter => routes.emitter_ohm,
        }
    }

    pub fn set(self, routes: &mut Routes, ohm: f64) {
        let field = match self {
            Route::PortPin => &mut routes.port_pin_ohm,
            Route::PortCc => &mut routes.port_cc_ohm,
            Route::PortCn => &mut routes.port_cn_ohm,
            Route::PortRf => &mut routes.port_rf_ohm,
            Route::PortRl => &mut routes.port_rl_ohm,
            Route::BaseCc => &mut routes.base_cc_ohm,
            Route::BaseRb => &mut routes.base_rb_ohm,
            Route::Emitter => &mut routes.emitter_ohm,
        };
        *field = ohm;
    }

    /// Every route at zero but this one.
    pub fn alone(self, ohm: f64) -> Routes {
        let mut routes = Routes::ZERO;
        self.set(&mut routes, ohm);
        routes
    }
}

/// The plan's hand weights per ohm of a route class: added noise factor and
/// gain change in dB, None where the plan gives none. A wire between the pin
/// and the port node adds R over the source, one behind the port node that
/// times the square of the node's noise gain (DR14). One ohm of emitter per
/// device costs about 0.85 dB (DR13), and each device carries half the link.
/// The noise weights are moved from 290 K to the wire's temperature.
pub fn hand_weight(route: Route, half: &HalfCircuit, z0: f64) -> (Option<f64>, Option<f64>) {
    let hot = half.temp_k / T_NOISE;
    let node_gain = (1.0 + z0 / half.rl + z0 / half.rf).powi(2);
    let per_device = if half.re_kept { 1.0 } else { 0.5 };
    match route {
        Route::PortPin => (Some(hot / z0), None),
        Route::PortCc | Route::BaseCc => (Some(hot * node_gain / z0), None),
        Route::Emitter => (Some(per_device * hot * node_gain / z0), Some(-per_device * HAND_EMITTER_DB)),
        Route::PortCn | Route::PortRf | Route::PortRl | Route::BaseRb => (None, None),
    }
}

const HAND_EMITTER_DB: f64 = 0.85; // dB per ohm of emitter on one device

// a stack from Metal1 to Metal5, for the scale of a budget
const STACK_CUT_OHM: f64 = 9.0; // Via1 to Via4, Magic's nominal rules
const STACK_OHM: f64 = 4.0 * STACK_CUT_OHM;

/// Cost of one ohm of a route class at the centre frequency and over the band.
#[derive(Debug, Clone, Copy)]
pub struct Weight {
    /// added noise factor
    pub noise: f64,
    /// gain change in dB
    pub gain_db: f64,
    /// change of the least input and output return loss in dB
    pub rl_in_db: f64,
    pub rl_out_db: f64,
}

const WEIGHT_STEP: f64 = 0.1; // ohm

fn noise_factor(nf_db: f64) -> f64 {
    10f64.powf(nf_db / 10.0)
}

/// Change of every figure from `base` to `fig` over a step.
fn step_weight(base: &Figures, fig: &Figures, step: f64) -> Weight {
    Weight {
        noise: (noise_factor(fig.nf_db) - noise_factor(base.nf_db)) / step,
        gain_db: (fig.gain_db - base.gain_db) / step,
        rl_in_db: (fig.rl_in_db - base.rl_in_db) / step,
        rl_out_db: (fig.rl_out_db - base.rl_out_db) / step,
    }
}

/// Weight of every route class by a small step of the model from the schematic.
pub fn route_weights(half: &HalfCircuit, spec: &Spec) -> Vec<(Route, Weight)> {
    let base = band_figures(half, spec);
    Route::ALL
        .iter()
        .map(|&route| {
            let fig = band_figures(&half.with_routes(&route.alone(WEIGHT_STEP)), spec);
            (route, step_weight(&base, &fig, WEIGHT_STEP))
        })
        .collect()
}

// ---- Route budgets --------------------------------------------------------------

// Every route at its budget, all together at the sizing corner, may spend at
// most these shares. The emitter route is budgeted from the gain row alone.
const ROUTE_NOISE_SHARE: f64 = 0.25; //    of the noise-factor margin to the nf row
const ROUTE_GAIN_DB: f64 = 0.25; //        dB of gain, emitter included
const ROUTE_RETURN_LOSS_DB: f64 = 0.25; // dB of input and of output return loss
const EMITTER_GAIN_DB: f64 = 0.1; //       dB of gain, the emitter route alone
const ROUTE_CEILING: f64 = 10.0; //        ohm, for routes that cost next to nothing
const ROUTE_GRID: f64 = 0.01; //           ohm, budgets are rounded down to it
const ROUTE_PASSES: usize = 6; //          of load sizing and budgets

/// What a set of routes costs against the schematic at one corner.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Spend {
    /// added noise factor
    pub noise: f64,
    /// gain lost, return loss lost (dB); negative where the routes help
    pub gain_db: f64,
    pub rl_in_db: f64,
    pub rl_out_db: f64,
}

impl Spend {
    /// What the change from `before` to `after` costs.
    pub fn between(before: &Figures, after: &Figures) -> Spend {
        Spend {
            noise: noise_factor(after.nf_db) - noise_factor(before.nf_db),
            gain_db: before.gain_db - after.gain_db,
            rl_in_db: before.rl_in_db - after.rl_in_db,
            rl_out_db: before.rl_out_db - after.rl_out_db,
        }
    }
}

/// The shares that the routes at budget may spend at the sizing corner.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct RouteRule {
    pub noise: f64,
    pub gain_db: f64,
    pub return_loss_db: f64,
    pub emitter_gain_db: f64,
}

impl RouteRule {
    /// The rule for a schematic half circuit at the sizing corner.
    pub fn of(half: &HalfCircuit, spec: &Spec) -> Result<RouteRule> {
        let margin = noise_factor(spec.targets.nf_max_db) - noise_factor(band_figures(half, spec).nf_db);
        if !(margin > 0.0) {
            bail!("the schematic's noise figure at the sizing corner leaves no margin to the nf row for the routes");
        }
        Ok(RouteRule {
            noise: ROUTE_NOISE_SHARE * margin,
            gain_db: ROUTE_GAIN_DB,
            return_loss_db: ROUTE_RETURN_LOSS_DB,
            emitter_gain_db: EMITTER_GAIN_DB,
        })
    }

    /// Every share that a spend goes past, named; empty where it keeps the rule.
    pub fn misses(&self, all: &Spend, emitter: &Spend) -> Vec<String> {
        let mut misses = Vec::new();
        if !(all.noise <= self.noise) {
            misses.push(format!("added noise factor {:.4} over {:.4}", all.noise, self.noise));
        }
        misses.extend(self.gain_and_return_loss_misses(all));
        if !(emitter.gain_db <= self.emitter_gain_db) {
            misses.push(format!("gain lost to the emitter route {:.3} dB over {:.3} dB", emitter.gain_db, self.emitter_gain_db));
        }
        misses
    }

    /// Every gain and return-loss share that a spend goes past. The node
    /// capacitances are held to these shares alone, on top of the routes.
    pub fn gain_and_return_loss_misses(&self, spend: &Spend) -> Vec<String> {
        let mut misses = Vec::new();
        if !(spend.gain_db <= self.gain_db) {
            misses.push(format!("gain lost {:.3} dB over {:.3} dB", spend.gain_db, self.gain_db));
        }
        if !(spend.rl_in_db <= self.return_loss_db) {
            misses.push(format!("input return loss lost {:.3} dB over {:.3} dB", spend.rl_in_db, self.return_loss_db));
        }
        if !(spend.rl_out_db <= self.return_loss_db) {
            misses.push(format!("output return loss lost {:.3} dB over {:.3} dB", spend.rl_out_db, self.return_loss_db));
        }
        misses
    }
}

/// Cost of a set of routes against the schematic half circuit.
pub fn route_spend(half: &HalfCircuit, spec: &Spec, routes: &Routes) -> Spend {
    Spend::between(&band_figures(half, spec), &band_figures(&half.with_routes(routes), spec))
}

/// Checks a set of routes against the rule at the sizing corner. A route
/// that is negative or not a number fails.
pub fn check_routes(half: &HalfCircuit, spec: &Spec, routes: &Routes) -> Result<(Spend, Spend)> {
    for route in Route::ALL {
        let ohm = route.of(routes);
        if !(ohm.is_finite() && ohm >= 0.0) {
            bail!("route {} = {ohm} ohm is not a resistance", route.key());
        }
    }
    let rule = RouteRule::of(half, spec)?;
    let all = route_spend(half, spec, routes);
    let emitter = route_spend(half, spec, &Route::Emitter.alone(routes.emitter_ohm));
    let misses = rule.misses(&all, &emitter);
    if !misses.is_empty() {
        bail!("the routes at budget break the rule: {}", misses.join(", "));
    }
    Ok((all, emitter))
}

fn grid_down(value: f64, grid: f64) -> f64 {
    (value / grid + 1e-9).floor() * grid
}

/// Adverse cost of one ohm of a route, each part over its share.
fn route_cost(weight: &Weight, rule: &RouteRule) -> f64 {
    weight.noise.max(0.0) / rule.noise
        + (-weight.gain_db).max(0.0) / rule.gain_db
        + (-weight.rl_in_db.min(weight.rl_out_db)).max(0.0) / rule.return_loss_db
}

/// Budgets of every route from the schematic half circuit at the sizing
/// corner. The emitter route takes the largest value that costs its own share
/// of gain. Every other route is a common scale over the square root of its
/// cost per ohm, which spends the shares with the least metal width for routes
/// of like length, capped at the ceiling. The scale is the largest at which
/// the routes, rounded down to the grid, keep the rule. The node capacitance
/// budgets follow with every route at its budget.
pub fn route_budgets(half: &HalfCircuit, spec: &Spec) -> Result<Routes> {
    let rule = RouteRule::of(half, spec)?;
    let keeps = |routes: &Routes| rule.misses(&route_spend(half, spec, routes), &route_spend(half, spec, &Route::Emitter.alone(routes.emitter_ohm))).is_empty();

    // emitter from its gain share
    let (mut low, mut high) = (0.0, ROUTE_CEILING);
    for _ in 0..40 {
        let mid = 0.5 * (low + high);
        if route_spend(half, spec, &Route::Emitter.alone(mid)).gain_db <= rule.emitter_gain_db {
            low = mid;
        } else {
            high = mid;
        }
    }
    let emitter = grid_down(low, ROUTE_GRID);

    // the others on a common scale
    let costs: Vec<(Route, f64)> = route_weights(half, spec)
        .into_iter()
        .filter(|(route, _)| *route != Route::Emitter)
        .map(|(route, weight)| (route, route_cost(&weight, &rule)))
        .collect();
    let at_scale = |scale: f64| {
        let mut routes = Route::Emitter.alone(emitter);
        for &(route, cost) in &costs {
            let ohm = if cost > 0.0 { (scale / cost.sqrt()).min(ROUTE_CEILING) } else { ROUTE_CEILING };
            route.set(&mut routes, grid_down(ohm, ROUTE_GRID));
        }
        routes
    };
    if !keeps(&at_scale(0.0)) {
        bail!("the emitter budget alone breaks the route rule");
    }
    let high = ROUTE_CEILING * costs.iter().map(|&(_, cost)| cost.sqrt()).fold(0.0, f64::max);
    let routes = at_scale(largest_keeping(high, |scale| keeps(&at_scale(scale))));
    check_routes(half, spec, &routes)?;
    node_cap_budgets(half, spec, &routes)
}

/// The largest scale up to `high` that keeps a rule, by halving the interval
/// 40 times; `high` itself where it keeps the rule.
fn largest_keeping(high: f64, keeps: impl Fn(f64) -> bool) -> f64 {
    if keeps(high) {
        return high;
    }
    let (mut low, mut high) = (0.0, high);
    for _ in 0..40 {
        let mid = 0.5 * (low + high);
        if keeps(mid) {
            low = mid;
        } else {
            high = mid;
        }
    }
    low
}

// ---- Node capacitance budgets -----------------------------------------------------

const CAP_WEIGHT_STEP: f64 = 1.0; // fF
const CAP_CEILING: f64 = 1000.0; //  fF, for a node that costs next to nothing
const CAP_GRID: f64 = 0.1; //        fF, budgets are rounded down to it

/// The nodes of design.toml [routes] with a capacitance budget. Each figure is
/// the wire capacitance of one net, taken to ground.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum NodeCap {
    Port,
    Base,
}

impl NodeCap {
    pub const ALL: [NodeCap; 2] = [NodeCap::Port, NodeCap::Base];

    /// Key in design.toml [routes].
    pub fn key(self) -> &'static str {
        match self {
            NodeCap::Port => "port_node_ff",
            NodeCap::Base => "base_node_ff",
        }
    }

    pub fn label(self) -> &'static str {
        match self {
            NodeCap::Port => "port net (a_p, a_n, b_p, b_n)",
            NodeCap::Base => "base net (base_1 to base_4)",
        }
    }

    pub fn of(self, routes: &Routes) -> f64 {
        match self {
            NodeCap::Port => routes.port_node_ff,
            NodeCap::Base => routes.base_node_ff,
        }
    }

    pub fn set(self, routes: &mut Routes, ff: f64) {
        match self {
            NodeCap::Port => routes.port_node_ff = ff,
            NodeCap::Base => routes.base_node_ff = ff,
        }
    }
}

/// The half circuit with the routes and the node capacitances of `routes`.
pub fn extracted(half: &HalfCircuit, routes: &Routes) -> HalfCircuit {
    half.with_routes(routes).with_node_caps(routes.port_node_ff, routes.base_node_ff)
}

/// Cost of the node capacitances of `routes` against the same routes without them.
pub fn node_cap_spend(half: &HalfCircuit, spec: &Spec, routes: &Routes) -> Spend {
    Spend::between(&band_figures(&half.with_routes(routes), spec), &band_figures(&extracted(half, routes), spec))
}

/// Weight of each node per fF by a small step of the model, with the routes
/// of `routes` and no other node capacitance.
pub fn node_cap_weights(half: &HalfCircuit, spec: &Spec, routes: &Routes) -> Vec<(NodeCap, Weight)> {
    let routed = half.with_routes(routes);
    let base = band_figures(&routed, spec);
    NodeCap::ALL
        .iter()
        .map(|&node| {
            let mut step = Routes::ZERO;
            node.set(&mut step, CAP_WEIGHT_STEP);
            let fig = band_figures(&routed.with_node_caps(step.port_node_ff, step.base_node_ff), spec);
            (node, step_weight(&base, &fig, CAP_WEIGHT_STEP))
        })
        .collect()
}

/// Checks the node capacitances of `routes` against the gain and return-loss
/// shares, on top of its routes. A capacitance that is negative or not a
/// number fails.
pub fn check_node_caps(half: &HalfCircuit, spec: &Spec, routes: &Routes) -> Result<Spend> {
    for node in NodeCap::ALL {
        let ff = node.of(routes);
        if !(ff.is_finite() && ff >= 0.0) {
            bail!("node {} = {ff} fF is not a capacitance", node.key());
        }
    }
    let rule = RouteRule::of(half, spec)?;
    let spend = node_cap_spend(half, spec, routes);
    let misses = rule.gain_and_return_loss_misses(&spend);
    if !misses.is_empty() {
        bail!("the node capacitances at budget break the rule: {}", misses.join(", "));
    }
    Ok(spend)
}

/// Both node capacitance budgets, added to `routes`. As for the routes, each
/// node is a common scale over the square root of its cost per fF, capped at
/// the ceiling, and the scale is the largest at which both, rounded down to the
/// grid, keep the gain and return-loss shares on top of the routes.
pub fn node_cap_budgets(half: &HalfCircuit, spec: &Spec, routes: &Routes) -> Result<Routes> {
    let rule = RouteRule::of(half, spec)?;

    // capacitance has no share of the noise margin
    let costs: Vec<(NodeCap, f64)> = node_cap_weights(half, spec, routes)
        .into_iter()
        .map(|(node, weight)| (node, route_cost(&Weight { noise: 0.0, ..weight }, &rule)))
        .collect();
    let at_scale = |scale: f64| {
        let mut capped = routes.clone();
        for &(node, cost) in &costs {
            let ff = if cost > 0.0 { (scale / cost.sqrt()).min(CAP_CEILING) } else { CAP_CEILING };
            node.set(&mut capped, grid_down(ff, CAP_GRID));
        }
        capped
    };
    let keeps = |capped: &Routes| rule.gain_and_return_loss_misses(&node_cap_spend(half, spec, capped)).is_empty();

    let high = CAP_CEILING * costs.iter().map(|&(_, cost)| cost.sqrt()).fold(0.0, f64::max);
    let capped = at_scale(largest_keeping(high, |scale| keeps(&at_scale(scale))));
    for node in NodeCap::ALL {
        if !(node.of(&capped) > 0.0) {
            bail!("the {} gets no capacitance budget within the gain and return-loss shares", node.label());
        }
    }
    check_node_caps(half, spec, &capped)?;
    Ok(capped)
}

// ---- Sizing -----------------------------------------------------------------

fn snap(um: f64) -> f64 {
    (um * 200.0).round() / 200.0
}

/// A PMOS mirror device of whole fingers, so that every ratio is a finger count.
fn pmos(fingers: u32) -> Mos {
    Mos { w: PMOS_FINGER * fingers as f64, l: PMOS_L, ng: fingers }
}

/// The seed design of fixed devices that sizing starts from.
fn skeleton(spec: &Spec) -> Design {
    let placeholder = Rppd { w: 1.0, l: 1.0, b: 0 };
    let cap = CapCmim { w: 10.0, l: 10.0 };
    Design {
        block: spec.kind.clone(),
        kit: kit::KIT.to_string(),
        spec: String::new(),
        core: Core {
            q: Npn13G2 { nx: CORE_NX, m: CORE_HALVES },
            rl: placeholder,
            rf: placeholder,
            rb: placeholder,
            rcm: placeholder,
            cc: cap,
            cn: cap,
            re: None,
            rx: None,
            cx: None,
            m_tail: Mos { w: TAIL_W, l: MOS_L, ng: TAIL_FINGERS },
        },
        bias: Bias {
            q_ptat_a: Npn13G2 { nx: 1, m: 1 },
            q_ptat_b: Npn13G2 { nx: PTAT_NX, m: 1 },
            r_ptat: placeholder,
            p_mirror: pmos(MIRROR_FINGERS),
            p_ref: pmos(REF_FINGERS),
            p_drive: pmos(DRIVE_FINGERS),
            m_ref: Mos { w: TAIL_W / TAIL_FINGERS as f64, l: MOS_L, ng: 1 },
            q_rep: Npn13G2 { nx: 1, m: 1 },
            r_rep: placeholder,
            start_load: Mos { w: 1.0, l: 10.0, ng: 1 },
            start_pull: Mos { w: 1.0, l: 0.13, ng: 1 },
            start_sense: Mos { w: 1.0, l: 0.13, ng: 1 },
            m_pass: Mos { w: 2.0, l: 0.13, ng: 1 },
            m_off: Mos { w: 1.0, l: 0.13, ng: 1 },
            m_hold: Mos { w: 1.0, l: 0.13, ng: 1 },
            inv_n: Mos { w: 1.0, l: 0.13, ng: 1 },
            inv_p: Mos { w: 2.0, l: 0.13, ng: 1 },
        },
        routes: None,
        predicted: BTreeMap::new(),
    }
}

/// Bias for a tail current at typ. MREF is one finger of the tail, so the
/// mirror ratio is a finger count and the kit's width dependence cancels. The
/// reference current that gives the tail current at TAIL_V sets the PTAT
/// current and so RPTAT, and RREP holds bias_ct at TAIL_V above the pair.
fn size_bias(design: &mut Design, i_tail: f64, typ: &Conditions) -> Result<()> {
    let vt = typ.vt();
    let (mos, pmos) = (typ.mos, typ.pmos);
    let core_q = Hbt::new(&design.core.q, typ);
    let rep_q = Hbt::new(&design.bias.q_rep, typ);
    let rb = rppd_ohm(&design.core.rb, typ);

    // reference current for the tail current at TAIL_V
    let tail_sq = squares(&design.core.m_tail);
    let vgs = falling_root(0.0, typ.vcc, |v| i_tail - mos.id(tail_sq, v, TAIL_V, vt));
    let i_ref = mos.id(squares(&design.bias.m_ref), vgs, vgs, vt);

    // PTAT current that MPC turns into it, then RPTAT: with 1 ohm the drop is
    // QPB's emitter current, and the gap is the VBE difference less that drop
    let ref_sq = squares(&design.bias.p_ref);
    let i_b = falling_current(|i| i_ref - pmos.id(ref_sq, ptat_at(design, typ, 1.0, i).0.vsg, typ.vcc - vgs, vt));
    let (trial, gap) = ptat_at(design, typ, 1.0, i_b);
    design.bias.r_ptat = rppd_sized((gap + trial.v_e) / trial.v_e, W_RPTAT, typ)?;

    // RREP: bias_ct is TAIL_V, the pair's VBE and the RB drop; the replica
    // takes MPD's current less both on-pair base currents
    let q = core_q.bias(0.5 * i_tail, 0.0);
    let bias_ct = TAIL_V + q.vbe + q.ib * rb;
    let i_rep = pmos.id(squares(&design.bias.p_drive), trial.vsg, typ.vcc - bias_ct, vt) - 2.0 * q.ib;
    let drop = bias_ct - rep_q.bias(i_rep, 0.0).vbe;
    if i_rep <= 0.0 || drop <= 0.0 {
        bail!("the replica cannot hold bias_ct at {bias_ct:.3} V: {:.1} uA through it and {:.3} V across RREP", i_rep * 1e6, drop);
    }
    design.bias.r_rep = rppd_sized(drop / i_rep, W_RREP, typ)?;
    Ok(())
}

/// A law of the tail current over corners, against its value at typ.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Law {
    /// absolute temperature alone
    T,
    /// absolute temperature over the rppd value, as VT over RPTAT gives
    TOverR,
}

impl Law {
    pub fn name(self) -> &'static str {
        match self {
            Law::T => "T",
            Law::TOverR => "T/R",
        }
    }

    pub fn factor(self, design: &Design, at: &Conditions, typ: &Conditions) -> f64 {
        let t = at.temp_k() / typ.temp_k();
        match self {
            Law::T => t,
            Law::TOverR => t * rppd_ohm(&design.bias.r_ptat, typ) / rppd_ohm(&design.bias.r_ptat, at),
        }
    }
}

/// T/R below a clamp that follows the rppd corner alone, the clamp at the
/// largest level that keeps the supply current within `limit` at every corner
/// and the T/R part at TAIL_MAX at typ. Gives the tail at typ and at `aim`,
/// and the corner that sets the clamp.
pub fn clamped_tail(design: &Design, corners: &[Conditions], typ: &Conditions, aim: &Conditions, limit: f64) -> Result<(f64, f64, String)> {
    let r_of = |at: &Conditions| rppd_ohm(&design.bias.r_ptat, at);
    // only a corner where the T/R part breaks the limit bounds the clamp
    let mut levels: Vec<(&str, f64)> = Vec::new();
    for at in corners {
        let allowed = limit - bias_point(design, at).i_bias();
        if TAIL_MAX * Law::TOverR.factor(design, at, typ) > allowed || allowed.is_nan() {
            levels.push((at.corner.name.as_str(), allowed * r_of(at) / r_of(typ)));
        }
    }
    if levels.is_empty() {
        return Ok((TAIL_MAX, TAIL_MAX * Law::TOverR.factor(design, aim, typ), "none".to_string()));
    }
    let (name, clamp) = ngspice::worst(&levels, Extreme::Least).context("clamp of the tail current")?;
    let at_typ = TAIL_MAX.min(clamp);
    let at_aim = (TAIL_MAX * Law::TOverR.factor(design, aim, typ)).min(clamp * r_of(typ) / r_of(aim));
    Ok((at_typ, at_aim, name.to_string()))
}

/// The bias point with another tail current, the tail node kept.
pub fn with_tail(design: &Design, at: &Conditions, bias: &BiasPoint, i_tail: f64) -> BiasPoint {
    BiasPoint { i_tail, core: Hbt::new(&design.core.q, at).bias(0.5 * i_tail, 0.0), ..bias.clone() }
}

/// Largest tail current at typ under a law with the supply current at most
/// `limit` at every corner, the bias current of the design added; and the
/// corner that sets it.
pub fn law_tail(law: Law, design: &Design, corners: &[Conditions], typ: &Conditions, limit: f64) -> Result<(f64, String)> {
    let allowed: Vec<(&str, f64)> = corners
        .iter()
        .map(|at| (at.corner.name.as_str(), (limit - bias_point(design, at).i_bias()) / law.factor(design, at, typ)))
        .collect();
    let (name, tail) = ngspice::worst(&allowed, Extreme::Least).context("tail current under a law")?;
    Ok((tail, name.to_string()))
}

/// Neutralisation and coupling capacitors from the typ operating point.
fn size_caps(design: &mut Design, typ: &Conditions, bias: &BiasPoint) -> Result<(f64, f64)> {
    let op = op_from_bias(design, typ, bias);
    let hbt = Hbt::new(&design.core.q, typ);
    let cn = hbt.cbc(op.vbc_on) + hbt.cbc(op.vbc_off);
    let c_in = op.core.cpi / (1.0 + op.core.gm * hbt.re) + hbt.cbc(op.vbc_on) + hbt.cbeo;
    design.core.cn = cmim_sized(cn)?;
    design.core.cc = cmim_sized(CC_RATIO * c_in)?;
    Ok((cn, c_in))
}

#[derive(Debug, Clone)]
pub struct Sized {
    pub design: Design,
    pub aim_margin_db: f64,
    pub vce_aim_met: bool,
    pub current_aim_met: bool,
    pub tail_typ: f64,
}

/// Largest supply current over the given corners and crossings, and the
/// corner that draws it; the first of equal currents is taken.
pub fn worst_supply(design: &Design, corners: &[Conditions]) -> Result<(String, f64)> {
    let currents: Vec<(&str, f64)> = corners
        .iter()
        .map(|at| {
            (at.corner.name.as_str(), bias_point(design, at).idd())
        })
        .collect();
    let (name, idd) = ngspice::worst(&currents, Extreme::Greatest).context("supply current")?;
    Ok((name.to_string(), idd))
}

/// Largest tail current at typ with the supply current inside the budget at
/// every corner. A budget that even the least tail current breaks is an error,
/// while one that only the margin breaks is a missed aim.
fn size_tail(design: &mut Design, spec: &Spec, corners: &[Conditions], typ: &Conditions) -> Result<(f64, bool)> {
    let limit = (spec.supply.budget_ma - spec.sizing.current_margin_ma) * 1e-3;
    let worst = |d: &Design| worst_supply(d, corners).map(|(_, idd)| idd);
    size_bias(design, TAIL_MAX, typ)?;
    if worst(design)? <= limit {
        return Ok((TAIL_MAX, true));
    }
    let (mut low, mut high) = (TAIL_MIN, TAIL_MAX);
    for _ in 0..20 {
        let mid = 0.5 * (low + high);
        size_bias(design, mid, typ)?;
        if worst(design)? <= limit {
            low = mid;
        } else {
            high = mid;
        }
    }
    size_bias(design, low, typ)?;
    let (corner, idd) = worst_supply(design, corners)?;
    if idd > spec.supply.budget_ma * 1e-3 {
        bail!(
            "supply.budget_ma = {} mA cannot be met: with the least tail current that sizing takes, {:.3} mA at typ, the supply current is {:.3} mA at {corner}",
            spec.supply.budget_ma,
            low * 1e3,
            idd * 1e3
        );
    }
    Ok((low, idd <= limit))
}

/// Least margin in dB of the gain and both return losses over their sizing aims.
pub fn aim_margin(fig: &Figures, spec: &Spec) -> Result<f64> {
    let margin = least(
        least(fig.gain_db - spec.sizing.gain_min_db, fig.rl_in_db - spec.sizing.return_loss_min_db),
        fig.rl_out_db - spec.sizing.return_loss_min_db,
    );
    if margin.is_nan() {
        bail!(
            "gain {} dB, return loss in {} dB and out {} dB: a figure is not a number",
            fig.gain_db,
            fig.rl_in_db,
            fig.rl_out_db
        );
    }
    Ok(margin)
}

/// RL, RF and their score: least margin in dB and whether the VCE aims hold.
type Candidate = (f64, f64, (f64, bool));

/// Keeps a candidate that meets the VCE aims ahead of one that does not, then the larger margin.
pub fn keep_better(best: &mut Option<Candidate>, candidate: Candidate) {
    let (_, _, (margin, vce_ok)) = candidate;
    let better = match *best {
        None => true,
        Some((_, _, (m, ok))) => (vce_ok && !ok) || (vce_ok == ok && (margin > m || m.is_nan())),
    };
    if better {
        *best = Some(candidate);
    }
}

/// Sizes the BDA: bias first, then RL and RF for the aims at the sizing corner.
pub fn size(spec: &Spec, spec_name: &str) -> Result<Sized> {
    let typ = Conditions::named("typ")?;
    let aim = Conditions::named(&spec.sizing.corner)?;
    let corners: Vec<Conditions> = kit::corner_names().iter().map(|n| Conditions::named(n)).collect::<Result<_>>()?;
    let hot_low = Conditions::named("fast_hot_low")?;

    let mut design = skeleton(spec);
    design.spec = spec_name.to_string();
    design.core.rb = rppd_sized(RB_OHM, W_RB, &typ)?;
    design.core.rcm = rppd_sized(RCM_OHM, W_RCM, &typ)?;
    design.core.rl = rppd_sized(130.0, W_RL, &typ)?;
    design.core.rf = rppd_of_length(600.0, L_RF, &typ)?;
    let (tail_typ, current_aim_met) = size_tail(&mut design, spec, &corners, &typ)?;

    // RL and RF on a coarse grid, then a fine one around the best point, keeping
    // the best least margin over gain and both return losses at the aim corner
    // with every route at its budget
    let (bias_typ, bias_aim, bias_hot_low) = (bias_point(&design, &typ), bias_point(&design, &aim), bias_point(&design, &hot_low));
    let seed = design.clone();
    let choose = |routes: &Routes| -> Result<Candidate> {
        let score = |rl: f64, rf: f64| -> Result<(f64, bool)> {
            let mut trial = seed.clone();
            trial.core.rl = rppd_sized(rl, W_RL, &typ)?;
            trial.core.rf = rppd_of_length(rf, L_RF, &typ)?;
            size_caps(&mut trial, &typ, &bias_typ)?;
            let op = op_from_bias(&trial, &aim, &bias_aim);
            let vce_ok = op.vce_on >= spec.sizing.vce_on_min_v
                && op_from_bias(&trial, &hot_low, &bias_hot_low).vce_on >= spec.targets.vce_on_min_v + VCE_ALLOWANCE;
            let fig = band_figures(&HalfCircuit::new(&trial, &aim, &op, 0.0).with_routes(routes), spec);
            let margin = aim_margin(&fig, spec).with_context(|| format!("RL {rl:.1} ohm and RF {rf:.1} ohm at {}", aim.corner.name))?;
            Ok((margin, vce_ok))
        };
        let mut best: Option<Candidate> = None;
        for rl_step in 0..=17 {
            for rf_step in 0..=18 {
                let (rl, rf) = (80.0 + 10.0 * rl_step as f64, 300.0 + 50.0 * rf_step as f64);
                keep_better(&mut best, (rl, rf, score(rl, rf)?));
            }
        }
        let (rl_coarse, rf_coarse, _) = best.context("no RL and RF candidate")?;
        for rl_step in -5..=5 {
            for rf_step in -5..=5 {
                let (rl, rf) = (rl_coarse + 2.0 * rl_step as f64, rf_coarse + 10.0 * rf_step as f64);
                if rl > 0.0 && rf > 0.0 {
                    keep_better(&mut best, (rl, rf, score(rl, rf)?));
                }
            }
        }
        best.context("no RL and RF candidate")
    };

    // the budgets follow the loads and the loads are chosen with the routes at
    // budget, so both are repeated until the budgets come back unchanged
    let mut routes = Routes::ZERO;
    let mut settled = None;
    for _ in 0..ROUTE_PASSES {
        let (rl, rf, score) = choose(&routes)?;
        design.core.rl = rppd_sized(rl, W_RL, &typ)?;
        design.core.rf = rppd_of_length(rf, L_RF, &typ)?;
        size_caps(&mut design, &typ, &bias_typ)?;
        let op = op_from_bias(&design, &aim, &bias_aim);
        let budgets = route_budgets(&HalfCircuit::new(&design, &aim, &op, 0.0), spec)?;
        if budgets == routes {
            settled = Some(score);
            break;
        }
        routes = budgets;
    }
    let Some((aim_margin_db, vce_aim_met)) = settled else {
        bail!("the route budgets did not settle in {ROUTE_PASSES} passes of load sizing");
    };
    design.routes = Some(routes);
    design.validate().context("sized design")?;

    for name in kit::MAIN_CORNERS {
        let at = Conditions::named(name)?;
        let op = op_point(&design, &at);
        let half = HalfCircuit::new(&design, &at, &op, 0.0);
        let fig = figures(&half, spec);
        design.predicted.insert(
            name.to_string(),
            Predicted {
                gm_s: round(op.core.gm, 5),
                tail_ma: round(op.i_tail * 1e3, 3),
                idd_ma: round(op.idd * 1e3, 3),
                cbc_ff: round((half.cbc_on + half.cbc_off) * 1e15, 2),
                gain_db: round(fig.gain_db, 2),
                rl_in_db: round(fig.rl_in_db, 2),
                rin_ohm: round(fig.rin_ohm, 1),
                nf_db: round(fig.nf_db, 2),
            },
        );
    }
    Ok(Sized { design, aim_margin_db, vce_aim_met, current_aim_met, tail_typ })
}

fn round(x: f64, digits: i32) -> f64 {
    let scale = 10f64.powi(digits);
    (x * scale).round() / scale
}

// ---- Report -----------------------------------------------------------------

fn row(text: &mut String, label: &str, unit: &str, values: &[String]) {
    writeln!(text, "| {label} | {unit} | {} |", values.join(" | ")).unwrap();
}

fn header(text: &mut String, first: &str, names: &[&str]) {
    writeln!(text, "| {first} | unit | {} |", names.join(" | ")).unwrap();
    writeln!(text, "|---|---|{}", "---|".repeat(names.len())).unwrap();
}

pub fn report(spec: &Spec, sized: &Sized, spec_name: &str) -> Result<String> {
    let design = &sized.design;
    let names = kit::MAIN_CORNERS;
    let conditions: Vec<Conditions> = names.iter().map(|n| Conditions::named(n)).collect::<Result<_>>()?;
    let ops: Vec<OpPoint> = conditions.iter().map(|c| op_point(design, c)).collect();
    let halves: Vec<HalfCircuit> = conditions.iter().zip(&ops).map(|(c, op)| HalfCircuit::new(design, c, op, 0.0)).collect();
    let figs: Vec<Figures> = halves.iter().map(|h| figures(h, spec)).collect();
    let hbts: Vec<Hbt> = conditions.iter().map(|c| Hbt::new(&design.core.q, c)).collect();
    let each = |f: &dyn Fn(usize) -> String| -> Vec<String> { (0..names.len()).map(f).collect() };
    let z0 = spec.z_side();

    let mut t = String::new();
    writeln!(t, "# BDA size report\n").unwrap();
    writeln!(
        t,
        "Generated by `bitwain size --spec {spec_name} --kit {}`. Figures are hand equations on the kit's model cards, not simulation.\n",
        kit::KIT
    )
    .unwrap();

    // design summary
    writeln!(t, "## 1. Design\n").unwrap();
    writeln!(
        t,
        "Each of Q1 to Q4 is drawn as {} halves of npn13G2 with Nx = {}. RE and RX are left out. The devices are listed in the following table (rppd and cap_cmim values at typ).\n",
        design.core.q.m, design.core.q.nx
    )
    .unwrap();
    writeln!(t, "| instance | device | geometry | value |\n|---|---|---|---|").unwrap();
    let typ = &conditions[0];
    let res_row = |t: &mut String, name: &str, r: &Rppd| {
        writeln!(t, "| {name} | rppd | w {} um, l {} um, b {} | {:.1} ohm |", r.w, r.l, r.b, rppd_ohm(r, typ)).unwrap();
    };
    let cap_row = |t: &mut String, name: &str, c: &CapCmim| {
        writeln!(t, "| {name} | cap_cmim | w {} um, l {} um | {:.1} fF |", c.w, c.l, cmim_farad(c, typ) * 1e15).unwrap();
    };
    let mos_row = |t: &mut String, name: &str, kind: &str, m: &Mos| {
        writeln!(t, "| {name} | {kind} | w {} um, l {} um, ng {} | |", m.w, m.l, m.ng).unwrap();
    };
    writeln!(t, "| Q1 to Q4 | npn13G2 | Nx {}, m {} | |", design.core.q.nx, design.core.q.m).unwrap();
    res_row(&mut t, "RL1 to RL4", &design.core.rl);
    res_row(&mut t, "RF1, RF2", &design.core.rf);
    res_row(&mut t, "RB1 to RB4", &design.core.rb);
    res_row(&mut t, "RCM", &design.core.rcm);
    cap_row(&mut t, "CC1 to CC4", &design.core.cc);
    cap_row(&mut t, "CN1, CN2", &design.core.cn);
    mos_row(&mut t, "MTF, MTR", Mos::NMOS_KIT_NAME, &design.core.m_tail);
    let bias = &design.bias;
    writeln!(t, "| QPA | npn13G2 | Nx {}, m {} | |", bias.q_ptat_a.nx, bias.q_ptat_a.m).unwrap();
    writeln!(t, "| QPB | npn13G2 | Nx {}, m {} | |", bias.q_ptat_b.nx, bias.q_ptat_b.m).unwrap();
    res_row(&mut t, "RPTAT", &bias.r_ptat);
    mos_row(&mut t, "MPA, MPB", Mos::PMOS_KIT_NAME, &bias.p_mirror);
    mos_row(&mut t, "MPC", Mos::PMOS_KIT_NAME, &bias.p_ref);
    mos_row(&mut t, "MPD", Mos::PMOS_KIT_NAME, &bias.p_drive);
    mos_row(&mut t, "MSL", Mos::PMOS_KIT_NAME, &bias.start_load);
    mos_row(&mut t, "MSU", Mos::NMOS_KIT_NAME, &bias.start_pull);
    mos_row(&mut t, "MSS", Mos::NMOS_KIT_NAME, &bias.start_sense);
    mos_row(&mut t, "MREF", Mos::NMOS_KIT_NAME, &bias.m_ref);
    mos_row(&mut t, "MPF, MPR", Mos::NMOS_KIT_NAME, &bias.m_pass);
    mos_row(&mut t, "MOF, MOR", Mos::NMOS_KIT_NAME, &bias.m_off);
    mos_row(&mut t, "MHF, MHR", Mos::PMOS_KIT_NAME, &bias.m_hold);
    writeln!(t, "| QREP | npn13G2 | Nx {}, m {} | |", bias.q_rep.nx, bias.q_rep.m).unwrap();
    res_row(&mut t, "RREP", &bias.r_rep);
    mos_row(&mut t, "MIN", Mos::NMOS_KIT_NAME, &design.bias.inv_n);
    mos_row(&mut t, "MIP", Mos::PMOS_KIT_NAME, &design.bias.inv_p);
    writeln!(t).unwrap();

    // sizing aims
    writeln!(t, "## 2. Sizing aims\n").unwrap();
    writeln!(t, "The aims and their state after sizing are listed in the following table.\n").unwrap();
    writeln!(t, "| aim | state |\n|---|---|").unwrap();
    let state = |ok: bool| if ok { "met" } else { "missed" };
    writeln!(
        t,
        "| gain and return loss at {} at least {} dB and {} dB, every route at its budget | {} (least margin {:+.2} dB) |",
        spec.sizing.corner,
        spec.sizing.gain_min_db,
        spec.sizing.return_loss_min_db,
        state(sized.aim_margin_db >= 0.0),
        sized.aim_margin_db
    )
    .unwrap();
    writeln!(
        t,
        "| on-pair VCE at least {} V at {} and {} V at fast_hot_low | {} |",
        spec.sizing.vce_on_min_v,
        spec.sizing.corner,
        round(spec.targets.vce_on_min_v + VCE_ALLOWANCE, 3),
        state(sized.vce_aim_met)
    )
    .unwrap();
    writeln!(
        t,
        "| supply current at most {:.1} mA at every corner and crossing | {} |",
        spec.supply.budget_ma - spec.sizing.current_margin_ma,
        state(sized.current_aim_met)
    )
    .unwrap();
    let every: Vec<Conditions> = kit::corner_names().iter().map(|n| Conditions::named(n)).collect::<Result<_>>()?;
    let (worst_name, worst_idd) = worst_supply(design, &every)?;
    writeln!(
        t,
        "\nThe tail current at typ is {:.3} mA, where sizing stops at {:.1} mA or at the current limit, whichever comes first. The largest supply current is {:.3} mA at {worst_name}.\n",
        sized.tail_typ * 1e3,
        TAIL_MAX * 1e3,
        worst_idd * 1e3
    )
    .unwrap();

    // corners
    writeln!(t, "## 3. Conditions\n").unwrap();
    writeln!(t, "The corners of the report are listed in the following table.\n").unwrap();
    header(&mut t, "quantity", &names);
    row(&mut t, "process", "", &each(&|i| conditions[i].corner.process.clone()));
    row(&mut t, "res, cap, hbt", "", &each(&|i| format!("{}, {}, {}", conditions[i].corner.res, conditions[i].corner.cap, conditions[i].corner.hbt)));
    row(&mut t, "temperature", "C", &each(&|i| format!("{}", conditions[i].temp_c)));
    row(&mut t, "supply", "V", &each(&|i| format!("{:.2}", conditions[i].vcc)));
    row(&mut t, "VT", "mV", &each(&|i| format!("{:.2}", conditions[i].vt() * 1e3)));
    row(&mut t, "rppd sheet", "ohm/sq", &each(&|i| format!("{:.0}", conditions[i].rsh)));
    row(&mut t, "cap_cmim area", "fF/um2", &each(&|i| format!("{:.3}", CMIM_AREA * conditions[i].cap_factor * 1e15)));
    writeln!(t).unwrap();

    // resistors
    writeln!(t, "## 4. Resistor values\n").unwrap();
    writeln!(t, "Each rppd is its sheet resistance times leff over w + 0.012 um plus two contacts of 35 ohm um over w, with the model's temperature coefficients. The values are listed in the following table.\n").unwrap();
    header(&mut t, "resistor", &names);
    row(&mut t, "RL", "ohm", &each(&|i| format!("{:.1}", ops[i].r.rl)));
    row(&mut t, "RF", "ohm", &each(&|i| format!("{:.1}", ops[i].r.rf)));
    row(&mut t, "RB", "ohm", &each(&|i| format!("{:.0}", ops[i].r.rb)));
    row(&mut t, "RCM", "ohm", &each(&|i| format!("{:.2}", ops[i].r.rcm)));
    row(&mut t, "RPTAT", "ohm", &each(&|i| format!("{:.0}", ops[i].r.r_ptat)));
    row(&mut t, "RREP", "ohm", &each(&|i| format!("{:.0}", ops[i].r.r_rep)));
    row(&mut t, "CC", "fF", &each(&|i| format!("{:.0}", halves[i].cc * 1e15)));
    row(&mut t, "CN", "fF", &each(&|i| format!("{:.1}", halves[i].cn * 1e15)));
    writeln!(t).unwrap();

    // bias
    writeln!(t, "## 5. Bias and supply current\n").unwrap();
    writeln!(
        t,
        "QPA and QPB ({} emitters to one) carry the equal currents of the mirror MPA and MPB, and RPTAT takes the difference of their VBE, so the reference follows VT over RPTAT (the law T/R). MPC ({} fingers to the mirror's {}) feeds MREF, which the tails mirror. MPD ({} fingers) feeds the replica QREP and RREP, whose node is bias_ct, and both on-pair base currents through RB. The replica runs one emitter at a lower current density than the core, and RREP carries the PTAT current, so its drop makes up the VBE that the replica loses and adds the tail voltage. MSU pulls the mirror gates down until QPA conducts and MSS turns it off. The dropout of MPD and of the tail device is the drain-source voltage at which the fitted current has fallen by 5 percent. The figures are listed in the following table.\n",
        bias.q_ptat_b.nx, bias.p_ref.ng, bias.p_mirror.ng, bias.p_drive.ng
    )
    .unwrap();
    header(&mut t, "quantity", &names);
    row(&mut t, "PTAT current (MPB)", "uA", &each(&|i| format!("{:.2}", ops[i].ptat.i_b * 1e6)));
    row(&mut t, "ptat_a (VBE of QPA)", "V", &each(&|i| format!("{:.4}", ops[i].ptat.vbe_a)));
    row(&mut t, "ptat_e (RPTAT drop)", "V", &each(&|i| format!("{:.4}", ops[i].ptat.v_e)));
    row(&mut t, "pg (vcc less VSG of MPB)", "V", &each(&|i| format!("{:.4}", conditions[i].vcc - ops[i].ptat.vsg)));
    row(&mut t, "reference current (MPC)", "uA", &each(&|i| format!("{:.2}", ops[i].i_ref * 1e6)));
    row(&mut t, "nref (VGS of MREF)", "V", &each(&|i| format!("{:.4}", ops[i].vgs_ref)));
    row(&mut t, "tail current", "mA", &each(&|i| format!("{:.3}", ops[i].i_tail * 1e3)));
    row(&mut t, "tail node (VDS of MTF)", "V", &each(&|i| format!("{:.4}", ops[i].v_tail)));
    row(&mut t, "tail dropout", "V", &each(&|i| format!("{:.4}", ops[i].tail_dropout)));
    row(&mut t, "driver current (MPD)", "uA", &each(&|i| format!("{:.2}", ops[i].i_drive * 1e6)));
    row(&mut t, "replica current", "uA", &each(&|i| format!("{:.2}", ops[i].i_rep * 1e6)));
    row(&mut t, "bias_ct", "V", &each(&|i| format!("{:.4}", ops[i].bias_ct)));
    row(&mut t, "VBE of QREP", "V", &each(&|i| format!("{:.4}", ops[i].vbe_rep)));
    row(&mut t, "rep_e (RREP drop)", "V", &each(&|i| format!("{:.4}", ops[i].v_rep_e)));
    row(&mut t, "vcc less bias_ct", "V", &each(&|i| format!("{:.4}", conditions[i].vcc - ops[i].bias_ct)));
    row(&mut t, "driver dropout", "V", &each(&|i| format!("{:.4}", ops[i].drive_dropout)));
    row(&mut t, "reference, replica and start-up", "mA", &each(&|i| format!("{:.4}", ops[i].i_bias * 1e3)));
    row(&mut t, "supply current", "mA", &each(&|i| format!("{:.3}", ops[i].idd * 1e3)));
    writeln!(t).unwrap();

    // bias law
    let limit = (spec.supply.budget_ma - spec.sizing.current_margin_ma) * 1e-3;
    let aim = Conditions::named(&spec.sizing.corner)?;
    let routes = design.routes.clone().unwrap_or(Routes::ZERO);
    let bias_aim = bias_point(design, &aim);
    writeln!(
        t,
        "The law of the tail current is chosen between T and T/R, each scaled to the largest tail at typ that keeps the supply current within {:.1} mA at every corner and crossing. The gain and return loss at {} are those of the half circuit with that tail and every route at its budget. The figures are listed in the following table.\n",
        limit * 1e3,
        spec.sizing.corner
    )
    .unwrap();
    writeln!(t, "| law | tail at typ (mA) | set by | tail at {0} (mA) | gain at {0} (dB) | return loss in at {0} (dB) |\n|---|---|---|---|---|---|", spec.sizing.corner).unwrap();
    let mut rows = Vec::new();
    for law in [Law::TOverR, Law::T] {
        let (tail, by) = law_tail(law, design, &every, typ, limit)?;
        rows.push((law.name().to_string(), tail, by, tail * law.factor(design, &aim, typ)));
    }
    let (tail, clamped, by) = clamped_tail(design, &every, typ, &aim, limit)?;
    rows.push((format!("T/R clamped, {:.1} mA at typ", TAIL_MAX * 1e3), tail, by, clamped));
    for (name, tail, by, aim_tail) in rows {
        let op = op_from_bias(design, &aim, &with_tail(design, &aim, &bias_aim, aim_tail));
        let fig = band_figures(&HalfCircuit::new(design, &aim, &op, 0.0).with_routes(&routes), spec);
        writeln!(t, "| {name} | {:.3} | {by} | {:.3} | {:.2} | {:.2} |", tail * 1e3, aim_tail * 1e3, fig.gain_db, fig.rl_in_db).unwrap();
    }
    writeln!(
        t,
        "\nThe design takes T/R, which VT over RPTAT gives. Both {} and fast_hot_low are at 85 C, so a law of T, or T/R with a clamp, buys current at {} only with a reference or a clamp level that does not follow the rppd corner. No element of the kit does that here, because rppd, the MOS devices and the npn13G2 are all at their slow end at {} and at their fast end at fast_hot_low. The row T shows what such a reference would buy. A clamp whose level follows the rppd corner alone leaves {} where T/R puts it, but lets the tail at typ and at -40 C rise to the T/R value below the clamp, which the last row shows; it needs a second reference and a current minimum, which are not built. The tail of the design itself also follows the NMOS mirror, which loses current near its dropout at {}.\n",
        spec.sizing.corner, spec.sizing.corner, spec.sizing.corner, spec.sizing.corner, spec.sizing.corner
    )
    .unwrap();

    writeln!(t, "The currents and margins at every corner and crossing are listed in the following table. The headroom of the driver is vcc less bias_ct less its dropout.\n").unwrap();
    writeln!(t, "| corner | tail (mA) | total (mA) | bias (mA) | tail node (V) | tail dropout (V) | on-pair VCE (V) | driver headroom (V) |\n|---|---|---|---|---|---|---|---|").unwrap();
    for name in kit::corner_names() {
        let at = Conditions::named(name)?;
        let op = op_point(design, &at);
        writeln!(
            t,
            "| {name} | {:.3} | {:.3} | {:.4} | {:.3} | {:.3} | {:.3} | {:.3} |",
            op.i_tail * 1e3,
            op.idd * 1e3,
            op.i_bias * 1e3,
            op.v_tail,
            op.tail_dropout,
            op.vce_on,
            at.vcc - op.bias_ct - op.drive_dropout
        )
        .unwrap();
    }
    writeln!(t).unwrap();

    // core device
    writeln!(t, "## 6. Core device\n").unwrap();
    writeln!(t, "The figures are for one npn13G2 instance of {} halves. gm is the slope of the VBIC collector current with high injection and the Early terms, next to IC/VT for comparison. re and rb are the card's values scaled by 4/Nx, the corner factor and the temperature exponents xre and xrb, divided by the halves. The figures are listed in the following table.\n", design.core.q.m).unwrap();
    header(&mut t, "quantity", &names);
    row(&mut t, "IC", "mA", &each(&|i| format!("{:.4}", ops[i].core.ic * 1e3)));
    row(&mut t, "IB", "uA", &each(&|i| format!("{:.3}", ops[i].core.ib * 1e6)));
    row(&mut t, "beta", "", &each(&|i| format!("{:.0}", ops[i].core.beta)));
    row(&mut t, "VBE internal", "V", &each(&|i| format!("{:.4}", ops[i].core.vbei)));
    row(&mut t, "VBE at the pins", "V", &each(&|i| format!("{:.4}", ops[i].core.vbe)));
    row(&mut t, "IC/VT", "mS", &each(&|i| format!("{:.2}", ops[i].core.gm_ideal * 1e3)));
    row(&mut t, "gm", "mS", &each(&|i| format!("{:.2}", ops[i].core.gm * 1e3)));
    row(&mut t, "re", "ohm", &each(&|i| format!("{:.3}", hbts[i].re)));
    row(&mut t, "rbx + rbi", "ohm", &each(&|i| format!("{:.3}", hbts[i].rb)));
    row(&mut t, "gm (re)", "", &each(&|i| format!("{:.3}", ops[i].core.gm * hbts[i].re)));
    row(&mut t, "gm_eff", "mS", &each(&|i| format!("{:.2}", halves[i].low_frequency(z0).0 * 1e3)));
    row(&mut t, "r_pi", "ohm", &each(&|i| format!("{:.0}", ops[i].core.rpi)));
    row(&mut t, "C_pi (cje and gm tf)", "fF", &each(&|i| format!("{:.1}", ops[i].core.cpi * 1e15)));
    writeln!(t).unwrap();

    // neutralisation
    writeln!(t, "## 7. Neutralisation\n").unwrap();
    writeln!(t, "The collector-base capacitance is cjc and cjep at VBC, with pc and mc, plus the overlap cbco. The off device's base sits at bias_ct and its collector at the other port node. CN is sized to the sum at typ. The collector-substrate junction cjcp loads each port node and is not part of CN. The figures are listed in the following table.\n").unwrap();
    header(&mut t, "quantity", &names);
    row(&mut t, "VBC on device", "V", &each(&|i| format!("{:.3}", ops[i].vbc_on)));
    row(&mut t, "VBC off device", "V", &each(&|i| format!("{:.3}", ops[i].vbc_off)));
    row(&mut t, "Cbc on device", "fF", &each(&|i| format!("{:.2}", halves[i].cbc_on * 1e15)));
    row(&mut t, "Cbc off device", "fF", &each(&|i| format!("{:.2}", halves[i].cbc_off * 1e15)));
    row(&mut t, "Cbc total", "fF", &each(&|i| format!("{:.2}", (halves[i].cbc_on + halves[i].cbc_off) * 1e15)));
    row(&mut t, "CN drawn", "fF", &each(&|i| format!("{:.2}", halves[i].cn * 1e15)));
    row(&mut t, "cjcp on and off device", "fF", &each(&|i| format!("{:.2}, {:.2}", halves[i].cjcp_on * 1e15, halves[i].cjcp_off * 1e15)));
    writeln!(t).unwrap();

    // headroom
    writeln!(t, "## 8. Headroom\n").unwrap();
    writeln!(t, "The stack from vcc is the RCM drop, IC times the output-node resistance RL (RL + RF) / (2 RL + RF), the on-pair VCE and the tail node. The figures are listed in the following table.\n").unwrap();
    header(&mut t, "quantity", &names);
    row(&mut t, "RCM drop", "V", &each(&|i| format!("{:.4}", ops[i].rcm_drop)));
    row(&mut t, "output-node resistance", "ohm", &each(&|i| format!("{:.1}", ops[i].out_resistance)));
    row(&mut t, "IC times that resistance", "V", &each(&|i| format!("{:.4}", ops[i].core.ic * ops[i].out_resistance)));
    row(&mut t, "on collector (b_p)", "V", &each(&|i| format!("{:.4}", ops[i].v_out)));
    row(&mut t, "off collector (a_p)", "V", &each(&|i| format!("{:.4}", ops[i].v_in)));
    row(&mut t, "on-pair VCE", "V", &each(&|i| format!("{:.4}", ops[i].vce_on)));
    row(&mut t, "tail node", "V", &each(&|i| format!("{:.4}", ops[i].v_tail)));
    row(&mut t, "vcc minus bias_ct", "V", &each(&|i| format!("{:.4}", conditions[i].vcc - ops[i].bias_ct)));
    writeln!(t).unwrap();

    // gain and match
    writeln!(t, "## 9. Gain, match and noise\n").unwrap();
    writeln!(t, "The shunt-shunt loop is first taken without capacitance, with gm_eff = gm / (1 + gm re) and {z0} ohm on each side of the half circuit. The half circuit is then solved with every capacitance above, the off device, cjcp and the substrate network, from {} to {} GHz. The noise figure takes rb, re, collector and base shot noise, RL, RF, RB and the substrate resistance, with the source at 290 K. Gain and input resistance are at {} GHz, and input resistance is differential. The figures are listed in the following table.\n", spec.band.low_ghz, spec.band.high_ghz, spec.band.centre_ghz).unwrap();
    header(&mut t, "quantity", &names);
    row(&mut t, "gain, no capacitance", "dB", &each(&|i| format!("{:.2}", halves[i].low_frequency(z0).1)));
    row(&mut t, "input resistance, no capacitance", "ohm", &each(&|i| format!("{:.1}", 2.0 * halves[i].low_frequency(z0).2)));
    row(&mut t, "output resistance, no capacitance", "ohm", &each(&|i| format!("{:.1}", 2.0 * halves[i].low_frequency(z0).3)));
    row(&mut t, "gain S21", "dB", &each(&|i| format!("{:.2}", figs[i].gain_db)));
    row(&mut t, "input resistance", "ohm", &each(&|i| format!("{:.1}", figs[i].rin_ohm)));
    row(&mut t, "input reactance", "ohm", &each(&|i| format!("{:.1}", 2.0 * figs[i].centre.zin.im)));
    row(&mut t, "return loss in, least over band", "dB", &each(&|i| format!("{:.2}", figs[i].rl_in_db)));
    row(&mut t, "return loss out, least over band", "dB", &each(&|i| format!("{:.2}", figs[i].rl_out_db)));
    row(&mut t, "isolation -S12", "dB", &each(&|i| format!("{:.1}", -db(figs[i].centre.s12.norm()))));
    row(&mut t, "noise figure", "dB", &each(&|i| format!("{:.2}", figs[i].nf_db)));
    row(&mut t, "mu, least 0.1 to 20 GHz", "", &each(&|i| format!("{:.3}", figs[i].mu_min)));
    writeln!(t).unwrap();

    // RE
    writeln!(t, "## 10. Cost of emitter degeneration\n").unwrap();
    writeln!(t, "RE is not in the design. With RE = {RE_TRIAL} ohm in each emitter and every other value kept, the half circuit gives the figures in the following table.\n").unwrap();
    header(&mut t, "quantity", &names);
    let with_re: Vec<Figures> =
        (0..names.len()).map(|i| figures(&HalfCircuit::new(design, &conditions[i], &ops[i], RE_TRIAL), spec)).collect();
    row(&mut t, "gain S21", "dB", &each(&|i| format!("{:.2}", with_re[i].gain_db)));
    row(&mut t, "gain change", "dB", &each(&|i| format!("{:+.2}", with_re[i].gain_db - figs[i].gain_db)));
    row(&mut t, "return loss in", "dB", &each(&|i| format!("{:.2}", with_re[i].rl_in_db)));
    row(&mut t, "noise figure", "dB", &each(&|i| format!("{:.2}", with_re[i].nf_db)));
    writeln!(t).unwrap();

    // route budgets
    let routes = design.routes.clone().context("the sized design has no route budgets")?;
    let aim_index = names.iter().position(|n| *n == spec.sizing.corner).context("the sizing corner is not a report corner")?;
    let aim_half = &halves[aim_index];
    let rule = RouteRule::of(aim_half, spec)?;
    let (all, _) = check_routes(aim_half, spec, &routes)?;
    let weights: Vec<Vec<(Route, Weight)>> = halves.iter().map(|h| route_weights(h, spec)).collect();
    let aim_fig = &figs[aim_index];
    writeln!(t, "## 11. Route budgets\n").unwrap();
    writeln!(
        t,
        "Every RF route is a series resistance on each side of the half circuit: the port pin to the port node (between the termination and the collector strips), the port node to Cc, Cn, RF and RL, the Cc base plate and Rb to the base strips, and the emitter link between the two devices of a pair, of which each device carries half. A budget is the resistance of one side, as the extraction gives it at every corner. Wire noise is thermal at the corner's temperature, and the noise figure stays referred to a 290 K source. A weight is the change per ohm of one route by a {WEIGHT_STEP} ohm step of the half circuit with every other route at zero (dF in noise factor, dB in gain at {} GHz).\n",
        spec.band.centre_ghz
    )
    .unwrap();
    writeln!(
        t,
        "Every route at its budget, all together at {corner}, may spend {:.0} percent of the noise-factor margin to the {} dB nf row ({:.3} of {:.3}), {ROUTE_GAIN_DB} dB of gain and {ROUTE_RETURN_LOSS_DB} dB of input and of output return loss. The emitter route is budgeted from the gain row alone and may cost {EMITTER_GAIN_DB} dB of gain at {corner}. Every other route gets a common scale over the square root of its cost per ohm, each part of the cost taken over its share, which spends the shares with the least metal width for routes of like length. The scale is the largest at which the budgets, rounded down to {ROUTE_GRID} ohm, keep every share, and no budget exceeds {ROUTE_CEILING} ohm. The aims of section 2 are taken with every route at its budget, so the extraction allowance of the gain and return-loss aims is left to capacitance.\n",
        ROUTE_NOISE_SHARE * 100.0,
        spec.targets.nf_max_db,
        rule.noise,
        rule.noise / ROUTE_NOISE_SHARE,
        corner = spec.sizing.corner
    )
    .unwrap();
    writeln!(
        t,
        "The weights at {corner} and the cost of each route alone at its budget are listed in the following table. A hand weight is the plan's figure at the wire's temperature: R/{z0} for the pin route and (R/{z0})(1 + {z0}/RL + {z0}/RF)^2 behind the port node ({:.2} times R/{z0} here), and 0.85 dB of gain per ohm of emitter on one device. The emitter figure is the link between the two devices, so its weights per ohm on one device are twice those shown. The via column gives what a budget buys: the least number of cuts on each of Via1 to Via4 for a stack from Metal1 to Metal5 alone to stay within it, at {STACK_CUT_OHM} ohm a cut.\n",
        (1.0 + z0 / aim_half.rl + z0 / aim_half.rf).powi(2),
        corner = spec.sizing.corner
    )
    .unwrap();
    writeln!(t, "| route | key | dF per ohm | hand dF per ohm | dB per ohm | hand dB per ohm | budget (ohm) | via cuts a level | NF change (dB) | gain change (dB) | return loss in change (dB) | return loss out change (dB) |").unwrap();
    writeln!(t, "|---|---|---|---|---|---|---|---|---|---|---|---|").unwrap();
    let hand_text = |value: Option<f64>, digits: usize| value.map_or("none".to_string(), |v| format!("{v:+.digits$}"));
    let nf_change = |spend: &Spend| 10.0 * ((noise_factor(aim_fig.nf_db) + spend.noise) / noise_factor(aim_fig.nf_db)).log10();
    for &(route, weight) in &weights[aim_index] {
        let budget = route.of(&routes);
        let alone = route_spend(aim_half, spec, &route.alone(budget));
        let (hand_noise, hand_gain) = hand_weight(route, aim_half, z0);
        writeln!(
            t,
            "| {} | {} | {:+.4} | {} | {:+.4} | {} | {:.2} | {} | {:+.3} | {:+.3} | {:+.3} | {:+.3} |",
            route.label(),
            route.key(),
            weight.noise,
            hand_text(hand_noise, 4),
            weight.gain_db,
            hand_text(hand_gain, 3),
            budget,
            (STACK_OHM / budget).ceil(),
            nf_change(&alone),
            -alone.gain_db,
            -alone.rl_in_db,
            -alone.rl_out_db
        )
        .unwrap();
    }
    writeln!(
        t,
        "| every route at budget | | | | | | | | {:+.3} | {:+.3} | {:+.3} | {:+.3} |\n",
        nf_change(&all),
        -all.gain_db,
        -all.rl_in_db,
        -all.rl_out_db
    )
    .unwrap();
    let pin = weights[aim_index][0].1.noise / hand_weight(Route::PortPin, aim_half, z0).0.unwrap_or(f64::NAN);
    writeln!(
        t,
        "The pin route costs {pin:.1} times R/{z0} in noise factor here, because the wire also raises the source resistance that the noise currents at the port node (RL, RF and the device) see, and the pin route at the output takes gain. Behind the port node the plan's weight holds. The emitter weight in gain is below the plan's 0.85 dB per ohm, because the shunt feedback through RF takes up part of the loss of gm_eff. The test route_budget compares the weights at typ, and the cost of every route at budget at {corner}, with ngspice runs of the schematic with the same series resistors. Each change must agree within 25 percent of the change by the model plus 0.01 dB of gain, 0.005 of noise factor or 0.02 dB of return loss.\n",
        corner = spec.sizing.corner
    )
    .unwrap();
    let routed: Vec<Figures> = halves.iter().map(|h| band_figures(&h.with_routes(&routes), spec)).collect();
    writeln!(t, "With every route at its budget the half circuit gives the figures in the following table.\n").unwrap();
    header(&mut t, "quantity", &names);
    row(&mut t, "gain S21", "dB", &each(&|i| format!("{:.2}", routed[i].gain_db)));
    row(&mut t, "return loss in, least over band", "dB", &each(&|i| format!("{:.2}", routed[i].rl_in_db)));
    row(&mut t, "return loss out, least over band", "dB", &each(&|i| format!("{:.2}", routed[i].rl_out_db)));
    row(&mut t, "noise figure", "dB", &each(&|i| format!("{:.2}", routed[i].nf_db)));
    writeln!(t).unwrap();
    writeln!(t, "The weights at every corner are listed in the following table.\n").unwrap();
    header(&mut t, "weight", &names);
    for (k, route) in Route::ALL.iter().enumerate() {
        row(&mut t, &format!("{} dF", route.key()), "1/ohm", &each(&|i| format!("{:+.4}", weights[i][k].1.noise)));
        row(&mut t, &format!("{} gain", route.key()), "dB/ohm", &each(&|i| format!("{:+.4}", weights[i][k].1.gain_db)));
    }
    writeln!(t).unwrap();

    // node capacitance budgets
    let cap_spend = check_node_caps(aim_half, spec, &routes)?;
    writeln!(t, "### 11.1. Node capacitance budgets\n").unwrap();
    writeln!(
        t,
        "The wire capacitance of each port net and of each base net of the core is a shunt capacitance to ground at its node of the half circuit, the collector strips of a port or the base strips of a device, on the on and the off device alike. Both budgets together, with every route at its budget, may spend the gain and return-loss shares of the routes once more at {corner}, {ROUTE_GAIN_DB} dB of gain and {ROUTE_RETURN_LOSS_DB} dB of input and of output return loss, and take no share of the noise margin. Each node gets a common scale over the square root of its cost per fF, as the routes do, rounded down to {CAP_GRID} fF and at most {CAP_CEILING} fF. A weight is the change per fF of one node by a {CAP_WEIGHT_STEP} fF step with every route at its budget. The route bench holds the extracted total of each net to its budget, the total being the sum of every capacitor with one end on the net.\n",
        corner = spec.sizing.corner
    )
    .unwrap();
    writeln!(t, "The weights at {}, the budgets and the cost of each node alone at its budget are listed in the following table.\n", spec.sizing.corner).unwrap();
    writeln!(t, "| node | key | dF per fF | dB per fF | return loss in dB per fF | return loss out dB per fF | budget (fF) | NF change (dB) | gain change (dB) | return loss in change (dB) | return loss out change (dB) |").unwrap();
    writeln!(t, "|---|---|---|---|---|---|---|---|---|---|---|").unwrap();
    let cap_nf_change = |spend: &Spend| {
        let routed = noise_factor(band_figures(&aim_half.with_routes(&routes), spec).nf_db);
        10.0 * ((routed + spend.noise) / routed).log10()
    };
    for (node, weight) in node_cap_weights(aim_half, spec, &routes) {
        let mut alone = routes.clone();
        for other in NodeCap::ALL.iter().filter(|other| **other != node) {
            other.set(&mut alone, 0.0);
        }
        let spend = node_cap_spend(aim_half, spec, &alone);
        writeln!(
            t,
            "| {} | {} | {:+.5} | {:+.4} | {:+.4} | {:+.4} | {:.1} | {:+.3} | {:+.3} | {:+.3} | {:+.3} |",
            node.label(),
            node.key(),
            weight.noise,
            weight.gain_db,
            weight.rl_in_db,
            weight.rl_out_db,
            node.of(&routes),
            cap_nf_change(&spend),
            -spend.gain_db,
            -spend.rl_in_db,
            -spend.rl_out_db
        )
        .unwrap();
    }
    writeln!(
        t,
        "| both nodes at budget | | | | | | | {:+.3} | {:+.3} | {:+.3} | {:+.3} |\n",
        cap_nf_change(&cap_spend),
        -cap_spend.gain_db,
        -cap_spend.rl_in_db,
        -cap_spend.rl_out_db
    )
    .unwrap();
    let capped: Vec<Figures> = halves.iter().map(|h| band_figures(&extracted(h, &routes), spec)).collect();
    writeln!(t, "With every route and both node capacitances at budget the half circuit gives the figures in the following table.\n").unwrap();
    header(&mut t, "quantity", &names);
    row(&mut t, "gain S21", "dB", &each(&|i| format!("{:.2}", capped[i].gain_db)));
    row(&mut t, "return loss in, least over band", "dB", &each(&|i| format!("{:.2}", capped[i].rl_in_db)));
    row(&mut t, "return loss out, least over band", "dB", &each(&|i| format!("{:.2}", capped[i].rl_out_db)));
    row(&mut t, "noise figure", "dB", &each(&|i| format!("{:.2}", capped[i].nf_db)));
    writeln!(t).unwrap();

    writeln!(t, "## 12. Limits of the equations\n").unwrap();
    writeln!(t, "The sg13_lv_nmos figures come from a fit of the kit's model at L = 0.3 um, not from the model itself. Junction potentials are taken at 27 C, self-heating and the collector resistances are left out, and the off pair's emitters are taken {OFF_VBE} V below its bases. The half circuit holds differential signals only, so common-mode loops through load_ct and bias_ct are not covered.").unwrap();
    writeln!(t, "\nThe routes are lumped resistors of the same value at every corner, without their capacitance, and equal on the p and n sides and on ports A and B. A resistance between the two halves of one device, or between the port node and the collector strips of one half, is no route class here. Wire capacitance is lumped at the port and base nodes. A capacitor between the p and n nets of one port or base pair acts as twice its value to ground in the half circuit, while the route bench counts it once in each net's total.").unwrap();
    Ok(t)
}

// ---- Command ----------------------------------------------------------------

pub fn run(spec_path: &Path, kit_name: &str, out: &Path) -> Result<()> {
    kit::check_kit(kit_name)?;
    let spec = Spec::load(spec_path)?;
    let spec_name = spec_path.display().to_string();
    let sized = size(&spec, &spec_name)?;
    let text = format!(
        "# design.toml  generated by `bitwain size --spec {spec_name} --kit {kit_name}`, do not edit\n\n{}",
        sized.design.to_toml()?
    );
    let report = report(&spec, &sized, &spec_name)?;
    if sized.aim_margin_db < 0.0 || !sized.vce_aim_met || !sized.current_aim_met {
        eprintln!("bitwain: warning: a sizing aim is missed, see size_report.md section 2");
    }
    write_all(out, &[("design.toml", text), ("size_report.md", report)])
}

/// Stages every file, then renames them all in place or none. A design.toml
/// that differs from the one in OUT takes the outputs made from the earlier
/// design away in the same commit.
fn write_all(out: &Path, files: &[(&str, String)]) -> Result<()> {
    let names: Vec<(&str, Kind)> = files.iter().map(|(name, _)| (*name, Kind::File)).collect();

    // earlier design
    let design = out.join("design.toml");
    let earlier = match std::fs::read(&design) {
        Ok(bytes) => Some(bytes),
        Err(_) if !design.is_file() => None,
        Err(error) => return Err(error).with_context(|| format!("{}: cannot read", design.display())),
    };
    let same = files.iter().any(|(name, text)| *name == "design.toml" && earlier.as_deref() == Some(text.as_bytes()));

    // Outputs of the later steps, with the stand-in netlist that `make views`
    // writes into the build folder. One that cannot be looked up is listed
    // too, so the stage reports it.
    let mut derived = vec![(crate::netlist::NETLIST_FILE, Kind::File), ("decks", Kind::Folder)];
    derived.extend(crate::layout::OUTPUTS.map(|name| (name, Kind::File)));
    derived.push(("bda_extracted.spice", Kind::File));
    let removals: Vec<(&str, Kind)> = match same {
        true => Vec::new(),
        false => derived
            .into_iter()
            .filter(|(name, _)| !matches!(std::fs::symlink_metadata(out.join(name)), Err(error) if error.kind() == std::io::ErrorKind::NotFound))
            .collect(),
    };

    let mut stage = Stage::removing(out, &names, &removals)?;
    for (name, text) in files {
        stage.write(name, text)?;
    }
    stage.commit()?;

    if !removals.is_empty() {
        let list: Vec<String> = removals
            .iter()
            .map(|(name, kind)| if *kind == Kind::Folder { format!("{name}/") } else { name.to_string() })
            .collect();
        println!("bitwain size: removed the outputs of the earlier design from {}: {}", out.display(), list.join(", "));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::largest_keeping;

    #[test]
    fn largest_scale_lands_just_under_the_limit_from_either_side() {
        for limit in [3.0, 0.25] {
            let found = largest_keeping(10.0, |x| x <= limit);
            assert!(found <= limit && limit - found < 1e-9, "{found} for {limit}");
        }
        assert_eq!(largest_keeping(10.0, |x| x <= 12.0), 10.0, "the ceiling keeps the rule");
        assert_eq!(largest_keeping(10.0, |_| false), 0.0, "nothing keeps it");
    }
}
