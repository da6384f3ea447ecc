// ============================================================================
// prim/pair.rs -- matched pair, interdigitated or common-centroid
// ============================================================================
//
// The two devices share a source. Each row holds the pair's fingers between
// dummies and carries the source and both drains as met2 tracks over it, and
// its gates as met2 tracks beside the gate pads. In the common-centroid
// pattern the second row is the first turned half a turn with A and B
// exchanged, and the two rows are joined by met1 connectors at the sides, ga
// and da on the left, gb and db on the right and the source on both, so the
// layout maps onto itself under that turn and both devices see the same metal.

use crate::cell::{Cell, Layout, MosKind};
use crate::geom::{Point, Rect, Transform};
use crate::prim::row::{self, Drawn, Finger, GateSides, Row};
use crate::prim::{add_all, connector, dummy_gates, finish, tie, track, via1};
use crate::tech::{self, Layer};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Pattern {
    /// ABBA in one row
    Interdigitated,
    /// ABBA over BAAB
    CommonCentroid,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Member {
    A,
    B,
}

impl Member {
    fn gate(self) -> &'static str {
        match self {
            Member::A => "ga",
            Member::B => "gb",
        }
    }

    fn drain(self) -> &'static str {
        match self {
            Member::A => "da",
            Member::B => "db",
        }
    }

    fn other(self) -> Member {
        match self {
            Member::A => Member::B,
            Member::B => Member::A,
        }
    }
}

impl Pattern {
    pub fn rows(self) -> Vec<Vec<Member>> {
        use Member::{A, B};
        match self {
            Pattern::Interdigitated => vec![vec![A, B, B, A]],
            Pattern::CommonCentroid => vec![vec![A, B, B, A], vec![B, A, A, B]],
        }
    }
}

/// Refuses an arrangement whose two devices differ in size or centroid.
/// Fingers are taken at unit pitch along a row and rows at unit pitch.
pub fn check_centroids(rows: &[Vec<Member>]) -> Result<(), String> {
    let mut count = [0i64; 2];
    let mut sum_x = [0i64; 2];
    let mut sum_y = [0i64; 2];
    for (y, members) in rows.iter().enumerate() {
        for (x, member) in members.iter().enumerate() {
            let k = *member as usize;
            count[k] += 1;
            sum_x[k] += x as i64;
            sum_y[k] += y as i64;
        }
    }
    if count[0] != count[1] || count[0] == 0 {
        return Err(format!("A has {} fingers and B has {}", count[0], count[1]));
    }
    if sum_x[0] != sum_x[1] || sum_y[0] != sum_y[1] {
        return Err(format!(
            "the centroids of A and B differ by ({}, {}) finger pitches",
            (sum_x[0] - sum_x[1]) as f64 / count[0] as f64,
            (sum_y[0] - sum_y[1]) as f64 / count[0] as f64
        ));
    }
    Ok(())
}

/// Column and gate nets of one row of the pair between `dummies` dummies at each end.
fn nets(members: &[Member], dummies: usize) -> Result<(Vec<String>, Vec<String>), String> {
    let active = members.len();
    let mut inner: Vec<String> = Vec::new();
    for pair in members.windows(2) {
        inner.push(if pair[0] == pair[1] { pair[0].drain() } else { "s" }.to_string());
    }
    let outer = |member: Member, next: Option<&String>| {
        if next.map(String::as_str) == Some("s") { member.drain() } else { "s" }.to_string()
    };
    let mut columns = vec!["b".to_string(); dummies];
    columns.push(outer(members[0], inner.first()));
    columns.extend(inner.iter().cloned());
    columns.push(outer(members[active - 1], inner.last()));
    columns.extend(vec!["b".to_string(); dummies]);

    let mut gates = vec!["b".to_string(); dummies];
    gates.extend(members.iter().map(|m| m.gate().to_string()));
    gates.extend(vec!["b".to_string(); dummies]);

    for (i, member) in members.iter().enumerate() {
        let (left, right) = (&columns[dummies + i], &columns[dummies + i + 1]);
        let mut ends = [left.as_str(), right.as_str()];
        ends.sort();
        let mut expected = [member.drain(), "s"];
        expected.sort();
        if ends != expected {
            return Err(format!("finger {i} of the row would join {left} and {right}, so the row cannot share diffusion"));
        }
    }
    Ok((columns, gates))
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct MatchedPair {
    pub finger: Finger,
    pub pattern: Pattern,
    /// Dummy fingers at each end of every row
    pub dummies: usize,
}

/// One placed row: its drawing, its frame in the cell, and its members.
struct Placed {
    row: Row,
    drawn: Drawn,
    place: Transform,
    members: Vec<Member>,
}

impl MatchedPair {
    pub fn new(kind: MosKind, width: i64, length: i64, pattern: Pattern, dummies: usize) -> Result<MatchedPair, String> {
        let pair = MatchedPair { finger: Finger::new(kind, width, length), pattern, dummies };
        pair.validate()?;
        Ok(pair)
    }

    pub fn validate(&self) -> Result<(), String> {
        self.finger.validate()?;
        let rows = self.pattern.rows();
        check_centroids(&rows)?;
        for members in &rows {
            nets(members, self.dummies)?;
            self.row(members)?.draw(3)?;
        }
        Ok(())
    }

    pub fn name(&self) -> String {
        let pattern = match self.pattern {
            Pattern::Interdigitated => "abba",
            Pattern::CommonCentroid => "cc",
        };
        format!("pair_{}_{pattern}_d{}", self.finger.name(), self.dummies)
    }

    fn row(&self, members: &[Member]) -> Result<Row, String> {
        let (columns, gates) = nets(members, self.dummies)?;
        Ok(self.finger.row(columns, gates, GateSides::Top))
    }

    /// Rows from the bottom up. The bottom row has its gates up; in the common-centroid
    /// pattern the row above is mirrored, gates down, across the gate channel.
    fn placed(&self) -> Vec<Placed> {
        let w = self.finger.width;
        let rows = self.pattern.rows();
        let mut out = Vec::new();
        let order: Vec<usize> = (0..rows.len()).rev().collect();
        for (level, &k) in order.iter().enumerate() {
            let row = self.row(&rows[k]).expect("validated");
            let drawn = row.draw(3).expect("validated");
            let place = if level == 0 {
                Transform::default()
            } else {
                let axis = 2 * w + 2 * (row::GATE_CONTACT + 85) + 2 * row::TRACK_PITCH + 460;
                Transform { mirror_x: true, quarter_turns: 0, offset: Point::new(0, axis) }
            };
            out.push(Placed { row, drawn, place, members: rows[k].clone() });
        }
        out
    }

    /// Gate area of every active finger in the cell frame, with its device.
    pub fn gate_areas(&self) -> Vec<(Member, Rect)> {
        let mut out = Vec::new();
        for placed in self.placed() {
            for (i, member) in placed.members.iter().enumerate() {
                let x = placed.drawn.finger_x[self.dummies + i];
                let Finger { width, length, .. } = self.finger;
                let gate = Rect::new(x - length / 2, 0, x + length - length / 2, width);
                out.push((*member, gate.transform(&placed.place)));
            }
        }
        out
    }

    pub fn build(&self) -> Cell {
        self.validate().unwrap_or_else(|e| panic!("{}: {e}", self.name()));
        let placed = self.placed();
        let mut layout = Layout::default();
        let mcon = tech::MCON_SIZE.nm;
        let two_rows = placed.len() == 2;

        let first = &placed[0].drawn;
        let left_column = first.column_x[0];
        let right_column = first.column_x[first.column_x.len() - 1];
        let side = |k: i64| k * row::TRACK_PITCH;
        let (gate_left, drain_left, source_left) = (left_column - side(1), left_column - side(2), left_column - side(3));
        let (gate_right, drain_right, source_right) = (right_column + side(1), right_column + side(2), right_column + side(3));
        let reach = if two_rows { 3 } else { 0 };
        let tie_edge = row::STRIPE / 2 + tech::MET1_SPACE.nm + mcon + 2 * tech::MET1_ENC_MCON_END.nm;
        let left_edge = left_column - side(reach) - tie_edge;
        let right_edge = right_column + side(reach) + tie_edge;

        let mut pins: Vec<(&str, Layer, Rect)> = Vec::new();
        // (net, x, y) of every via that a side connector joins
        let mut joins: Vec<(&str, i64, i64)> = Vec::new();

        for (level, p) in placed.iter().enumerate() {
            add_all(&mut layout, &p.drawn.shapes, &p.place);
            let to_cell = |x: i64, y: i64| p.place.apply(Point::new(x, y));
            let w = self.finger.width;
            let outer = p.members[0];

            // ---- gate stubs to two tracks beside the pads, the outer member nearest
            let pad_y = p.drawn.pad_y[0];
            let near = pad_y;
            let far = pad_y + row::TRACK_PITCH;
            let actives = &p.drawn.finger_x[self.dummies..self.dummies + p.members.len()];
            for (x, member) in actives.iter().zip(&p.members) {
                let y = if *member == outer { near } else { far };
                layout.add(Layer::Mcon, Rect::centred(*x, pad_y, mcon, mcon).transform(&p.place));
                let stub = Rect::new(x - row::STRIPE / 2, w + row::STUB_START, x + row::STRIPE / 2, y + row::VIA_END);
                layout.add(Layer::Met1, stub.transform(&p.place));
                let at = to_cell(*x, y);
                via1(&mut layout, at.x, at.y);
            }
            let gate_span = (actives[0], actives[actives.len() - 1]);
            for (member, y) in [(outer, near), (outer.other(), far)] {
                let centre = to_cell(0, y).y;
                let (mut x0, mut x1) = gate_span;
                if two_rows {
                    match member {
                        Member::A => x0 = gate_left,
                        Member::B => x1 = gate_right,
                    }
                    joins.push((member.gate(), if member == Member::A { gate_left } else { gate_right }, centre));
                }
                let rect = track(&mut layout, centre, x0, x1);
                if level == placed.len() - 1 {
                    pins.push((member.gate(), Layer::Met2, rect));
                }
            }

            // ---- source and drain tracks over the row
            let slots = p.row.track_y(p.drawn.stripe, 3).expect("validated");
            let order = ["s", outer.drain(), outer.other().drain()];
            for (net, &y) in order.iter().zip(&slots) {
                let centre = to_cell(0, y).y;
                let (mut x0, mut x1) = (left_column, right_column);
                if two_rows {
                    match *net {
                        "s" => {
                            x0 = source_left;
                            x1 = source_right;
                            joins.push(("s", source_left, centre));
                            joins.push(("s", source_right, centre));
                        }
                        "da" => {
                            x0 = drain_left;
                            joins.push(("da", drain_left, centre));
                        }
                        _ => {
                            x1 = drain_right;
                            joins.push(("db", drain_right, centre));
                        }
                    }
                }
                let rect = track(&mut layout, centre, x0, x1);
                for (x, column) in p.drawn.column_x.iter().zip(&p.row.columns) {
                    if column == net {
                        via1(&mut layout, *x, centre);
                    }
                }
                if level == placed.len() - 1 {
                    pins.push((net, Layer::Met2, rect));
                }
            }

            // ---- dummies: gates joined in li to the end columns, which leave for the body tie
            let mut dummy_li = Vec::new();
            dummy_gates(&mut dummy_li, &p.drawn, self.dummies, w);
            for rect in dummy_li {
                layout.add(Layer::Li, rect.transform(&p.place));
            }
            if self.dummies > 0 {
                let middle = to_cell(0, w / 2).y;
                let fingers = p.drawn.finger_x.len();
                pins.push(("b", Layer::Met1, tie(&mut layout, p.drawn.column_x[0], middle, left_edge, -1)));
                pins.push(("b", Layer::Met1, tie(&mut layout, p.drawn.column_x[fingers], middle, right_edge, 1)));
            }
        }

        // ---- side connectors between the rows
        for net in ["ga", "gb", "da", "db", "s"] {
            let mut by_x: Vec<(i64, i64)> = joins.iter().filter(|j| j.0 == net).map(|j| (j.1, j.2)).collect();
            by_x.sort();
            for x in by_x.iter().map(|j| j.0).collect::<std::collections::BTreeSet<i64>>() {
                let ys: Vec<i64> = by_x.iter().filter(|j| j.0 == x).map(|j| j.1).collect();
                if ys.len() < 2 {
                    continue;
                }
                connector(&mut layout, x, ys[0].min(ys[1]), ys[0].max(ys[1]));
                for y in ys {
                    via1(&mut layout, x, y);
                }
            }
        }

        let mut devices = Vec::new();
        for (level, p) in placed.iter().enumerate() {
            devices.extend(p.row.devices(&format!("R{level}F"), "b"));
        }
        finish(self.name(), layout, &pins, &["da", "db", "ga", "gb", "s", "b"], devices)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use Member::{A, B};

    fn centre_sum(areas: &[(Member, Rect)], member: Member) -> (i64, i64, usize) {
        let mine: Vec<&Rect> = areas.iter().filter(|a| a.0 == member).map(|a| &a.1).collect();
        let x = mine.iter().map(|r| r.x0 + r.x1).sum();
        let y = mine.iter().map(|r| r.y0 + r.y1).sum();
        (x, y, mine.len())
    }

    #[test]
    fn drawn_centroids_coincide_to_the_grid() {
        for pattern in [Pattern::CommonCentroid, Pattern::Interdigitated] {
            let pair = MatchedPair::new(MosKind::Nfet, 1500, 350, pattern, 1).unwrap();
            let areas = pair.gate_areas();
            let (ax, ay, an) = centre_sum(&areas, A);
            let (bx, by, bn) = centre_sum(&areas, B);
            assert_eq!(an, bn);
            // doubled sums over equal counts: equal sums mean equal centroids, to 0.5 nm
            assert_eq!((ax, ay), (bx, by), "{pattern:?}");
        }
    }

    #[test]
    fn swapped_order_is_caught() {
        check_centroids(&Pattern::CommonCentroid.rows()).unwrap();
        check_centroids(&Pattern::Interdigitated.rows()).unwrap();
        let error = check_centroids(&[vec![B, A, B, A], vec![B, A, A, B]]).unwrap_err();
        assert!(error.contains("centroids"), "{error}");
        assert!(check_centroids(&[vec![A, B, A, B]]).is_err());
        assert!(check_centroids(&[vec![B, A, B, A]]).is_err());
        assert!(check_centroids(&[vec![A, A, B]]).unwrap_err().contains("fingers"));
        assert!(check_centroids(&[vec![A, A, B, B], vec![A, A, B, B]]).is_err());
        assert!(check_centroids(&[vec![A, B, B]]).unwrap_err().contains("fingers"));
    }

    #[test]
    fn rows_share_diffusion_with_a_common_source() {
        let (columns, gates) = nets(&[A, B, B, A], 1).unwrap();
        assert_eq!(columns, ["b", "da", "s", "db", "s", "da", "b"]);
        assert_eq!(gates, ["b", "ga", "gb", "gb", "ga", "b"]);
        let (columns, _) = nets(&[B, A, A, B], 2).unwrap();
        assert_eq!(columns, ["b", "b", "db", "s", "da", "s", "db", "b", "b"]);
        assert!(nets(&[A, A, A], 0).is_err());
    }

    #[test]
    fn refuses_each_rule() {
        let make = |w, l| MatchedPair::new(MosKind::Nfet, w, l, Pattern::CommonCentroid, 1);
        assert!(make(1500, 350).is_ok());
        assert!(make(420, 150).is_ok());
        assert!(make(415, 350).unwrap_err().contains("difftap.2"));
        assert!(make(1500, 145).unwrap_err().contains("poly.1a"));
        assert!(make(1502, 350).unwrap_err().contains("grid"));
        let mut pair = make(1500, 350).unwrap();
        pair.finger.contacts = Some(5);
        assert!(pair.validate().unwrap_err().contains("licon.2"));
        pair.finger.contacts = Some(4);
        pair.validate().unwrap();
    }

    #[test]
    fn no_body_tie_without_dummies() {
        // The end column is a drain when there is no dummy, so a tie there would short it to the body.
        let bare = MatchedPair::new(MosKind::Nfet, 700, 150, Pattern::CommonCentroid, 0).unwrap().build();
        assert!(bare.layout.labels.iter().all(|l| l.text != "b"));
        let dummied = MatchedPair::new(MosKind::Nfet, 700, 150, Pattern::CommonCentroid, 1).unwrap().build();
        assert_eq!(dummied.layout.labels.iter().filter(|l| l.text == "b").count(), 4);
    }

    #[test]
    fn schematic_has_four_fingers_each_and_the_dummies() {
        let cell = MatchedPair::new(MosKind::Nfet, 1500, 350, Pattern::CommonCentroid, 1).unwrap().build();
        let count = |gate: &str| cell.schematic.devices.iter().filter(|d| d.gate == gate).count();
        assert_eq!((count("ga"), count("gb"), count("b")), (4, 4, 4));
        let da: usize = cell.schematic.devices.iter().filter(|d| d.drain == "da" || d.source == "da").count();
        let db: usize = cell.schematic.devices.iter().filter(|d| d.drain == "db" || d.source == "db").count();
        assert_eq!(da, db);
    }
}
