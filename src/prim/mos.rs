// ============================================================================
// prim/mos.rs -- multi-finger transistor on shared diffusion
// ============================================================================

use crate::cell::{Cell, Layout, MosKind};
use crate::geom::Rect;
use crate::prim::row::{self, Finger, GateSides, Row};
use crate::prim::{add_all, finish, track, via1};
use crate::tech::{self, Layer};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Mos {
    pub finger: Finger,
    pub fingers: usize,
    pub sides: GateSides,
}

/// Top and bottom of the met1 bar over a row of gate pads, above the diffusion.
pub fn gate_bar_y(width: i64) -> (i64, i64) {
    let contact = width + row::GATE_CONTACT;
    (width + row::STUB_START, contact + tech::MCON_SIZE.nm + tech::MET1_ENC_MCON_END.nm)
}

impl Mos {
    pub fn new(kind: MosKind, width: i64, length: i64, fingers: usize, sides: GateSides) -> Result<Mos, String> {
        let mos = Mos { finger: Finger::new(kind, width, length), fingers, sides };
        mos.validate()?;
        Ok(mos)
    }

    pub fn validate(&self) -> Result<(), String> {
        self.finger.validate()?;
        if self.fingers == 0 {
            return Err("a transistor needs at least one finger".to_string());
        }
        self.row().draw(2).map(|_| ())
    }

    pub fn name(&self) -> String {
        let sides = match self.sides {
            GateSides::Top => "",
            GateSides::Both => "_both",
        };
        format!("mos_{}_f{}{sides}", self.finger.name(), self.fingers)
    }

    /// Columns alternate source and drain, starting with a source.
    fn row(&self) -> Row {
        self.finger.row(
            (0..=self.fingers).map(|i| if i % 2 == 0 { "s" } else { "d" }.to_string()).collect(),
            vec!["g".to_string(); self.fingers],
            self.sides,
        )
    }

    pub fn build(&self) -> Cell {
        self.validate().unwrap_or_else(|e| panic!("{}: {e}", self.name()));
        let row = self.row();
        let drawn = row.draw(2).expect("validated");
        let mut layout = Layout::default();
        add_all(&mut layout, &drawn.shapes, &Default::default());

        // ---- gate: met1 bar over the pads on each contacted side
        let mcon = tech::MCON_SIZE.nm;
        let width = self.finger.width;
        let (bar_low, bar_high) = gate_bar_y(width);
        let first = drawn.finger_x[0];
        let last = drawn.finger_x[drawn.finger_x.len() - 1];
        let joint = drawn.column_x[0] - row::STRIPE - tech::MET1_SPACE.nm;
        let bar_left = match self.sides {
            GateSides::Top => first - row::STRIPE / 2,
            GateSides::Both => joint - row::STRIPE / 2,
        };
        let top_bar = Rect::new(bar_left, bar_low, last + row::STRIPE / 2, bar_high);
        layout.add(Layer::Met1, top_bar);
        for &x in &drawn.finger_x {
            for &y in &drawn.pad_y {
                layout.add(Layer::Mcon, Rect::centred(x, y, mcon, mcon));
            }
        }
        if self.sides == GateSides::Both {
            let bottom_bar = Rect::new(bar_left, width - bar_high, last + row::STRIPE / 2, width - bar_low);
            layout.add(Layer::Met1, bottom_bar);
            layout.add(Layer::Met1, Rect::new(joint - row::STRIPE / 2, width - bar_high, joint + row::STRIPE / 2, bar_high));
        }

        // ---- source and drain tracks over the row
        let slots = row.track_y(drawn.stripe, 2).expect("validated");
        let left = drawn.column_x[0];
        let right = drawn.column_x[drawn.column_x.len() - 1];
        let mut tracks = Vec::new();
        for (net, &y) in ["s", "d"].iter().zip(&slots) {
            tracks.push((net, track(&mut layout, y, left, right)));
            for (x, column) in drawn.column_x.iter().zip(&row.columns) {
                if column == net {
                    via1(&mut layout, *x, y);
                }
            }
        }

        let mut pins = vec![("g", Layer::Met1, top_bar)];
        pins.extend(tracks.into_iter().map(|(net, rect)| (*net, Layer::Met2, rect)));
        finish(self.name(), layout, &pins, &["d", "g", "s", "b"], row.devices("M", "b"))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn refuses_each_rule_just_past_and_accepts_just_inside() {
        let ok = |w, l| Mos::new(MosKind::Nfet, w, l, 2, GateSides::Top);
        assert!(ok(420, 150).is_ok());
        assert!(ok(415, 150).unwrap_err().contains("difftap.2"));
        assert!(ok(420, 145).unwrap_err().contains("poly.1a"));
        assert!(ok(422, 150).unwrap_err().contains("grid"));
        assert!(ok(420, 152).unwrap_err().contains("grid"));
        assert!(Mos::new(MosKind::Pfet, 1500, 150, 0, GateSides::Top).unwrap_err().contains("finger"));
    }

    #[test]
    fn contact_count_is_checked() {
        let mut mos = Mos::new(MosKind::Nfet, 760, 150, 2, GateSides::Top).unwrap();
        mos.finger.contacts = Some(2);
        mos.validate().unwrap();
        mos.finger.contacts = Some(3);
        assert!(mos.validate().unwrap_err().contains("licon.2"));
        mos.finger.contacts = Some(0);
        assert!(mos.validate().is_err());
    }

    #[test]
    fn both_sides_need_room_for_two_tracks() {
        assert!(Mos::new(MosKind::Nfet, 420, 150, 2, GateSides::Both).unwrap_err().contains("both sides"));
        assert!(Mos::new(MosKind::Nfet, 420, 150, 2, GateSides::Top).is_ok());
        assert!(Mos::new(MosKind::Nfet, 1500, 150, 2, GateSides::Both).is_ok());
    }

    #[test]
    fn one_device_a_finger_alternating_source_and_drain() {
        let cell = Mos::new(MosKind::Pfet, 1500, 150, 4, GateSides::Both).unwrap().build();
        assert_eq!(cell.name, "mos_pfet_w1500_l150_f4_both");
        let devices = &cell.schematic.devices;
        assert_eq!(devices.len(), 4);
        assert_eq!((devices[0].drain.as_str(), devices[0].source.as_str()), ("s", "d"));
        assert_eq!((devices[1].drain.as_str(), devices[1].source.as_str()), ("d", "s"));
        assert!(devices.iter().all(|d| d.gate == "g" && d.width == 1500 && d.length == 150));
        let gates = cell.layout.on(Layer::Poly).filter(|r| r.height() > 1500).count();
        assert_eq!(gates, 4);
    }
}
