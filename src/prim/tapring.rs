// ============================================================================
// prim/tapring.rs -- substrate or well tap ring around a box
// ============================================================================

use crate::cell::{Cell, Layout, Schematic};
use crate::geom::Rect;
use crate::prim::row::{centred, fit};
use crate::tech::{self, Layer};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TapKind {
    /// p+ taps in the p substrate
    Substrate,
    /// n+ taps in an n-well that covers the whole ring and its inside
    Well,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Side {
    Bottom,
    Right,
    Top,
    Left,
}

pub const SIDES: [Side; 4] = [Side::Bottom, Side::Right, Side::Top, Side::Left];

/// Narrowest tap bar: a licon with licon.7 on both sides.
pub const MIN_WIDTH: i64 = 170 + 2 * 120;

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct TapRing {
    pub kind: TapKind,
    /// Box that the ring encloses
    pub inside: Rect,
    /// Gap between the box and the inner edge of the taps
    pub enclosure: i64,
    /// Width of each tap bar
    pub width: i64,
    pub open: Vec<Side>,
    pub net: String,
}

impl TapRing {
    pub fn new(kind: TapKind, inside: Rect, enclosure: i64, open: &[Side], net: &str) -> Result<TapRing, String> {
        let ring = TapRing { kind, inside, enclosure, width: MIN_WIDTH, open: open.to_vec(), net: net.to_string() };
        ring.validate()?;
        Ok(ring)
    }

    pub fn validate(&self) -> Result<(), String> {
        if self.width < MIN_WIDTH {
            return Err(format!(
                "tap width of {} nm is under the {MIN_WIDTH} nm that a contact with {} on both sides needs",
                self.width,
                tech::TAP_ENC_LICON.name
            ));
        }
        for (what, nm) in [("tap width", self.width), ("enclosure", self.enclosure)] {
            if nm % tech::GRID != 0 {
                return Err(format!("{what} of {nm} nm is off the {} nm manufacturing grid", tech::GRID));
            }
        }
        if self.enclosure < 0 {
            return Err(format!("enclosure of {} nm is negative", self.enclosure));
        }
        if !self.inside.on_grid() || self.inside.width() <= 0 || self.inside.height() <= 0 {
            return Err(format!("the enclosed box {:?} is empty or off the grid", self.inside));
        }
        if SIDES.iter().all(|side| self.open.contains(side)) {
            return Err("every side is open, so there is no ring".to_string());
        }
        if self.net.is_empty() || self.net.contains(char::is_whitespace) {
            return Err(format!("`{}` is no net name", self.net));
        }
        Ok(())
    }

    pub fn name(&self) -> String {
        let kind = match self.kind {
            TapKind::Substrate => "ptap",
            TapKind::Well => "ntap",
        };
        let open: String = SIDES
            .iter()
            .filter(|side| self.open.contains(side))
            .map(|side| format!("{side:?}").to_lowercase()[..1].to_string())
            .collect();
        let open = if open.is_empty() { String::new() } else { format!("_open{open}") };
        format!("tapring_{kind}_{}x{}{open}", self.outer().width(), self.outer().height())
    }

    /// Inner edge of the taps.
    pub fn inner(&self) -> Rect {
        self.inside.grow(self.enclosure, self.enclosure)
    }

    /// Outer edge of the taps.
    pub fn outer(&self) -> Rect {
        self.inner().grow(self.width, self.width)
    }

    /// Tap bar of each side that is drawn.
    pub fn bars(&self) -> Vec<(Side, Rect)> {
        let (i, o) = (self.inner(), self.outer());
        SIDES
            .iter()
            .filter(|side| !self.open.contains(side))
            .map(|&side| {
                let bar = match side {
                    Side::Bottom => Rect::new(o.x0, o.y0, o.x1, i.y0),
                    Side::Top => Rect::new(o.x0, i.y1, o.x1, o.y1),
                    Side::Left => Rect::new(o.x0, o.y0, i.x0, o.y1),
                    Side::Right => Rect::new(i.x1, o.y0, o.x1, o.y1),
                };
                (side, bar)
            })
            .collect()
    }

    pub fn build(&self) -> Cell {
        self.validate().unwrap_or_else(|e| panic!("{}: {e}", self.name()));
        let (i, o) = (self.inner(), self.outer());
        let mut layout = Layout::new(o);
        let enc = tech::TAP_ENC_LICON.nm;
        let licon = tech::LICON_SIZE.nm;
        let mcon = tech::MCON_SIZE.nm;
        let cross_li = (self.width - 170) / 2;
        let cross_met1 = (self.width - mcon - 2 * tech::MET1_ENC_MCON.nm) / 2;
        let has = |side: Side| !self.open.contains(&side);

        for (side, bar) in self.bars() {
            layout.add(Layer::Tap, bar);
            let implant = tech::IMPLANT_ENC_DIFF.nm;
            let implant_layer = match self.kind {
                TapKind::Substrate => Layer::Psdm,
                TapKind::Well => Layer::Nsdm,
            };
            layout.add(implant_layer, bar.grow(implant, implant));

            // A vertical bar leaves its corners to the horizontal bars that are drawn.
            let horizontal = matches!(side, Side::Bottom | Side::Top);
            let (mut low, mut high) = if horizontal { (bar.x0, bar.x1) } else { (bar.y0, bar.y1) };
            if !horizontal {
                if has(Side::Bottom) {
                    low = i.y0;
                }
                if has(Side::Top) {
                    high = i.y1;
                }
            }
            let across = if horizontal { (bar.y0, bar.y1) } else { (bar.x0, bar.x1) };
            let oriented = |along: (i64, i64), cross: (i64, i64)| {
                if horizontal {
                    Rect::new(along.0, cross.0, along.1, cross.1)
                } else {
                    Rect::new(cross.0, along.0, cross.1, along.1)
                }
            };
            let centre = (across.0 + across.1) / 2;
            let licon_pitch = licon + tech::LICON_SPACE.nm;
            let count = fit(low + enc, high - enc, licon, licon_pitch);
            for start in centred(low + enc, high - enc, licon, licon_pitch, count) {
                layout.add(Layer::Licon, oriented((start, start + licon), (centre - 85, centre + 85)));
            }
            let mcon_pitch = mcon + tech::MCON_SPACE.nm;
            let count = fit(low + enc, high - enc, mcon, mcon_pitch);
            for start in centred(low + enc, high - enc, mcon, mcon_pitch, count) {
                layout.add(Layer::Mcon, oriented((start, start + mcon), (centre - 85, centre + 85)));
            }
            let along = if horizontal { (bar.x0, bar.x1) } else { (bar.y0, bar.y1) };
            let li_end = enc - tech::LI_ENC_LICON_END.nm;
            layout.add(Layer::Li, oriented((along.0 + li_end, along.1 - li_end), (across.0 + cross_li, across.1 - cross_li)));
            let met1 = oriented((along.0 + li_end, along.1 - li_end), (across.0 + cross_met1, across.1 - cross_met1));
            layout.add(Layer::Met1, met1);
            layout.label(Layer::Met1, &self.net, met1, true);
        }
        if self.kind == TapKind::Well {
            let well = tech::NWELL_ENC_NTAP.nm;
            layout.add(Layer::Nwell, o.grow(well, well));
        }

        let schematic = Schematic { ports: vec![self.net.clone()], devices: Vec::new(), instances: Vec::new() };
        Cell { name: self.name(), layout, schematic }
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    fn substrate_ring(open: &[Side]) -> Result<TapRing, String> {
        TapRing::new(TapKind::Substrate, Rect::new(0, 0, 5000, 3000), 300, open, "vss")
    }

    #[test]
    fn bars_around_the_box() {
        let ring = substrate_ring(&[]).unwrap();
        assert_eq!(ring.inner(), Rect::new(-300, -300, 5300, 3300));
        assert_eq!(ring.outer(), Rect::new(-710, -710, 5710, 3710));
        assert_eq!(ring.bars().len(), 4);
        assert_eq!(ring.name(), "tapring_ptap_6420x4420");
    }

    #[test]
    fn open_sides_are_left_out() {
        let ring = substrate_ring(&[Side::Top]).unwrap();
        assert_eq!(ring.bars().iter().map(|b| b.0).collect::<Vec<_>>(), [Side::Bottom, Side::Right, Side::Left]);
        assert_eq!(ring.name(), "tapring_ptap_6420x4420_opent");
        assert!(substrate_ring(&SIDES).unwrap_err().contains("every side"));
    }

    #[test]
    fn refuses_each_rule() {
        let mut ring = substrate_ring(&[]).unwrap();
        ring.width = MIN_WIDTH - 5;
        assert!(ring.validate().unwrap_err().contains("licon.7"));
        ring.width = MIN_WIDTH;
        ring.enclosure = 302;
        assert!(ring.validate().unwrap_err().contains("grid"));
        ring.enclosure = -5;
        assert!(ring.validate().unwrap_err().contains("negative"));
        ring.enclosure = 0;
        ring.validate().unwrap();
        ring.inside = Rect::new(0, 0, 0, 100);
        assert!(ring.validate().is_err());
    }

    /// Pieces of tap, li and met1 joined through licon and mcon, each with its label count.
    /// Stands in for LVS on a ring that holds no device.
    pub(crate) fn pieces(cell: &Cell) -> Vec<(Vec<(Layer, Rect)>, usize)> {
        let conducting: Vec<(Layer, Rect)> = cell
            .layout
            .shapes
            .iter()
            .filter(|s| matches!(s.layer, Layer::Tap | Layer::Li | Layer::Met1))
            .map(|s| (s.layer, s.rect))
            .collect();
        let cuts: Vec<(Layer, Rect)> = cell
            .layout
            .shapes
            .iter()
            .filter(|s| matches!(s.layer, Layer::Licon | Layer::Mcon))
            .map(|s| (s.layer, s.rect))
            .collect();
        let touches = |a: &Rect, b: &Rect| a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1;
        let joined = |a: &(Layer, Rect), b: &(Layer, Rect)| {
            if a.0 == b.0 {
                return touches(&a.1, &b.1);
            }
            let pair = |low: Layer, high: Layer, cut: Layer| {
                (a.0 == low && b.0 == high || a.0 == high && b.0 == low)
                    && cuts.iter().any(|c| c.0 == cut && a.1.contains(&c.1) && b.1.contains(&c.1))
            };
            pair(Layer::Tap, Layer::Li, Layer::Licon) || pair(Layer::Li, Layer::Met1, Layer::Mcon)
        };
        let mut group: Vec<usize> = (0..conducting.len()).collect();
        let mut changed = true;
        while changed {
            changed = false;
            for i in 0..conducting.len() {
                for j in 0..conducting.len() {
                    if group[j] < group[i] && joined(&conducting[i], &conducting[j]) {
                        group[i] = group[j];
                        changed = true;
                    }
                }
            }
        }
        let mut out: Vec<(Vec<(Layer, Rect)>, usize)> = Vec::new();
        let mut ids: Vec<usize> = group.clone();
        ids.sort();
        ids.dedup();
        for id in ids {
            let members: Vec<(Layer, Rect)> =
                conducting.iter().zip(&group).filter(|(_, g)| **g == id).map(|(s, _)| *s).collect();
            let labels = cell
                .layout
                .labels
                .iter()
                .filter(|l| members.iter().any(|m| m.0 == l.layer && m.1.contains(&l.rect)))
                .count();
            out.push((members, labels));
        }
        out
    }

    #[test]
    fn ring_is_one_labelled_net() {
        for open in [vec![], vec![Side::Bottom], vec![Side::Top, Side::Left]] {
            let cell = substrate_ring(&open).unwrap().build();
            let found = pieces(&cell);
            assert_eq!(found.len(), 1, "open {open:?}: {} pieces", found.len());
            assert_eq!(found[0].1, cell.layout.labels.len());
        }
    }

    #[test]
    fn a_cut_ring_is_two_nets() {
        // Two opposite bars alone do not touch, so the check must see two pieces.
        let cell = substrate_ring(&[Side::Top, Side::Bottom]).unwrap().build();
        assert_eq!(pieces(&cell).len(), 2);
        let mut cell = substrate_ring(&[]).unwrap().build();
        cell.layout.shapes.retain(|s| s.layer != Layer::Mcon);
        assert!(pieces(&cell).len() > 1, "met1 without mcons must be a piece of its own");
    }

    #[test]
    fn every_bar_is_contacted_and_clear_at_the_corners() {
        let cell = substrate_ring(&[]).unwrap().build();
        let licons: Vec<Rect> = cell.layout.on(Layer::Licon).copied().collect();
        for bar in substrate_ring(&[]).unwrap().bars() {
            assert!(licons.iter().any(|l| bar.1.contains(l)), "{:?} has no contact", bar.0);
        }
        for (n, a) in licons.iter().enumerate() {
            for b in &licons[n + 1..] {
                assert!(!a.grow(165, 165).overlaps(b), "{a:?} and {b:?} are closer than licon.2");
            }
        }
    }
}
