// ----------------------------------------------------------------------------
// start.rs  Nodesets that start the corner decks' operating points
// ----------------------------------------------------------------------------

use anyhow::{bail, Result};

use crate::circuit::{Cell, Device};
use crate::design::Design;
use crate::devices::Npn13G2;
use crate::kit::Corner;
use crate::size::{self, Conditions};

/// A starting voltage for one node, named inside the cell (xq1.t for a node
/// inside the subcircuit of instance Q1).
#[derive(Debug, Clone, PartialEq)]
pub struct Nodeset {
    pub node: String,
    pub volts: f64,
}

/// Nodesets of one corner: the bias nodes at the size model's operating point
/// and every npn13G2 at no self-heating.
///
/// From the kit's junction start alone, the first Newton steps drive the
/// thermal nodes to hundreds of kelvin and the high-impedance bias nodes to
/// hundreds of volts, and ngspice falls back to gmin stepping. ngspice holds
/// nodesets only through its first iterations, so the solution is the same.
pub fn nodesets(design: &Design, corner: &Corner, cell: &Cell) -> Result<Vec<Nodeset>> {
    let op = size::op_point(design, &Conditions::new(corner)?);

    // One deck solves both directions with the same nodesets, so both tails
    // start at the on-pair value.
    let bias = [
        ("pg", corner.vdd - op.ptat.vsg),
        ("ptat_a", op.ptat.vbe_a),
        ("ptat_e", op.ptat.v_e),
        ("su", 0.0),
        ("nref", op.vgs_ref),
        ("rep_e", op.v_rep_e),
        ("bias_ct", op.bias_ct),
        ("load_ct", op.load_ct),
        ("tail_fwd", op.v_tail),
        ("tail_rev", op.v_tail),
    ];
    let mut list: Vec<Nodeset> = bias.iter().map(|&(node, volts)| Nodeset { node: node.to_string(), volts }).collect();
    for name in thermal_nodes(cell) {
        list.push(Nodeset { node: name, volts: 0.0 });
    }
    check(&list, cell, corner)?;
    Ok(list)
}

/// The thermal node of every npn13G2 of the cell.
pub fn thermal_nodes(cell: &Cell) -> Vec<String> {
    cell.instances
        .iter()
        .filter(|inst| matches!(inst.device, Device::Npn(_)))
        .map(|inst| format!("x{}.{}", inst.name.to_ascii_lowercase(), Npn13G2::THERMAL_NODE))
        .collect()
}

/// Every node must be a net of the cell or an npn13G2 thermal node, every
/// bias node within the supply, and every thermal node at zero rise.
pub fn check(nodesets: &[Nodeset], cell: &Cell, corner: &Corner) -> Result<()> {
    let nets = cell.nets();
    let thermal = thermal_nodes(cell);
    for (index, nodeset) in nodesets.iter().enumerate() {
        let Nodeset { node, volts } = nodeset;
        if nodesets[..index].iter().any(|earlier| earlier.node == *node) {
            bail!("nodeset {node} is given twice");
        }
        if thermal.contains(node) {
            if *volts != 0.0 {
                bail!("nodeset {node} = {volts}: a thermal node starts at zero rise");
            }
        } else if nets.contains(node) {
            if !volts.is_finite() || *volts < 0.0 || *volts > corner.vdd {
                bail!("nodeset {node} = {volts} V is outside the supply 0 to {} V", corner.vdd);
            }
        } else {
            bail!("nodeset {node}: no such net or thermal node in {}", cell.name);
        }
    }
    Ok(())
}

/// Deck lines for a bench that instantiates the cell as `instance`.
pub fn deck_lines(nodesets: &[Nodeset], instance: &str) -> String {
    if nodesets.is_empty() {
        return String::new();
    }
    let prefix = instance.to_ascii_lowercase();
    let mut text = String::from("* DC start, bias from the size model and HBTs at no self-heating\n");
    for Nodeset { node, volts } in nodesets {
        text.push_str(&format!(".nodeset v({prefix}.{node})={volts:.4}\n"));
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::circuit;
    use crate::kit;

    fn seed() -> (Design, Cell) {
        let text = std::fs::read_to_string("tests/cases/design_seed.toml").unwrap();
        let design: Design = toml::from_str(&text).unwrap();
        let cell = circuit::bda(&design);
        (design, cell)
    }

    fn volts(list: &[Nodeset], node: &str) -> f64 {
        list.iter().find(|nodeset| nodeset.node == node).unwrap().volts
    }

    #[test]
    fn bias_nodes_and_every_hbt() {
        let (design, cell) = seed();
        let list = nodesets(&design, &kit::corner("typ").unwrap(), &cell).unwrap();
        let thermal: Vec<&str> = list.iter().filter(|n| n.node.ends_with(".t")).map(|n| n.node.as_str()).collect();
        assert_eq!(thermal, ["xq1.t", "xq2.t", "xq3.t", "xq4.t", "xqpa.t", "xqpb.t", "xqrep.t"]);
        assert!(volts(&list, "ptat_e") < volts(&list, "ptat_a") && volts(&list, "ptat_a") < volts(&list, "pg"));
        assert!(volts(&list, "rep_e") < volts(&list, "bias_ct") && volts(&list, "nref") < volts(&list, "bias_ct"));
        assert_eq!(volts(&list, "tail_fwd"), volts(&list, "tail_rev"));
        assert!(volts(&list, "tail_fwd") < volts(&list, "bias_ct"));
        assert!(volts(&list, "bias_ct") < volts(&list, "load_ct"));
        assert!(volts(&list, "load_ct") < 1.2);
    }

    #[test]
    fn lines_name_the_bench_instance() {
        let list = [Nodeset { node: "bias_ct".to_string(), volts: 1.02112 }, Nodeset { node: "xq1.t".to_string(), volts: 0.0 }];
        let text = deck_lines(&list, "Xdut");
        assert!(text.contains(".nodeset v(xdut.bias_ct)=1.0211\n"));
        assert!(text.contains(".nodeset v(xdut.xq1.t)=0.0000\n"));
        assert_eq!(deck_lines(&[], "Xdut"), "");
    }

    #[test]
    fn unknown_node_fails() {
        let (_, cell) = seed();
        let corner = kit::corner("typ").unwrap();
        for node in ["nosuch", "xq9.t", "xrb1.t", "q1.t"] {
            let list = [Nodeset { node: node.to_string(), volts: 0.0 }];
            assert!(check(&list, &cell, &corner).is_err(), "{node}");
        }
    }

    #[test]
    fn value_outside_the_supply_fails() {
        let (_, cell) = seed();
        let corner = kit::corner("fast_hot_low").unwrap();
        let at = |volts: f64| [Nodeset { node: "bias_ct".to_string(), volts }];
        assert!(check(&at(1.14), &cell, &corner).is_ok());
        assert!(check(&at(0.0), &cell, &corner).is_ok());
        for volts in [1.1401, -0.0001, f64::NAN, f64::INFINITY] {
            assert!(check(&at(volts), &cell, &corner).is_err(), "{volts}");
        }
    }

    #[test]
    fn warm_thermal_node_or_repeat_fails() {
        let (_, cell) = seed();
        let corner = kit::corner("typ").unwrap();
        assert!(check(&[Nodeset { node: "xq1.t".to_string(), volts: 1.4 }], &cell, &corner).is_err());
        let twice = [Nodeset { node: "nref".to_string(), volts: 0.45 }, Nodeset { node: "nref".to_string(), volts: 0.46 }];
        assert!(check(&twice, &cell, &corner).is_err());
    }
}
