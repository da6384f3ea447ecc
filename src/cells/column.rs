// ============================================================================
// cells/column.rs -- precharge, 4:1 column mux and write driver
// ============================================================================
//
// Each cell is a `Logic` cell at the array's column pitch. The bit lines run
// through it as met3 spines from its bottom edge to its top edge, at the x of
// the array's met2 bit-line pins, so the cells stack under a column of the
// array and meet its pins with one via2 each. The array mirrors every other
// column, so the precharge of an odd column is placed mirrored, and the mux,
// whose group of four starts on an even column, carries both orientations.

use crate::cell::{Cell, MosKind};
use crate::cells::cell6t::Cell6t;
use crate::cells::logic::{Logic, Segment};
use crate::prim::row::Finger;

pub const PRECHARGE: &str = "precharge";
pub const COLMUX: &str = "colmux4";
pub const WRITE_DRIVER: &str = "write_driver";

/// Columns a data bit, and so a mux, write driver and sense amplifier
pub const MUX: usize = 4;

// ----------------------------------------------------------------------------
// Pitch
// ----------------------------------------------------------------------------

/// Width of one column, the bit cell's
pub fn pitch() -> i64 {
    Cell6t::default().frame().width
}

/// x of the bit line and its complement in column `k` of a group that starts on an even
/// array column, from the group's left edge. Even columns are the cell mirrored, so their
/// bit line lies on the right.
pub fn bit_line_x(k: usize) -> (i64, i64) {
    let frame = Cell6t::default().frame();
    let left = k as i64 * frame.width;
    let (near, far) = (left + frame.bl_x, left + frame.width - frame.bl_x);
    if k.is_multiple_of(2) {
        (far, near)
    } else {
        (near, far)
    }
}

fn through(logic: &mut Logic, nets: &[(String, i64)]) {
    for (net, x) in nets {
        logic.pinned.insert(net.clone(), *x);
        logic.through.push(net.clone());
    }
}

// ----------------------------------------------------------------------------
// Precharge
// ----------------------------------------------------------------------------

/// Two pull-ups and an equaliser on one column, all on `pre_b`, which is low while
/// the clock is low. The three fingers share one diffusion: bl, vdd, blb, bl.
pub fn precharge() -> Logic {
    let pfet = Finger::new(MosKind::Pfet, 1100, 150);
    let nfet = Finger::new(MosKind::Nfet, 700, 150);
    let segment = Segment::new("", "", "bl vdd blb bl", "pre_b pre_b pre_b");
    let mut logic = Logic::new(PRECHARGE, "bl blb pre_b vdd vss", nfet, pfet, vec![segment]);
    logic.min_tracks = [0, 0, 0, 1];
    logic.width = Some(pitch());
    let (bl, blb) = bit_line_x(0);
    through(&mut logic, &[("bl".to_string(), bl), ("blb".to_string(), blb)]);
    logic
}

// ----------------------------------------------------------------------------
// Column mux
// ----------------------------------------------------------------------------

/// Four columns to one data bit. A PMOS pass pair a column joins the selected column to
/// the sense amplifier's lines sbl and sblb, and an NMOS pass pair joins it to the write
/// driver's lines wbl and wblb. sel0 to sel3 come from a 2-to-4 predecode of addr[1:0];
/// the NMOS pair opens only while `we` is high as well, so that a write line left low by
/// the last write never meets a bit line during a read.
pub fn colmux4() -> Logic {
    let nfet = Finger::new(MosKind::Nfet, 1500, 150);
    let pfet = Finger::new(MosKind::Pfet, 1100, 150);
    let mut segments = vec![Segment::joined("web vss", "web vdd", "we")];
    for pair in [0, 2] {
        for k in [pair, pair + 1] {
            // selb = not sel; wsel = nor(selb, web) = sel and we
            segments.push(Segment::joined(
                &format!("selb{k} vss wsel{k} vss"),
                &format!("selb{k} vdd m{k} wsel{k}"),
                &format!("sel{k} selb{k} web"),
            ));
        }
        let (a, b) = (pair, pair + 1);
        segments.push(Segment::new(
            &format!("bl{a} wbl bl{b}"),
            &format!("wsel{a} wsel{b}"),
            &format!("bl{a} sbl bl{b}"),
            &format!("selb{a} selb{b}"),
        ));
        segments.push(Segment::new(
            &format!("blb{a} wblb blb{b}"),
            &format!("wsel{a} wsel{b}"),
            &format!("blb{a} sblb blb{b}"),
            &format!("selb{a} selb{b}"),
        ));
    }
    let mut ports: Vec<String> = Vec::new();
    for k in 0..MUX {
        ports.push(format!("bl{k}"));
        ports.push(format!("blb{k}"));
    }
    let rest = "sel0 sel1 sel2 sel3 we sbl sblb wbl wblb vdd vss";
    let mut logic = Logic::new(COLMUX, &format!("{} {rest}", ports.join(" ")), nfet, pfet, segments);
    logic.width = Some(MUX as i64 * pitch());
    let mut lines = Vec::new();
    for k in 0..MUX {
        let (bl, blb) = bit_line_x(k);
        lines.push((format!("bl{k}"), bl));
        lines.push((format!("blb{k}"), blb));
    }
    through(&mut logic, &lines);
    logic
}

// ----------------------------------------------------------------------------
// Write driver
// ----------------------------------------------------------------------------

/// Two tristate inverters on the write lines: while `we` is high wbl follows din and
/// wblb its inverse, and while `we` is low both lines float, held by the precharge
/// through the mux. Each output is two stacks in parallel.
pub fn write_driver() -> Logic {
    let nfet = Finger::new(MosKind::Nfet, 1500, 150);
    let pfet = Finger::new(MosKind::Pfet, 1100, 150);
    let segments = vec![
        Segment::joined("dinb vss web", "dinb vdd web", "din we"),
        Segment::new("wbl x0 vss x1 wbl", "we dinb dinb we", "wbl y0 vdd y1 wbl", "web dinb dinb web"),
        Segment::new("wblb x2 vss x3 wblb", "we din din we", "wblb y2 vdd y3 wblb", "web din din web"),
    ];
    let mut logic = Logic::new(WRITE_DRIVER, "din we wbl wblb vdd vss", nfet, pfet, segments);
    logic.width = Some(MUX as i64 * pitch());
    logic
}

/// The three column cells
pub fn cells() -> Result<Vec<Cell>, String> {
    [precharge(), colmux4(), write_driver()].iter().map(Logic::build).collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::Layer;

    #[test]
    fn bit_lines_sit_where_the_array_pins_are() {
        // array16x16's LEF: bl0 at 12.36 to 12.62 um and blb0 at 8.24 to 8.50 um, with the
        // first live column starting at 7.015 um (the dummy column and the outline's overhang)
        let start = 7015;
        assert_eq!(bit_line_x(0), (12490 - start, 8370 - start));
        assert_eq!(bit_line_x(1).0, 15200 - start);
        assert_eq!(pitch(), 6830);
    }

    #[test]
    fn cells_fit_their_pitch_and_carry_the_bit_lines_through() {
        for logic in [precharge(), colmux4(), write_driver()] {
            let cell = logic.build().unwrap_or_else(|e| panic!("{e}"));
            assert_eq!(cell.layout.boundary.width(), logic.width.unwrap(), "{}", logic.name);
            let height = cell.layout.boundary.height();
            for (net, x) in &logic.pinned {
                let spine = cell.layout.on(Layer::Met3).find(|r| (r.x0 + r.x1) / 2 == *x).expect("spine");
                assert_eq!((spine.y0, spine.y1), (0, height), "{} {net}", logic.name);
            }
        }
    }

    #[test]
    fn mux_reads_through_pmos_and_writes_through_nmos() {
        let cell = colmux4().build().unwrap();
        let devices = &cell.schematic.devices;
        for k in 0..MUX {
            let joins = |a: &str, b: &str, kind| {
                devices.iter().filter(|d| d.kind == kind && ((d.drain == a && d.source == b) || (d.drain == b && d.source == a))).count()
            };
            assert_eq!(joins(&format!("bl{k}"), "sbl", MosKind::Pfet), 1);
            assert_eq!(joins(&format!("blb{k}"), "sblb", MosKind::Pfet), 1);
            assert_eq!(joins(&format!("bl{k}"), "wbl", MosKind::Nfet), 1);
            assert_eq!(joins(&format!("blb{k}"), "wblb", MosKind::Nfet), 1);
            assert_eq!(joins(&format!("bl{k}"), "sbl", MosKind::Nfet), 0);
        }
    }

    #[test]
    fn a_pitch_too_narrow_is_refused() {
        let mut logic = colmux4();
        logic.width = Some(pitch());
        assert!(logic.build().unwrap_err().contains("pitch"));
    }
}
