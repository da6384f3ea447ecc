// ============================================================================
// prim/row.rs -- one row of gate fingers on shared diffusion
// ============================================================================
//
// Local frame: the diffusion runs along x from 0, with its lower edge at y = 0
// and its upper edge at y = W. Gate pads sit above the diffusion, and also
// below it when both sides are contacted. Every source/drain column carries a
// met1 stripe, and the row's nets run over it as horizontal met2 tracks, so a
// column reaches its net through one via1 where the two cross.

use crate::cell::{Mos as Device, MosKind};
use crate::geom::Rect;
use crate::tech::{self, Layer};

/// Which sides of the diffusion carry gate contacts.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum GateSides {
    Top,
    Both,
}

// ----------------------------------------------------------------------------
// Fixed dimensions, nm
// ----------------------------------------------------------------------------

/// Diffusion width of a source/drain column: the contact and licon.5c on both sides.
pub const COLUMN: i64 = 170 + 2 * 60;
/// Diffusion from the outer edge to the centre of an end column.
pub const END: i64 = 60 + 85;
/// Poly pad around a gate contact, width across the finger (licon.8) and height (licon.8a).
pub const PAD_WIDTH: i64 = 170 + 2 * 50;
pub const PAD_HEIGHT: i64 = 170 + 2 * 80;
/// Gate contact above the diffusion: the pad's li keeps li.3 diagonally to the
/// column's li, and the contact keeps licon.14 and licon.9 + psd.5a.
pub const GATE_CONTACT: i64 = 290;
/// Width of a met1 stripe or stub and of a met2 track, each enclosing a via1 by 55 nm.
pub const STRIPE: i64 = 260;
/// Pitch of met2 tracks and of met1 connectors.
pub const TRACK_PITCH: i64 = STRIPE + 140;
/// A via1 sits this far inside the end of the met1 that carries it (via.5a).
pub const VIA_END: i64 = 75 + 85;
/// Lowest met1 of a gate stub above the diffusion, 85 nm under its via on the pad.
pub const STUB_START: i64 = GATE_CONTACT + 85 - 75 - 85;

// ----------------------------------------------------------------------------
// Row
// ----------------------------------------------------------------------------

/// The device of every finger of a primitive: kind, drawn size and contacts a column.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Finger {
    pub kind: MosKind,
    /// Width of one finger, nm
    pub width: i64,
    pub length: i64,
    /// Contacts in each source/drain column, or as many as fit
    pub contacts: Option<usize>,
}

impl Finger {
    pub fn new(kind: MosKind, width: i64, length: i64) -> Finger {
        Finger { kind, width, length, contacts: None }
    }

    pub fn validate(&self) -> Result<(), String> {
        crate::prim::check_device(self.width, self.length)?;
        crate::prim::check_contacts(self.width, self.contacts)
    }

    /// Kind and size as cell names carry them, for example nfet_w1500_l450.
    pub fn name(&self) -> String {
        format!("{}_w{}_l{}", crate::prim::kind_name(self.kind), self.width, self.length)
    }

    pub fn row(&self, columns: Vec<String>, gates: Vec<String>, sides: GateSides) -> Row {
        Row { finger: *self, columns, gates, sides }
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Row {
    pub finger: Finger,
    /// Net of each source/drain column, one more than the fingers
    pub columns: Vec<String>,
    /// Net of each gate finger
    pub gates: Vec<String>,
    pub sides: GateSides,
}

/// Positions of a drawn row in its local frame.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Drawn {
    pub shapes: Vec<(Layer, Rect)>,
    pub diffusion: Rect,
    /// Centre x of each source/drain column
    pub column_x: Vec<i64>,
    /// Centre x of each gate finger
    pub finger_x: Vec<i64>,
    /// Lowest and highest y of every column's met1 stripe
    pub stripe: (i64, i64),
    /// Centre y of each gate pad contact above (and below) the diffusion
    pub pad_y: Vec<i64>,
    /// Extent of every shape, implants and well included
    pub extent: Rect,
}

/// Lower edges of `count` features of `size` at `pitch`, centred in [low, high].
pub fn centred(low: i64, high: i64, size: i64, pitch: i64, count: usize) -> Vec<i64> {
    let span = size + pitch * (count as i64 - 1);
    let first = (low + (high - low - span) / 2).div_euclid(tech::GRID) * tech::GRID;
    (0..count as i64).map(|i| first + i * pitch).collect()
}

/// How many features of `size` at `pitch` fit in [low, high].
pub fn fit(low: i64, high: i64, size: i64, pitch: i64) -> usize {
    if high - low < size {
        return 0;
    }
    ((high - low - size) / pitch + 1) as usize
}

impl Row {
    /// Finger pitch: a contacted column between gates, and poly.2 between the gate pads.
    pub fn pitch(&self) -> i64 {
        let length = self.finger.length;
        let mut pitch = (length + COLUMN).max(length.max(PAD_WIDTH) + tech::POLY_SPACE.nm);
        while (pitch - length) % (2 * tech::GRID) != 0 {
            pitch += tech::GRID;
        }
        pitch
    }

    /// Licons that fit in one column across the finger width (licon.5a, licon.2).
    pub fn contacts_that_fit(width: i64) -> usize {
        let enclosure = tech::DIFF_ENC_LICON.nm;
        fit(enclosure, width - enclosure, tech::LICON_SIZE.nm, tech::LICON_SIZE.nm + tech::LICON_SPACE.nm)
    }

    pub fn fingers(&self) -> usize {
        self.gates.len()
    }

    /// The schematic: one device per finger, named `prefix` and the finger index.
    pub fn devices(&self, prefix: &str, body: &str) -> Vec<Device> {
        (0..self.fingers())
            .map(|i| Device {
                name: format!("{prefix}{i}"),
                kind: self.finger.kind,
                drain: self.columns[i].clone(),
                gate: self.gates[i].clone(),
                source: self.columns[i + 1].clone(),
                body: body.to_string(),
                width: self.finger.width,
                length: self.finger.length,
            })
            .collect()
    }

    /// Centre y of each met2 track slot over the row, from the gate side down, for `count`
    /// tracks. With gates on the top only, the stripes may reach below the diffusion.
    pub fn track_y(&self, stripe: (i64, i64), count: usize) -> Result<Vec<i64>, String> {
        let top = stripe.1 - VIA_END;
        let slots: Vec<i64> = (0..count as i64).map(|k| top - k * TRACK_PITCH).collect();
        let lowest = slots.last().copied().unwrap_or(top) - VIA_END;
        if self.sides == GateSides::Both && lowest < stripe.0 {
            return Err(format!(
                "a {} nm finger carries {} met2 tracks over it with gate contacts on both sides, {} are needed",
                self.finger.width,
                fit(stripe.0 + VIA_END - 75, stripe.1 - VIA_END + 75, 150, TRACK_PITCH),
                count
            ));
        }
        Ok(slots)
    }

    /// Draws the row, its stripes reaching down far enough for `tracks` met2 tracks.
    pub fn draw(&self, tracks: usize) -> Result<Drawn, String> {
        let w = self.finger.width;
        let pitch = self.pitch();
        let length = self.finger.length;
        let half_gate = length / 2;
        let licon = tech::LICON_SIZE.nm;
        let mut shapes: Vec<(Layer, Rect)> = Vec::new();

        let column_x: Vec<i64> = (0..=self.fingers() as i64).map(|i| END + i * pitch).collect();
        let finger_x: Vec<i64> = column_x.windows(2).map(|pair| (pair[0] + pair[1]) / 2).collect();
        let diffusion = Rect::new(0, 0, column_x[column_x.len() - 1] + END, w);
        shapes.push((Layer::Diff, diffusion));

        // ---- source/drain columns
        let count = match self.finger.contacts {
            Some(count) => count,
            None => Row::contacts_that_fit(w),
        };
        let contact_y = centred(0, w, licon, licon + tech::LICON_SPACE.nm, count);
        let li = (contact_y[0] - tech::LI_ENC_LICON_END.nm, contact_y[count - 1] + licon + tech::LI_ENC_LICON_END.nm);
        let mcon_pitch = tech::MCON_SIZE.nm + tech::MCON_SPACE.nm;
        let mcon_room = (li.0 + tech::MET1_ENC_MCON_END.nm, li.1 - tech::MET1_ENC_MCON_END.nm);
        let mcons = fit(mcon_room.0, mcon_room.1, tech::MCON_SIZE.nm, mcon_pitch);
        let mcon_y = centred(mcon_room.0, mcon_room.1, tech::MCON_SIZE.nm, mcon_pitch, mcons);
        let mut stripe = li;
        let needed = li.1 - VIA_END - (tracks as i64 - 1).max(0) * TRACK_PITCH - VIA_END;
        if needed < stripe.0 {
            if self.sides == GateSides::Both {
                self.track_y(stripe, tracks)?;
            }
            stripe.0 = needed;
        }
        for &x in &column_x {
            for &y in &contact_y {
                shapes.push((Layer::Licon, Rect::new(x - 85, y, x + 85, y + licon)));
            }
            shapes.push((Layer::Li, Rect::new(x - 85, li.0, x + 85, li.1)));
            for &y in &mcon_y {
                shapes.push((Layer::Mcon, Rect::new(x - 85, y, x + 85, y + tech::MCON_SIZE.nm)));
            }
            shapes.push((Layer::Met1, Rect::new(x - STRIPE / 2, stripe.0, x + STRIPE / 2, stripe.1)));
        }

        // ---- gate fingers and their pads
        let mut pad_y = vec![w + GATE_CONTACT + licon / 2];
        if self.sides == GateSides::Both {
            pad_y.push(-GATE_CONTACT - licon / 2);
        }
        let poly_bottom = match self.sides {
            GateSides::Top => -tech::POLY_EXT_GATE.nm,
            GateSides::Both => -GATE_CONTACT + 80 - PAD_HEIGHT,
        };
        let pad_width = length.max(PAD_WIDTH);
        for &x in &finger_x {
            shapes.push((Layer::Poly, Rect::new(x - half_gate, poly_bottom, x + length - half_gate, w + GATE_CONTACT - 80)));
            for &y in &pad_y {
                shapes.push((Layer::Poly, Rect::centred(x, y, pad_width, PAD_HEIGHT)));
                shapes.push((Layer::Licon, Rect::centred(x, y, licon, licon)));
                shapes.push((Layer::Li, Rect::new(x - 85, y - 85 - 80, x + 85, y + 85 + 90)));
            }
        }
        let npc = tech::NPC_ENC_LICON.nm;
        for &y in &pad_y {
            let first = finger_x[0];
            let last = finger_x[finger_x.len() - 1];
            shapes.push((Layer::Npc, Rect::new(first - 85 - npc, y - 85 - npc, last + 85 + npc, y + 85 + npc)));
        }

        // ---- implant and well
        let enc = tech::IMPLANT_ENC_DIFF.nm;
        match self.finger.kind {
            MosKind::Nfet => shapes.push((Layer::Nsdm, diffusion.grow(enc, enc))),
            MosKind::Pfet => {
                shapes.push((Layer::Psdm, diffusion.grow(enc, enc)));
                let well = tech::NWELL_ENC_PDIFF.nm;
                shapes.push((Layer::Nwell, diffusion.grow(well, well)));
            }
        }

        let extent = shapes.iter().map(|(_, r)| *r).reduce(|a, b| a.union(&b)).expect("a row has shapes");
        Ok(Drawn { shapes, diffusion, column_x, finger_x, stripe, pad_y, extent })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(length: i64, fingers: usize, sides: GateSides) -> Row {
        Finger::new(MosKind::Nfet, 1500, length).row(
            (0..=fingers).map(|i| if i % 2 == 0 { "s" } else { "d" }.to_string()).collect(),
            vec!["g".to_string(); fingers],
            sides,
        )
    }

    #[test]
    fn pitch_keeps_the_pads_apart_at_short_gates() {
        assert_eq!(row(150, 2, GateSides::Top).pitch(), 480);
        assert_eq!(row(350, 2, GateSides::Top).pitch(), 640);
        assert_eq!(row(1500, 2, GateSides::Top).pitch(), 1790);
        // 155 nm would leave a column of odd half-width; it is widened to stay on grid
        assert_eq!((row(155, 2, GateSides::Top).pitch() - 155) % 10, 0);
    }

    #[test]
    fn gates_sit_between_columns_with_contact_room() {
        let drawn = row(150, 4, GateSides::Top).draw(2).unwrap();
        assert_eq!(drawn.column_x, [145, 625, 1105, 1585, 2065]);
        assert_eq!(drawn.finger_x, [385, 865, 1345, 1825]);
        assert_eq!(drawn.diffusion, Rect::new(0, 0, 2210, 1500));
        for shape in &drawn.shapes {
            assert!(shape.1.on_grid(), "{shape:?}");
        }
    }

    #[test]
    fn contacts_across_a_finger() {
        assert_eq!(Row::contacts_that_fit(420), 1);
        assert_eq!(Row::contacts_that_fit(1500), 4);
        assert_eq!(centred(0, 1500, 170, 340, 4), [155, 495, 835, 1175]);
    }

    #[test]
    fn narrow_rows_reach_down_for_tracks_or_refuse() {
        let mut narrow = row(150, 2, GateSides::Top);
        narrow.finger.width = 420;
        let drawn = narrow.draw(2).unwrap();
        assert_eq!(narrow.track_y(drawn.stripe, 2).unwrap().len(), 2);
        assert!(drawn.stripe.0 < 0);

        narrow.sides = GateSides::Both;
        let error = narrow.draw(2).unwrap_err();
        assert!(error.contains("both sides"), "{error}");
        narrow.draw(1).unwrap();
    }
}
