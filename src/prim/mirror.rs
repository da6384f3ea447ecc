// ============================================================================
// prim/mirror.rs -- current mirror of unit devices in one row
// ============================================================================
//
// A unit is two fingers around its own drain, with a source on each side, so
// neighbouring units share a source. The units are placed in a symmetric
// order, the reference in the middle, so reference and output share a
// centroid along the row.

use crate::cell::{Cell, Layout, MosKind};
use crate::geom::Rect;
use crate::prim::mos::gate_bar_y;
use crate::prim::row::{self, Finger, GateSides, Row};
use crate::prim::{add_all, connector, dummy_gates, finish, tie, track, via1};
use crate::tech::{self, Layer};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Mirror {
    pub finger: Finger,
    /// Units in the diode-connected reference and in the output
    pub reference: usize,
    pub output: usize,
    /// Dummy fingers at each end
    pub dummies: usize,
}

/// Symmetric order of the units, `true` for a reference unit: the reference in the
/// middle and the output split evenly around it.
pub fn order(reference: usize, output: usize) -> Result<Vec<bool>, String> {
    if reference == 0 || output == 0 {
        return Err("a mirror needs at least one reference and one output unit".to_string());
    }
    if reference % 2 == 1 && output % 2 == 1 {
        return Err(format!("{reference} reference and {output} output units cannot be placed symmetrically"));
    }
    let side = output / 2;
    let mut units = vec![false; side];
    if output % 2 == 1 {
        // an odd output sits in the middle, the reference split around it
        units.extend(vec![true; reference / 2]);
        units.push(false);
        units.extend(vec![true; reference / 2]);
    } else {
        units.extend(vec![true; reference]);
    }
    units.extend(vec![false; side]);
    Ok(units)
}

impl Mirror {
    pub fn new(kind: MosKind, width: i64, length: i64, reference: usize, output: usize, dummies: usize) -> Result<Mirror, String> {
        let mirror = Mirror { finger: Finger::new(kind, width, length), reference, output, dummies };
        mirror.validate()?;
        Ok(mirror)
    }

    pub fn validate(&self) -> Result<(), String> {
        self.finger.validate()?;
        order(self.reference, self.output)?;
        self.row().draw(3).map(|_| ())
    }

    pub fn name(&self) -> String {
        format!("mirror_{}_{}to{}_d{}", self.finger.name(), self.reference, self.output, self.dummies)
    }

    fn row(&self) -> Row {
        let units = order(self.reference, self.output).unwrap_or_default();
        let mut columns = vec!["b".to_string(); self.dummies];
        columns.push("s".to_string());
        for &is_reference in &units {
            columns.push(if is_reference { "ref" } else { "out" }.to_string());
            columns.push("s".to_string());
        }
        columns.extend(vec!["b".to_string(); self.dummies]);
        let mut gates = vec!["b".to_string(); self.dummies];
        gates.extend(vec!["ref".to_string(); 2 * units.len()]);
        gates.extend(vec!["b".to_string(); self.dummies]);
        self.finger.row(columns, gates, GateSides::Top)
    }

    pub fn build(&self) -> Cell {
        self.validate().unwrap_or_else(|e| panic!("{}: {e}", self.name()));
        let row = self.row();
        let drawn = row.draw(3).expect("validated");
        let mut layout = Layout::default();
        add_all(&mut layout, &drawn.shapes, &Default::default());
        let w = self.finger.width;
        let mcon = tech::MCON_SIZE.nm;
        let fingers = drawn.finger_x.len();
        let left = drawn.column_x[0];
        let right = drawn.column_x[fingers];
        let diode_x = right + row::TRACK_PITCH;

        // ---- gate bar over the active pads, out to the diode connection
        let (bar_low, bar_high) = gate_bar_y(w);
        let actives = &drawn.finger_x[self.dummies..fingers - self.dummies];
        for &x in actives {
            layout.add(Layer::Mcon, Rect::centred(x, drawn.pad_y[0], mcon, mcon));
        }
        let bar = Rect::new(actives[0] - row::STRIPE / 2, bar_low, diode_x + row::STRIPE / 2, bar_high);
        layout.add(Layer::Met1, bar);

        // ---- source, output and reference tracks over the row
        let slots = row.track_y(drawn.stripe, 3).expect("validated");
        let mut pins = vec![("ref", Layer::Met1, bar)];
        for (net, &y) in ["s", "out", "ref"].iter().zip(&slots) {
            let x1 = if *net == "ref" { diode_x } else { right };
            let rect = track(&mut layout, y, left, x1);
            for (x, column) in drawn.column_x.iter().zip(&row.columns) {
                if column == net {
                    via1(&mut layout, *x, y);
                }
            }
            if *net != "ref" {
                pins.push((*net, Layer::Met2, rect));
            }
        }
        let reference_track = slots[2];
        via1(&mut layout, diode_x, reference_track);
        let bar_middle = ((bar_low + bar_high) / 2).div_euclid(tech::GRID) * tech::GRID;
        connector(&mut layout, diode_x, reference_track, bar_middle);

        // ---- dummies tied to the body
        let mut dummy_li = Vec::new();
        dummy_gates(&mut dummy_li, &drawn, self.dummies, w);
        for rect in dummy_li {
            layout.add(Layer::Li, rect);
        }
        let tie_edge = row::STRIPE / 2 + tech::MET1_SPACE.nm + mcon + 2 * tech::MET1_ENC_MCON_END.nm;
        if self.dummies > 0 {
            pins.push(("b", Layer::Met1, tie(&mut layout, left, w / 2, left - tie_edge, -1)));
            pins.push(("b", Layer::Met1, tie(&mut layout, right, w / 2, diode_x + tie_edge, 1)));
        }

        finish(self.name(), layout, &pins, &["ref", "out", "s", "b"], row.devices("M", "b"))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn symmetric_orders() {
        assert_eq!(order(1, 4).unwrap(), [false, false, true, false, false]);
        assert_eq!(order(2, 2).unwrap(), [false, true, true, false]);
        assert_eq!(order(2, 3).unwrap(), [false, true, false, true, false]);
        assert!(order(1, 3).unwrap_err().contains("symmetrically"));
        assert!(order(0, 4).is_err());
        for (reference, output) in [(1, 4), (2, 2), (2, 3), (4, 1)] {
            let units = order(reference, output).unwrap();
            let reversed: Vec<bool> = units.iter().rev().copied().collect();
            assert_eq!(units, reversed);
            assert_eq!(units.iter().filter(|u| **u).count(), reference);
            assert_eq!(units.iter().filter(|u| !**u).count(), output);
        }
    }

    #[test]
    fn ratio_is_a_count_of_unit_fingers() {
        let cell = Mirror::new(MosKind::Nfet, 1500, 1500, 1, 4, 1).unwrap().build();
        let on = |net: &str| {
            cell.schematic.devices.iter().filter(|d| d.gate == "ref" && (d.drain == net || d.source == net)).count()
        };
        assert_eq!((on("ref"), on("out")), (2, 8));
        assert_eq!(cell.schematic.devices.iter().filter(|d| d.gate == "b").count(), 2);
    }

    #[test]
    fn refuses_each_rule() {
        assert!(Mirror::new(MosKind::Nfet, 420, 150, 1, 4, 1).is_ok());
        assert!(Mirror::new(MosKind::Nfet, 415, 1500, 1, 4, 1).unwrap_err().contains("difftap.2"));
        assert!(Mirror::new(MosKind::Nfet, 1500, 1497, 1, 4, 1).unwrap_err().contains("grid"));
        assert!(Mirror::new(MosKind::Nfet, 1500, 145, 1, 4, 1).unwrap_err().contains("poly.1a"));
        assert!(Mirror::new(MosKind::Nfet, 1500, 1500, 1, 3, 1).is_err());
        assert!(Mirror::new(MosKind::Nfet, 1500, 1500, 1, 4, 0).is_ok());
    }
}
