// ============================================================================
// prim/mosaic.rs -- tiles by rows and columns, dummy ring, strap rows
// ============================================================================

use crate::cell::Shape;
use crate::geom::{Point, Rect, Transform};
use crate::tech::{self, Layer};

/// What a place of the mosaic holds.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Site {
    Body,
    DummyRow,
    DummyColumn,
    Corner,
}

/// One placed tile. Rows and columns count from the ring, so the body starts at 1
/// when there is a ring.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Slot {
    pub row: usize,
    pub column: usize,
    pub site: Site,
    pub transform: Transform,
    /// Lower-left corner of the tile's outline
    pub origin: Point,
    /// Flipped about its horizontal and mirrored about its vertical centre line
    pub flipped: bool,
    pub mirrored: bool,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Mosaic {
    /// Tile pitch, nm
    pub tile: (i64, i64),
    pub rows: usize,
    pub columns: usize,
    /// Every second row flipped and every second column mirrored
    pub mirror: bool,
    pub ring: bool,
    /// Height of a strap row and the body rows between strap rows
    pub strap: Option<(i64, usize)>,
}

impl Mosaic {
    pub fn validate(&self) -> Result<(), String> {
        if self.rows == 0 || self.columns == 0 {
            return Err(format!("a mosaic of {} by {} tiles is empty", self.rows, self.columns));
        }
        if self.tile.0 <= 0 || self.tile.1 <= 0 || self.tile.0 % tech::GRID != 0 || self.tile.1 % tech::GRID != 0 {
            return Err(format!("tile pitch {:?} nm is not a positive multiple of the {} nm grid", self.tile, tech::GRID));
        }
        if let Some((height, interval)) = self.strap {
            if interval == 0 || height <= 0 || height % tech::GRID != 0 {
                return Err(format!("strap rows of {height} nm every {interval} rows cannot be placed"));
            }
        }
        Ok(())
    }

    fn ring_tiles(&self) -> usize {
        if self.ring { 1 } else { 0 }
    }

    pub fn total_rows(&self) -> usize {
        self.rows + 2 * self.ring_tiles()
    }

    pub fn total_columns(&self) -> usize {
        self.columns + 2 * self.ring_tiles()
    }

    /// Body rows before which a strap row is placed: the bottom, every interval, the top.
    /// The bottom and top strap rows lie outside the ring.
    pub fn strap_positions(&self) -> Vec<usize> {
        let Some((_, interval)) = self.strap else { return Vec::new() };
        let mut at: Vec<usize> = (0..self.rows).step_by(interval).collect();
        at.push(self.rows);
        at
    }

    /// Mosaic rows (ring rows counted) that a strap row sits under; the top strap
    /// row sits under the row past the last.
    fn strap_before(&self) -> Vec<usize> {
        let ring = self.ring_tiles();
        self.strap_positions()
            .iter()
            .map(|&p| match p {
                0 => 0,
                p if p == self.rows => self.total_rows(),
                p => p + ring,
            })
            .collect()
    }

    fn strap_height(&self) -> i64 {
        self.strap.map_or(0, |(height, _)| height)
    }

    /// Lower edge of a row of the whole mosaic (ring rows included).
    pub fn row_y(&self, row: usize) -> i64 {
        let straps = self.strap_before().iter().filter(|&&before| before <= row).count() as i64;
        row as i64 * self.tile.1 + straps * self.strap_height()
    }

    /// Lower edges of the strap rows.
    pub fn strap_y(&self) -> Vec<i64> {
        self.strap_before()
            .iter()
            .enumerate()
            .map(|(index, &before)| before as i64 * self.tile.1 + index as i64 * self.strap_height())
            .collect()
    }

    /// Width and height of the outline.
    pub fn size(&self) -> (i64, i64) {
        let straps = match self.strap {
            Some((height, _)) => self.strap_positions().len() as i64 * height,
            None => 0,
        };
        (self.total_columns() as i64 * self.tile.0, self.total_rows() as i64 * self.tile.1 + straps)
    }

    pub fn site(&self, row: usize, column: usize) -> Site {
        if !self.ring {
            return Site::Body;
        }
        let edge_row = row == 0 || row == self.total_rows() - 1;
        let edge_column = column == 0 || column == self.total_columns() - 1;
        match (edge_row, edge_column) {
            (true, true) => Site::Corner,
            (true, false) => Site::DummyRow,
            (false, true) => Site::DummyColumn,
            (false, false) => Site::Body,
        }
    }

    /// Every tile with its place, row by row from the bottom.
    pub fn slots(&self) -> Vec<Slot> {
        let (w, h) = self.tile;
        let mut out = Vec::new();
        for row in 0..self.total_rows() {
            for column in 0..self.total_columns() {
                let origin = Point::new(column as i64 * w, self.row_y(row));
                let flipped = self.mirror && row % 2 == 1;
                let mirrored = self.mirror && column % 2 == 1;
                let transform = place(origin, (w, h), flipped, mirrored);
                out.push(Slot { row, column, site: self.site(row, column), transform, origin, flipped, mirrored });
            }
        }
        out
    }
}

/// A tile's transform into an outline at `origin`, flipped in y and mirrored in x as asked.
pub fn place(origin: Point, tile: (i64, i64), flipped: bool, mirrored: bool) -> Transform {
    let (w, h) = tile;
    let (x, y) = (origin.x, origin.y);
    match (flipped, mirrored) {
        (false, false) => Transform::translate(x, y),
        (true, false) => Transform { mirror_x: true, quarter_turns: 0, offset: Point::new(x, y + h) },
        (false, true) => Transform { mirror_x: true, quarter_turns: 2, offset: Point::new(x + w, y) },
        (true, true) => Transform { mirror_x: false, quarter_turns: 2, offset: Point::new(x + w, y + h) },
    }
}

// ----------------------------------------------------------------------------
// Tap rules of the full deck
// ----------------------------------------------------------------------------

fn distance(rect: &Rect, point: Point) -> f64 {
    let dx = (rect.x0 - point.x).max(point.x - rect.x1).max(0) as f64;
    let dy = (rect.y0 - point.y).max(point.y - rect.y1).max(0) as f64;
    (dx * dx + dy * dy).sqrt()
}

/// Every diffusion lies within LU.2's distance of a tap of its own well, and every
/// n-well holds a tap. The distance is taken from the diffusion's farthest corner,
/// which is never less than the deck's.
pub fn check_taps(shapes: &[Shape]) -> Result<(), String> {
    check_taps_named(shapes, |_| String::new())
}

/// As check_taps, with the failing diffusion or well named by `name_of` (its tile).
pub fn check_taps_named(shapes: &[Shape], name_of: impl Fn(&Rect) -> String) -> Result<(), String> {
    let on = |layer: Layer| -> Vec<Rect> { shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect() };
    let (diffs, taps, wells, nsdm) = (on(Layer::Diff), on(Layer::Tap), on(Layer::Nwell), on(Layer::Nsdm));
    if diffs.is_empty() {
        return Err("no diffusion to check".to_string());
    }
    let inside_well = |r: &Rect| wells.iter().any(|w| w.contains(r));
    let ntaps: Vec<&Rect> = taps.iter().filter(|t| inside_well(t) && nsdm.iter().any(|n| n.contains(t))).collect();
    let ptaps: Vec<&Rect> = taps.iter().filter(|t| !inside_well(t)).collect();
    let limit = tech::TAP_DISTANCE.nm as f64;
    for diff in &diffs {
        let own = if inside_well(diff) { &ntaps } else { &ptaps };
        let corners = [
            Point::new(diff.x0, diff.y0),
            Point::new(diff.x0, diff.y1),
            Point::new(diff.x1, diff.y0),
            Point::new(diff.x1, diff.y1),
        ];
        let reach = corners
            .iter()
            .map(|&c| own.iter().map(|t| distance(t, c)).fold(f64::INFINITY, f64::min))
            .fold(0.0, f64::max);
        if reach > limit {
            return Err(format!(
                "diffusion {:?}{} lies {:.0} nm from a tap of its well, over the {} nm of {}",
                diff,
                name_of(diff),
                reach,
                tech::TAP_DISTANCE.nm,
                tech::TAP_DISTANCE.name
            ));
        }
    }
    for well in well_regions(&wells) {
        if !ntaps.iter().any(|t| well.iter().any(|w| w.contains(t))) {
            return Err(format!("the n-well around {:?}{} holds no tap", well[0], name_of(&well[0])));
        }
    }
    Ok(())
}

/// Wells that touch or overlap, grouped.
fn well_regions(wells: &[Rect]) -> Vec<Vec<Rect>> {
    let mut group: Vec<usize> = (0..wells.len()).collect();
    fn root(group: &mut [usize], i: usize) -> usize {
        let mut r = i;
        while group[r] != r {
            r = group[r];
        }
        group[i] = r;
        r
    }
    for i in 0..wells.len() {
        for j in i + 1..wells.len() {
            let (a, b) = (wells[i], wells[j]);
            if a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1 {
                let (ri, rj) = (root(&mut group, i), root(&mut group, j));
                group[ri] = rj;
            }
        }
    }
    let mut regions: std::collections::BTreeMap<usize, Vec<Rect>> = Default::default();
    for (i, well) in wells.iter().enumerate() {
        let r = root(&mut group, i);
        regions.entry(r).or_default().push(*well);
    }
    regions.into_values().collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn mosaic(rows: usize, columns: usize, ring: bool, strap: Option<(i64, usize)>) -> Mosaic {
        Mosaic { tile: (6830, 905), rows, columns, mirror: true, ring, strap }
    }

    #[test]
    fn size_is_tiles_ring_and_straps() {
        assert_eq!(mosaic(4, 4, false, None).size(), (4 * 6830, 4 * 905));
        assert_eq!(mosaic(4, 4, true, None).size(), (6 * 6830, 6 * 905));
        assert_eq!(mosaic(4, 4, true, Some((2150, 4))).size(), (6 * 6830, 6 * 905 + 2 * 2150));
        assert_eq!(mosaic(16, 17, true, Some((2150, 8))).size(), (19 * 6830, 18 * 905 + 3 * 2150));
        assert_eq!(mosaic(10, 2, true, Some((2150, 4))).size(), (4 * 6830, 12 * 905 + 4 * 2150));
    }

    #[test]
    fn slots_fill_the_outline_without_overlap() {
        for m in [mosaic(16, 17, true, Some((2150, 8))), mosaic(3, 5, false, Some((1000, 2))), mosaic(4, 4, true, None)] {
            let (w, h) = m.size();
            let slots = m.slots();
            assert_eq!(slots.len(), m.total_rows() * m.total_columns());
            let tiles: Vec<Rect> = slots.iter().map(|s| Rect::new(0, 0, m.tile.0, m.tile.1).transform(&s.transform)).collect();
            let straps: Vec<Rect> = m.strap_y().iter().map(|&y| Rect::new(0, y, w, y + m.strap.unwrap().0)).collect();
            let all: Vec<&Rect> = tiles.iter().chain(straps.iter()).collect();
            let area: i64 = all.iter().map(|r| r.width() * r.height()).sum();
            assert_eq!(area, w * h, "{m:?}");
            for (i, a) in all.iter().enumerate() {
                assert!(a.x0 >= 0 && a.y0 >= 0 && a.x1 <= w && a.y1 <= h);
                for b in &all[i + 1..] {
                    assert!(!(a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1), "{a:?} {b:?}");
                }
            }
        }
    }

    #[test]
    fn straps_at_bottom_interval_and_top() {
        let m = mosaic(16, 17, true, Some((2150, 8)));
        assert_eq!(m.strap_positions(), vec![0, 8, 16]);
        assert_eq!(m.strap_y(), vec![0, 2150 + 9 * 905, 2 * 2150 + 18 * 905]);
        // body row 8 (mosaic row 9) sits on the middle strap
        assert_eq!(m.row_y(9), 2 * 2150 + 9 * 905);
        assert_eq!(m.row_y(0), 2150);
    }

    #[test]
    fn ring_sites() {
        let m = mosaic(2, 2, true, None);
        assert_eq!(m.site(0, 0), Site::Corner);
        assert_eq!(m.site(0, 1), Site::DummyRow);
        assert_eq!(m.site(1, 0), Site::DummyColumn);
        assert_eq!(m.site(3, 2), Site::DummyRow);
        assert_eq!(m.site(2, 3), Site::DummyColumn);
        assert_eq!(m.site(1, 2), Site::Body);
    }

    #[test]
    fn mirrored_tiles_keep_their_outline() {
        for (flipped, mirrored) in [(false, false), (true, false), (false, true), (true, true)] {
            let t = place(Point::new(100, 200), (50, 30), flipped, mirrored);
            assert_eq!(Rect::new(0, 0, 50, 30).transform(&t), Rect::new(100, 200, 150, 230));
        }
        let t = place(Point::new(0, 0), (50, 30), false, true);
        assert_eq!(Rect::new(0, 0, 10, 30).transform(&t), Rect::new(40, 0, 50, 30));
        let t = place(Point::new(0, 0), (50, 30), true, false);
        assert_eq!(Rect::new(0, 0, 50, 10).transform(&t), Rect::new(0, 20, 50, 30));
    }

    fn shape(layer: Layer, rect: Rect) -> Shape {
        Shape { layer, rect }
    }

    fn diffusion_at(far: i64) -> Vec<Shape> {
        // a p-tap at the origin and an n-diffusion whose far corner lies `far` nm away in y,
        // with a tapped n-well beside them
        vec![
            shape(Layer::Tap, Rect::new(0, 0, 500, 500)),
            shape(Layer::Diff, Rect::new(0, 1000, 500, 500 + far)),
            shape(Layer::Nwell, Rect::new(2000, 0, 4000, 2000)),
            shape(Layer::Tap, Rect::new(2500, 500, 3000, 1000)),
            shape(Layer::Nsdm, Rect::new(2375, 375, 3125, 1125)),
        ]
    }

    #[test]
    fn tap_distance_just_inside_and_just_past() {
        assert!(check_taps(&diffusion_at(15000)).is_ok());
        let err = check_taps(&diffusion_at(15005)).unwrap_err();
        assert!(err.contains("LU.2"), "{err}");
    }

    #[test]
    fn tap_distance_along_x_too() {
        let mut shapes = diffusion_at(1000);
        shapes.push(shape(Layer::Diff, Rect::new(-15000, 0, -14500, 400)));
        assert!(check_taps(&shapes).is_ok());
        shapes.push(shape(Layer::Diff, Rect::new(-15005, 0, -14500, 400)));
        assert!(check_taps(&shapes).unwrap_err().contains("LU.2"));
    }

    #[test]
    fn a_well_without_a_tap_fails() {
        let mut shapes = diffusion_at(1000);
        shapes.push(shape(Layer::Nwell, Rect::new(6000, 0, 8000, 2000)));
        assert!(check_taps(&shapes).unwrap_err().contains("holds no tap"));
        // a p-tap in a well is no well tap
        shapes.push(shape(Layer::Tap, Rect::new(6500, 500, 7000, 1000)));
        assert!(check_taps(&shapes).unwrap_err().contains("holds no tap"));
    }

    #[test]
    fn nearest_tap_and_farthest_corner_in_either_order() {
        // the far tap listed first or second, the diffusion's far corner decides
        let near = shape(Layer::Tap, Rect::new(0, 0, 500, 500));
        let far = shape(Layer::Tap, Rect::new(0, 40000, 500, 40500));
        let diff = shape(Layer::Diff, Rect::new(0, 1000, 500, 15500));
        let well = [
            shape(Layer::Nwell, Rect::new(2000, 0, 4000, 2000)),
            shape(Layer::Tap, Rect::new(2500, 500, 3000, 1000)),
            shape(Layer::Nsdm, Rect::new(2375, 375, 3125, 1125)),
        ];
        for taps in [[near.clone(), far.clone()], [far.clone(), near.clone()]] {
            let mut shapes = taps.to_vec();
            shapes.push(diff.clone());
            shapes.extend(well.iter().cloned());
            assert!(check_taps(&shapes).is_ok());
            let mut shapes = taps.to_vec();
            shapes.push(shape(Layer::Diff, Rect::new(0, 1000, 500, 15505)));
            shapes.extend(well.iter().cloned());
            assert!(check_taps(&shapes).unwrap_err().contains("LU.2"));
        }
    }

    #[test]
    fn refuses_a_mosaic_that_cannot_be_placed() {
        assert!(mosaic(0, 4, true, None).validate().unwrap_err().contains("empty"));
        assert!(mosaic(4, 0, true, None).validate().unwrap_err().contains("empty"));
        let off_grid = Mosaic { tile: (6832, 905), ..mosaic(4, 4, true, None) };
        assert!(off_grid.validate().unwrap_err().contains("grid"));
        assert!(mosaic(4, 4, true, Some((2150, 0))).validate().is_err());
        assert!(mosaic(4, 4, true, Some((2152, 4))).validate().is_err());
        assert!(mosaic(4, 4, true, Some((2150, 4))).validate().is_ok());
    }

    #[test]
    fn nothing_to_check_fails() {
        assert!(check_taps(&[]).is_err());
    }
}
