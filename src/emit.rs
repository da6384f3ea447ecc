// ============================================================================
// emit.rs -- GDS through gds21, LEF through lef21, and SPICE text
// ============================================================================

use crate::cell::{Cell, Library, PinDirection, PinUse, Shape};
use crate::geom::Rect;
use gds21::{
    GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef,
    GdsTextElem, GdsUnits,
};
use lef21::{
    LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};
use rust_decimal::Decimal;
use std::fmt::Write as _;

// ----------------------------------------------------------------------------
// GDS
// ----------------------------------------------------------------------------

/// A GDS library holding the cell and every cell below it.
pub fn gds(lib: &Library, top: &str) -> GdsLibrary {
    let mut out = GdsLibrary::new(top);
    out.units = GdsUnits::new(1e-3, 1e-9);
    out.dates = epoch();
    for cell in lib.closure(top) {
        out.structs.push(gds_struct(cell, cell.name == top));
    }
    out
}

/// Labels are written for the top cell only, so that a cell placed inside another adds no
/// second name to a net that the top cell labels.
fn gds_struct(cell: &Cell, top: bool) -> GdsStruct {
    let mut st = GdsStruct::new(cell.name.clone());
    st.dates = epoch();
    for shape in &cell.layout.shapes {
        let (layer, datatype) = shape.layer.gds();
        st.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer,
            datatype,
            xy: closed_ring(&shape.rect),
            ..Default::default()
        }));
    }
    for label in cell.layout.labels.iter().filter(|_| top) {
        let (layer, texttype) = label
            .layer
            .label_gds()
            .unwrap_or_else(|| panic!("label {} on {:?}, which takes no labels", label.text, label.layer));
        let c = label.rect.centre();
        st.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer,
            texttype,
            xy: GdsPoint::new(c.x as i32, c.y as i32),
            ..Default::default()
        }));
    }
    for inst in &cell.layout.instances {
        let t = inst.transform;
        let strans = if t.mirror_x || t.quarter_turns % 4 != 0 {
            Some(GdsStrans {
                reflected: t.mirror_x,
                abs_mag: false,
                abs_angle: false,
                mag: None,
                angle: Some(90.0 * f64::from(t.quarter_turns % 4)),
            })
        } else {
            None
        };
        st.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: inst.cell.clone(),
            xy: GdsPoint::new(t.offset.x as i32, t.offset.y as i32),
            strans,
            ..Default::default()
        }));
    }
    st
}

/// gds21 dates a library at the time of writing by default. Every record is dated at the
/// Unix epoch instead, so that a rebuild writes the same bytes.
fn epoch() -> GdsDateTimes {
    let start = GdsDateTime { year: 70, month: 1, day: 1, hour: 0, minute: 0, second: 0 };
    GdsDateTimes { modified: start.clone(), accessed: start }
}

fn closed_ring(r: &Rect) -> Vec<GdsPoint> {
    let (x0, y0, x1, y1) = (r.x0 as i32, r.y0 as i32, r.x1 as i32, r.y1 as i32);
    GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)])
}

// ----------------------------------------------------------------------------
// LEF
// ----------------------------------------------------------------------------

fn um(nm: i64) -> Decimal {
    Decimal::new(nm, 3).normalize()
}

fn lef_rect(r: &Rect, origin: (i64, i64)) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(um(r.x0 - origin.0), um(r.y0 - origin.1)),
        LefPoint::new(um(r.x1 - origin.0), um(r.y1 - origin.1)),
    ))
}

fn by_layer(shapes: &[Shape], origin: (i64, i64)) -> Vec<LefLayerGeometries> {
    let mut layers: Vec<LefLayerGeometries> = Vec::new();
    for shape in shapes {
        let name = match shape.layer.lef_name() {
            Some(name) => name,
            None => continue,
        };
        let geometry = lef_rect(&shape.rect, origin);
        match layers.iter_mut().find(|l| l.layer_name == name) {
            Some(l) => l.geometries.push(geometry),
            None => layers.push(LefLayerGeometries {
                layer_name: name.to_string(),
                geometries: vec![geometry],
                ..Default::default()
            }),
        }
    }
    layers
}

/// The abstract of a cell: pins from its port labels, and every other piece of
/// routing metal, flattened, as an obstruction.
pub fn lef(lib: &Library, top: &str) -> LefLibrary {
    let cell = lib.get(top).unwrap_or_else(|| panic!("cell {top} is not in the library"));
    let bbox = cell.layout.boundary;
    let origin = (bbox.x0, bbox.y0);
    let flat = lib.flatten(top);
    let abs = crate::cell::abstract_of(cell, &flat);

    let mut mac = LefMacro::new(top);
    mac.class = Some(LefMacroClass::Block { tp: None });
    mac.foreign = Some(LefForeign { cell_name: top.to_string(), pt: None, orient: None });
    mac.origin = Some(LefPoint::new(um(0), um(0)));
    mac.size = Some((um(abs.size.0), um(abs.size.1)));
    for pin in &abs.pins {
        mac.pins.push(LefPin {
            name: pin.name.clone(),
            direction: Some(match pin.direction {
                PinDirection::Input => LefPinDirection::Input,
                PinDirection::Inout => LefPinDirection::Inout,
            }),
            use_: Some(match pin.usage {
                PinUse::Signal => LefPinUse::Signal,
                PinUse::Power => LefPinUse::Power,
                PinUse::Ground => LefPinUse::Ground,
            }),
            ports: vec![LefPort { class: None, layers: by_layer(&pin.shapes, origin) }],
            ..Default::default()
        });
    }
    mac.obs = by_layer(&abs.obstructions, origin);

    let mut out = LefLibrary::new();
    out.version = Some(Decimal::new(58, 1));
    out.macros.push(mac);
    out
}

/// LEF text of a cell. lef21 3.0.0-pre.2 writes `MACRO name ;`, which its own
/// reader and other LEF readers refuse, so the semicolon is dropped here.
pub fn lef_text(lib: &Library, top: &str) -> Result<String, String> {
    let text = lef(lib, top).to_string().map_err(|e| format!("LEF of {top}: {e:?}"))?;
    let mut out = String::with_capacity(text.len());
    for line in text.lines() {
        let trimmed = line.trim_end();
        match trimmed.strip_prefix("MACRO ").and_then(|rest| rest.strip_suffix(" ;")) {
            Some(name) => out.push_str(&format!("MACRO {}", name.trim())),
            None => out.push_str(trimmed),
        }
        out.push('\n');
    }
    Ok(out)
}

// ----------------------------------------------------------------------------
// SPICE
// ----------------------------------------------------------------------------

/// Device sizes in um, as the kit's models take them.
fn um_text(nm: i64) -> String {
    um(nm).to_string()
}

pub fn spice(lib: &Library, top: &str) -> String {
    let mut out = String::new();
    writeln!(out, "* {top}.spice -- generated by sirlay build; edit the Rust source, not this file").unwrap();
    for cell in lib.closure(top) {
        if cell.schematic.devices.is_empty() && cell.schematic.instances.is_empty() && cell.name != top {
            continue;
        }
        writeln!(out).unwrap();
        writeln!(out, ".subckt {} {}", cell.name, cell.schematic.ports.join(" ")).unwrap();
        for m in &cell.schematic.devices {
            writeln!(
                out,
                "X{} {} {} {} {} {} w={} l={}",
                m.name,
                m.drain,
                m.gate,
                m.source,
                m.body,
                m.kind.model(),
                um_text(m.width),
                um_text(m.length)
            )
            .unwrap();
        }
        for inst in &cell.schematic.instances {
            writeln!(out, "X{} {} {}", inst.name, inst.nets.join(" "), inst.cell).unwrap();
        }
        writeln!(out, ".ends {}", cell.name).unwrap();
    }
    out
}
