// ----------------------------------------------------------------------------
// connect.rs  Every terminal on its own net's conductor, and only there
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

use super::geom::{level, Layer, Rect, VIAS};

/// A conductor shape; `net` is set where the shape is a terminal, track or pin.
#[derive(Debug, Clone, PartialEq)]
pub struct Piece {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
    pub what: String,
}

pub(crate) fn find(parent: &mut [usize], k: usize) -> usize {
    let mut root = k;
    while parent[root] != root {
        root = parent[root];
    }
    let mut k = k;
    while parent[k] != root {
        let next = parent[k];
        parent[k] = root;
        k = next;
    }
    root
}

fn joined(a: &Piece, b: &Piece) -> bool {
    if !a.rect.touches(&b.rect) {
        return false;
    }
    // overlap with area, or an edge shared on the same layer
    let overlap = a.rect.x0 < b.rect.x1 && b.rect.x0 < a.rect.x1 && a.rect.y0 < b.rect.y1 && b.rect.y0 < a.rect.y1;
    if a.layer == b.layer {
        return true;
    }
    if !overlap {
        return false;
    }
    let cut = |via: Layer, metal: Layer| match (VIAS.iter().position(|v| *v == via), level(metal)) {
        (Some(k), Some(l)) => l == k + 1 || l == k + 2,
        _ => false,
    };
    cut(a.layer, b.layer) || cut(b.layer, a.layer)
}

/// Opens (a net in more than one piece) and shorts (two nets in one piece).
pub fn faults(pieces: &[Piece]) -> Vec<String> {
    let n = pieces.len();
    let mut parent: Vec<usize> = (0..n).collect();
    for i in 0..n {
        for j in i + 1..n {
            if joined(&pieces[i], &pieces[j]) {
                let (a, b) = (find(&mut parent, i), find(&mut parent, j));
                if a != b {
                    parent[a] = b;
                }
            }
        }
    }

    let mut found = Vec::new();
    let mut net_roots: BTreeMap<&str, Vec<(usize, &str)>> = BTreeMap::new();
    let mut root_nets: BTreeMap<usize, Vec<&str>> = BTreeMap::new();
    for (k, piece) in pieces.iter().enumerate() {
        if let Some(net) = &piece.net {
            let root = find(&mut parent, k);
            net_roots.entry(net).or_default().push((root, &piece.what));
            let nets = root_nets.entry(root).or_default();
            if !nets.contains(&net.as_str()) {
                nets.push(net);
            }
        }
    }
    for (net, list) in &net_roots {
        let first = list[0].0;
        if let Some((_, what)) = list.iter().find(|(root, _)| *root != first) {
            found.push(format!("open: net {net} is split, {what} does not reach {}", list[0].1));
        }
    }
    for nets in root_nets.values() {
        if nets.len() > 1 {
            found.push(format!("short: nets {} are joined{}", nets.join(", "), first_short(pieces)));
        }
    }
    found
}

/// Where the first short is made, found again by joining the pieces one pair at a time.
fn first_short(pieces: &[Piece]) -> String {
    let n = pieces.len();
    let mut parent: Vec<usize> = (0..n).collect();
    let mut net_of: Vec<Option<String>> = pieces.iter().map(|p| p.net.clone()).collect();
    for i in 0..n {
        for j in i + 1..n {
            if !joined(&pieces[i], &pieces[j]) {
                continue;
            }
            let (a, b) = (find(&mut parent, i), find(&mut parent, j));
            if a == b {
                continue;
            }
            if let (Some(x), Some(y)) = (&net_of[a], &net_of[b]) {
                if x != y {
                    return format!(", first where {} {:?} {:?} meets {} {:?} {:?}", pieces[i].what, pieces[i].layer, pieces[i].rect, pieces[j].what, pieces[j].layer, pieces[j].rect);
                }
            }
            parent[a] = b;
            if net_of[b].is_none() {
                net_of[b] = net_of[a].clone();
            }
        }
    }
    String::new()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::geom::{METAL1, METAL2, METAL3, VIA1, VIA2};

    fn piece(layer: Layer, rect: Rect, net: Option<&str>) -> Piece {
        Piece { layer, rect, net: net.map(str::to_string), what: format!("{layer:?}") }
    }

    #[test]
    fn via_joins_adjacent_levels_only() {
        let a = piece(METAL1, Rect::new(0, 0, 1000, 300), Some("x"));
        let v = piece(VIA1, Rect::new(100, 50, 290, 240), None);
        let b = piece(METAL2, Rect::new(0, 0, 300, 5000), Some("x"));
        assert!(faults(&[a.clone(), v.clone(), b.clone()]).is_empty());
        assert!(!faults(&[a.clone(), b.clone()]).is_empty(), "no via is an open");
        let far = piece(VIA2, Rect::new(100, 50, 290, 240), None);
        assert!(!faults(&[a, far, b]).is_empty(), "Via2 does not touch Metal1");
    }

    #[test]
    fn short_in_either_order() {
        let a = piece(METAL3, Rect::new(0, 0, 1000, 500), Some("a_p"));
        let b = piece(METAL3, Rect::new(900, 0, 2000, 500), Some("b_p"));
        assert!(faults(&[a.clone(), b.clone()]).iter().any(|f| f.starts_with("short")));
        assert!(faults(&[b, a]).iter().any(|f| f.starts_with("short")));
    }

    #[test]
    fn shapes_just_apart_are_open() {
        let a = piece(METAL2, Rect::new(0, 0, 1000, 300), Some("n"));
        let b = piece(METAL2, Rect::new(1005, 0, 2000, 300), Some("n"));
        assert!(faults(&[a.clone(), b]).iter().any(|f| f.starts_with("open")));
        let c = piece(METAL2, Rect::new(1000, 0, 2000, 300), Some("n"));
        assert!(faults(&[a, c]).is_empty());
    }
}
