// ============================================================================
// cells/row_driver.rs -- NAND2 and word-line driver for a pair of rows
// ============================================================================
//
// The cell is two array rows tall. Its gates run along the row: every device
// is one horizontal poly finger of any width, and each stack of diffusion
// carries the lower row's device on its lower gate and the upper row's on its
// upper gate, with three contact bands between them. Bands of one net in
// neighbouring stacks join in met1 across the gap, and poly gates of one net
// run on across it. The NAND2 of each row shares one footer, gated by the
// common B line, so its series NMOS fit one stack each.
//
// Stacks, left to right, as (lower band, lower gate, middle band, upper
// gate, upper band):
//
//   footer  NMOS  vss  pb   m    pb   vss
//   inputs  NMOS  nA   pa0  m    pa1  nB
//   pull-up PMOS  nA   pa0  vdd  pa1  nB
//   pull-up PMOS  nA   pb   vdd  pb   nB
//   driver  PMOS  wl0  nA   vdd  nB   wl1
//   driver  NMOS  wl0  nA   vss  nB   wl1
//
// vss runs along the bottom edge and vdd along the top edge in met1, so a
// column of these cells alternates between upright and mirrored and shares
// each rail with its neighbour. The two pb gates meet through poly under the
// bottom rail.

use crate::cell::{Cell, Layout, Mos as Device, MosKind, Schematic};
use crate::geom::Rect;
use crate::prim::row::{centred, fit};
use crate::prim::via1;
use crate::tech::{self, Layer};

pub const NAME: &str = "row_driver";
pub const HEIGHT: i64 = 2 * 905;

// ----------------------------------------------------------------------------
// Heights, nm from the bottom edge
// ----------------------------------------------------------------------------

const DIFF: (i64, i64) = (370, 1520);
/// Contact rows of the lower, middle and upper bands
const BANDS: [i64; 3] = [430, 860, 1290];
/// Lower and upper gates
const GATES: [(i64, i64); 2] = [(655, 805), (1085, 1235)];
/// Gate pads sit off the gate centre, to keep poly.2 between the two pads of a column
const PAD_Y: [i64; 2] = [690, 1200];
const PAD: (i64, i64) = (330, 270);
/// The pb gates meet in this poly run under the vss rail
const POLY_RUN: (i64, i64) = (145, 295);
/// vss is tall enough for a via1; vdd takes none and stays clear of the upper pins
const VSS_RAIL: i64 = 260;
const VDD_RAIL: i64 = 1670;
/// vss pulled back at the pins and over the input pads
const VSS_NOTCH: i64 = 195;
const VSS_PADS: i64 = 245;
/// Input pins at the left edge, outputs at the right edge as the array's pins
const PINS: [(&str, i64, i64); 3] = [("pa0", 385, 645), ("pb", 815, 1075), ("pa1", 1245, 1505)];
const OUTPUTS: [(&str, i64, i64); 2] = [("wl0", 335, 570), ("wl1", 1240, 1475)];
const PIN_LENGTH: i64 = 500;
/// Input lanes in met3 from the pins to the input gates
const LANES: [i64; 2] = [515, 1375];

// ----------------------------------------------------------------------------
// Stacks
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Stack {
    pub kind: MosKind,
    pub width: i64,
    /// Lower, middle and upper band
    pub bands: [&'static str; 3],
    /// Lower and upper gate
    pub gates: [&'static str; 2],
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct RowDriver {
    pub footer: i64,
    pub inputs: i64,
    pub pullup: i64,
    pub driver_p: i64,
    pub driver_n: i64,
}

impl Default for RowDriver {
    /// Every width sits inside one model bin: nfet 1.26-1.68 and 2-3 um, pfet 1.0-1.26 and 5-7 um.
    fn default() -> Self {
        RowDriver { footer: 1500, inputs: 1500, pullup: 1100, driver_p: 6000, driver_n: 2800 }
    }
}

/// x of the left edge of each stack's diffusion and the features in the gaps.
#[derive(Clone, Debug, Default)]
struct Plan {
    x: Vec<i64>,
    lane_via: i64,
    tap: (i64, i64),
    footer_pads: i64,
    pb_left: i64,
    input_pads: i64,
    well_tap: (i64, i64),
    pb_right: i64,
    vdd_jog: i64,
    driver_pads: i64,
    driver_tap: (i64, i64),
    width: i64,
}

fn band_y(band: usize) -> (i64, i64) {
    (BANDS[band], BANDS[band] + tech::LICON_SIZE.nm)
}

/// met1 over a band's contacts, mcon enclosed by m1.4 across and m1.5 along
fn band_met1(band: usize) -> (i64, i64) {
    let (y0, y1) = band_y(band);
    (y0 - tech::MET1_ENC_MCON.nm, y1 + tech::MET1_ENC_MCON.nm)
}

impl RowDriver {
    pub fn stacks(&self) -> Vec<Stack> {
        use MosKind::{Nfet, Pfet};
        vec![
            Stack { kind: Nfet, width: self.footer, bands: ["vss", "m", "vss"], gates: ["pb", "pb"] },
            Stack { kind: Nfet, width: self.inputs, bands: ["na", "m", "nb"], gates: ["pa0", "pa1"] },
            Stack { kind: Pfet, width: self.pullup, bands: ["na", "vdd", "nb"], gates: ["pa0", "pa1"] },
            Stack { kind: Pfet, width: self.pullup, bands: ["na", "vdd", "nb"], gates: ["pb", "pb"] },
            Stack { kind: Pfet, width: self.driver_p, bands: ["wl0", "vdd", "wl1"], gates: ["na", "nb"] },
            Stack { kind: Nfet, width: self.driver_n, bands: ["wl0", "vss", "wl1"], gates: ["na", "nb"] },
        ]
    }

    pub fn schematic(&self) -> Schematic {
        let mut devices = Vec::new();
        for (i, stack) in self.stacks().iter().enumerate() {
            let body = if stack.kind == MosKind::Nfet { "vss" } else { "vdd" };
            for (row, (drain, source)) in [(stack.bands[0], stack.bands[1]), (stack.bands[1], stack.bands[2])].iter().enumerate() {
                devices.push(Device {
                    name: format!("M{i}_{row}"),
                    kind: stack.kind,
                    drain: drain.to_string(),
                    gate: stack.gates[row].to_string(),
                    source: source.to_string(),
                    body: body.to_string(),
                    width: stack.width,
                    length: 150,
                });
            }
        }
        let ports = ["pa0", "pa1", "pb", "wl0", "wl1", "vdd", "vss"].iter().map(|s| s.to_string()).collect();
        Schematic { ports, devices, instances: Vec::new() }
    }

    fn plan(&self) -> Plan {
        let w: Vec<i64> = self.stacks().iter().map(|s| s.width).collect();
        let mut p = Plan { lane_via: 400, ..Default::default() };
        p.tap = (1100, 1100 + crate::prim::tapring::MIN_WIDTH);
        p.footer_pads = p.tap.1 + 125 + PAD.0 / 2;
        let mut x = p.footer_pads + 275;
        p.x.push(x);
        x += w[0];
        p.pb_left = x + 150;
        p.input_pads = p.pb_left + 450;
        x = p.input_pads + 275;
        p.x.push(x);
        x += w[1] + 520;
        p.x.push(x);
        x += w[2];
        p.well_tap = (x + 270, x + 270 + crate::prim::tapring::MIN_WIDTH);
        p.pb_right = p.well_tap.1 + 150 + 75;
        x = p.pb_right + 150;
        p.x.push(x);
        x += w[3];
        p.vdd_jog = x + 350;
        p.driver_pads = x + 700;
        // licon.9: the pad contacts keep 235 nm from the driver PMOS's psdm
        x = p.driver_pads + 450;
        p.x.push(x);
        x += w[4] + 520;
        p.x.push(x);
        x += w[5];
        p.driver_tap = (x + 270, x + 270 + crate::prim::tapring::MIN_WIDTH);
        p.width = p.driver_tap.1 + 200;
        p
    }

    pub fn build(&self) -> Cell {
        let stacks = self.stacks();
        let p = self.plan();
        let mut layout = Layout::new(Rect::new(0, 0, p.width, HEIGHT));
        let licon = tech::LICON_SIZE.nm;
        let mcon = tech::MCON_SIZE.nm;
        let ends: Vec<(i64, i64)> = stacks.iter().zip(&p.x).map(|(s, &x)| (x, x + s.width)).collect();

        // ---- diffusion, contacts, bands and gates of each stack
        let mut band_met: Vec<[Rect; 3]> = Vec::new();
        for (stack, &(x0, x1)) in stacks.iter().zip(&ends) {
            layout.add(Layer::Diff, Rect::new(x0, DIFF.0, x1, DIFF.1));
            let enclosure = tech::DIFF_ENC_LICON_END.nm;
            let count = fit(x0 + enclosure, x1 - enclosure, licon, licon + tech::LICON_SPACE.nm);
            let starts = centred(x0 + enclosure, x1 - enclosure, licon, licon + tech::LICON_SPACE.nm, count);
            let li = (starts[0] - tech::LI_ENC_LICON_END.nm, starts[count - 1] + licon + tech::LI_ENC_LICON_END.nm);
            let mcon_room = (li.0 + tech::MET1_ENC_MCON_END.nm, li.1 - tech::MET1_ENC_MCON_END.nm);
            let mcons = fit(mcon_room.0, mcon_room.1, mcon, mcon + tech::MCON_SPACE.nm);
            let mcon_x = centred(mcon_room.0, mcon_room.1, mcon, mcon + tech::MCON_SPACE.nm, mcons);
            let mut mets = [Rect::new(0, 0, 1, 1); 3];
            for (band, met) in mets.iter_mut().enumerate() {
                let (y0, y1) = band_y(band);
                for &sx in &starts {
                    layout.add(Layer::Licon, Rect::new(sx, y0, sx + licon, y1));
                }
                layout.add(Layer::Li, Rect::new(li.0, y0, li.1, y1));
                let (m0, m1) = band_met1(band);
                *met = Rect::new(mcon_x[0] - tech::MET1_ENC_MCON_END.nm, m0, mcon_x[mcons - 1] + mcon + tech::MET1_ENC_MCON_END.nm, m1);
                let cut = if stack.kind == MosKind::Nfet && band == 0 && stack.bands[1] == "vss" {
                    let x = sink_x((x0, x1));
                    Some((x - 130 - tech::MET1_SPACE.nm, x + 130 + tech::MET1_SPACE.nm))
                } else {
                    None
                };
                match cut {
                    None => layout.add(Layer::Met1, *met),
                    Some((c0, c1)) => {
                        layout.add(Layer::Met1, Rect::new(met.x0, m0, c0, m1));
                        layout.add(Layer::Met1, Rect::new(c1, m0, met.x1, m1));
                    }
                }
                for &mx in &mcon_x {
                    if let Some((c0, c1)) = cut {
                        if mx + mcon + tech::MET1_ENC_MCON_END.nm > c0 && mx - tech::MET1_ENC_MCON_END.nm < c1 {
                            continue;
                        }
                    }
                    layout.add(Layer::Mcon, Rect::new(mx, y0, mx + mcon, y1));
                }
            }
            band_met.push(mets);
            let implant = tech::IMPLANT_ENC_DIFF.nm;
            let layer = if stack.kind == MosKind::Nfet { Layer::Nsdm } else { Layer::Psdm };
            layout.add(layer, Rect::new(x0 - implant, 0, x1 + implant, HEIGHT));
        }

        // gates: each finger runs past its diffusion by poly.8, and on across a gap
        // where the next stack carries the same gate
        let ext = tech::POLY_EXT_GATE.nm;
        let mut gate_spans: Vec<[(i64, i64); 2]> = ends.iter().map(|&(x0, x1)| [(x0 - ext, x1 + ext); 2]).collect();
        for i in 0..stacks.len() - 1 {
            for (g, span) in gate_spans[i].iter_mut().enumerate() {
                if stacks[i].gates[g] == stacks[i + 1].gates[g] {
                    span.1 = ends[i + 1].0;
                }
            }
        }
        // left ends out to the pad columns and the pb joints
        for span in &mut gate_spans[0] {
            *span = (p.footer_pads, p.pb_left + 75);
        }
        for (stack, left) in [(1, p.input_pads), (3, p.pb_right - 75), (4, p.driver_pads)] {
            for span in &mut gate_spans[stack] {
                span.0 = left;
            }
        }
        for spans in &gate_spans {
            for (g, &(x0, x1)) in spans.iter().enumerate() {
                layout.add(Layer::Poly, Rect::new(x0, GATES[g].0, x1, GATES[g].1));
            }
        }

        // ---- gate pads: footer (pb), inputs (pa0, pa1), drivers (nA, nB)
        for &x in &[p.footer_pads, p.input_pads, p.driver_pads] {
            for &y in &PAD_Y {
                layout.add(Layer::Poly, Rect::centred(x, y, PAD.0, PAD.1));
                layout.add(Layer::Licon, Rect::centred(x, y, licon, licon));
                layout.add(Layer::Li, Rect::centred(x, y, licon, licon + 2 * tech::LI_ENC_LICON_END.nm));
            }
            let npc = tech::NPC_ENC_LICON.nm;
            layout.add(Layer::Npc, Rect::new(x - 85 - npc, PAD_Y[0] - 85 - npc, x + 85 + npc, PAD_Y[1] + 85 + npc));
        }

        // pb: both footer gates to both pull-up gates through the poly run
        for &x in &[p.pb_left, p.pb_right] {
            layout.add(Layer::Poly, Rect::new(x - 75, POLY_RUN.0, x + 75, GATES[1].1));
        }
        layout.add(Layer::Poly, Rect::new(p.pb_left - 75, POLY_RUN.0, p.pb_right + 75, POLY_RUN.1));

        // ---- rails
        let clear = (p.input_pads - 400, p.input_pads + 400);
        layout.add(Layer::Met1, Rect::new(0, 0, p.width, VSS_NOTCH));
        layout.add(Layer::Met1, Rect::new(clear.0, 0, clear.1, VSS_PADS));
        layout.add(Layer::Met1, Rect::new(PIN_LENGTH + 300, 0, clear.0, VSS_RAIL));
        layout.add(Layer::Met1, Rect::new(clear.1, 0, p.width - PIN_LENGTH - 300, VSS_RAIL));
        layout.add(Layer::Met1, Rect::new(0, VDD_RAIL, p.width, HEIGHT));

        // ---- band joints across gaps
        let join = |layout: &mut Layout, a: &Rect, b: &Rect| {
            layout.add(Layer::Met1, Rect::new(a.x1 - 10, a.y0, b.x0 + 10, a.y1));
        };
        for i in 0..stacks.len() - 1 {
            for (band, (a, b)) in band_met[i].iter().zip(&band_met[i + 1]).enumerate() {
                let same = stacks[i].bands[band] == stacks[i + 1].bands[band];
                // the middle band of the footer and the inputs joins in met2, clear of the input pads
                if same && !(i == 0 && band == 1) {
                    join(&mut layout, a, b);
                }
            }
        }

        // footer: middle band to the inputs' middle band in met2
        let mid = (BANDS[1] + BANDS[1] + licon) / 2;
        let footer_via = ends[0].1 - 300;
        let inputs_via = ends[1].0 + 300;
        self.via_on_band(&mut layout, footer_via, mid);
        self.via_on_band(&mut layout, inputs_via, mid);
        layout.add(Layer::Met2, Rect::new(footer_via - 160, mid - 140, inputs_via + 160, mid + 140));

        // footer: upper vss band down to the lower one in met2, the lower one to the rail
        let low = (BANDS[0] * 2 + licon) / 2;
        let high = (BANDS[2] * 2 + licon) / 2;
        let tie = ends[0].0 + 300;
        self.via_on_band(&mut layout, tie, low);
        self.via_on_band(&mut layout, tie, high);
        layout.add(Layer::Met2, Rect::new(tie - 130, low - 160, tie + 130, high + 160));
        layout.add(Layer::Met1, Rect::new(band_met[0][0].x0.min(tie - 160), 0, band_met[0][0].x1, band_met[0][0].y1));

        // driver NMOS: middle vss band down to the rail in met1, through a cut in the
        // lower band's met1; li carries wl0 under the cut. A via1 on the rail would sit
        // too close to the one of the mirrored neighbour.
        let sink = sink_x(ends[5]);
        layout.add(Layer::Met1, Rect::new(sink - 130, 0, sink + 130, band_met1(1).1));

        // pull-ups and driver PMOS: middle vdd band up to the rail in met1, between the stacks
        let jog = Rect::new(p.vdd_jog - 130, band_met1(1).0, p.vdd_jog + 130, VDD_RAIL + 10);
        layout.add(Layer::Met1, jog);

        // ---- nA and nB from the pull-up bands to the driver gates in li
        let li_end = band_met[3][0].x1;
        let pad = p.driver_pads;
        let (a0, a1) = band_y(0);
        layout.add(Layer::Li, Rect::new(li_end - 200, a0, pad + 85, a1));
        layout.add(Layer::Li, Rect::new(pad - 85, a0, pad + 85, PAD_Y[0]));
        let (b0, b1) = band_y(2);
        layout.add(Layer::Li, Rect::new(li_end - 200, b0, pad + 85, b1));
        layout.add(Layer::Li, Rect::new(pad - 85, PAD_Y[1], pad + 85, b1));

        // ---- taps: substrate tap under the vss rail, n-well tap on the vdd band
        self.tap(&mut layout, p.tap, TapSide::Substrate);
        self.tap(&mut layout, p.well_tap, TapSide::Well);
        self.tap(&mut layout, p.driver_tap, TapSide::Middle);
        let vss_band = band_met[5][1];
        layout.add(Layer::Met1, Rect::new(vss_band.x1 - 10, vss_band.y0, p.driver_tap.1 - 30, vss_band.y1));
        let well = tech::NWELL_ENC_PDIFF.nm;
        layout.add(Layer::Nwell, Rect::new(ends[2].0 - well, 0, ends[4].1 + well, HEIGHT));

        // ---- input pins and lanes
        for (net, y0, y1) in PINS {
            let reach = if net == "pb" { p.footer_pads + 145 } else { p.lane_via + 160 };
            let pin = Rect::new(0, y0, reach, y1);
            layout.add(Layer::Met1, pin);
            layout.label(Layer::Met1, net, Rect::new(0, y0, PIN_LENGTH, y1), true);
        }
        // pb: pin onto the joined footer pads
        layout.add(Layer::Li, Rect::new(p.footer_pads - 85, PAD_Y[0], p.footer_pads + 85, PAD_Y[1]));
        layout.add(Layer::Mcon, Rect::centred(p.footer_pads, (PINS[1].1 + PINS[1].2) / 2, mcon, mcon));
        // pa0 and pa1: pin, via1 and via2 up to a met3 lane, down again at the input pads
        for (lane, pad_y) in LANES.iter().zip(PAD_Y) {
            let up = p.lane_via;
            via1(&mut layout, up, *lane);
            self.via2(&mut layout, up + 300, *lane);
            layout.add(Layer::Met2, Rect::new(up - 160, lane - 140, up + 300 + 185, lane + 140));
            let down = p.input_pads - 300;
            layout.add(Layer::Met3, Rect::new(up + 300 - 165, lane - 165, down + 165, lane + 165));
            self.via2(&mut layout, down, *lane);
            via1(&mut layout, p.input_pads, *lane);
            layout.add(Layer::Met2, Rect::new(down - 185, lane - 140, p.input_pads + 160, lane + 140));
            layout.add(Layer::Mcon, Rect::centred(p.input_pads, pad_y, mcon, mcon));
            // via1 enclosed by via.5a across the jog, so that it stays short in y
            let low = (lane - 75 - tech::MET1_ENC_VIA1.nm).min(pad_y - 85 - tech::MET1_ENC_MCON_END.nm);
            let high = (lane + 75 + tech::MET1_ENC_VIA1.nm).max(pad_y + 85 + tech::MET1_ENC_MCON_END.nm);
            layout.add(Layer::Met1, Rect::new(p.input_pads - 160, low, p.input_pads + 160, high));
        }

        // ---- outputs
        for (i, (net, y0, y1)) in OUTPUTS.iter().enumerate() {
            let band = if i == 0 { 0 } else { 2 };
            let met = band_met[5][band];
            let out = Rect::new(p.width - PIN_LENGTH, *y0, p.width, *y1);
            layout.add(Layer::Met1, Rect::new(met.x1 - 10, met.y0, p.width, met.y1));
            layout.add(Layer::Met1, out);
            layout.label(Layer::Met1, net, out, true);
        }
        layout.label(Layer::Met1, "vss", Rect::new(0, 0, p.width, VSS_NOTCH), true);
        layout.label(Layer::Met1, "vdd", Rect::new(0, VDD_RAIL, p.width, HEIGHT), true);

        Cell { name: NAME.to_string(), layout, schematic: self.schematic() }
    }

    /// A via1 on a band, the band's met1 widened to via.4a around it.
    fn via_on_band(&self, layout: &mut Layout, x: i64, y: i64) {
        via1(layout, x, y);
        layout.add(Layer::Met1, Rect::new(x - 160, y - 130, x + 160, y + 130));
    }

    fn via2(&self, layout: &mut Layout, x: i64, y: i64) {
        layout.add(Layer::Via2, Rect::centred(x, y, tech::VIA2_SIZE.nm, tech::VIA2_SIZE.nm));
    }

    fn tap(&self, layout: &mut Layout, (x0, x1): (i64, i64), side: TapSide) {
        let licon = tech::LICON_SIZE.nm;
        let mcon = tech::MCON_SIZE.nm;
        let xc = (x0 + x1) / 2;
        // The substrate tap overlaps the mirrored neighbour's, and their contacts keep
        // licon.2 and ct.2 across the shared edge.
        let (y0, y1, contact) = match side {
            TapSide::Substrate => (-30, 380, 90),
            TapSide::Well | TapSide::Middle => (BANDS[1] - 120, BANDS[1] + licon + 120, BANDS[1]),
        };
        layout.add(Layer::Tap, Rect::new(x0, y0, x1, y1));
        let implant = tech::IMPLANT_ENC_DIFF.nm;
        let layer = if side == TapSide::Well { Layer::Nsdm } else { Layer::Psdm };
        layout.add(layer, Rect::new(x0 - implant, y0 - implant, x1 + implant, y1 + implant));
        layout.add(Layer::Licon, Rect::new(xc - 85, contact, xc + 85, contact + licon));
        let lift = if side == TapSide::Substrate { 10 } else { 0 };
        layout.add(Layer::Li, Rect::new(x0 + 30, contact, x1 - 30, contact + licon + lift));
        layout.add(Layer::Mcon, Rect::new(xc - 85, contact + lift, xc + 85, contact + lift + mcon));
        if side == TapSide::Substrate {
            layout.add(Layer::Met1, Rect::new(x0, 0, x1, contact + lift + mcon + tech::MET1_ENC_MCON.nm));
        }
        if side == TapSide::Well {
            layout.add(Layer::Met1, Rect::new(xc - 145, band_met1(1).0, xc + 145, band_met1(1).1));
        }
    }
}

/// x of the driver NMOS's vss jog, a third of the way along its stack.
fn sink_x((x0, x1): (i64, i64)) -> i64 {
    tech::snap_up(x0 + (x1 - x0) / 3)
}

#[derive(Clone, Copy, PartialEq, Eq)]
enum TapSide {
    /// substrate tap under the vss rail
    Substrate,
    /// n-well tap on the middle band
    Well,
    /// substrate tap on the middle band, beside the driver NMOS
    Middle,
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pin(cell: &Cell, net: &str) -> Rect {
        let found: Vec<&Rect> = cell.layout.labels.iter().filter(|l| l.text == net && l.port).map(|l| &l.rect).collect();
        assert_eq!(found.len(), 1, "{net}");
        *found[0]
    }

    #[test]
    fn two_rows_tall_with_outputs_at_the_array_pins() {
        let cell = RowDriver::default().build();
        assert_eq!(cell.layout.boundary.height(), HEIGHT);
        let right = cell.layout.boundary.x1;
        for (net, y0, y1) in [("wl0", 335, 570), ("wl1", 1240, 1475)] {
            let r = pin(&cell, net);
            assert_eq!((r.y0, r.y1, r.x1), (y0, y1, right), "{net}");
        }
        for net in ["pa0", "pa1", "pb"] {
            let r = pin(&cell, net);
            assert_eq!(r.x0, 0, "{net}");
            assert!(r.height() >= 260, "{net}");
        }
        // a mirrored copy puts each output on the other row's pin
        let (wl0, wl1) = (pin(&cell, "wl0"), pin(&cell, "wl1"));
        assert_eq!((HEIGHT - wl0.y1, HEIGHT - wl0.y0), (wl1.y0, wl1.y1));
    }

    #[test]
    fn each_row_is_a_nand2_and_an_inverter() {
        let devices = RowDriver::default().schematic().devices;
        assert_eq!(devices.len(), 12);
        let find = |kind: MosKind, gate: &str, a: &str, b: &str| {
            devices.iter().filter(|d| d.kind == kind && d.gate == gate && ((d.drain == a && d.source == b) || (d.drain == b && d.source == a))).count()
        };
        for (na, pa, wl) in [("na", "pa0", "wl0"), ("nb", "pa1", "wl1")] {
            // series NMOS through the shared footer, parallel PMOS, inverter
            assert_eq!(find(MosKind::Nfet, pa, na, "m"), 1, "{na}");
            assert_eq!(find(MosKind::Pfet, pa, na, "vdd"), 1, "{na}");
            assert_eq!(find(MosKind::Pfet, "pb", na, "vdd"), 1, "{na}");
            assert_eq!(find(MosKind::Pfet, na, wl, "vdd"), 1, "{wl}");
            assert_eq!(find(MosKind::Nfet, na, wl, "vss"), 1, "{wl}");
        }
        assert_eq!(find(MosKind::Nfet, "pb", "m", "vss"), 2);
        assert!(devices.iter().all(|d| d.length == 150 && d.body == if d.kind == MosKind::Nfet { "vss" } else { "vdd" }));
    }

    #[test]
    fn stacks_keep_apart_and_rails_sit_at_the_edges() {
        let driver = RowDriver::default();
        let cell = driver.build();
        let diffusions: Vec<&Rect> = cell.layout.on(Layer::Diff).collect();
        assert_eq!(diffusions.len(), 6);
        for pair in diffusions.windows(2) {
            assert!(pair[1].x0 - pair[0].x1 >= tech::DIFF_SPACE.nm, "{pair:?}");
        }
        for d in &diffusions {
            assert_eq!((d.y0, d.y1), DIFF);
        }
        let (vss, vdd) = (pin(&cell, "vss"), pin(&cell, "vdd"));
        assert_eq!((vss.y0, vdd.y1), (0, HEIGHT));
        assert!(vss.height() >= tech::MET1_WIDTH.nm && vdd.height() >= tech::MET1_WIDTH.nm);
    }
}
