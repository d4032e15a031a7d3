// ----------------------------------------------------------------------------
// circuit.rs  Netlist structure, BDA topology and SPICE writer
// ----------------------------------------------------------------------------

use std::fmt::Write as _;

use crate::design::Design;
use crate::devices::{CapCmim, Mos, Npn13G2, Rppd};

#[derive(Debug, Clone, PartialEq)]
pub enum Device {
    Npn(Npn13G2),
    Rppd(Rppd),
    Cmim(CapCmim),
    Nmos(Mos),
    Pmos(Mos),
}

impl Device {
    pub fn kit_name(&self) -> &'static str {
        match self {
            Device::Npn(_) => Npn13G2::KIT_NAME,
            Device::Rppd(_) => Rppd::KIT_NAME,
            Device::Cmim(_) => CapCmim::KIT_NAME,
            Device::Nmos(_) => Mos::NMOS_KIT_NAME,
            Device::Pmos(_) => Mos::PMOS_KIT_NAME,
        }
    }

    /// Terminal names in the order of the kit's subcircuit.
    pub fn terminals(&self) -> &'static [&'static str] {
        match self {
            Device::Npn(_) => &["c", "b", "e", "bn"],
            Device::Rppd(_) => &["1", "2", "bn"],
            Device::Cmim(_) => &["plus", "minus"],
            Device::Nmos(_) | Device::Pmos(_) => &["d", "g", "s", "b"],
        }
    }

    pub fn spice_params(&self) -> String {
        match self {
            Device::Npn(q) => q.spice_params(),
            Device::Rppd(r) => r.spice_params(),
            Device::Cmim(c) => c.spice_params(),
            Device::Nmos(m) | Device::Pmos(m) => m.spice_params(),
        }
    }
}

/// One device instance; `nets` follow `Device::terminals`.
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub device: Device,
    pub nets: Vec<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub pins: Vec<String>,
    pub instances: Vec<Instance>,
}

impl Cell {
    pub fn instance(&self, name: &str) -> Option<&Instance> {
        self.instances.iter().find(|inst| inst.name == name)
    }

    /// Every net of the cell, pins first, then in order of first use.
    pub fn nets(&self) -> Vec<String> {
        let mut nets: Vec<String> = self.pins.clone();
        for inst in &self.instances {
            for net in &inst.nets {
                if !nets.contains(net) {
                    nets.push(net.clone());
                }
            }
        }
        nets
    }

    pub fn to_spice(&self) -> String {
        let mut text = String::new();
        writeln!(text, ".subckt {} {}", self.name, self.pins.join(" ")).unwrap();
        for inst in &self.instances {
            writeln!(
                text,
                "X{} {} {} {}",
                inst.name,
                inst.nets.join(" "),
                inst.device.kit_name(),
                inst.device.spice_params()
            )
            .unwrap();
        }
        writeln!(text, ".ends {}", self.name).unwrap();
        text
    }
}

// ---- BDA topology -----------------------------------------------------------

pub const BDA_PINS: [&str; 7] = ["a_p", "a_n", "b_p", "b_n", "dir", "vcc", "vss"];

/// Nets that a bench or the probe reads; each is labelled in the top cell.
pub const BDA_NAMED_NETS: [&str; 15] = [
    "tail_fwd", "tail_rev", "bias_ct", "load_ct", "base_1", "base_2", "base_3", "base_4", "dir_b", "nref", "ptat_a", "ptat_e", "pg", "rep_e",
    "su",
];

fn add(cell: &mut Cell, name: &str, device: Device, nets: &[&str]) {
    assert_eq!(nets.len(), device.terminals().len(), "terminal count of {name}");
    cell.instances.push(Instance {
        name: name.to_string(),
        device,
        nets: nets.iter().map(|n| n.to_string()).collect(),
    });
}

/// The top cell bda: core, first bias and direction logic, flat.
pub fn bda(design: &Design) -> Cell {
    let core = &design.core;
    let bias = &design.bias;
    let mut cell = Cell {
        name: "bda".to_string(),
        pins: BDA_PINS.iter().map(|p| p.to_string()).collect(),
        instances: Vec::new(),
    };

    // core pairs, forward a to b, reverse b to a
    let q = Device::Npn(core.q);
    let tail_fwd = if core.re.is_some() { ["emit_1", "emit_2"] } else { ["tail_fwd", "tail_fwd"] };
    let tail_rev = if core.re.is_some() { ["emit_3", "emit_4"] } else { ["tail_rev", "tail_rev"] };
    add(&mut cell, "Q1", q.clone(), &["b_p", "base_1", tail_fwd[0], "vss"]);
    add(&mut cell, "Q2", q.clone(), &["b_n", "base_2", tail_fwd[1], "vss"]);
    add(&mut cell, "Q3", q.clone(), &["a_p", "base_3", tail_rev[0], "vss"]);
    add(&mut cell, "Q4", q, &["a_n", "base_4", tail_rev[1], "vss"]);

    // emitter degeneration
    if let Some(re) = core.re {
        let r = Device::Rppd(re);
        add(&mut cell, "RE1", r.clone(), &["emit_1", "tail_fwd", "vss"]);
        add(&mut cell, "RE2", r.clone(), &["emit_2", "tail_fwd", "vss"]);
        add(&mut cell, "RE3", r.clone(), &["emit_3", "tail_rev", "vss"]);
        add(&mut cell, "RE4", r, &["emit_4", "tail_rev", "vss"]);
    }

    // shunt-series loop, emitter to the other base of the pair
    if let (Some(rx), Some(cx), Some(_)) = (core.rx, core.cx, core.re) {
        let pairs = [("1", "emit_1", "base_2"), ("2", "emit_2", "base_1"), ("3", "emit_3", "base_4"), ("4", "emit_4", "base_3")];
        for (k, emit, base) in pairs {
            let mid = format!("rx_{k}");
            add(&mut cell, &format!("RX{k}"), Device::Rppd(rx), &[emit, &mid, "vss"]);
            add(&mut cell, &format!("CX{k}"), Device::Cmim(cx), &[&mid, base]);
        }
    }

    // coupling and base bias
    let cc = Device::Cmim(core.cc);
    add(&mut cell, "CC1", cc.clone(), &["a_p", "base_1"]);
    add(&mut cell, "CC2", cc.clone(), &["a_n", "base_2"]);
    add(&mut cell, "CC3", cc.clone(), &["b_p", "base_3"]);
    add(&mut cell, "CC4", cc, &["b_n", "base_4"]);
    let rb = Device::Rppd(core.rb);
    add(&mut cell, "RB1", rb.clone(), &["bias_ct", "base_1", "vss"]);
    add(&mut cell, "RB2", rb.clone(), &["bias_ct", "base_2", "vss"]);
    add(&mut cell, "RB3", rb.clone(), &["bias_ct", "base_3", "vss"]);
    add(&mut cell, "RB4", rb, &["bias_ct", "base_4", "vss"]);

    // loads, feedback, neutralisation
    let rl = Device::Rppd(core.rl);
    add(&mut cell, "RL1", rl.clone(), &["a_p", "load_ct", "vss"]);
    add(&mut cell, "RL2", rl.clone(), &["a_n", "load_ct", "vss"]);
    add(&mut cell, "RL3", rl.clone(), &["b_p", "load_ct", "vss"]);
    add(&mut cell, "RL4", rl, &["b_n", "load_ct", "vss"]);
    add(&mut cell, "RCM", Device::Rppd(core.rcm), &["vcc", "load_ct", "vss"]);
    let rf = Device::Rppd(core.rf);
    add(&mut cell, "RF1", rf.clone(), &["a_p", "b_p", "vss"]);
    add(&mut cell, "RF2", rf, &["a_n", "b_n", "vss"]);
    let cn = Device::Cmim(core.cn);
    add(&mut cell, "CN1", cn.clone(), &["a_p", "b_n"]);
    add(&mut cell, "CN2", cn, &["b_p", "a_n"]);

    // tail sources
    let tail = Device::Nmos(core.m_tail);
    add(&mut cell, "MTF", tail.clone(), &["tail_fwd", "gate_fwd", "vss", "vss"]);
    add(&mut cell, "MTR", tail, &["tail_rev", "gate_rev", "vss", "vss"]);

    // PTAT reference: QPB has eight times the emitter of QPA, and RPTAT takes
    // the difference of their VBE at equal currents
    let mirror = Device::Pmos(bias.p_mirror);
    add(&mut cell, "MPA", mirror.clone(), &["ptat_a", "pg", "vcc", "vcc"]);
    add(&mut cell, "MPB", mirror, &["pg", "pg", "vcc", "vcc"]);
    add(&mut cell, "QPA", Device::Npn(bias.q_ptat_a), &["ptat_a", "ptat_a", "vss", "vss"]);
    add(&mut cell, "QPB", Device::Npn(bias.q_ptat_b), &["pg", "ptat_a", "ptat_e", "vss"]);
    add(&mut cell, "RPTAT", Device::Rppd(bias.r_ptat), &["ptat_e", "vss", "vss"]);

    // start-up: MSU pulls the mirror gates down until QPA conducts
    add(&mut cell, "MSL", Device::Pmos(bias.start_load), &["su", "vss", "vcc", "vcc"]);
    add(&mut cell, "MSU", Device::Nmos(bias.start_pull), &["pg", "su", "vss", "vss"]);
    add(&mut cell, "MSS", Device::Nmos(bias.start_sense), &["su", "ptat_a", "vss", "vss"]);

    // tail reference and direction switches
    add(&mut cell, "MPC", Device::Pmos(bias.p_ref), &["nref", "pg", "vcc", "vcc"]);
    add(&mut cell, "MREF", Device::Nmos(bias.m_ref), &["nref", "nref", "vss", "vss"]);
    let pass = Device::Nmos(bias.m_pass);
    let off = Device::Nmos(bias.m_off);
    add(&mut cell, "MPF", pass.clone(), &["gate_fwd", "dir", "nref", "vss"]);
    add(&mut cell, "MOF", off.clone(), &["gate_fwd", "dir_b", "vss", "vss"]);
    add(&mut cell, "MPR", pass, &["gate_rev", "dir_b", "nref", "vss"]);
    add(&mut cell, "MOR", off, &["gate_rev", "dir", "vss", "vss"]);
    // The off tail is held at vcc, so the off pair's emitters sit above its
    // bases and the tail's leakage comes from the supply, not through the pair.
    let hold = Device::Pmos(bias.m_hold);
    add(&mut cell, "MHF", hold.clone(), &["tail_fwd", "dir", "vcc", "vcc"]);
    add(&mut cell, "MHR", hold, &["tail_rev", "dir_b", "vcc", "vcc"]);
    add(&mut cell, "MIP", Device::Pmos(bias.inv_p), &["dir_b", "dir", "vcc", "vcc"]);
    add(&mut cell, "MIN", Device::Nmos(bias.inv_n), &["dir_b", "dir", "vss", "vss"]);

    // replica of one half for bias_ct, fed by the PTAT mirror
    add(&mut cell, "MPD", Device::Pmos(bias.p_drive), &["bias_ct", "pg", "vcc", "vcc"]);
    add(&mut cell, "QREP", Device::Npn(bias.q_rep), &["bias_ct", "bias_ct", "rep_e", "vss"]);
    add(&mut cell, "RREP", Device::Rppd(bias.r_rep), &["rep_e", "vss", "vss"]);

    cell
}

/// Port exchange of the A and B sides, used to check that the core is its own mirror.
pub fn swap_ports(net: &str) -> String {
    let swapped = match net {
        "a_p" => "b_p",
        "a_n" => "b_n",
        "b_p" => "a_p",
        "b_n" => "a_n",
        "tail_fwd" => "tail_rev",
        "tail_rev" => "tail_fwd",
        "gate_fwd" => "gate_rev",
        "gate_rev" => "gate_fwd",
        "base_1" => "base_3",
        "base_3" => "base_1",
        "base_2" => "base_4",
        "base_4" => "base_2",
        "emit_1" => "emit_3",
        "emit_3" => "emit_1",
        "emit_2" => "emit_4",
        "emit_4" => "emit_2",
        "dir" => "dir_b",
        "dir_b" => "dir",
        other => other,
    };
    swapped.to_string()
}
