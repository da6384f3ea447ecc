// ============================================================================
// prim/mod.rs -- layout primitives and their shared checks
// ============================================================================

pub mod mirror;
pub mod mos;
pub mod mosaic;
pub mod pair;
pub mod params;
pub mod row;
pub mod strap;
pub mod tapring;

pub use mirror::Mirror;
pub use mos::Mos;
pub use mosaic::{Mosaic, Site, Slot};
pub use pair::{MatchedPair, Pattern};
pub use row::{Finger, GateSides};
pub use strap::{Orientation, StrapRow};
pub use tapring::{Side, TapKind, TapRing};

use crate::cell::{Cell, Layout, Mos as Device, MosKind, Schematic};
use crate::geom::Rect;
use crate::tech::{self, Layer, Rule};

// ----------------------------------------------------------------------------
// Parameter checks
// ----------------------------------------------------------------------------

fn at_least(what: &str, nm: i64, rule: Rule) -> Result<(), String> {
    if nm < rule.nm {
        return Err(format!("{what} of {nm} nm is under the {} nm of {}", rule.nm, rule.name));
    }
    Ok(())
}

fn on_grid(what: &str, nm: i64) -> Result<(), String> {
    if nm % tech::GRID != 0 {
        return Err(format!("{what} of {nm} nm is off the {} nm manufacturing grid", tech::GRID));
    }
    Ok(())
}

/// A transistor finger that the kit's logic rules allow.
pub fn check_device(width: i64, length: i64) -> Result<(), String> {
    at_least("width", width, tech::MOS_DIFF_WIDTH)?;
    at_least("length", length, tech::POLY_WIDTH)?;
    on_grid("width", width)?;
    on_grid("length", length)
}

/// A licon count that fits across a finger of `width`.
pub fn check_contacts(width: i64, contacts: Option<usize>) -> Result<(), String> {
    let room = row::Row::contacts_that_fit(width);
    match contacts {
        Some(0) => Err("a source/drain column needs at least one contact (licon.16)".to_string()),
        Some(count) if count > room => Err(format!(
            "{count} contacts do not fit across a {width} nm finger, which holds {room} ({} and {})",
            tech::DIFF_ENC_LICON.name,
            tech::LICON_SPACE.name
        )),
        _ => Ok(()),
    }
}

pub fn kind_name(kind: MosKind) -> &'static str {
    match kind {
        MosKind::Nfet => "nfet",
        MosKind::Pfet => "pfet",
    }
}

// ----------------------------------------------------------------------------
// Drawing helpers
// ----------------------------------------------------------------------------

/// A via1 centred on (x, y); the met1 and met2 around it are drawn by the caller.
pub fn via1(layout: &mut Layout, x: i64, y: i64) {
    layout.add(Layer::Via1, Rect::centred(x, y, tech::VIA1_SIZE.nm, tech::VIA1_SIZE.nm));
}

/// A met2 track centred on y from x0 to x1, the ends reaching past the end vias.
pub fn track(layout: &mut Layout, y: i64, x0: i64, x1: i64) -> Rect {
    let rect = Rect::new(x0 - row::VIA_END, y - row::STRIPE / 2, x1 + row::VIA_END, y + row::STRIPE / 2);
    layout.add(Layer::Met2, rect);
    rect
}

/// A vertical met1 connector centred on x from y0 to y1, the ends reaching past the end vias.
pub fn connector(layout: &mut Layout, x: i64, y0: i64, y1: i64) -> Rect {
    let rect = Rect::new(x - row::STRIPE / 2, y0.min(y1) - row::VIA_END, x + row::STRIPE / 2, y0.max(y1) + row::VIA_END);
    layout.add(Layer::Met1, rect);
    rect
}

/// li from a row's end column out to `edge`, ending in a contacted met1 pad there. The pad's
/// outer edge lies on `edge`, and `toward` is -1 for a tie leaving to the left, +1 to the right.
pub fn tie(layout: &mut Layout, column_x: i64, y: i64, edge: i64, toward: i64) -> Rect {
    let mcon = tech::MCON_SIZE.nm;
    let pad_width = mcon + 2 * tech::MET1_ENC_MCON_END.nm;
    let pad_centre = edge - toward * pad_width / 2;
    layout.add(Layer::Li, Rect::new(column_x, y - 85, edge, y + 85));
    layout.add(Layer::Mcon, Rect::centred(pad_centre, y, mcon, mcon));
    let pad = Rect::centred(pad_centre, y, pad_width, pad_width);
    layout.add(Layer::Met1, pad);
    pad
}

/// li that joins the dummies' gate pads to the end columns beside them, in the row's frame.
/// At each end one bar runs from the outermost column across every dummy pad, so the columns
/// between dummies are joined too, and it covers the pads from their lower edge, so that no
/// notch narrower than li.3 is left between a pad and a column.
pub fn dummy_gates(out: &mut Vec<Rect>, drawn: &row::Drawn, dummies: usize, width: i64) {
    if dummies == 0 {
        return;
    }
    let fingers = drawn.finger_x.len();
    let pad_bottom = width + row::GATE_CONTACT - tech::LI_ENC_LICON_END.nm;
    let contact_top = width + row::GATE_CONTACT + tech::LICON_SIZE.nm;
    let ends = [
        (drawn.column_x[0], drawn.finger_x[dummies - 1], 0..dummies),
        (drawn.column_x[fingers], drawn.finger_x[fingers - dummies], fingers - dummies + 1..fingers + 1),
    ];
    for (outer, inner_pad, columns) in ends {
        out.push(Rect::new(outer.min(inner_pad) - 85, pad_bottom, outer.max(inner_pad) + 85, contact_top));
        for column in columns {
            let x = drawn.column_x[column];
            out.push(Rect::new(x - 85, drawn.stripe.0.max(0), x + 85, contact_top));
        }
    }
}

/// The finished cell: pins labelled, the outline around every shape and moved to the origin.
pub fn finish(name: String, mut layout: Layout, pins: &[(&str, Layer, Rect)], ports: &[&str], devices: Vec<Device>) -> Cell {
    for (net, layer, rect) in pins {
        layout.label(*layer, net, *rect, true);
    }
    layout.boundary = extent(&layout);
    layout.move_to_origin();
    let schematic = Schematic { ports: ports.iter().map(|s| s.to_string()).collect(), devices, instances: Vec::new() };
    Cell { name, layout, schematic }
}

/// Bounding box of every shape of a layout.
pub fn extent(layout: &Layout) -> Rect {
    layout.shapes.iter().map(|s| s.rect).reduce(|a, b| a.union(&b)).expect("layout has shapes")
}

/// Adds shapes drawn in a row's frame, moved by `place`.
pub fn add_all(layout: &mut Layout, shapes: &[(Layer, Rect)], place: &crate::geom::Transform) {
    for (layer, rect) in shapes {
        layout.add(*layer, rect.transform(place));
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::prim::row::{Finger, GateSides};

    fn drawn(dummies: usize) -> row::Drawn {
        let fingers = 2 + 2 * dummies;
        let mut columns = vec!["b".to_string(); dummies];
        columns.extend(["d", "s", "d"].iter().map(|s| s.to_string()));
        columns.extend(vec!["b".to_string(); dummies]);
        let row = Finger::new(MosKind::Nfet, 1500, 150).row(columns, vec!["g".to_string(); fingers], GateSides::Top);
        row.draw(2).unwrap()
    }

    #[test]
    fn dummy_bar_joins_every_body_column_and_pad() {
        for dummies in [1, 2, 3] {
            let drawn = drawn(dummies);
            let mut li = Vec::new();
            dummy_gates(&mut li, &drawn, dummies, 1500);
            let bars: Vec<&Rect> = li.iter().filter(|r| r.y0 > 1500).collect();
            assert_eq!(bars.len(), 2);
            let fingers = drawn.finger_x.len();
            let body_columns = (0..dummies).chain(fingers - dummies + 1..=fingers);
            for column in body_columns {
                let x = drawn.column_x[column];
                assert!(bars.iter().any(|b| b.x0 <= x - 85 && b.x1 >= x + 85), "column {column} of {dummies} dummies");
            }
            for finger in (0..dummies).chain(fingers - dummies..fingers) {
                let x = drawn.finger_x[finger];
                assert!(bars.iter().any(|b| b.x0 <= x - 85 && b.x1 >= x + 85), "pad {finger} of {dummies} dummies");
            }
            // the first device column stays clear of the bar
            let x = drawn.column_x[dummies];
            assert!(bars.iter().all(|b| b.x1 + 170 <= x + 85 || b.x0 >= x + 85 + 170 || b.y0 >= 1500 + 170));
        }
        let mut li = Vec::new();
        dummy_gates(&mut li, &drawn(0), 0, 1500);
        assert!(li.is_empty());
    }
}

