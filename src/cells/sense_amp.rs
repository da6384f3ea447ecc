// ============================================================================
// cells/sense_amp.rs -- latch sense amplifier with isolated inputs
// ============================================================================
//
// The latch's NMOS pair is a common-centroid `MatchedPair` at the bottom of
// the cell. Above it sit two halves of one `Logic` block, the q half on the
// left and its mirror image on the right with q and qb, bl and blb, doutb and
// dout exchanged, so both latch nodes see the same wiring. Each half holds two
// isolation fingers, two tail fingers, the precharge and the PMOS of its latch
// node, and the output inverter of that node. The halves meet in met4 jumpers
// across the centre line. The pair's side connectors run up in met1 into a
// channel of three met2 jumpers, q, tail and qb, which the halves' spines
// reach from above through via2.
//
// The mirror matters because sae swings while the latch nodes float: a
// difference of 1.3 fF in their coupling to sae gave an offset of 70 mV in an
// earlier drawing that routed both nodes in one block.
//
// While sae is low the latch nodes q and qb follow the inputs through the
// isolation devices. When sae rises the inputs are cut off and the tail
// fires the latch, so the bit lines never carry the latch's swing.

use crate::cell::{Cell, Layout, Mos as Device, MosKind, Schematic};
use crate::cells::column::{pitch, MUX};
use crate::cells::logic::{Logic, Segment, RAIL};
use crate::geom::{Point, Rect, Transform};
use crate::prim::pair::{MatchedPair, Pattern};
use crate::prim::row::{self, Finger};
use crate::prim::{connector, via1};
use crate::tech::{self, Layer};

pub const NAME: &str = "sense_amp";
pub const PORTS: &str = "bl blb sae pre_b dout doutb vdd vss";
const HALF: &str = "sense_amp_half";

/// met2 jumpers over the pair, bottom to top, their pitch and the gaps above and below
const CHANNEL: [&str; 3] = ["q", "tail", "qb"];
const JUMPER: i64 = 280;
const JUMPER_PITCH: i64 = 800;
const CHANNEL_GAP: i64 = 500;
/// met4 jumpers between the halves, bottom to top, so that sae lies between q and qb
const ACROSS: [&str; 5] = ["tail", "pre_b", "q", "sae", "qb"];
const ACROSS_WIDTH: i64 = 330;
const ACROSS_PITCH: i64 = 900;

/// The latch pair: 0.9 um by 0.35 um fingers, four a device, common centroid. The
/// offset needs far less area than this, and a wider pair only loads the latch nodes.
pub fn pair() -> MatchedPair {
    MatchedPair::new(MosKind::Nfet, 900, 350, Pattern::CommonCentroid, 1).expect("the latch pair's sizes are legal")
}

/// The q half; the qb half is its mirror image with the nets exchanged.
pub fn half() -> Logic {
    let nfet = Finger::new(MosKind::Nfet, 1500, 150);
    let pfet = Finger::new(MosKind::Pfet, 1100, 150);
    let segments = vec![
        // two tail fingers under two isolation fingers, on shared poly gates; the latch
        // nodes lag the inputs through the isolation devices, so these are kept strong
        Segment::new("tail vss tail", "sae sae", "bl q bl", "sae sae"),
        // precharge and latch PMOS
        Segment::new("", "", "q vdd q", "pre_b qb"),
        Segment::joined("doutb vss", "doutb vdd", "q"),
    ];
    let mut logic = Logic::new(HALF, "bl q qb sae pre_b doutb tail vdd vss", nfet, pfet, segments);
    logic.through = vec!["q".to_string(), "tail".to_string()];
    logic
}

/// A net of the q half as the mirrored half carries it
fn swapped(net: &str) -> &str {
    match net {
        "q" => "qb",
        "qb" => "q",
        "bl" => "blb",
        "doutb" => "dout",
        other => other,
    }
}

/// Pair pin of `net`, the top row's track
fn pin(cell: &Cell, net: &str) -> Result<Rect, String> {
    let rects: Vec<Rect> = cell.layout.labels.iter().filter(|l| l.text == net && l.layer == Layer::Met2).map(|l| l.rect).collect();
    match rects.as_slice() {
        [one] => Ok(*one),
        _ => Err(format!("{}: {} met2 pins {net}", cell.name, rects.len())),
    }
}

/// Centre x of the half's met3 spine of `net`
fn spine_x(cell: &Cell, net: &str) -> Result<i64, String> {
    let label = cell.layout.labels.iter().find(|l| l.text == net && l.layer == Layer::Met3).ok_or_else(|| format!("{}: no spine {net}", cell.name))?;
    Ok((label.rect.x0 + label.rect.x1) / 2)
}

fn via2(layout: &mut Layout, x: i64, y: i64) {
    layout.add(Layer::Via2, Rect::centred(x, y, tech::VIA2_SIZE.nm, tech::VIA2_SIZE.nm));
}

fn via3(layout: &mut Layout, x: i64, y: i64) {
    layout.add(Layer::Via3, Rect::centred(x, y, tech::VIA3_SIZE.nm, tech::VIA3_SIZE.nm));
}

pub fn build() -> Result<Cell, String> {
    let pair = pair();
    let pair_cell = pair.build();
    let half_cell = half().build()?;
    let width = MUX as i64 * pitch();
    let centre = width / 2;
    let (half_w, half_h) = (half_cell.layout.boundary.width(), half_cell.layout.boundary.height());
    let (pair_w, pair_h) = (pair_cell.layout.boundary.width(), pair_cell.layout.boundary.height());
    if 2 * half_w > width || pair_w > 2 * half_w {
        return Err(format!("{NAME}: halves of {half_w} nm and a pair of {pair_w} nm do not fit {width} nm"));
    }
    let pair_x = tech::snap_up(centre - pair_w / 2);

    // ---- channel over the pair and the halves above it
    let jumper_y = |net: &str| {
        let k = CHANNEL.iter().position(|n| *n == net).expect("a channel net") as i64;
        pair_h + CHANNEL_GAP + k * JUMPER_PITCH
    };
    let base = tech::snap_up(jumper_y(CHANNEL[CHANNEL.len() - 1]) + JUMPER / 2 + row::VIA_END + CHANNEL_GAP);
    let left = Transform::translate(centre - half_w, base);
    // mirrored in x about the centre line: y -> -y, half a turn, then back up
    let right = Transform { mirror_x: true, quarter_turns: 2, offset: Point::new(centre + half_w, base) };
    let to_right = |x: i64| centre + half_w - x;
    let to_left = |x: i64| centre - half_w + x;

    let mut layout = Layout::new(Rect::new(0, 0, width, base + half_h));
    for place in [&left, &right] {
        for shape in &half_cell.layout.shapes {
            layout.add(shape.layer, shape.rect.transform(place));
        }
    }
    for shape in &pair_cell.layout.shapes {
        layout.add(shape.layer, shape.rect.transform(&Transform::translate(pair_x, 0)));
    }

    // ---- rails across the whole pitch, so that neighbouring amplifiers abut
    let vss = Rect::new(0, base, width, base + RAIL);
    let vdd = Rect::new(0, base + half_h - RAIL, width, base + half_h);
    layout.add(Layer::Met1, vss);
    layout.add(Layer::Met1, vdd);

    // ---- ports and latch labels
    for label in half_cell.layout.labels.iter().filter(|l| l.layer == Layer::Met3) {
        let (here, there) = (label.rect.transform(&left), label.rect.transform(&right));
        match label.text.as_str() {
            "bl" | "doutb" => {
                layout.label(Layer::Met3, &label.text, here, true);
                layout.label(Layer::Met3, swapped(&label.text), there, true);
            }
            "sae" | "pre_b" => layout.label(Layer::Met3, &label.text, here, true),
            "q" => {
                layout.label(Layer::Met3, "q", here, false);
                layout.label(Layer::Met3, "qb", there, false);
            }
            _ => {}
        }
    }
    layout.label(Layer::Met1, "vss", vss, true);
    layout.label(Layer::Met1, "vdd", vdd, true);

    // ---- met4 across the centre line: each net from the left half's spine to the right
    // half's spine that carries it
    let via = tech::VIA3_SIZE.nm;
    for (k, net) in ACROSS.iter().enumerate() {
        let y = base + RAIL + 600 + k as i64 * ACROSS_PITCH;
        let x0 = to_left(spine_x(&half_cell, net)?);
        let x1 = to_right(spine_x(&half_cell, swapped(net))?);
        let (a, b) = (x0.min(x1), x0.max(x1));
        let reach = via / 2 + tech::MET4_ENC_VIA3.nm;
        layout.add(Layer::Met4, Rect::new(a - reach, y - ACROSS_WIDTH / 2, b + reach, y + ACROSS_WIDTH / 2));
        via3(&mut layout, x0, y);
        via3(&mut layout, x1, y);
    }

    // ---- the pair's side connectors up to the channel
    let at_left = |net: &str| pin(&pair_cell, net).map(|r| (r.x0 + row::VIA_END, (r.y0 + r.y1) / 2));
    let at_right = |net: &str| pin(&pair_cell, net).map(|r| (r.x1 - row::VIA_END, (r.y0 + r.y1) / 2));
    let ends = [
        ("q", at_left("da")?),
        ("q", at_right("gb")?),
        ("qb", at_left("ga")?),
        ("qb", at_right("db")?),
        ("tail", at_left("s")?),
        ("tail", at_right("s")?),
    ];
    for (net, (x, y)) in ends {
        let top = jumper_y(net);
        connector(&mut layout, pair_x + x, y, top);
        via1(&mut layout, pair_x + x, top);
    }

    // ---- channel jumpers, and met3 from each up to the halves' through spines: q and tail
    // from the left half, qb and tail from the right
    let enclosure = tech::VIA2_SIZE.nm / 2 + tech::MET3_ENC_VIA2.nm;
    for net in CHANNEL {
        let y = jumper_y(net);
        let mut drops = Vec::new();
        if net != "qb" {
            drops.push(to_left(spine_x(&half_cell, net)?));
        }
        if net != "q" {
            drops.push(to_right(spine_x(&half_cell, swapped(net))?));
        }
        let xs: Vec<i64> = ends.iter().filter(|e| e.0 == net).map(|e| pair_x + e.1 .0).chain(drops.iter().copied()).collect();
        let (x0, x1) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap());
        let reach = row::VIA_END + 25;
        layout.add(Layer::Met2, Rect::new(x0 - reach, y - JUMPER / 2, x1 + reach, y + JUMPER / 2));
        for x in drops {
            via2(&mut layout, x, y);
            layout.add(Layer::Met3, Rect::new(x - 165, y - enclosure, x + 165, base + 400));
        }
    }

    // ---- dummy ties up the pair's outer edges to the vss rail
    let ties: Vec<Rect> = pair_cell.layout.labels.iter().filter(|l| l.text == "b").map(|l| l.rect).collect();
    if ties.len() != 4 {
        return Err(format!("{}: {} dummy ties, 4 expected", pair_cell.name, ties.len()));
    }
    for side in [0, pair_w] {
        let mine: Vec<&Rect> = ties.iter().filter(|r| r.x0 == side || r.x1 == side).collect();
        let low = mine.iter().map(|r| r.y0).min().expect("a tie on each side");
        layout.add(Layer::Met1, Rect::new(pair_x + mine[0].x0, low, pair_x + mine[0].x1, base + RAIL));
    }

    // ---- schematic: both halves and the pair
    let mut devices = Vec::new();
    for device in &half_cell.schematic.devices {
        devices.push(Device { name: format!("L{}", device.name), ..device.clone() });
        devices.push(Device {
            name: format!("R{}", device.name),
            drain: swapped(&device.drain).to_string(),
            gate: swapped(&device.gate).to_string(),
            source: swapped(&device.source).to_string(),
            ..device.clone()
        });
    }
    let net = |name: &str| match name {
        "da" | "gb" => "q",
        "db" | "ga" => "qb",
        "s" => "tail",
        _ => "vss",
    };
    for device in &pair_cell.schematic.devices {
        devices.push(Device {
            name: format!("MLATCH_{}", device.name),
            drain: net(&device.drain).to_string(),
            gate: net(&device.gate).to_string(),
            source: net(&device.source).to_string(),
            body: "vss".to_string(),
            ..device.clone()
        });
    }
    let schematic = Schematic { ports: PORTS.split_whitespace().map(str::to_string).collect(), devices, instances: Vec::new() };
    Ok(Cell { name: NAME.to_string(), layout, schematic })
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
        for port in PORTS.split_whitespace() {
            assert_eq!(cell.layout.labels.iter().filter(|l| l.text == port && l.port).count(), 1, "{port}");
        }
        assert_eq!(cell.layout.boundary.width(), 4 * 6830);
    }

    #[test]
    fn halves_mirror_each_other_about_the_centre() {
        let cell = build().unwrap();
        let centre = cell.layout.boundary.width() / 2;
        let q = cell.layout.labels.iter().find(|l| l.text == "q").unwrap().rect;
        let qb = cell.layout.labels.iter().find(|l| l.text == "qb").unwrap().rect;
        assert_eq!(q.x0 + qb.x1, 2 * centre);
        assert_eq!((q.y0, q.y1), (qb.y0, qb.y1));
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
            assert_eq!((d.width, d.length), (900, 350));
        }
        let on_sae = |kind| cell.schematic.devices.iter().filter(|d| d.gate == "sae" && d.kind == kind).count();
        assert_eq!((on_sae(MosKind::Nfet), on_sae(MosKind::Pfet)), (4, 4));
        let pullup = |node: &str, gate: &str| {
            cell.schematic.devices.iter().any(|d| d.kind == MosKind::Pfet && d.gate == gate && [&d.drain, &d.source].contains(&&node.to_string()))
        };
        assert!(pullup("q", "qb") && pullup("qb", "q") && pullup("q", "pre_b") && pullup("qb", "pre_b"));
    }
}
