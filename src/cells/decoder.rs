// ============================================================================
// cells/decoder.rs -- 16-row decoder beside the array's left edge
// ============================================================================
//
// Two predecoders sit on the left, the lower one for the low row bits and the
// upper one, mirrored onto its vdd rail, for the high bits. Their eight lines
// run up a met3 bus to the column of row drivers, one a row pair, which meets
// the array's word-line pins by abutment. The decoder's frame is the array's,
// so a word line leaves at exactly the height of the array's pin, and the
// strap row of the array leaves the same gap in the driver column.

use crate::cell::{Cell, Label, Layout, Library, Schematic, SubcktInstance};
use crate::cells::array::Array;
use crate::geom::{Point, Rect, Transform};
use crate::prim::via1;
use crate::tech::{self, Layer};

pub const NAME: &str = "row_decoder16";
pub const ROWS: usize = 16;

/// met3 bus line width and pitch
const LINE: i64 = 330;
const LINE_PITCH: i64 = LINE + 300;
/// met4 joint from a predecoder output to its line, and the spacing of the joints
const JOINT: i64 = 330;
const JOINT_PITCH: i64 = JOINT + 300;
/// Supply lines in met2 between the predecoders and the bus
const SUPPLY: i64 = 600;
const GAP: i64 = 400;

fn label<'a>(cell: &'a Cell, net: &str) -> Result<&'a Label, String> {
    let found: Vec<&Label> = cell.layout.labels.iter().filter(|l| l.text == net && l.port).collect();
    match found.as_slice() {
        [one] => Ok(one),
        [] => Err(format!("{}: no pin {net}", cell.name)),
        _ => Err(format!("{}: pin {net} is labelled {} times", cell.name, found.len())),
    }
}

fn via2(layout: &mut Layout, x: i64, y: i64) {
    layout.add(Layer::Via2, Rect::centred(x, y, tech::VIA2_SIZE.nm, tech::VIA2_SIZE.nm));
}

fn via3(layout: &mut Layout, x: i64, y: i64) {
    layout.add(Layer::Via3, Rect::centred(x, y, tech::VIA3_SIZE.nm, tech::VIA3_SIZE.nm));
}

/// Bottom edge of each row pair's driver in the array's frame, from the array's own
/// word-line pins: the pin of the lower row of a pair lies `pin_low` above the pair's edge.
pub fn pair_bottoms(array: &Cell, pin_low: i64) -> Result<Vec<i64>, String> {
    (0..ROWS / 2).map(|k| label(array, &format!("wl{}", 2 * k)).map(|l| l.rect.y0 - pin_low)).collect()
}

/// The predecoded line of each input of a row pair: A lines for pa0 and pa1, a B line for pb.
pub fn pair_lines(pair: usize) -> [(&'static str, usize); 3] {
    let a = (2 * pair) % 4;
    [("pa0", a), ("pa1", a + 1), ("pb", 4 + pair / 2)]
}

/// Every other driver is mirrored, and then its lower pins serve the upper row of its pair.
pub fn mirrored(pair: usize) -> bool {
    pair % 2 == 1
}

/// Bus line of each driver pin of a pair, with the pair's lower and upper rows.
pub fn pin_lines(pair: usize) -> ([(&'static str, usize); 3], usize, usize) {
    let lines = pair_lines(pair);
    if mirrored(pair) {
        ([("pa0", lines[1].1), ("pa1", lines[0].1), lines[2]], 2 * pair + 1, 2 * pair)
    } else {
        (lines, 2 * pair, 2 * pair + 1)
    }
}

pub struct Decoder<'a> {
    pub predecoder: &'a Cell,
    pub driver: &'a Cell,
    pub array: &'a Cell,
}

impl Decoder<'_> {
    pub fn ports() -> Vec<String> {
        let mut ports: Vec<String> = ["a0", "a0b", "a1", "a1b", "a2", "a2b", "a3", "a3b", "en"].iter().map(|s| s.to_string()).collect();
        ports.extend((0..ROWS).map(|r| format!("wl{r}")));
        ports.extend(["vdd".to_string(), "vss".to_string()]);
        ports
    }

    pub fn build(&self) -> Result<Cell, String> {
        let pre = self.predecoder.layout.boundary;
        let drv = self.driver.layout.boundary;
        let (pre_w, pre_h) = (pre.width(), pre.height());
        let (_, array_h) = (self.array.layout.boundary.width(), self.array.layout.boundary.height());
        if drv.height() != 2 * 905 {
            return Err(format!("{} is {} nm tall, not two rows", self.driver.name, drv.height()));
        }
        let wl0 = label(self.driver, "wl0")?.rect;
        let bottoms = pair_bottoms(self.array, wl0.y0)?;
        for (k, &y) in bottoms.iter().enumerate() {
            let wl1 = label(self.array, &format!("wl{}", 2 * k + 1))?.rect;
            if wl1.y0 - y != label(self.driver, "wl1")?.rect.y0 {
                return Err(format!("word line {} of the array does not meet the driver's wl1", 2 * k + 1));
            }
        }

        // ---- columns, left to right
        // vdd lies left of vss, so that the predecoders' vdd rail and the drivers' vss
        // rails, which share heights, each reach their line without crossing the other
        let vdd_x = pre_w + GAP + SUPPLY / 2;
        let vss_x = vdd_x + SUPPLY + GAP;
        let bus_x: Vec<i64> = (0..8).map(|i| vss_x + SUPPLY / 2 + GAP + LINE / 2 + i as i64 * LINE_PITCH).collect();
        let driver_x = bus_x[7] + LINE / 2 + 2 * GAP + 300;
        let width = driver_x + drv.width();
        let height = array_h.max(2 * pre_h);
        let mut layout = Layout::new(Rect::new(0, 0, width, height));
        let mut instances = Vec::new();
        let mut joints = [0i64; 8];

        // ---- predecoders, the upper one mirrored onto the shared vdd rail
        let upper = Transform { mirror_x: true, quarter_turns: 0, offset: Point::new(0, 2 * pre_h) };
        let predecoders = [("xpre_low", Transform::default(), ["a0", "a0b", "a1", "a1b"]), ("xpre_high", upper, ["a2", "a2b", "a3", "a3b"])];
        for (index, (name, place, inputs)) in predecoders.iter().enumerate() {
            layout.place(self.predecoder, name, *place);
            let mut nets: Vec<String> = inputs.iter().map(|s| s.to_string()).collect();
            nets.push("en".to_string());
            nets.extend((0..4).map(|i| format!("{}{}", if index == 0 { "pa" } else { "pb" }, i)));
            nets.extend(["vdd".to_string(), "vss".to_string()]);
            instances.push(SubcktInstance { name: name.to_string(), cell: self.predecoder.name.clone(), nets });

            for (pin, net) in ["a0", "a0b", "a1", "a1b"].iter().zip(inputs) {
                let spine = label(self.predecoder, pin)?.rect.transform(place);
                layout.add(Layer::Met3, spine);
                layout.label(Layer::Met3, net, spine, true);
            }

            // outputs to the bus in met4, at spaced heights inside the predecoder
            for output in 0..4 {
                let spine = label(self.predecoder, &format!("p{output}"))?.rect.transform(place);
                let y = spine.y0 + 900 + output as i64 * JOINT_PITCH;
                joints[4 * index + output] = y;
                let line = bus_x[4 * index + output];
                let x = (spine.x0 + spine.x1) / 2;
                via3(&mut layout, x, y);
                via3(&mut layout, line, y);
                layout.add(Layer::Met4, Rect::new(x - JOINT / 2, y - JOINT / 2, line + JOINT / 2, y + JOINT / 2));
            }
        }
        let en_low = label(self.predecoder, "en")?.rect;
        let en_high = en_low.transform(&upper);
        let en = Rect::new(en_low.x0, en_low.y0, en_low.x1, en_high.y1);
        layout.add(Layer::Met3, en);
        layout.label(Layer::Met3, "en", en, true);

        // ---- supply lines, fed from the predecoder rails
        let rail = |y0: i64, y1: i64, x: i64, layout: &mut Layout| {
            layout.add(Layer::Met1, Rect::new(pre_w - 100, y0, x + SUPPLY / 2, y1));
            for dx in [-160, 160] {
                via1(layout, x + dx, (y0 + y1) / 2);
            }
        };
        let half = crate::cells::logic::RAIL;
        rail(0, half, vss_x, &mut layout);
        rail(pre_h - half, pre_h + half, vdd_x, &mut layout);
        rail(2 * pre_h - half, 2 * pre_h, vss_x, &mut layout);
        let top = bottoms[bottoms.len() - 1] + drv.height() + 200;
        let vss_line = Rect::new(vss_x - SUPPLY / 2, 0, vss_x + SUPPLY / 2, top);
        let vdd_line = Rect::new(vdd_x - SUPPLY / 2, 0, vdd_x + SUPPLY / 2, top);
        layout.add(Layer::Met2, vss_line);
        layout.add(Layer::Met2, vdd_line);
        layout.label(Layer::Met2, "vss", vss_line, true);
        layout.label(Layer::Met2, "vdd", vdd_line, true);

        // ---- bus
        let mut reach: Vec<(i64, i64)> = joints.iter().map(|&y| (y, y)).collect();
        for (k, &y) in bottoms.iter().enumerate() {
            for (pin, line) in pin_lines(k).0 {
                let rect = label(self.driver, pin)?.rect;
                let centre = (rect.y0 + rect.y1) / 2 - drv.y0;
                let yc = if mirrored(k) { y + drv.height() - centre } else { y + centre };
                reach[line] = (reach[line].0.min(yc - 200), reach[line].1.max(yc + 200));
            }
        }
        for (&x, &(low, high)) in bus_x.iter().zip(&reach) {
            layout.add(Layer::Met3, Rect::new(x - LINE / 2, low - JOINT / 2 - 100, x + LINE / 2, high + JOINT / 2 + 100));
        }

        // ---- row drivers, every other one mirrored so that neighbours share a rail,
        // their inputs from the bus in met1
        let mut rails: Vec<(&str, Rect)> = Vec::new();
        for (k, &y) in bottoms.iter().enumerate() {
            let place = if mirrored(k) {
                Transform { mirror_x: true, quarter_turns: 0, offset: Point::new(driver_x - drv.x0, y + drv.y1) }
            } else {
                Transform::translate(driver_x - drv.x0, y - drv.y0)
            };
            let name = format!("xdrv{k}");
            layout.place(self.driver, &name, place);
            let (pins, lower, upper) = pin_lines(k);
            let mut nets = Vec::new();
            for (pin, line) in pins {
                let pin_rect = label(self.driver, pin)?.rect.transform(&place);
                let yc = (pin_rect.y0 + pin_rect.y1) / 2;
                let x = bus_x[line];
                via2(&mut layout, x, yc);
                via1(&mut layout, x + 300, yc);
                layout.add(Layer::Met2, Rect::new(x - 185, yc - 140, x + 300 + 160, yc + 140));
                layout.add(Layer::Met1, Rect::new(x + 300 - 160, pin_rect.y0, pin_rect.x0 + 10, pin_rect.y1));
                nets.push(if line < 4 { format!("pa{line}") } else { format!("pb{}", line - 4) });
            }
            nets.push(format!("wl{lower}"));
            nets.push(format!("wl{upper}"));
            nets.extend(["vdd".to_string(), "vss".to_string()]);
            instances.push(SubcktInstance { name, cell: self.driver.name.clone(), nets });
            for (pin, row) in [("wl0", lower), ("wl1", upper)] {
                let out = label(self.driver, pin)?.rect.transform(&place);
                let patch = Rect::new(width - 500, out.y0, width, out.y1);
                layout.add(Layer::Met1, patch);
                layout.label(Layer::Met1, &format!("wl{row}"), patch, true);
            }

            for net in ["vss", "vdd"] {
                rails.push((net, label(self.driver, net)?.rect.transform(&place)));
            }
        }

        // ---- driver rails out to the supply lines, one via pair a rail that two
        // drivers share, widened into the driver side where a rail is its own
        rails.sort_by_key(|(net, r)| (*net, r.y0));
        let mut merged: Vec<(&str, Rect)> = Vec::new();
        for (net, rail) in rails {
            match merged.last_mut() {
                Some((last, r)) if *last == net && r.y1 >= rail.y0 => *r = r.union(&rail),
                _ => merged.push((net, rail)),
            }
        }
        for (net, rail) in merged {
            let line = if net == "vss" { vss_x } else { vdd_x };
            layout.add(Layer::Met1, Rect::new(line - SUPPLY / 2 - 20, rail.y0, driver_x + 10, rail.y1));
            let span = if rail.height() >= 260 {
                (rail.y0, rail.y1)
            } else if bottoms.contains(&rail.y0) {
                (rail.y0, rail.y0 + 260)
            } else {
                (rail.y1 - 260, rail.y1)
            };
            layout.add(Layer::Met1, Rect::new(line - 320, span.0, line + 320, span.1));
            for dx in [-160, 160] {
                via1(&mut layout, line + dx, (span.0 + span.1) / 2);
            }
        }

        let schematic = Schematic { ports: Decoder::ports(), devices: Vec::new(), instances };
        Ok(Cell { name: NAME.to_string(), layout, schematic })
    }
}

/// The decoder with the cells it places, in a library.
pub fn build(lib: &Library) -> Result<Cell, String> {
    let get = |name: &str| lib.get(name).ok_or_else(|| format!("the decoder needs {name}, which is not built"));
    let array_name = Array::bank16().name;
    Decoder { predecoder: get("predecode2to4")?, driver: get("row_driver")?, array: get(&array_name)? }.build()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::{array, logic};

    fn outline() -> Cell {
        crate::cells::row_driver::RowDriver::default().build()
    }

    fn parts() -> (Cell, Cell) {
        let lib = array::Array::bank16().build().unwrap();
        (logic::predecode2to4().build().unwrap(), lib.get(array::NAME).unwrap().clone())
    }

    #[test]
    fn word_lines_leave_at_the_array_pins() {
        let (pre, array) = parts();
        let driver = outline();
        let cell = Decoder { predecoder: &pre, driver: &driver, array: &array }.build().unwrap();
        let right = cell.layout.boundary.x1;
        for row in 0..ROWS {
            let ours = label(&cell, &format!("wl{row}")).unwrap().rect;
            let theirs = label(&array, &format!("wl{row}")).unwrap().rect;
            assert_eq!((ours.y0, ours.y1), (theirs.y0, theirs.y1), "wl{row}");
            assert_eq!(ours.x1, right, "wl{row}");
        }
        assert_eq!(cell.layout.boundary.height(), array.layout.boundary.height());
    }

    #[test]
    fn each_row_takes_its_own_pair_of_lines() {
        for pair in 0..ROWS / 2 {
            let (pins, lower, upper) = pin_lines(pair);
            let b = pins[2].1 - 4;
            for (pin, row) in [(pins[0], lower), (pins[1], upper)] {
                assert_eq!(4 * b + pin.1, row, "pair {pair} pin {}", pin.0);
            }
            assert_eq!((lower.min(upper), lower.max(upper)), (2 * pair, 2 * pair + 1));
        }
    }

    #[test]
    fn schematic_wires_the_predecoders_and_every_pair() {
        let (pre, array) = parts();
        let driver = outline();
        let cell = Decoder { predecoder: &pre, driver: &driver, array: &array }.build().unwrap();
        let instances = &cell.schematic.instances;
        assert_eq!(instances.len(), 2 + ROWS / 2);
        assert_eq!(instances[0].nets[..5], ["a0", "a0b", "a1", "a1b", "en"]);
        assert_eq!(instances[1].nets[..5], ["a2", "a2b", "a3", "a3b", "en"]);
        // pair 3 is mirrored: its lower pins serve row 7
        assert_eq!(instances[5].nets, ["pa3", "pa2", "pb1", "wl7", "wl6", "vdd", "vss"]);
        assert_eq!(instances[4].nets, ["pa0", "pa1", "pb1", "wl4", "wl5", "vdd", "vss"]);
        let labelled: Vec<&str> = cell.layout.labels.iter().filter(|l| l.port).map(|l| l.text.as_str()).collect();
        for port in Decoder::ports() {
            assert_eq!(labelled.iter().filter(|l| **l == port).count(), 1, "{port}");
        }
    }

    #[test]
    fn refuses_a_driver_of_the_wrong_height_or_pins() {
        let (pre, array) = parts();
        let mut driver = outline();
        driver.layout.boundary.y1 -= 10;
        let error = Decoder { predecoder: &pre, driver: &driver, array: &array }.build().unwrap_err();
        assert!(error.contains("two rows"), "{error}");
        let mut driver = outline();
        driver.layout.labels.retain(|l| l.text != "pb");
        let error = Decoder { predecoder: &pre, driver: &driver, array: &array }.build().unwrap_err();
        assert!(error.contains("no pin pb"), "{error}");
        let mut driver = outline();
        driver.layout.labels.iter_mut().find(|l| l.text == "wl1").unwrap().rect.y0 -= 40;
        let error = Decoder { predecoder: &pre, driver: &driver, array: &array }.build().unwrap_err();
        assert!(error.contains("wl1"), "{error}");
    }
}
