// ============================================================================
// cells/sense_amp.rs -- latch sense amplifier with isolated inputs
// ============================================================================
//
// The latch's NMOS pair is a common-centroid `MatchedPair` at the bottom of
// the cell. The rest is a `Logic` block above it: the isolation devices and
// the latch's PMOS pair, the precharge of the latch nodes, the tail and the
// output inverters. The pair's side connectors run up in met1 into a channel
// of three met2 jumpers, q, qb and tail, which the block's spines for those
// nets reach from above through via2. The dummies' ties run up the pair's
// outer edges to the block's vss rail.
//
// While sae is low the latch nodes q and qb follow the inputs through the
// isolation devices. When sae rises the inputs are cut off and the tail
// fires the latch, so the bit lines never carry the latch's swing.

use crate::cell::{Cell, Layout, Mos as Device, MosKind};
use crate::cells::column::{pitch, MUX};
use crate::cells::logic::{Logic, Segment};
use crate::geom::{Rect, Transform};
use crate::prim::pair::{MatchedPair, Pattern};
use crate::prim::row::{self, Finger};
use crate::prim::{connector, via1};
use crate::tech::{self, Layer};

pub const NAME: &str = "sense_amp";
pub const PORTS: &str = "bl blb sae pre_b dout doutb vdd vss";

/// Left edge of the pair in the cell
const PAIR_X: i64 = 1000;
/// Jumper pitch in the channel over the pair, and the gap under the block's rail
const JUMPER: i64 = 280;
const JUMPER_PITCH: i64 = 480;
const CHANNEL_GAP: i64 = 400;
/// Spines of the latch nets, from the pair's left edge
const SPINES: [(&str, i64); 3] = [("tail", 2300), ("q", 3000), ("qb", 3700)];

/// The latch pair: 1.5 um by 0.35 um fingers, four a device, common centroid
pub fn pair() -> MatchedPair {
    MatchedPair::new(MosKind::Nfet, 1500, 350, Pattern::CommonCentroid, 1).expect("the latch pair's sizes are legal")
}

/// Everything but the pair
pub fn block() -> Logic {
    let nfet = Finger::new(MosKind::Nfet, 1500, 150);
    let pfet = Finger::new(MosKind::Pfet, 1100, 150);
    let segments = vec![
        // isolation, latch PMOS, isolation
        Segment::new("", "", "bl q vdd qb blb", "sae qb q sae"),
        // precharge and equaliser of the latch nodes
        Segment::new("", "", "q vdd qb q", "pre_b pre_b pre_b"),
        Segment::joined("dout vss doutb", "dout vdd doutb", "qb q"),
        Segment::new("tail vss tail", "sae sae", "", ""),
    ];
    let mut logic = Logic::new(NAME, PORTS, nfet, pfet, segments);
    logic.width = Some(MUX as i64 * pitch());
    for (net, x) in SPINES {
        logic.pinned.insert(net.to_string(), PAIR_X + x);
        logic.through.push(net.to_string());
    }
    logic
}

/// Pair pin of `net`, the top row's track
fn pin(cell: &Cell, net: &str) -> Result<Rect, String> {
    let rects: Vec<Rect> = cell.layout.labels.iter().filter(|l| l.text == net && l.layer == Layer::Met2).map(|l| l.rect).collect();
    match rects.as_slice() {
        [one] => Ok(*one),
        _ => Err(format!("{}: {} met2 pins {net}", cell.name, rects.len())),
    }
}

pub fn build() -> Result<Cell, String> {
    let pair = pair();
    let pair_cell = pair.build();
    let logic = block();
    let mut cell = logic.build()?;
    let (pair_w, pair_h) = (pair_cell.layout.boundary.width(), pair_cell.layout.boundary.height());
    let into = Transform::translate(PAIR_X, 0);

    // ---- side connectors of the pair, as (net in the latch, x, track y) in the pair's frame
    let left = |net: &str| pin(&pair_cell, net).map(|r| (r.x0 + row::VIA_END, (r.y0 + r.y1) / 2));
    let right = |net: &str| pin(&pair_cell, net).map(|r| (r.x1 - row::VIA_END, (r.y0 + r.y1) / 2));
    let ends = [("q", left("da")?), ("q", right("gb")?), ("qb", left("ga")?), ("qb", right("db")?), ("tail", left("s")?)];

    // ---- channel: jumper y of each latch net, and the block's bottom above the last
    let jumper_y = |net: &str| {
        let k = SPINES.iter().position(|(n, _)| *n == net).expect("a latch net") as i64;
        pair_h + CHANNEL_GAP + k * JUMPER_PITCH
    };
    let base = pair_h + CHANNEL_GAP + (SPINES.len() as i64 - 1) * JUMPER_PITCH + row::VIA_END + CHANNEL_GAP;
    let base = tech::snap_up(base);

    // ---- the block moved up over the channel
    let lift = Transform::translate(0, base);
    let mut layout = Layout::new(Rect::new(0, 0, cell.layout.boundary.width(), base + cell.layout.boundary.height()));
    for shape in &cell.layout.shapes {
        layout.add(shape.layer, shape.rect.transform(&lift));
    }
    for label in &cell.layout.labels {
        layout.label(label.layer, &label.text, label.rect.transform(&lift), label.port);
    }
    for shape in &pair_cell.layout.shapes {
        layout.add(shape.layer, shape.rect.transform(&into));
    }

    // ---- connectors up to the jumpers, jumpers across to the spines
    for (net, (x, y)) in ends {
        let top = jumper_y(net);
        connector(&mut layout, PAIR_X + x, y, top);
        via1(&mut layout, PAIR_X + x, top);
    }
    let via2 = tech::VIA2_SIZE.nm;
    for (net, spine) in SPINES {
        let y = jumper_y(net);
        let spine_x = PAIR_X + spine;
        let xs: Vec<i64> = ends.iter().filter(|e| e.0 == net).map(|e| PAIR_X + e.1 .0).chain([spine_x]).collect();
        let (x0, x1) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap());
        let reach = row::VIA_END + 25;
        layout.add(Layer::Met2, Rect::new(x0 - reach, y - JUMPER / 2, x1 + reach, y + JUMPER / 2));
        layout.add(Layer::Via2, Rect::centred(spine_x, y, via2, via2));
        let enclosure = via2 / 2 + tech::MET3_ENC_VIA2.nm;
        let spine = Rect::new(spine_x - 165, y - enclosure, spine_x + 165, base + 1000);
        layout.add(Layer::Met3, spine);
        if net != "tail" {
            layout.label(Layer::Met3, net, spine, false);
        }
    }

    // ---- dummy ties up the pair's outer edges to the block's vss rail
    let ties: Vec<Rect> = pair_cell.layout.labels.iter().filter(|l| l.text == "b").map(|l| l.rect).collect();
    if ties.len() != 4 {
        return Err(format!("{}: {} dummy ties, 4 expected", pair_cell.name, ties.len()));
    }
    for side in [0, pair_w] {
        let mine: Vec<&Rect> = ties.iter().filter(|r| r.x0 == side || r.x1 == side).collect();
        let low = mine.iter().map(|r| r.y0).min().expect("a tie on each side");
        let (x0, x1) = (mine[0].x0, mine[0].x1);
        layout.add(Layer::Met1, Rect::new(PAIR_X + x0, low, PAIR_X + x1, base + crate::cells::logic::RAIL));
    }

    // ---- schematic: the block's devices and the pair's, on the latch nets
    let net = |name: &str| match name {
        "da" | "gb" => "q",
        "db" | "ga" => "qb",
        "s" => "tail",
        _ => "vss",
    };
    for device in &pair_cell.schematic.devices {
        cell.schematic.devices.push(Device {
            name: format!("MLATCH_{}", device.name),
            drain: net(&device.drain).to_string(),
            gate: net(&device.gate).to_string(),
            source: net(&device.source).to_string(),
            body: "vss".to_string(),
            ..device.clone()
        });
    }
    cell.layout = layout;
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn latch_nodes_are_labelled_in_the_top_cell() {
        let cell = build().unwrap();
        for net in ["q", "qb"] {
            let labels: Vec<_> = cell.layout.labels.iter().filter(|l| l.text == net).collect();
            assert_eq!(labels.len(), 1, "{net}");
            assert!(!labels[0].port);
        }
        assert_eq!(cell.layout.boundary.width(), 4 * 6830);
    }

    #[test]
    fn latch_pair_is_cross_coupled_on_a_common_tail() {
        let cell = build().unwrap();
        let latch: Vec<&Device> = cell.schematic.devices.iter().filter(|d| d.name.starts_with("MLATCH_") && d.gate != "vss").collect();
        assert_eq!(latch.len(), 8);
        for d in &latch {
            let drain = if d.source == "tail" { &d.drain } else { &d.source };
            let expected = if d.gate == "q" { "qb" } else { "q" };
            assert_eq!(drain, expected, "{}", d.name);
            assert_eq!(d.length, 350);
        }
        let tail: Vec<&Device> = cell.schematic.devices.iter().filter(|d| d.gate == "sae" && d.kind == MosKind::Nfet).collect();
        assert_eq!(tail.len(), 2);
        let isolation = cell.schematic.devices.iter().filter(|d| d.gate == "sae" && d.kind == MosKind::Pfet).count();
        assert_eq!(isolation, 2);
    }
}
