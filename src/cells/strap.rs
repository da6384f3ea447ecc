// ============================================================================
// cells/strap.rs -- well and substrate taps above a row of bit cells
// ============================================================================
//
// The strap runs across the n-well of the column. Its frame starts at the top
// outline of the bit cell below it. The VSS bar joins both VSS lines of the
// cell and the VDD bar both VDD lines.

use crate::cell::{Cell, Layout, Schematic};
use crate::cells::cell6t::{Cell6t, Frame};
use crate::cells::contact_columns;
use crate::geom::Rect;
use crate::tech::{self, Layer};

pub const NAME: &str = "cell6t_strap";

#[derive(Clone, Copy, Debug)]
pub struct Strap {
    pub frame: Frame,
}

/// Tap rows, nm above the strap's lower edge. The taps sit high enough that
/// their p+ implant keeps psd.1 to the cell's pull-up implant diagonally.
const TAP_BOTTOM: i64 = 665;
pub const VSS_ROW: i64 = TAP_BOTTOM + 120 + 85;
pub const VDD_ROW: i64 = VSS_ROW + 410;

impl Strap {
    pub fn for_cell(cell: &Cell6t) -> Self {
        Strap { frame: cell.frame() }
    }

    pub fn height(&self) -> i64 {
        VDD_ROW + tech::LICON_SIZE.nm / 2 + tech::TAP_ENC_LICON.nm + tech::NWELL_ENC_NTAP.nm
    }

    pub fn build(&self) -> Cell {
        let f = self.frame;
        let w = f.width;
        let size = tech::LICON_SIZE.nm;
        let half = size / 2;
        let tap_enc = tech::TAP_ENC_LICON.nm;
        let implant = tech::IMPLANT_ENC_DIFF.nm;
        let li_end = tech::LI_ENC_LICON_END.nm;
        let mut layout = Layout::new(Rect::new(0, 0, w, self.height()));

        // ---- substrate taps at both sides, joined by the VSS bar
        let ptap_left = Rect::new(f.nmos_outer, TAP_BOTTOM, f.nmos_inner, VSS_ROW + half + tap_enc);
        let ptap_right = Rect::new(w - f.nmos_inner, TAP_BOTTOM, w - f.nmos_outer, VSS_ROW + half + tap_enc);
        for tap in [ptap_left, ptap_right] {
            layout.add(Layer::Tap, tap);
            layout.add(Layer::Psdm, tap.grow(implant, implant));
            let cols = contact_columns(tap.x0, tap.x1, tap_enc);
            for &x in &cols {
                layout.add(Layer::Licon, Rect::new(x, VSS_ROW - half, x + size, VSS_ROW + half));
            }
            let mut li = Rect::new(cols[0] - li_end, VSS_ROW - half, cols[cols.len() - 1] + size + li_end, VSS_ROW + half);
            let line_x = if tap == ptap_left { f.vss_x } else { w - f.vss_x };
            li = li.union(&Rect::centred(line_x, VSS_ROW, size + 2 * li_end, size));
            layout.add(Layer::Li, li);
            stack(&mut layout, line_x, VSS_ROW);
        }
        layout.add(Layer::Met1, Rect::new(f.vss_x - 160, VSS_ROW - 130, w - f.vss_x + 160, VSS_ROW + 130));

        // ---- well tap between the VDD lines, joined by the VDD bar
        let ntap = Rect::new(f.nwell_left + 485, TAP_BOTTOM, w - f.nwell_left - 485, VDD_ROW + half + tap_enc);
        layout.add(Layer::Tap, ntap);
        layout.add(Layer::Nsdm, ntap.grow(implant, implant));
        let cols = contact_columns(ntap.x0, ntap.x1, tap_enc);
        for &x in &cols {
            layout.add(Layer::Licon, Rect::new(x, VDD_ROW - half, x + size, VDD_ROW + half));
        }
        layout.add(Layer::Li, Rect::new(f.vdd_x - half, VDD_ROW - half, w - f.vdd_x + half, VDD_ROW + half));
        for x in [f.vdd_x, w - f.vdd_x] {
            stack(&mut layout, x, VDD_ROW);
        }
        layout.add(Layer::Met1, Rect::new(f.vdd_x - 160, VDD_ROW - 130, w - f.vdd_x + 160, VDD_ROW + 130));
        layout.add(Layer::Nwell, Rect::new(f.nwell_left, 0, w - f.nwell_left, ntap.y1 + tech::NWELL_ENC_NTAP.nm));

        Cell { name: NAME.to_string(), layout, schematic: Schematic::default() }
    }
}

/// li to met2 at (x, y); the met2 reaches down into the cell's line.
fn stack(layout: &mut Layout, x: i64, y: i64) {
    layout.add(Layer::Mcon, Rect::centred(x, y, 170, 170));
    layout.add(Layer::Via1, Rect::centred(x, y, 150, 150));
    layout.add(Layer::Met2, Rect::new(x - 130, 0, x + 130, y + 75 + 85));
}
