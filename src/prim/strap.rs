// ============================================================================
// prim/strap.rs -- row of well and substrate taps at array pitch
// ============================================================================

use crate::cell::{contact_columns, Cell, Layout, Schematic};
use crate::geom::{Point, Rect, Transform};
use crate::tech::{self, Layer};

/// Bars along x with the tiles above and below, or along y with the tiles beside.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Orientation {
    Horizontal,
    Vertical,
}

/// What one slice of the row holds, in the frame of a tile that is not mirrored.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Slice {
    /// The n-well across the slice
    pub nwell: (i64, i64),
    /// Substrate and well taps
    pub ptaps: Vec<(i64, i64)>,
    pub ntaps: Vec<(i64, i64)>,
    /// Vertical met2 lines that the bars tie to, and lines that only pass through
    pub vss_lines: Vec<i64>,
    pub vdd_lines: Vec<i64>,
    pub through: Vec<i64>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct StrapRow {
    pub pitch: i64,
    pub length: usize,
    /// Every second slice mirrored, as the tiles of a mirrored array are
    pub mirrored: bool,
    pub slice: Slice,
    /// Ground and supply net names
    pub supplies: (String, String),
    pub orientation: Orientation,
}

/// Space from the row's edge to the taps, which clears a bit-cell edge with its
/// contacts and implants on either side.
pub const CLEARANCE: i64 = 665;
pub const VSS_ROW: i64 = CLEARANCE + 205;
pub const VDD_ROW: i64 = VSS_ROW + 410;
const TAP_TOP: i64 = VDD_ROW + 85 + 120;
pub const HEIGHT: i64 = TAP_TOP + CLEARANCE;
const LINE: i64 = 260;
const BAR: i64 = 260;

impl StrapRow {
    pub fn validate(&self) -> Result<(), String> {
        let s = &self.slice;
        let tap_min = tech::LICON_SIZE.nm + 2 * tech::TAP_ENC_LICON.nm;
        if self.length == 0 {
            return Err("a strap row needs at least one slice".to_string());
        }
        if s.ptaps.is_empty() || s.ntaps.is_empty() {
            return Err("a strap slice needs a tap of each well".to_string());
        }
        for &(x0, x1) in s.ptaps.iter().chain(s.ntaps.iter()) {
            if x1 - x0 < tap_min {
                return Err(format!("tap {x0}..{x1} nm is narrower than {tap_min} nm ({})", tech::TAP_ENC_LICON.name));
            }
            if x0 < 0 || x1 > self.pitch {
                return Err(format!("tap {x0}..{x1} nm leaves the {} nm pitch", self.pitch));
            }
        }
        let (w0, w1) = s.nwell;
        for &(x0, x1) in &s.ntaps {
            if x0 - w0 < tech::NWELL_ENC_NTAP.nm || w1 - x1 < tech::NWELL_ENC_NTAP.nm {
                return Err(format!("n-tap {x0}..{x1} nm is not enclosed by the well ({})", tech::NWELL_ENC_NTAP.name));
            }
        }
        for &(x0, x1) in &s.ptaps {
            if x1 > w0 - tech::PTAP_NWELL_SPACE.nm && x0 < w1 + tech::PTAP_NWELL_SPACE.nm {
                return Err(format!("p-tap {x0}..{x1} nm is too near the well ({})", tech::PTAP_NWELL_SPACE.name));
            }
        }
        let mut lines: Vec<i64> = s.vss_lines.iter().chain(&s.vdd_lines).chain(&s.through).copied().collect();
        lines.sort();
        for pair in lines.windows(2) {
            if pair[1] - pair[0] < LINE + tech::MET2_SPACE.nm {
                return Err(format!("lines at {} and {} nm break {}", pair[0], pair[1], tech::MET2_SPACE.name));
            }
        }
        for grid in [self.pitch, w0, w1] {
            if grid % tech::GRID != 0 {
                return Err(format!("{grid} nm is off the {} nm grid", tech::GRID));
            }
        }
        Ok(())
    }

    pub fn size(&self) -> (i64, i64) {
        let along = self.pitch * self.length as i64;
        match self.orientation {
            Orientation::Horizontal => (along, HEIGHT),
            Orientation::Vertical => (HEIGHT, along),
        }
    }

    /// The vss and vdd bars, in the row's own frame before any turn.
    pub fn bars(&self) -> (Rect, Rect) {
        let along = self.pitch * self.length as i64;
        (
            Rect::new(0, VSS_ROW - BAR / 2, along, VSS_ROW + BAR / 2),
            Rect::new(0, VDD_ROW - BAR / 2, along, VDD_ROW + BAR / 2),
        )
    }

    /// Where a slice's frame lands in the row's frame.
    pub fn slice_at(&self, index: usize) -> Transform {
        let x = self.pitch * index as i64;
        if self.mirrored && index % 2 == 1 {
            Transform { mirror_x: true, quarter_turns: 2, offset: Point::new(x + self.pitch, 0) }
        } else {
            Transform::translate(x, 0)
        }
    }

    pub fn build(&self, name: &str) -> Result<Cell, String> {
        self.validate()?;
        let s = &self.slice;
        let size = tech::LICON_SIZE.nm;
        let half = size / 2;
        let implant = tech::IMPLANT_ENC_DIFF.nm;
        let li_end = tech::LI_ENC_LICON_END.nm;

        let mut slice: Vec<(Layer, Rect)> = Vec::new();
        let taps = |slice: &mut Vec<(Layer, Rect)>, spans: &[(i64, i64)], row: i64, implant_layer: Layer| {
            for &(x0, x1) in spans {
                let tap = Rect::new(x0, CLEARANCE, x1, TAP_TOP);
                slice.push((Layer::Tap, tap));
                slice.push((implant_layer, tap.grow(implant, implant)));
                let columns = contact_columns(x0, x1, tech::TAP_ENC_LICON.nm);
                // mcon on every second licon, to keep ct.2
                for (index, &x) in columns.iter().enumerate() {
                    slice.push((Layer::Licon, Rect::new(x, row - half, x + size, row + half)));
                    if index % 2 == 0 {
                        slice.push((Layer::Mcon, Rect::new(x, row - half, x + size, row + half)));
                    }
                }
                let li = Rect::new(columns[0] - li_end, row - half, columns[columns.len() - 1] + size + li_end, row + half);
                slice.push((Layer::Li, li));
            }
        };
        taps(&mut slice, &s.ptaps, VSS_ROW, Layer::Psdm);
        taps(&mut slice, &s.ntaps, VDD_ROW, Layer::Nsdm);

        // ---- vertical lines, tied to their bar by via1
        for (lines, row) in [(&s.vss_lines, Some(VSS_ROW)), (&s.vdd_lines, Some(VDD_ROW)), (&s.through, None)] {
            for &x in lines {
                slice.push((Layer::Met2, Rect::new(x - LINE / 2, 0, x + LINE / 2, HEIGHT)));
                if let Some(y) = row {
                    slice.push((Layer::Via1, Rect::centred(x, y, tech::VIA1_SIZE.nm, tech::VIA1_SIZE.nm)));
                }
            }
        }
        slice.push((Layer::Nwell, Rect::new(s.nwell.0, 0, s.nwell.1, HEIGHT)));

        let along = self.pitch * self.length as i64;
        let mut layout = Layout::new(Rect::new(0, 0, along, HEIGHT));
        for index in 0..self.length {
            let place = self.slice_at(index);
            for (layer, rect) in &slice {
                layout.add(*layer, rect.transform(&place));
            }
        }
        let (vss_bar, vdd_bar) = self.bars();
        layout.add(Layer::Met1, vss_bar);
        layout.add(Layer::Met1, vdd_bar);
        layout.label(Layer::Met1, &self.supplies.0, vss_bar, true);
        layout.label(Layer::Met1, &self.supplies.1, vdd_bar, true);

        if self.orientation == Orientation::Vertical {
            let turn = Transform { mirror_x: false, quarter_turns: 1, offset: Point::new(HEIGHT, 0) };
            layout.boundary = layout.boundary.transform(&turn);
            for shape in &mut layout.shapes {
                shape.rect = shape.rect.transform(&turn);
            }
            for label in &mut layout.labels {
                label.rect = label.rect.transform(&turn);
            }
        }
        let schematic = Schematic {
            ports: vec![self.supplies.0.clone(), self.supplies.1.clone()],
            devices: Vec::new(),
            instances: Vec::new(),
        };
        Ok(Cell { name: name.to_string(), layout, schematic })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn plain() -> StrapRow {
        StrapRow {
            pitch: 6000,
            length: 3,
            mirrored: true,
            slice: Slice {
                nwell: (2000, 4000),
                ptaps: vec![(300, 1500)],
                ntaps: vec![(2500, 3500)],
                vss_lines: vec![200],
                vdd_lines: vec![3000],
                through: vec![1000],
            },
            supplies: ("vss".to_string(), "vdd".to_string()),
            orientation: Orientation::Horizontal,
        }
    }

    #[test]
    fn size_is_pitch_times_length() {
        let row = plain();
        assert_eq!(row.size(), (18000, HEIGHT));
        let cell = row.build("s").unwrap();
        assert_eq!(cell.layout.boundary, Rect::new(0, 0, 18000, HEIGHT));
        let vertical = StrapRow { orientation: Orientation::Vertical, ..plain() };
        assert_eq!(vertical.size(), (HEIGHT, 18000));
        let cell = vertical.build("s").unwrap();
        assert_eq!(cell.layout.boundary, Rect::new(0, 0, HEIGHT, 18000));
        assert!(cell.layout.shapes.iter().all(|s| s.rect.x0 >= 0 && s.rect.x1 <= HEIGHT));
    }

    #[test]
    fn every_slice_holds_both_taps() {
        let cell = plain().build("s").unwrap();
        let taps: Vec<&Rect> = cell.layout.on(Layer::Tap).collect();
        assert_eq!(taps.len(), 6);
        // the second slice is mirrored: its p-tap sits at the far side
        assert!(taps.iter().any(|t| t.x0 == 12000 - 1500 && t.x1 == 12000 - 300));
    }

    #[test]
    fn refuses_taps_that_break_a_rule() {
        let mut row = plain();
        row.slice.ntaps = vec![(2175, 3500)];
        assert!(row.validate().unwrap_err().contains("difftap.10"));
        row.slice.ntaps = vec![(2180, 3500)];
        assert!(row.validate().is_ok());
        row.slice.ptaps = vec![(300, 1875)];
        assert!(row.validate().unwrap_err().contains("difftap.11"));
        row.slice.ptaps = vec![(300, 1870)];
        assert!(row.validate().is_ok());
        row.slice.ptaps = vec![(300, 705)];
        assert!(row.validate().unwrap_err().contains("licon.7"));
        row.slice.ptaps = vec![];
        assert!(row.validate().is_err());
    }

    #[test]
    fn refuses_lines_closer_than_met2_space() {
        let mut row = plain();
        row.slice.through = vec![200 + 395];
        assert!(row.validate().unwrap_err().contains("m2.2"));
        row.slice.through = vec![200 + 400];
        assert!(row.validate().is_ok());
    }
}
