// ============================================================================
// cells/array.rs -- bit-cell array with dummy ring, straps and replica
// ============================================================================
//
// The body is a mosaic of cell6t with one ring of dummy cells and strap rows
// at the bottom, every `strap_interval` rows and at the top. With a replica,
// one replica column sits between the last live column and the right dummy
// column, and the replica rows sit above the top strap row. Replica rows
// cross the live columns with cells that have no bit-line contacts, because a
// replica row that shared the live bit lines would turn on a cell in every
// column on each access. They come above the strap, not next to a dummy row,
// because abutting rows share their bit-line contacts.

use crate::cell::{Cell, Layout, Library, Schematic, SubcktInstance};
use crate::cells::cell6t::{Cell6t, Variant};
use crate::geom::{Point, Rect, Transform};
use crate::prim::mosaic::{place, Mosaic, Site};
use crate::prim::strap::{self, Orientation, Slice, StrapRow};
use crate::tech::{self, Layer};

pub const NAME: &str = "array16x16";

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Array {
    pub name: String,
    pub cell: Cell6t,
    pub rows: usize,
    pub columns: usize,
    /// Replica rows, each with its own replica word line; zero leaves out the replica column too
    pub replica_rows: usize,
    pub strap_interval: usize,
}

/// The word line's met1 strap and the via that ties a dummy row's word line to vss,
/// in the cell's frame.
const WL_STRAP: (i64, i64) = (335, 570);
const WL_TIE_Y: i64 = 455;
const PIN_LENGTH: i64 = 500;

impl Array {
    pub fn bank16() -> Self {
        Array { name: NAME.to_string(), cell: Cell6t::default(), rows: 16, columns: 16, replica_rows: 4, strap_interval: 8 }
    }

    pub fn has_replica(&self) -> bool {
        self.replica_rows > 0
    }

    pub fn mosaic(&self) -> Mosaic {
        let f = self.cell.frame();
        Mosaic {
            tile: (f.width, f.height),
            rows: self.rows,
            columns: self.columns + usize::from(self.has_replica()),
            mirror: true,
            ring: true,
            strap: Some((strap::HEIGHT, self.strap_interval)),
        }
    }

    pub fn strap_row(&self) -> StrapRow {
        strap_row(&self.cell, self.mosaic().total_columns())
    }

    /// Outline width and height: the mosaic and the replica rows above it.
    pub fn size(&self) -> (i64, i64) {
        let (w, h) = self.mosaic().size();
        (w, h + self.replica_rows as i64 * self.cell.frame().height)
    }

    pub fn ports(&self) -> Vec<String> {
        let mut ports = Vec::new();
        for c in 0..self.columns {
            ports.push(format!("bl{c}"));
            ports.push(format!("blb{c}"));
        }
        if self.has_replica() {
            ports.push("rbl".to_string());
        }
        ports.extend((0..self.rows).map(|r| format!("wl{r}")));
        ports.extend((0..self.replica_rows).map(|i| format!("rwl{i}")));
        ports.extend(["vdd".to_string(), "vss".to_string()]);
        ports
    }

    /// Bit-line and complement nets of a mosaic column.
    fn column_nets(&self, column: usize) -> (String, String) {
        let last = self.mosaic().total_columns() - 1;
        if column == 0 || column == last {
            ("vdd".to_string(), "vdd".to_string())
        } else if self.has_replica() && column == last - 1 {
            ("rbl".to_string(), "vdd".to_string())
        } else {
            (format!("bl{}", column - 1), format!("blb{}", column - 1))
        }
    }

    fn is_live_column(&self, column: usize) -> bool {
        let last = self.mosaic().total_columns() - 1;
        column != 0 && column != last && !(self.has_replica() && column == last - 1)
    }

    /// Every placed cell: its row counted over the mosaic and the replica rows, column,
    /// transform, variant and nets in the order of its ports.
    pub fn placements(&self) -> Vec<Placement> {
        let m = self.mosaic();
        let f = self.cell.frame();
        let mut out = Vec::new();
        for slot in m.slots() {
            let (bl, blb) = self.column_nets(slot.column);
            let wl = match slot.site {
                Site::DummyRow | Site::Corner => "vss".to_string(),
                _ => format!("wl{}", slot.row - 1),
            };
            let replica_column = self.has_replica() && slot.column == m.total_columns() - 2;
            let variant = if replica_column && slot.site == Site::Body { Variant::OneOnBl } else { Variant::Plain };
            out.push(Placement {
                row: slot.row,
                column: slot.column,
                transform: slot.transform,
                flipped: slot.flipped,
                variant,
                nets: vec![bl, blb, wl, "vdd".to_string(), "vss".to_string()],
            });
        }
        let base = m.size().1;
        for i in 0..self.replica_rows {
            let row = m.total_rows() + i;
            let flipped = i % 2 == 1;
            for column in 0..m.total_columns() {
                let mirrored = column % 2 == 1;
                let origin = Point::new(column as i64 * f.width, base + i as i64 * f.height);
                let (bl, blb) = self.column_nets(column);
                let mut nets = vec![bl, blb, format!("rwl{i}"), "vdd".to_string(), "vss".to_string()];
                let variant = if self.is_live_column(column) {
                    // the access drains meet the next row's at the shared edge
                    let (bl_edge, blb_edge) = if flipped { (row, row + 1) } else { (row + 1, row) };
                    nets.push(format!("stub{bl_edge}_{column}_l"));
                    nets.push(format!("stub{blb_edge}_{column}_r"));
                    Variant::NoBitContacts
                } else if column == m.total_columns() - 2 {
                    Variant::ZeroOnBl
                } else {
                    Variant::Plain
                };
                let transform = place(origin, (f.width, f.height), flipped, mirrored);
                out.push(Placement { row, column, transform, flipped, variant, nets });
            }
        }
        out
    }

    pub fn build(&self) -> Result<Library, String> {
        let m = self.mosaic();
        m.validate()?;
        let f = self.cell.frame();
        let strap_row = self.strap_row();
        let strap_name = format!("{}_strap", self.name);
        let strap = strap_row.build(&strap_name)?;

        let mut lib = Library::default();
        let (width, height) = self.size();
        let mut layout = Layout::new(Rect::new(0, 0, width, height));
        let mut instances = Vec::new();
        for p in self.placements() {
            if lib.get(p.variant.name()).is_none() {
                lib.add(self.cell.build_variant(p.variant));
            }
            let name = format!("x{}_{}", p.row, p.column);
            layout.place(lib.get(p.variant.name()).unwrap(), &name, p.transform);
            instances.push(SubcktInstance { name, cell: p.variant.name().to_string(), nets: p.nets.clone() });

            // dummy row: its own word line to vss
            if p.nets[2] == "vss" {
                let via = Rect::centred(f.vss_x, WL_TIE_Y, tech::VIA1_SIZE.nm, tech::VIA1_SIZE.nm);
                layout.add(Layer::Via1, via.transform(&p.transform));
                layout.add(Layer::Met1, via.grow(tech::MET1_ENC_VIA1_END.nm, 60).transform(&p.transform));
            }
        }
        for (index, y) in m.strap_y().into_iter().enumerate() {
            layout.place(&strap, &format!("strap{index}"), Transform::translate(0, y));
            let (vss_bar, vdd_bar) = strap_row.bars();
            let at = Transform::translate(0, y);
            layout.label(Layer::Met1, "vss", vss_bar.transform(&at), true);
            layout.label(Layer::Met1, "vdd", vdd_bar.transform(&at), true);

            // bit lines of the dummy columns and the replica complement to vdd
            for column in 0..m.total_columns() {
                let (bl, blb) = self.column_nets(column);
                let slice = place(Point::new(column as i64 * f.width, y), (f.width, strap::HEIGHT), false, column % 2 == 1);
                for (net, x) in [(bl, f.bl_x), (blb, f.width - f.bl_x)] {
                    if net == "vdd" {
                        let via = Rect::centred(x, strap::VDD_ROW, tech::VIA1_SIZE.nm, tech::VIA1_SIZE.nm);
                        layout.add(Layer::Via1, via.transform(&slice));
                    }
                }
            }
        }
        lib.add(strap);

        // ---- pins: word lines at their left end, bit lines at their bottom end, where the
        // row and column periphery meet them; rc extraction puts each port at its label
        for p in self.placements().iter().filter(|p| p.column == 0) {
            let net = &p.nets[2];
            if net == "vss" {
                continue;
            }
            let row_strap = Rect::new(-145, WL_STRAP.0, f.width + 145, WL_STRAP.1).transform(&p.transform);
            layout.label(Layer::Met1, net, Rect::new(row_strap.x0, row_strap.y0, row_strap.x0 + PIN_LENGTH, row_strap.y1), true);
        }
        for column in 0..m.total_columns() {
            let (bl, blb) = self.column_nets(column);
            let slice = place(Point::new(column as i64 * f.width, 0), (f.width, f.height), false, column % 2 == 1);
            for (net, x) in [(bl, f.bl_x), (blb, f.width - f.bl_x)] {
                if net != "vdd" {
                    let line = Rect::new(x - 130, 0, x + 130, f.height).transform(&slice);
                    layout.label(Layer::Met2, &net, Rect::new(line.x0, 0, line.x1, PIN_LENGTH), true);
                }
            }
        }

        layout.boundary = lib_extent(&lib, &layout);
        layout.move_to_origin();
        let schematic = Schematic { ports: self.ports(), devices: Vec::new(), instances };
        lib.add(Cell { name: self.name.clone(), layout, schematic });
        Ok(lib)
    }
}

/// The strap row under `length` columns of the cell, its slices mirrored as the columns are.
pub fn strap_row(cell: &Cell6t, length: usize) -> StrapRow {
    let f = cell.frame();
    let w = f.width;
    StrapRow {
        pitch: w,
        length,
        mirrored: true,
        slice: Slice {
            nwell: (f.nwell_left, w - f.nwell_left),
            // out to the slice edge, so that neighbouring slices share one tap and one implant
            ptaps: vec![(0, f.nmos_inner), (w - f.nmos_inner, w)],
            ntaps: vec![(f.nwell_left + 485, w - f.nwell_left - 485)],
            vss_lines: vec![f.vss_x, w - f.vss_x],
            vdd_lines: vec![f.vdd_x, w - f.vdd_x],
            through: vec![f.bl_x, w - f.bl_x],
        },
        supplies: ("vss".to_string(), "vdd".to_string()),
        orientation: Orientation::Horizontal,
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Placement {
    pub row: usize,
    pub column: usize,
    pub transform: Transform,
    pub flipped: bool,
    pub variant: Variant,
    pub nets: Vec<String>,
}

impl Array {
    /// Every device of the array with the nets of the array, for the netlist checks.
    pub fn flat_devices(&self) -> Vec<(String, crate::cell::Mos)> {
        let mut out = Vec::new();
        for p in self.placements() {
            let schematic = self.cell.schematic_of(p.variant);
            let net = |port: &str| -> String {
                match schematic.ports.iter().position(|q| q == port) {
                    Some(i) => p.nets[i].clone(),
                    None => format!("x{}_{}/{port}", p.row, p.column),
                }
            };
            for device in schematic.devices {
                let mut d = device.clone();
                d.drain = net(&device.drain);
                d.gate = net(&device.gate);
                d.source = net(&device.source);
                d.body = net(&device.body);
                out.push((format!("x{}_{}", p.row, p.column), d));
            }
        }
        out
    }
}

impl Array {
    /// The tap rules of the full deck on the drawn array, a failure naming its tile.
    pub fn check_taps(&self, lib: &Library) -> Result<(), String> {
        let f = self.cell.frame();
        let top = lib.get(&self.name).ok_or_else(|| format!("{} is not built", self.name))?;
        let placements = self.placements();

        // the top was moved to the origin after its cells were placed
        let first = &placements[0];
        let placed = top.layout.instances.iter().find(|i| i.name == format!("x{}_{}", first.row, first.column));
        let placed = placed.ok_or_else(|| format!("{} holds no tile x{}_{}", self.name, first.row, first.column))?;
        let shift = Transform::translate(
            placed.transform.offset.x - first.transform.offset.x,
            placed.transform.offset.y - first.transform.offset.y,
        );

        let name_of = |rect: &Rect| {
            let centre = rect.centre();
            placements
                .iter()
                .find(|p| {
                    let outline = Rect::new(0, 0, f.width, f.height).transform(&p.transform).transform(&shift);
                    outline.x0 <= centre.x && centre.x <= outline.x1 && outline.y0 <= centre.y && centre.y <= outline.y1
                })
                .map(|p| format!(" in tile x{}_{} ({})", p.row, p.column, p.variant.name()))
                .unwrap_or_else(|| " outside every tile".to_string())
        };
        crate::prim::mosaic::check_taps_named(&lib.flatten(&self.name), name_of)
    }
}

/// Bounding box of the top's own shapes and its placed cells' shapes.
fn lib_extent(lib: &Library, layout: &Layout) -> Rect {
    let mut extent = layout.boundary;
    for shape in &layout.shapes {
        extent = extent.union(&shape.rect);
    }
    for inst in &layout.instances {
        let cell = lib.get(&inst.cell).expect("placed cell is in the library");
        for shape in lib.flatten(&cell.name) {
            if shape.layer != Layer::Boundary {
                extent = extent.union(&shape.rect.transform(&inst.transform));
            }
        }
    }
    extent
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::prim::mosaic::check_taps;

    fn access(devices: &[(String, crate::cell::Mos)]) -> Vec<&crate::cell::Mos> {
        devices.iter().map(|(_, d)| d).filter(|d| d.name == "N3" || d.name == "N4").collect()
    }

    #[test]
    fn every_live_bit_line_holds_eighteen_drains() {
        let array = Array::bank16();
        let devices = array.flat_devices();
        let access = access(&devices);
        for c in 0..16 {
            for net in [format!("bl{c}"), format!("blb{c}")] {
                let drains = access.iter().filter(|d| d.drain == net).count();
                assert_eq!(drains, 18, "{net}");
            }
        }
        // the replica bit line: 16 live rows, 2 dummy rows and the replica rows
        assert_eq!(access.iter().filter(|d| d.drain == "rbl").count(), 18 + array.replica_rows);
    }

    #[test]
    fn every_word_line_gates_two_access_devices_a_column() {
        let array = Array::bank16();
        let devices = array.flat_devices();
        let access = access(&devices);
        let columns = array.mosaic().total_columns();
        assert_eq!(columns, 19);
        for net in (0..16).map(|r| format!("wl{r}")).chain((0..4).map(|i| format!("rwl{i}"))) {
            assert_eq!(access.iter().filter(|d| d.gate == net).count(), 2 * columns, "{net}");
            // and nothing else
            assert!(devices.iter().all(|(_, d)| d.gate == net || ![&d.drain, &d.source, &d.body].contains(&&net)), "{net}");
        }
    }

    #[test]
    fn no_live_line_touches_a_supply() {
        let array = Array::bank16();
        for (inst, d) in array.flat_devices() {
            let live = |net: &str| net.starts_with("wl") || net.starts_with("bl") || net.starts_with("rwl") || net == "rbl";
            if d.name == "N3" || d.name == "N4" {
                assert!(!live(&d.source) && !live(&d.body), "{inst} {d:?}");
            } else {
                assert!([&d.drain, &d.gate, &d.source, &d.body].iter().all(|n| !live(n)), "{inst} {d:?}");
            }
        }
        // the dummy rows and columns carry the ties, the live ones none
        for p in array.placements() {
            let live_row = p.row >= 1 && p.row <= 16;
            assert_eq!(live_row || p.row > 17, p.nets[2] != "vss", "row {}", p.row);
            let live_column = p.column >= 1 && p.column <= 16;
            if live_column {
                assert!(p.nets[0] != "vdd" && p.nets[1] != "vdd", "column {}", p.column);
            }
        }
    }

    #[test]
    fn no_replica_access_touches_a_live_bit_line() {
        let array = Array::bank16();
        let devices = array.flat_devices();
        let replica: Vec<&crate::cell::Mos> = access(&devices).into_iter().filter(|d| d.gate.starts_with("rwl")).collect();
        assert_eq!(replica.len(), 4 * 38);
        for d in &replica {
            assert!(!d.drain.starts_with("bl"), "{d:?}");
        }
        // each replica word line discharges the replica bit line through exactly one cell
        for i in 0..4 {
            let on_rbl = replica.iter().filter(|d| d.gate == format!("rwl{i}") && d.drain == "rbl").count();
            assert_eq!(on_rbl, 1, "rwl{i}");
        }
    }

    #[test]
    fn replica_cells_hold_their_states() {
        let array = Array::bank16();
        for p in array.placements() {
            match p.variant {
                Variant::OneOnBl => assert!(p.nets[0] == "rbl" && p.nets[2].starts_with("wl"), "{p:?}"),
                Variant::ZeroOnBl => assert!(p.nets[0] == "rbl" && p.nets[2].starts_with("rwl"), "{p:?}"),
                Variant::NoBitContacts => assert!(p.nets[2].starts_with("rwl"), "{p:?}"),
                Variant::Plain => {}
            }
        }
    }

    #[test]
    fn size_is_mosaic_and_replica_rows() {
        let array = Array::bank16();
        let f = array.cell.frame();
        let (w, h) = array.size();
        assert_eq!(w, 19 * f.width);
        assert_eq!(h, (18 + 4) * f.height + 3 * strap::HEIGHT);
        let lib = array.build().unwrap();
        let top = lib.get(NAME).unwrap();
        // the outline grows only by what the edge cells draw past their own outlines
        let b = top.layout.boundary;
        assert!(b.width() - w <= 2 * 200 && b.height() - h <= 2 * 200, "{b:?}");
    }

    #[test]
    fn every_diffusion_reaches_a_tap() {
        let array = Array::bank16();
        let lib = array.build().unwrap();
        array.check_taps(&lib).unwrap();
    }

    #[test]
    fn taps_missing_from_the_middle_fail() {
        // without the middle strap the rows around it lie beyond LU.2 in a 40-row array
        let array = Array { rows: 40, strap_interval: 40, replica_rows: 0, ..Array::bank16() };
        let lib = array.build().unwrap();
        let err = array.check_taps(&lib).unwrap_err();
        assert!(err.contains("LU.2") && err.contains("in tile x") && err.contains("(cell6t)"), "{err}");
        let array = Array { rows: 24, strap_interval: 12, replica_rows: 0, ..Array::bank16() };
        let lib = array.build().unwrap();
        check_taps(&lib.flatten(NAME)).unwrap();
    }

    #[test]
    fn every_shape_is_on_grid() {
        let lib = Array::bank16().build().unwrap();
        for shape in lib.flatten(NAME) {
            assert!(shape.rect.on_grid(), "{shape:?}");
        }
    }
}
