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
/// met1 strap from the supply lines to the driver column
const STRAP: i64 = 600;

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
        let vss_x = pre_w + GAP + SUPPLY / 2;
        let vdd_x = vss_x + SUPPLY + GAP;
        let bus_x: Vec<i64> = (0..8).map(|i| vdd_x + SUPPLY / 2 + GAP + LINE / 2 + i as i64 * LINE_PITCH).collect();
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
        let top = bottoms[bottoms.len() - 1] + drv.height() + GAP + 2 * (STRAP + GAP);
        let vss_line = Rect::new(vss_x - SUPPLY / 2, 0, vss_x + SUPPLY / 2, top);
        let vdd_line = Rect::new(vdd_x - SUPPLY / 2, 0, vdd_x + SUPPLY / 2, top);
        layout.add(Layer::Met2, vss_line);
        layout.add(Layer::Met2, vdd_line);
        layout.label(Layer::Met2, "vss", vss_line, true);
        layout.label(Layer::Met2, "vdd", vdd_line, true);

        // ---- bus
        let mut reach: Vec<(i64, i64)> = joints.iter().map(|&y| (y, y)).collect();
        for (k, &y) in bottoms.iter().enumerate() {
            for (pin, line) in pair_lines(k) {
                let rect = label(self.driver, pin)?.rect;
                let yc = y - drv.y0 + (rect.y0 + rect.y1) / 2;
                reach[line] = (reach[line].0.min(yc), reach[line].1.max(yc));
            }
        }
        for (&x, &(low, high)) in bus_x.iter().zip(&reach) {
            layout.add(Layer::Met3, Rect::new(x - LINE / 2, low - JOINT / 2 - 100, x + LINE / 2, high + JOINT / 2 + 100));
        }

        // ---- row drivers, their inputs from the bus in met1
        for (k, &y) in bottoms.iter().enumerate() {
            let place = Transform::translate(driver_x - drv.x0, y - drv.y0);
            let name = format!("xdrv{k}");
            layout.place(self.driver, &name, place);
            let mut nets = Vec::new();
            for (pin, line) in pair_lines(k) {
                let pin_rect = label(self.driver, pin)?.rect.transform(&place);
                let yc = (pin_rect.y0 + pin_rect.y1) / 2;
                let x = bus_x[line];
                via2(&mut layout, x, yc);
                via1(&mut layout, x + 300, yc);
                layout.add(Layer::Met2, Rect::new(x - 185, yc - 160, x + 300 + 160, yc + 160));
                layout.add(Layer::Met1, Rect::new(x + 300 - 160, pin_rect.y0.min(yc - 160), pin_rect.x0 + 10, pin_rect.y1.max(yc + 160)));
                nets.push(if line < 4 { format!("pa{line}") } else { format!("pb{}", line - 4) });
            }
            nets.push(format!("wl{}", 2 * k));
            nets.push(format!("wl{}", 2 * k + 1));
            nets.extend(["vdd".to_string(), "vss".to_string()]);
            instances.push(SubcktInstance { name, cell: self.driver.name.clone(), nets });
            for (pin, row) in [("wl0", 2 * k), ("wl1", 2 * k + 1)] {
                let out = label(self.driver, pin)?.rect.transform(&place);
                let patch = Rect::new(width - 500, out.y0, width, out.y1);
                layout.add(Layer::Met1, patch);
                layout.label(Layer::Met1, &format!("wl{row}"), patch, true);
            }
        }

        // ---- driver supplies: through the strap gap and out to the supply lines
        self.join_supplies(&mut layout, &bottoms, driver_x, [vss_x, vdd_x])?;

        let schematic = Schematic { ports: Decoder::ports(), devices: Vec::new(), instances };
        Ok(Cell { name: NAME.to_string(), layout, schematic })
    }

    /// Each supply of the driver column runs unbroken from below the first pair to above
    /// the last, and met1 straps below, in the strap gap and above tie it to its line.
    fn join_supplies(&self, layout: &mut Layout, bottoms: &[i64], driver_x: i64, lines: [i64; 2]) -> Result<(), String> {
        let drv = self.driver.layout.boundary;
        let first = bottoms[0];
        let last = bottoms[bottoms.len() - 1] + drv.height();
        let pitch = STRAP + GAP;
        let mut centres = vec![first - GAP - pitch / 2 - STRAP / 2, last + GAP + pitch / 2 + STRAP / 2];
        for pair in bottoms.windows(2) {
            if pair[1] - pair[0] > drv.height() {
                centres.push((pair[0] + drv.height() + pair[1]) / 2);
            }
        }
        let below = centres[0] - pitch / 2 - STRAP / 2 - 100;
        let above = centres[1] + pitch / 2 + STRAP / 2 + 100;
        for (side, (net, line)) in ["vss", "vdd"].iter().zip(lines).enumerate() {
            let pin = label(self.driver, net)?;
            let rect = pin.rect.transform(&Transform::translate(driver_x - drv.x0, -drv.y0));
            let (x0, x1) = (rect.x0, rect.x1);
            layout.add(pin.layer, Rect::new(x0, below, x1, above));
            for &centre in &centres {
                let y = centre + (2 * side as i64 - 1) * pitch / 2;
                let x = (x0 + x1) / 2;
                let reach = if pin.layer == Layer::Met1 { x1 } else { x + 160 };
                layout.add(Layer::Met1, Rect::new(line - SUPPLY / 2, y - STRAP / 2, reach, y + STRAP / 2));
                via1(layout, line, y);
                if pin.layer == Layer::Met2 {
                    via1(layout, x, y);
                }
            }
        }
        Ok(())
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

    /// A driver outline with the pins of the real one, and no devices.
    fn outline(supply: Layer) -> Cell {
        let mut layout = Layout::new(Rect::new(0, 0, 6000, 1810));
        for (net, y0) in [("pa0", 200), ("pa1", 700), ("pb", 1200)] {
            layout.label(Layer::Met1, net, Rect::new(0, y0, 400, y0 + 320), true);
        }
        layout.label(Layer::Met1, "wl0", Rect::new(5500, 335, 6000, 570), true);
        layout.label(Layer::Met1, "wl1", Rect::new(5500, 1240, 6000, 1475), true);
        layout.label(supply, "vss", Rect::new(1000, 0, 1600, 1810), true);
        layout.label(supply, "vdd", Rect::new(3000, 0, 3600, 1810), true);
        Cell { name: "row_driver".to_string(), layout, schematic: Schematic::default() }
    }

    fn parts() -> (Cell, Cell) {
        let lib = array::Array::bank16().build().unwrap();
        (logic::predecode2to4().build().unwrap(), lib.get(array::NAME).unwrap().clone())
    }

    #[test]
    fn word_lines_leave_at_the_array_pins() {
        let (pre, array) = parts();
        let driver = outline(Layer::Met2);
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
        for row in 0..ROWS {
            let lines = pair_lines(row / 2);
            let a = lines[row % 2].1;
            let b = lines[2].1 - 4;
            assert_eq!(4 * b + a, row, "row {row}");
        }
    }

    #[test]
    fn schematic_wires_the_predecoders_and_every_pair() {
        let (pre, array) = parts();
        let driver = outline(Layer::Met2);
        let cell = Decoder { predecoder: &pre, driver: &driver, array: &array }.build().unwrap();
        let instances = &cell.schematic.instances;
        assert_eq!(instances.len(), 2 + ROWS / 2);
        assert_eq!(instances[0].nets[..5], ["a0", "a0b", "a1", "a1b", "en"]);
        assert_eq!(instances[1].nets[..5], ["a2", "a2b", "a3", "a3b", "en"]);
        assert_eq!(instances[5].nets, ["pa2", "pa3", "pb1", "wl6", "wl7", "vdd", "vss"]);
        let labelled: Vec<&str> = cell.layout.labels.iter().filter(|l| l.port).map(|l| l.text.as_str()).collect();
        for port in Decoder::ports() {
            assert_eq!(labelled.iter().filter(|l| **l == port).count(), 1, "{port}");
        }
    }

    #[test]
    fn refuses_a_driver_of_the_wrong_height_or_pins() {
        let (pre, array) = parts();
        let mut driver = outline(Layer::Met2);
        driver.layout.boundary = Rect::new(0, 0, 6000, 1800);
        let error = Decoder { predecoder: &pre, driver: &driver, array: &array }.build().unwrap_err();
        assert!(error.contains("two rows"), "{error}");
        let mut driver = outline(Layer::Met2);
        driver.layout.labels.retain(|l| l.text != "pb");
        let error = Decoder { predecoder: &pre, driver: &driver, array: &array }.build().unwrap_err();
        assert!(error.contains("no pin pb"), "{error}");
        let mut driver = outline(Layer::Met2);
        driver.layout.labels.iter_mut().find(|l| l.text == "wl1").unwrap().rect = Rect::new(5500, 1200, 6000, 1435);
        let error = Decoder { predecoder: &pre, driver: &driver, array: &array }.build().unwrap_err();
        assert!(error.contains("wl1"), "{error}");
    }
}
