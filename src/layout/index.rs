// ----------------------------------------------------------------------------
// index.rs  Drawn shapes bucketed by layer and position
// ----------------------------------------------------------------------------

use std::collections::HashMap;
use std::ops::Deref;

use super::geom::{Layer, Rect};
use super::route::Drawn;

// ---- Buckets (nm) -----------------------------------------------------------
const BUCKET: i64       = 4000;
/// Shapes over more buckets than this sit in one list per layer that every query scans.
const MOST_BUCKETS: i64 = 1024;

fn bucket(value: i64) -> i64 {
    value.div_euclid(BUCKET)
}

/// Buckets under a box, as (x0, x1, y0, y1), inclusive.
fn span(rect: &Rect) -> (i64, i64, i64, i64) {
    (bucket(rect.x0), bucket(rect.x1), bucket(rect.y0), bucket(rect.y1))
}

#[derive(Clone, Default)]
struct Grid {
    buckets: HashMap<(i64, i64), Vec<(Rect, usize)>>,
    large: Vec<(Rect, usize)>,
}

// ---- Shape index ------------------------------------------------------------

/// Shapes in the order pushed, with a grid of buckets per layer for the spacing search.
#[derive(Clone, Default)]
pub struct ShapeIndex {
    shapes: Vec<Drawn>,
    grids: Vec<(Layer, Grid)>,
}

impl ShapeIndex {
    pub fn new() -> ShapeIndex {
        ShapeIndex::default()
    }

    pub fn push(&mut self, shape: Drawn) {
        let index = self.shapes.len();
        let rect = shape.rect;
        let slot = match self.grids.iter().position(|(layer, _)| *layer == shape.layer) {
            Some(slot) => slot,
            None => {
                self.grids.push((shape.layer, Grid::default()));
                self.grids.len() - 1
            }
        };
        let grid = &mut self.grids[slot].1;

        let (x0, x1, y0, y1) = span(&rect);
        if (x1 - x0 + 1) * (y1 - y0 + 1) > MOST_BUCKETS {
            grid.large.push((rect, index));
        } else {
            for bx in x0..=x1 {
                for by in y0..=y1 {
                    grid.buckets.entry((bx, by)).or_default().push((rect, index));
                }
            }
        }
        self.shapes.push(shape);
    }

    /// Gives every shape of one net another net's name; the grid holds places only.
    pub fn rename(&mut self, from: &str, to: &str) {
        for d in self.shapes.iter_mut().filter(|d| d.net.as_deref() == Some(from)) {
            d.net = Some(to.to_string());
        }
    }

    pub fn into_vec(self) -> Vec<Drawn> {
        self.shapes
    }

    /// Shapes on `layer` less than `space` from `rect` or touching it, each once.
    pub fn near<'a>(&'a self, layer: Layer, rect: &Rect, space: i64) -> impl Iterator<Item = &'a Drawn> + 'a {
        let space = space.max(1);
        let rect = *rect;
        let (x0, x1, y0, y1) = span(&rect.grow(space - 1));
        let grid = self.grids.iter().find(|(l, _)| *l == layer).map(|(_, grid)| grid);

        // A shape over several buckets is taken only from the first bucket it shares with the window.
        let found = grid.into_iter().flat_map(move |grid| {
            let cells = (x0..=x1).flat_map(move |bx| (y0..=y1).map(move |by| (bx, by)));
            let listed = cells.filter_map(move |key| grid.buckets.get(&key).map(|list| (key, list)));
            let once = listed.flat_map(move |((bx, by), list)| {
                list.iter().filter(move |(r, _)| bucket(r.x0).max(x0) == bx && bucket(r.y0).max(y0) == by)
            });
            grid.large.iter().chain(once)
        });
        found.filter(move |(r, _)| r.gap(&rect) < space).map(move |(_, k)| &self.shapes[*k])
    }
}

impl Deref for ShapeIndex {
    type Target = [Drawn];

    fn deref(&self) -> &[Drawn] {
        &self.shapes
    }
}

impl<'a> IntoIterator for &'a ShapeIndex {
    type Item = &'a Drawn;
    type IntoIter = std::slice::Iter<'a, Drawn>;

    fn into_iter(self) -> Self::IntoIter {
        self.shapes.iter()
    }
}

impl IntoIterator for ShapeIndex {
    type Item = Drawn;
    type IntoIter = std::vec::IntoIter<Drawn>;

    fn into_iter(self) -> Self::IntoIter {
        self.shapes.into_iter()
    }
}

impl Extend<Drawn> for ShapeIndex {
    fn extend<I: IntoIterator<Item = Drawn>>(&mut self, shapes: I) {
        for shape in shapes {
            self.push(shape);
        }
    }
}

impl FromIterator<Drawn> for ShapeIndex {
    fn from_iter<I: IntoIterator<Item = Drawn>>(shapes: I) -> ShapeIndex {
        let mut index = ShapeIndex::new();
        index.extend(shapes);
        index
    }
}

impl From<Vec<Drawn>> for ShapeIndex {
    fn from(shapes: Vec<Drawn>) -> ShapeIndex {
        shapes.into_iter().collect()
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::geom::{METAL2, METAL3};

    fn drawn(layer: Layer, rect: Rect) -> Drawn {
        Drawn { layer, rect, net: Some("vss".to_string()) }
    }

    fn found(index: &ShapeIndex, layer: Layer, rect: &Rect, space: i64) -> Vec<Rect> {
        index.near(layer, rect, space).map(|d| d.rect).collect()
    }

    #[test]
    fn window_edge_in_x_and_y() {
        // the window of this box ends exactly on a bucket edge at x = 4000 and y = 4000
        let query = Rect::new(3000, 3000, 3761, 3761);
        let inside = [
            Rect::new(4000, 3000, 4500, 3500),
            Rect::new(3000, 4000, 3500, 4500),
            Rect::new(2000, 3000, 2761, 3500),
            Rect::new(3000, 2000, 3500, 2761),
        ];
        let outside = [
            Rect::new(4001, 3000, 4500, 3500),
            Rect::new(3000, 4001, 3500, 4500),
            Rect::new(2000, 3000, 2760, 3500),
            Rect::new(3000, 2000, 3500, 2760),
        ];
        for rect in inside.iter().chain(&outside) {
            let index: ShapeIndex = vec![drawn(METAL2, *rect)].into();
            let hits = found(&index, METAL2, &query, 240);
            assert_eq!(hits.len(), usize::from(inside.contains(rect)), "{rect:?} at gap {}", rect.gap(&query));
            assert!(found(&index, METAL3, &query, 240).is_empty(), "{rect:?} found on another layer");
        }
    }

    #[test]
    fn window_edge_below_zero() {
        let query = Rect::new(-100, -100, 100, 100);
        let index: ShapeIndex = vec![
            drawn(METAL2, Rect::new(-900, -50, -339, 50)),
            drawn(METAL2, Rect::new(-900, 500, -340, 600)),
            drawn(METAL2, Rect::new(-50, -900, 50, -339)),
            drawn(METAL2, Rect::new(500, -900, 600, -340)),
        ]
        .into();
        assert_eq!(found(&index, METAL2, &query, 240), vec![Rect::new(-900, -50, -339, 50), Rect::new(-50, -900, 50, -339)]);
    }

    #[test]
    fn long_shape_is_found_once() {
        let track = Rect::new(-50_000, 0, 50_000, 500);
        let plate = Rect::new(-100_000, -100_000, 100_000, 100_000);
        let index: ShapeIndex = vec![drawn(METAL3, track), drawn(METAL2, plate)].into();
        for query in [Rect::new(-20_000, 600, 20_000, 900), Rect::new(49_000, -3000, 60_000, 3000), Rect::new(-50_300, 700, -50_200, 800)] {
            assert_eq!(found(&index, METAL3, &query, 240), vec![track], "near {query:?}");
        }
        assert!(found(&index, METAL3, &Rect::new(-50_500, 800, -50_300, 900), 240).is_empty());
        assert_eq!(found(&index, METAL2, &Rect::new(-99_000, 90_000, 99_000, 99_000), 240), vec![plate]);
        assert!(found(&index, METAL2, &Rect::new(100_240, 0, 100_500, 10), 240).is_empty());
    }

    #[test]
    fn empty_index_finds_nothing() {
        let index = ShapeIndex::new();
        assert!(found(&index, METAL2, &Rect::new(0, 0, 100, 100), 240).is_empty());
        assert!(index.is_empty());
        assert!(index.into_vec().is_empty());
    }

    #[test]
    fn shapes_added_after_a_query_are_found() {
        let query = Rect::new(0, 0, 1000, 1000);
        let mut index = ShapeIndex::new();
        index.push(drawn(METAL2, Rect::new(5000, 0, 6000, 1000)));
        assert!(found(&index, METAL2, &query, 240).is_empty());
        index.push(drawn(METAL2, Rect::new(1100, 0, 2000, 1000)));
        assert_eq!(found(&index, METAL2, &query, 240), vec![Rect::new(1100, 0, 2000, 1000)]);
        index.extend([drawn(METAL2, Rect::new(-600, 0, -100, 1000))]);
        assert_eq!(found(&index, METAL2, &query, 240).len(), 2);
    }

    #[test]
    fn touching_counts_at_no_space() {
        let index: ShapeIndex = vec![drawn(METAL2, Rect::new(100, 0, 200, 100)), drawn(METAL2, Rect::new(201, 0, 300, 100))].into();
        assert_eq!(found(&index, METAL2, &Rect::new(0, 0, 100, 100), 0), vec![Rect::new(100, 0, 200, 100)]);
    }

    #[test]
    fn order_is_kept() {
        let shapes: Vec<Drawn> = (0..5).map(|k| drawn(if k % 2 == 0 { METAL2 } else { METAL3 }, Rect::new(k * 9000, 0, k * 9000 + 100, 100))).collect();
        let index: ShapeIndex = shapes.clone().into();
        assert_eq!(&*index, shapes.as_slice());
        assert_eq!(index.iter().collect::<Vec<_>>(), (&index).into_iter().collect::<Vec<_>>());
        assert_eq!(index.into_vec(), shapes);
    }

    #[test]
    fn same_as_a_full_scan() {
        let mut seed: u64 = 0x2545_f491_4f6c_dd1d;
        let mut next = |range: i64| {
            seed ^= seed << 13;
            seed ^= seed >> 7;
            seed ^= seed << 17;
            (seed % range as u64) as i64
        };
        let layers = [METAL2, METAL3];
        let mut index = ShapeIndex::new();
        for round in 0..400 {
            let (x, y) = (next(80_000) - 40_000, next(80_000) - 40_000);
            let (width, height) = if round % 50 == 0 { (next(300_000), next(300_000)) } else { (next(12_000), next(3000)) };
            index.push(drawn(layers[round % 2], Rect::new(x, y, x + width, y + height)));

            let (qx, qy) = (next(90_000) - 45_000, next(90_000) - 45_000);
            let query = Rect::new(qx, qy, qx + next(9000), qy + next(9000));
            let (layer, space) = (layers[next(2) as usize], next(2000));
            let mut fast: Vec<*const Drawn> = index.near(layer, &query, space).map(|d| d as *const Drawn).collect();
            let slow: Vec<*const Drawn> = index.iter().filter(|d| d.layer == layer && d.rect.gap(&query) < space.max(1)).map(|d| d as *const Drawn).collect();
            fast.sort();
            assert_eq!(fast, slow, "round {round}, {query:?} at {space}");
        }
    }
}
