// ============================================================================
// cells/logic.rs -- static CMOS gates on two device rows
// ============================================================================
//
// An NMOS row over the vss rail and a PMOS row under the vdd rail, both drawn as
// `Row`s of the `Mos` primitive with their gate pads facing a channel between
// them. Finger i of the NMOS row and finger i of the PMOS row sit at the same x.
// Where both carry the same gate net their pads are joined by poly.
//
// Every net but the rails runs on met2 tracks in four regions, from the bottom:
// under the NMOS row (its columns), the lower channel (NMOS and joined gate
// pads), the upper channel (PMOS pads of split gates) and over the PMOS row
// (its columns). Columns reach their tracks by met1 stripes, gate pads by met1
// risers, and a net in more than one region, or a port, joins its tracks with
// one vertical met3 spine. No two met1 verticals of different nets then share
// a column, so every netlist that fits the rows routes.

use crate::cell::{Cell, Layout, MosKind, Schematic};
use crate::geom::{Rect, Transform};
use crate::prim::row::{self, Finger, GateSides, Row};
use crate::prim::tapring::{Side, TapKind, TapRing};
use crate::prim::{add_all, via1};
use crate::tech::{self, Layer};
use std::collections::BTreeMap;

// ----------------------------------------------------------------------------
// Dimensions, nm
// ----------------------------------------------------------------------------

/// Height of each supply rail in met1, with its tap bar centred under it
pub const RAIL: i64 = 480;
/// Tap bar, inset from the rail's outer edge by half of difftap.3, so that cells
/// mirrored onto a shared rail keep their tap bars apart
pub const TAP_INSET: i64 = 135;
/// Tap bar ends from the cell's side edges, so that the n-well encloses the n tap inside the cell
pub const TAP_END: i64 = 180;
/// met2 track width, wide enough for via2's enclosure across it
pub const TRACK: i64 = 280;
pub const TRACK_PITCH: i64 = 440;
/// Centre of the first NMOS track above the cell's bottom edge
pub const FIRST_TRACK: i64 = RAIL + 320;
/// NMOS or PMOS track nearest its diffusion, from the diffusion edge
pub const TRACK_TO_DIFF: i64 = 200;
/// First channel track from the gate pad contact
pub const PAD_TO_TRACK: i64 = 300;
/// Extra room between the lower and upper channel, so that the risers of a split gate stay apart
pub const CHANNEL_GAP: i64 = 80;
/// met3 spine width and pitch
pub const SPINE: i64 = 330;
pub const SPINE_PITCH: i64 = SPINE + 300;
/// Track end beyond its outermost via2 or via1 centre
pub const TRACK_END: i64 = 100 + 85;
/// Track ends on one track keep this apart
pub const TRACK_GAP: i64 = 200;
/// Diffusion of one segment from the next
pub const SEGMENT_GAP: i64 = 270;
/// Diffusion from the cell's left and right edges
pub const MARGIN: i64 = 200;

const PAD_CENTRE: i64 = row::GATE_CONTACT + 85;

// ----------------------------------------------------------------------------
// Description
// ----------------------------------------------------------------------------

/// One stretch of shared diffusion in both rows, the same number of fingers in each.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Segment {
    pub n_columns: Vec<String>,
    pub n_gates: Vec<String>,
    pub p_columns: Vec<String>,
    pub p_gates: Vec<String>,
}

fn words(text: &str) -> Vec<String> {
    text.split_whitespace().map(str::to_string).collect()
}

impl Segment {
    /// Fingers of the longer row, which sets the segment's width
    pub fn fingers(&self) -> usize {
        self.n_gates.len().max(self.p_gates.len())
    }

    /// Gate nets of finger i in the NMOS and PMOS rows, either absent where that row is shorter
    fn gates_at(&self, i: usize) -> (Option<&String>, Option<&String>) {
        (self.n_gates.get(i), self.p_gates.get(i))
    }

    /// Columns and gates of each row as space-separated nets, left to right.
    pub fn new(n_columns: &str, n_gates: &str, p_columns: &str, p_gates: &str) -> Segment {
        Segment { n_columns: words(n_columns), n_gates: words(n_gates), p_columns: words(p_columns), p_gates: words(p_gates) }
    }

    /// A segment whose every gate is shared by the two rows.
    pub fn joined(n_columns: &str, p_columns: &str, gates: &str) -> Segment {
        Segment::new(n_columns, gates, p_columns, gates)
    }

    fn validate(&self, index: usize) -> Result<(), String> {
        if self.n_gates.is_empty() && self.p_gates.is_empty() {
            return Err(format!("segment {index} has no finger"));
        }
        for (what, columns, gates) in [("NMOS", &self.n_columns, &self.n_gates), ("PMOS", &self.p_columns, &self.p_gates)] {
            let expected = if gates.is_empty() { 0 } else { gates.len() + 1 };
            if columns.len() != expected {
                return Err(format!("segment {index}: {} {what} columns for {} fingers", columns.len(), gates.len()));
            }
        }
        let rails = |columns: &[String], wrong: &str| columns.iter().any(|c| c == wrong);
        if rails(&self.n_columns, "vdd") || rails(&self.p_columns, "vss") {
            return Err(format!("segment {index} ties an NMOS column to vdd or a PMOS column to vss"));
        }
        if self.n_gates.iter().chain(&self.p_gates).any(|g| g == "vdd" || g == "vss") {
            return Err(format!("segment {index} ties a gate to a rail"));
        }
        Ok(())
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Logic {
    pub name: String,
    pub ports: Vec<String>,
    pub nfet: Finger,
    pub pfet: Finger,
    pub segments: Vec<Segment>,
    /// Fewest tracks in each region, so that cells of one family share a height
    pub min_tracks: [usize; 4],
    /// Outline width, for a cell drawn at a pitch; the contents must fit inside
    pub width: Option<i64>,
    /// Spine x of chosen nets, each given a spine even where it needs none
    pub pinned: BTreeMap<String, i64>,
    /// Nets whose spines run from the bottom edge to the top edge, to abut above and below
    pub through: Vec<String>,
}

/// Track regions, bottom to top
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Region {
    Nmos,
    LowerChannel,
    UpperChannel,
    Pmos,
}

const REGIONS: [Region; 4] = [Region::Nmos, Region::LowerChannel, Region::UpperChannel, Region::Pmos];

/// Where a net must be reached: a column or gate pad at x, in a region.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
struct Terminal {
    region: Region,
    x: i64,
}

/// A net's piece of met2 in one region, and the track it was given.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Run {
    pub net: String,
    pub region: Region,
    pub x0: i64,
    pub x1: i64,
    pub track: usize,
}

/// Gives every run a track: the lowest whose last run ends `TRACK_GAP` before it starts.
pub fn assign_tracks(runs: &mut [Run]) -> usize {
    let mut order: Vec<usize> = (0..runs.len()).collect();
    order.sort_by_key(|&i| (runs[i].x0, runs[i].x1));
    let mut ends: Vec<i64> = Vec::new();
    for i in order {
        let free = ends.iter().position(|&end| end + TRACK_GAP <= runs[i].x0);
        let track = match free {
            Some(track) => track,
            None => {
                ends.push(i64::MIN);
                ends.len() - 1
            }
        };
        ends[track] = runs[i].x1;
        runs[i].track = track;
    }
    ends.len()
}

/// Spine x for each net: a pinned net at its own x, every other in order of the nets' mean
/// terminal x, each at the free slot nearest that mean. A slot closer than a spine pitch to
/// a pinned spine is not free.
fn place_spines(wanted: &[(String, i64)], first: i64, pinned: &BTreeMap<String, i64>) -> BTreeMap<String, i64> {
    let mut order: Vec<&(String, i64)> = wanted.iter().filter(|(net, _)| !pinned.contains_key(net)).collect();
    order.sort_by_key(|(net, x)| (*x, net.clone()));
    let mut placed: BTreeMap<String, i64> = pinned.clone();
    let mut taken: Vec<i64> = Vec::new();
    let blocked = |slot: i64| pinned.values().any(|&x| (first + slot * SPINE_PITCH - x).abs() < SPINE_PITCH);
    for (net, mean) in order {
        let slot_of = |x: i64| ((x - first) as f64 / SPINE_PITCH as f64).round().max(0.0) as i64;
        let mut best: Option<i64> = None;
        let centre = slot_of(*mean);
        for distance in 0..=(wanted.len() as i64 + 2 * pinned.len() as i64 + centre) {
            for slot in [centre - distance, centre + distance] {
                if slot >= 0 && !taken.contains(&slot) && !blocked(slot) && best.is_none() {
                    best = Some(slot);
                }
            }
            if best.is_some() {
                break;
            }
        }
        let slot = best.expect("a slot is always free within the search");
        taken.push(slot);
        placed.insert(net.clone(), first + slot * SPINE_PITCH);
    }
    placed
}

impl Logic {
    pub fn new(name: &str, ports: &str, nfet: Finger, pfet: Finger, segments: Vec<Segment>) -> Logic {
        Logic {
            name: name.to_string(),
            ports: words(ports),
            nfet,
            pfet,
            segments,
            min_tracks: [1, 1, 0, 1],
            width: None,
            pinned: BTreeMap::new(),
            through: Vec::new(),
        }
    }

    pub fn validate(&self) -> Result<(), String> {
        if self.nfet.kind != MosKind::Nfet || self.pfet.kind != MosKind::Pfet {
            return Err(format!("{}: the lower row must be NMOS and the upper PMOS", self.name));
        }
        if self.nfet.length != self.pfet.length {
            return Err(format!("{}: both rows need one gate length to keep their fingers aligned", self.name));
        }
        self.nfet.validate()?;
        self.pfet.validate()?;
        if self.segments.is_empty() {
            return Err(format!("{} has no segment", self.name));
        }
        for (index, segment) in self.segments.iter().enumerate() {
            segment.validate(index).map_err(|e| format!("{}: {e}", self.name))?;
        }
        for rail in ["vdd", "vss"] {
            if !self.ports.iter().any(|p| p == rail) {
                return Err(format!("{}: {rail} must be a port", self.name));
            }
        }
        let mut pins: Vec<(&String, &i64)> = self.pinned.iter().collect();
        pins.sort_by_key(|p| *p.1);
        for pair in pins.windows(2) {
            if pair[1].1 - pair[0].1 < SPINE_PITCH {
                return Err(format!("{}: spines of {} and {} are pinned less than {SPINE_PITCH} nm apart", self.name, pair[0].0, pair[1].0));
            }
        }
        let nets = self.nets();
        for port in self.ports.iter().filter(|p| *p != "vdd" && *p != "vss") {
            if !nets.contains(port) {
                return Err(format!("{}: port {port} reaches no device", self.name));
            }
        }
        Ok(())
    }

    fn nets(&self) -> Vec<String> {
        let mut nets: Vec<String> = self
            .segments
            .iter()
            .flat_map(|s| s.n_columns.iter().chain(&s.n_gates).chain(&s.p_columns).chain(&s.p_gates))
            .cloned()
            .collect();
        nets.sort();
        nets.dedup();
        nets
    }

    fn rows(&self, segment: &Segment) -> (Row, Row) {
        (
            self.nfet.row(segment.n_columns.clone(), segment.n_gates.clone(), GateSides::Top),
            self.pfet.row(segment.p_columns.clone(), segment.p_gates.clone(), GateSides::Top),
        )
    }

    /// Left edge of each segment's diffusion.
    fn segment_x(&self) -> Vec<i64> {
        let mut x = MARGIN;
        let mut starts = Vec::new();
        for segment in &self.segments {
            starts.push(x);
            let (n, _) = self.rows(segment);
            x += (segment.fingers() as i64) * n.pitch() + 2 * row::END + SEGMENT_GAP;
        }
        starts
    }

    pub fn schematic(&self) -> Schematic {
        let mut devices = Vec::new();
        for (index, segment) in self.segments.iter().enumerate() {
            let (n, p) = self.rows(segment);
            devices.extend(n.devices(&format!("MN{index}_"), "vss"));
            devices.extend(p.devices(&format!("MP{index}_"), "vdd"));
        }
        Schematic { ports: self.ports.clone(), devices, instances: Vec::new() }
    }

    pub fn build(&self) -> Result<Cell, String> {
        self.validate()?;
        let starts = self.segment_x();

        // ---- terminals of every routed net
        let mut terminals: BTreeMap<String, Vec<Terminal>> = BTreeMap::new();
        let mut add = |net: &str, region: Region, x: i64| {
            if net != "vdd" && net != "vss" {
                terminals.entry(net.to_string()).or_default().push(Terminal { region, x });
            }
        };
        for (segment, &x0) in self.segments.iter().zip(&starts) {
            let (n, _) = self.rows(segment);
            let pitch = n.pitch();
            for (j, net) in segment.n_columns.iter().enumerate() {
                add(net, Region::Nmos, x0 + row::END + j as i64 * pitch);
            }
            for (j, net) in segment.p_columns.iter().enumerate() {
                add(net, Region::Pmos, x0 + row::END + j as i64 * pitch);
            }
            for i in 0..segment.fingers() {
                let x = x0 + row::END + i as i64 * pitch + pitch / 2;
                match segment.gates_at(i) {
                    (Some(gn), Some(gp)) if gn == gp => add(gn, Region::LowerChannel, x),
                    (gn, gp) => {
                        if let Some(gn) = gn {
                            add(gn, Region::LowerChannel, x);
                        }
                        if let Some(gp) = gp {
                            add(gp, Region::UpperChannel, x);
                        }
                    }
                }
            }
        }

        // ---- spines for nets in several regions and for ports
        let mut wanted = Vec::new();
        for (net, list) in &terminals {
            let mut regions: Vec<Region> = list.iter().map(|t| t.region).collect();
            regions.sort();
            regions.dedup();
            if regions.len() > 1 || self.ports.contains(net) || self.pinned.contains_key(net) {
                let mean = list.iter().map(|t| t.x).sum::<i64>() / list.len() as i64;
                wanted.push((net.clone(), mean));
            }
        }
        for net in self.pinned.keys() {
            if !terminals.contains_key(net) {
                return Err(format!("{}: pinned net {net} reaches no device", self.name));
            }
        }
        let spines = place_spines(&wanted, MARGIN + SPINE / 2, &self.pinned);

        // ---- runs on met2, one a net a region
        let mut runs: Vec<Run> = Vec::new();
        for (net, list) in &terminals {
            for region in REGIONS {
                let mut xs: Vec<i64> = list.iter().filter(|t| t.region == region).map(|t| t.x).collect();
                if xs.is_empty() {
                    continue;
                }
                if let Some(&x) = spines.get(net) {
                    xs.push(x);
                }
                if xs.len() < 2 {
                    continue;
                }
                let (x0, x1) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap());
                runs.push(Run { net: net.clone(), region, x0: x0 - TRACK_END, x1: x1 + TRACK_END, track: 0 });
            }
        }
        let mut counts = [0usize; 4];
        for (k, region) in REGIONS.iter().enumerate() {
            let mut these: Vec<Run> = runs.iter().filter(|r| r.region == *region).cloned().collect();
            counts[k] = assign_tracks(&mut these).max(self.min_tracks[k]);
            runs.retain(|r| r.region != *region);
            runs.extend(these);
        }

        // ---- heights, bottom to top
        let (wn, wp) = (self.nfet.width, self.pfet.width);
        let n_tracks: Vec<i64> = (0..counts[0] as i64).map(|k| FIRST_TRACK + k * TRACK_PITCH).collect();
        let n_diff = n_tracks.last().copied().unwrap_or(FIRST_TRACK - TRACK_PITCH) + TRACK_TO_DIFF;
        let n_pad = n_diff + wn + PAD_CENTRE;
        let lower: Vec<i64> = (0..counts[1] as i64).map(|k| n_pad + PAD_TO_TRACK + k * TRACK_PITCH).collect();
        let upper_first = n_pad + PAD_TO_TRACK + counts[1] as i64 * TRACK_PITCH + CHANNEL_GAP;
        let upper: Vec<i64> = (0..counts[2] as i64).map(|k| upper_first + k * TRACK_PITCH).collect();
        let last_channel = upper.last().or(lower.last()).copied().unwrap_or(n_pad);
        let p_pad = last_channel + PAD_TO_TRACK;
        let p_diff = p_pad + PAD_CENTRE;
        let p_tracks: Vec<i64> = (0..counts[3] as i64).map(|k| p_diff + wp + TRACK_TO_DIFF + k * TRACK_PITCH).collect();
        let top_track = p_tracks.last().copied().unwrap_or(p_diff + wp);
        let height = top_track + (FIRST_TRACK - RAIL) + RAIL;
        let track_y = |region: Region, track: usize| match region {
            Region::Nmos => n_tracks[track],
            Region::LowerChannel => lower[track],
            Region::UpperChannel => upper[track],
            Region::Pmos => p_tracks[track],
        };

        let last = self.segments.len() - 1;
        let (n_last, _) = self.rows(&self.segments[last]);
        let diff_end = starts[last] + self.segments[last].fingers() as i64 * n_last.pitch() + 2 * row::END;
        let spine_end = spines.values().max().map(|x| x + SPINE / 2 + 150).unwrap_or(0);
        let needed = tech::snap_up((diff_end + MARGIN).max(spine_end));
        let width = match self.width {
            Some(width) if width < needed => {
                return Err(format!("{}: the devices and spines need {needed} nm, wider than the {width} nm pitch", self.name))
            }
            Some(width) => width,
            None => needed,
        };
        let mut layout = Layout::new(Rect::new(0, 0, width, height));

        // ---- rails and taps
        let vss = Rect::new(0, 0, width, RAIL);
        let vdd = Rect::new(0, height - RAIL, width, height);
        layout.add(Layer::Met1, vss);
        layout.add(Layer::Met1, vdd);
        let bar = crate::prim::tapring::MIN_WIDTH;
        let ptap = TapRing::new(
            TapKind::Substrate,
            Rect::new(TAP_END + bar, TAP_INSET + bar, width - TAP_END - bar, TAP_INSET + bar + tech::GRID),
            0,
            &[Side::Left, Side::Right, Side::Top],
            "vss",
        )?;
        let ntap = TapRing::new(
            TapKind::Well,
            Rect::new(TAP_END + bar, height - TAP_INSET - bar - tech::GRID, width - TAP_END - bar, height - TAP_INSET - bar),
            0,
            &[Side::Left, Side::Right, Side::Bottom],
            "vdd",
        )?;
        for ring in [ptap, ntap] {
            for shape in ring.build().layout.shapes.iter().filter(|s| s.layer != Layer::Nwell) {
                layout.add(shape.layer, shape.rect);
            }
        }
        let well_bottom = p_diff - tech::NWELL_ENC_PDIFF.nm;
        layout.add(Layer::Nwell, Rect::new(0, well_bottom, width, height + tech::NWELL_ENC_NTAP.nm - TAP_INSET));

        // ---- device rows, columns and gates
        let mirror = |y: i64| Transform { mirror_x: true, quarter_turns: 0, offset: crate::geom::Point::new(0, y) };
        let risers_half = row::STRIPE / 2;
        for (segment, &x0) in self.segments.iter().zip(&starts) {
            let (n, p) = self.rows(segment);
            let pitch = n.pitch();
            let n_drawn = if n.fingers() > 0 { Some(n.draw(1)?) } else { None };
            let p_drawn = if p.fingers() > 0 { Some(p.draw(1)?) } else { None };
            let n_place = Transform::translate(x0, n_diff);
            let mut p_place = mirror(p_diff + wp);
            p_place.offset.x = x0;
            if let Some(drawn) = &n_drawn {
                add_all(&mut layout, &drawn.shapes, &n_place);
            }
            if let Some(drawn) = &p_drawn {
                add_all(&mut layout, &drawn.shapes, &p_place);
            }

            // stripes out to the rails and down or up to the tracks
            let n_stripe = n_drawn.as_ref().map(|d| (n_diff + d.stripe.0, n_diff + d.stripe.1)).unwrap_or((0, 0));
            let p_stripe = p_drawn.as_ref().map(|d| (p_diff + wp - d.stripe.1, p_diff + wp - d.stripe.0)).unwrap_or((0, 0));
            for (j, net) in segment.n_columns.iter().enumerate() {
                let x = x0 + row::END + j as i64 * pitch;
                let bottom = if net == "vss" { RAIL / 2 } else { track_of(&runs, net, Region::Nmos).map(|t| n_tracks[t] - row::VIA_END).unwrap_or(n_stripe.0) };
                if bottom < n_stripe.0 {
                    layout.add(Layer::Met1, Rect::new(x - risers_half, bottom, x + risers_half, n_stripe.1));
                }
                if let Some(t) = track_of(&runs, net, Region::Nmos) {
                    via1(&mut layout, x, n_tracks[t]);
                }
            }
            for (j, net) in segment.p_columns.iter().enumerate() {
                let x = x0 + row::END + j as i64 * pitch;
                let top = if net == "vdd" { height - RAIL / 2 } else { track_of(&runs, net, Region::Pmos).map(|t| p_tracks[t] + row::VIA_END).unwrap_or(p_stripe.1) };
                if top > p_stripe.1 {
                    layout.add(Layer::Met1, Rect::new(x - risers_half, p_stripe.0, x + risers_half, top));
                }
                if let Some(t) = track_of(&runs, net, Region::Pmos) {
                    via1(&mut layout, x, p_tracks[t]);
                }
            }

            for i in 0..segment.fingers() {
                let x = x0 + row::END + i as i64 * pitch + pitch / 2;
                let (gn, gp) = segment.gates_at(i);
                let joined = gn.is_some() && gn == gp;
                if joined {
                    let half = self.nfet.length / 2;
                    layout.add(Layer::Poly, Rect::new(x - half, n_pad, x + self.nfet.length - half, p_pad));
                }
                let mcon = tech::MCON_SIZE.nm;
                if let Some(t) = gn.and_then(|gn| track_of(&runs, gn, Region::LowerChannel)) {
                    layout.add(Layer::Mcon, Rect::centred(x, n_pad, mcon, mcon));
                    let top = lower[t] + row::VIA_END;
                    layout.add(Layer::Met1, Rect::new(x - risers_half, n_pad - 85 - tech::MET1_ENC_MCON_END.nm, x + risers_half, top));
                    via1(&mut layout, x, lower[t]);
                }
                if !joined {
                    if let Some(t) = gp.and_then(|gp| track_of(&runs, gp, Region::UpperChannel)) {
                        layout.add(Layer::Mcon, Rect::centred(x, p_pad, mcon, mcon));
                        let bottom = upper[t] - row::VIA_END;
                        layout.add(Layer::Met1, Rect::new(x - risers_half, bottom, x + risers_half, p_pad + 85 + tech::MET1_ENC_MCON_END.nm));
                        via1(&mut layout, x, upper[t]);
                    }
                }
            }
        }

        // ---- implants across the whole width, so that cells abut in a row or
        // mirrored onto a shared rail without a gap under nsd.2
        let implant = tech::IMPLANT_ENC_DIFF.nm;
        layout.add(Layer::Nsdm, Rect::new(0, n_diff - implant, width, n_diff + wn + implant));
        layout.add(Layer::Psdm, Rect::new(0, p_diff - implant, width, p_diff + wp + implant));
        layout.add(Layer::Psdm, Rect::new(0, 0, width, TAP_INSET + bar + implant));
        layout.add(Layer::Nsdm, Rect::new(0, height - TAP_INSET - bar - implant, width, height));

        // ---- tracks and spines
        let via2 = tech::VIA2_SIZE.nm;
        for run in &runs {
            let y = track_y(run.region, run.track);
            layout.add(Layer::Met2, Rect::new(run.x0, y - TRACK / 2, run.x1, y + TRACK / 2));
        }
        for (net, &x) in &spines {
            let ys: Vec<i64> = runs.iter().filter(|r| &r.net == net).map(|r| track_y(r.region, r.track)).collect();
            for &y in &ys {
                layout.add(Layer::Via2, Rect::centred(x, y, via2, via2));
            }
            let (mut low, mut high) = (*ys.iter().min().unwrap_or(&n_pad), *ys.iter().max().unwrap_or(&n_pad));
            if self.ports.contains(net) {
                low = low.min(n_tracks.first().copied().unwrap_or(low));
                high = high.max(top_track);
            }
            let mut spine = Rect::new(x - SPINE / 2, low - via2 / 2 - tech::MET3_ENC_VIA2.nm, x + SPINE / 2, high + via2 / 2 + tech::MET3_ENC_VIA2.nm);
            if self.through.contains(net) {
                spine = Rect::new(spine.x0, 0, spine.x1, height);
            }
            layout.add(Layer::Met3, spine);
            if self.ports.contains(net) {
                layout.label(Layer::Met3, net, spine, true);
            }
        }
        for port in &self.ports {
            if port != "vdd" && port != "vss" && !spines.contains_key(port) {
                return Err(format!("{}: port {port} has no terminal to route", self.name));
            }
        }
        layout.label(Layer::Met1, "vss", vss, true);
        layout.label(Layer::Met1, "vdd", vdd, true);

        Ok(Cell { name: self.name.clone(), layout, schematic: self.schematic() })
    }
}

fn track_of(runs: &[Run], net: &str, region: Region) -> Option<usize> {
    runs.iter().find(|r| r.net == net && r.region == region).map(|r| r.track)
}

// ----------------------------------------------------------------------------
// Gates
// ----------------------------------------------------------------------------

/// Fingers of the gates that the decoder uses: NMOS 0.70 um and PMOS 1.10 um, each inside one model bin.
pub fn fingers() -> (Finger, Finger) {
    (Finger::new(MosKind::Nfet, 700, 150), Finger::new(MosKind::Pfet, 1100, 150))
}

/// Tracks of the inverter and NAND gates, the most that a NAND3 needs, so that all three share one height
pub const GATE_TRACKS: [usize; 4] = [1, 2, 0, 1];

fn gate(name: &str, ports: &str, segment: Segment) -> Logic {
    let (nf, pf) = fingers();
    let mut logic = Logic::new(name, ports, nf, pf, vec![segment]);
    logic.min_tracks = GATE_TRACKS;
    logic
}

/// An inverter of `fingers` parallel fingers in each row.
pub fn inv(name: &str, fingers: usize) -> Logic {
    let n: Vec<&str> = (0..=fingers).map(|i| if i % 2 == 0 { "vss" } else { "y" }).collect();
    let p: Vec<&str> = (0..=fingers).map(|i| if i % 2 == 0 { "vdd" } else { "y" }).collect();
    let gates = vec!["a"; fingers].join(" ");
    gate(name, "a y vdd vss", Segment::joined(&n.join(" "), &p.join(" "), &gates))
}

pub fn nand2(name: &str) -> Logic {
    gate(name, "a b y vdd vss", Segment::joined("y m vss", "vdd y vdd", "a b"))
}

pub fn nand3(name: &str) -> Logic {
    gate(name, "a b c y vdd vss", Segment::joined("y m1 m2 vss", "vdd y vdd y", "a b c"))
}

/// One-hot outputs p0..p3 of the two address bits, each gated by en: a NAND3 and a
/// two-finger inverter an output, which drives its predecoded line along the decoder.
pub fn predecode2to4() -> Logic {
    let (nf, pf) = fingers();
    let inputs = [("a0b", "a1b"), ("a0", "a1b"), ("a0b", "a1"), ("a0", "a1")];
    let segments = inputs
        .iter()
        .enumerate()
        .map(|(i, (low, high))| {
            Segment::joined(
                &format!("n{i} x{i} z{i} vss p{i} vss"),
                &format!("n{i} vdd n{i} vdd p{i} vdd"),
                &format!("{low} {high} en n{i} n{i}"),
            )
        })
        .collect();
    Logic::new("predecode2to4", "a0 a0b a1 a1b en p0 p1 p2 p3 vdd vss", nf, pf, segments)
}

/// Static master-slave flip-flop on the rising edge: clock inverters, transmission
/// gates, and tristate keepers that hold either latch while its gate is shut.
pub fn dff() -> Logic {
    let (nf, pf) = fingers();
    let segments = vec![
        Segment::joined("ckb vss ck", "ckb vdd ck", "clk ckb"),
        Segment::new(
            "d m x1 vss mb s y1 vss q",
            "ckb ck mb m ck ckb q s",
            "d m x2 vdd mb s y2 vdd q",
            "ck ckb mb m ckb ck q s",
        ),
        Segment::joined("qb vss", "qb vdd", "q"),
    ];
    Logic::new("dff", "d clk q qb vdd vss", nf, pf, segments)
}

pub const NAMES: [&str; 5] = ["inv", "nand2", "nand3", "predecode2to4", "dff"];

/// The gates of the row path that sign-off names.
pub fn cells() -> Vec<Logic> {
    vec![inv("inv", 1), nand2("nand2"), nand3("nand3"), predecode2to4(), dff()]
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::Mos as Device;

    fn run(x0: i64, x1: i64) -> Run {
        Run { net: format!("n{x0}"), region: Region::Nmos, x0, x1, track: 9 }
    }

    #[test]
    fn tracks_reuse_a_gap_and_stack_an_overlap() {
        let mut runs = vec![run(0, 1000), run(1200, 2000), run(1100, 1500)];
        assert_eq!(assign_tracks(&mut runs), 2);
        assert_eq!(runs.iter().map(|r| r.track).collect::<Vec<_>>(), vec![0, 0, 1]);
        // just under the gap, the second run needs a track of its own
        let mut runs = vec![run(0, 1000), run(1000 + TRACK_GAP - 5, 2000)];
        assert_eq!(assign_tracks(&mut runs), 2);
        let mut runs = vec![run(1000 + TRACK_GAP, 2000), run(0, 1000)];
        assert_eq!(assign_tracks(&mut runs), 1);
    }

    #[test]
    fn spines_take_the_nearest_free_slot() {
        let wanted = vec![("a".to_string(), 1000), ("b".to_string(), 1000), ("c".to_string(), 0)];
        let placed = place_spines(&wanted, 100, &BTreeMap::new());
        let xs: Vec<i64> = placed.values().copied().collect();
        assert_eq!(placed["c"], 100);
        let mut sorted = xs.clone();
        sorted.sort();
        sorted.dedup();
        assert_eq!(sorted.len(), 3, "{placed:?}");
        assert!(sorted.windows(2).all(|w| w[1] - w[0] >= SPINE_PITCH));
    }

    fn device<'a>(devices: &'a [Device], drain: &str, gate: &str, source: &str) -> Option<&'a Device> {
        devices.iter().find(|d| d.gate == gate && ((d.drain == drain && d.source == source) || (d.drain == source && d.source == drain)))
    }

    #[test]
    fn dff_holds_both_latches_and_both_gates() {
        let cell = dff().build().unwrap();
        let devices = &cell.schematic.devices;
        assert_eq!(devices.len(), 22);
        let kind = |d: Option<&Device>| d.map(|d| d.kind);
        assert_eq!(kind(device(devices, "d", "ckb", "m")), Some(MosKind::Nfet));
        assert_eq!(kind(device(devices, "d", "ck", "m")), Some(MosKind::Pfet));
        assert_eq!(kind(device(devices, "mb", "ck", "s")), Some(MosKind::Nfet));
        assert_eq!(kind(device(devices, "mb", "ckb", "s")), Some(MosKind::Pfet));
        assert_eq!(kind(device(devices, "m", "ck", "x1")), Some(MosKind::Nfet));
        assert_eq!(kind(device(devices, "s", "ckb", "y1")), Some(MosKind::Nfet));
        assert_eq!(kind(device(devices, "q", "s", "vss")), Some(MosKind::Nfet));
        assert_eq!(kind(device(devices, "qb", "q", "vdd")), Some(MosKind::Pfet));
        assert!(devices.iter().all(|d| d.body == if d.kind == MosKind::Nfet { "vss" } else { "vdd" }));
    }

    #[test]
    fn gates_share_one_height() {
        let heights: Vec<i64> =
            [inv("inv", 1), nand2("nand2"), nand3("nand3")].iter().map(|g| g.build().unwrap().layout.boundary.height()).collect();
        assert!(heights.windows(2).all(|w| w[0] == w[1]), "{heights:?}");
    }

    #[test]
    fn every_port_is_labelled_once_on_its_spine() {
        for logic in cells() {
            let cell = logic.build().unwrap();
            for port in &logic.ports {
                let labels: Vec<_> = cell.layout.labels.iter().filter(|l| &l.text == port && l.port).collect();
                assert_eq!(labels.len(), 1, "{} {port}", logic.name);
                let layer = if port == "vdd" || port == "vss" { Layer::Met1 } else { Layer::Met3 };
                assert_eq!(labels[0].layer, layer, "{} {port}", logic.name);
            }
        }
    }

    #[test]
    fn same_layer_shapes_of_different_tracks_keep_apart() {
        let cell = dff().build().unwrap();
        let tracks: Vec<&Rect> = cell.layout.on(Layer::Met2).collect();
        for (i, a) in tracks.iter().enumerate() {
            for b in &tracks[i + 1..] {
                if a.y0 == b.y0 {
                    assert!(a.x1 + tech::MET2_SPACE.nm <= b.x0 || b.x1 + tech::MET2_SPACE.nm <= a.x0, "{a:?} {b:?}");
                } else {
                    assert!(a.y1 + tech::MET2_SPACE.nm <= b.y0 || b.y1 + tech::MET2_SPACE.nm <= a.y0, "{a:?} {b:?}");
                }
            }
        }
        let spines: Vec<&Rect> = cell.layout.on(Layer::Met3).collect();
        for (i, a) in spines.iter().enumerate() {
            for b in &spines[i + 1..] {
                assert!(a.x1 + tech::MET3_SPACE.nm <= b.x0 || b.x1 + tech::MET3_SPACE.nm <= a.x0, "{a:?} {b:?}");
            }
        }
    }

    #[test]
    fn rows_of_unequal_length_share_a_segment() {
        let (nf, pf) = fingers();
        let logic = Logic::new("odd", "a b y vdd vss", nf, pf, vec![Segment::new("y vss", "a", "y vdd y vdd", "a b b")]);
        let cell = logic.build().unwrap();
        assert_eq!(cell.schematic.devices.iter().filter(|d| d.kind == MosKind::Nfet).count(), 1);
        assert_eq!(cell.schematic.devices.iter().filter(|d| d.kind == MosKind::Pfet).count(), 3);
        let pmos_only = Logic::new("pmos", "a y vdd vss", nf, pf, vec![Segment::new("", "", "y vdd", "a")]);
        assert_eq!(pmos_only.build().unwrap().schematic.devices.len(), 1);
    }

    #[test]
    fn pinned_spines_keep_their_x_and_others_keep_clear() {
        let mut logic = nand2("pinned");
        logic.pinned.insert("y".to_string(), 3000);
        logic.through.push("y".to_string());
        let cell = logic.build().unwrap();
        let spines: Vec<&Rect> = cell.layout.on(Layer::Met3).collect();
        let y = spines.iter().find(|r| (r.x0 + r.x1) / 2 == 3000).expect("pinned spine");
        assert_eq!((y.y0, y.y1), (0, cell.layout.boundary.height()));
        for other in spines.iter().filter(|r| (r.x0 + r.x1) / 2 != 3000) {
            assert!(((other.x0 + other.x1) / 2 - 3000).abs() >= SPINE_PITCH, "{other:?}");
        }
    }

    #[test]
    fn refuses_bad_descriptions() {
        let (nf, pf) = fingers();
        let bad = |segments| Logic::new("bad", "a y vdd vss", nf, pf, segments).build().unwrap_err();
        assert!(bad(vec![Segment::joined("vss y", "vdd y", "a b")]).contains("columns"));
        assert!(bad(vec![Segment::new("", "", "", "")]).contains("no finger"));
        assert!(bad(vec![Segment::new("vss y", "", "vdd y", "a")]).contains("2 NMOS columns for 0 fingers"));
        assert!(bad(vec![Segment::joined("vdd y", "vdd y", "a")]).contains("NMOS column to vdd"));
        assert!(bad(vec![Segment::joined("vss y", "vdd y", "vss")]).contains("gate to a rail"));
        assert!(bad(vec![Segment::joined("vss z", "vdd z", "a")]).contains("port y"));
        assert!(bad(vec![]).contains("no segment"));
        let mut pinned = inv("pinned", 1);
        pinned.pinned.insert("y".to_string(), 2000);
        pinned.pinned.insert("a".to_string(), 2000 + SPINE_PITCH - 5);
        assert!(pinned.build().unwrap_err().contains("apart"));
        pinned.pinned.remove("a");
        pinned.pinned.insert("z".to_string(), 5000);
        assert!(pinned.build().unwrap_err().contains("z reaches no device"));
        let mut swapped = inv("swapped", 1);
        swapped.nfet = pf;
        assert!(swapped.build().unwrap_err().contains("NMOS"));
    }
}
