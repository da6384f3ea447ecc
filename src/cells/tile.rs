// ============================================================================
// cells/tile.rs -- one bit cell with its strap, for the cell benches
// ============================================================================
//
// The schematic is flat, so a bench reaches the storage nodes as xdut.q and
// xdut.qb. Both nodes are brought up to met1 and labelled in this top cell,
// because under a layout fault only nets labelled here keep their names.

use crate::cell::{Cell, Layout, Schematic};
use crate::cells::cell6t::{Cell6t, NAME as CELL6T};
use crate::cells::array::strap_row;
use crate::geom::{Rect, Transform};
use crate::tech::Layer;

pub const NAME: &str = "cell6t_tile";

pub fn tile(bit: &Cell, strap: &Cell) -> Cell {
    assert_eq!(bit.name, CELL6T);
    let cell = Cell6t::default();
    tile_of(&cell, bit, strap)
}

pub fn tile_of(sizes: &Cell6t, bit: &Cell, strap: &Cell) -> Cell {
    let f = sizes.frame();
    let strap_height = crate::prim::strap::HEIGHT;

    // everything in the bit cell's frame first, then shifted to a zero origin
    let mut extent = Rect::new(0, 0, f.width, f.height + strap_height);
    for shape in bit.layout.shapes.iter() {
        extent = extent.union(&shape.rect);
    }
    let strap_at = Transform::translate(0, f.height);
    for shape in strap.layout.shapes.iter() {
        extent = extent.union(&shape.rect.transform(&strap_at));
    }
    let (dx, dy) = (-extent.x0, -extent.y0);
    let shift = |r: Rect| Rect::new(r.x0 + dx, r.y0 + dy, r.x1 + dx, r.y1 + dy);

    let mut layout = Layout::new(shift(extent));
    layout.place(bit, "bit", Transform::translate(dx, dy));
    layout.place(strap, "strap", Transform::translate(dx, dy + f.height));

    // ---- storage nodes up to met1
    let turn = Transform::half_turn_about_doubled(f.width, f.height);
    let (gx, _) = f.gate_contact;
    let q_li = Rect::new(gx, 800, gx + 170, 1000);
    let q_mcon = Rect::new(gx, 830, gx + 170, 1000);
    let q_pad = Rect::new(gx - 60, 740, gx + 230, 1030);
    for (node, li, mcon, pad) in [
        ("q", q_li, q_mcon, q_pad),
        ("qb", q_li.transform(&turn), q_mcon.transform(&turn), q_pad.transform(&turn)),
    ] {
        layout.add(Layer::Li, shift(li));
        layout.add(Layer::Mcon, shift(mcon));
        layout.add(Layer::Met1, shift(pad));
        layout.label(Layer::Met1, node, shift(pad), false);
    }

    // ---- ports
    let top = f.height;
    let bl_line = Rect::new(f.bl_x - 130, -160, f.bl_x + 130, top + 160);
    layout.label(Layer::Met2, "bl", shift(bl_line), true);
    layout.label(Layer::Met2, "blb", shift(bl_line.transform(&turn)), true);
    layout.label(Layer::Met1, "wl", shift(Rect::new(-145, 335, f.width + 145, 570)), true);
    let (vss_bar, vdd_bar) = strap_row(sizes, 1).bars();
    let (vss_bar, vdd_bar) = (vss_bar.transform(&strap_at), vdd_bar.transform(&strap_at));
    layout.label(Layer::Met1, "vdd", shift(vdd_bar), true);
    layout.label(Layer::Met1, "vss", shift(vss_bar), true);

    let schematic = Schematic {
        ports: bit.schematic.ports.clone(),
        devices: bit.schematic.devices.clone(),
        instances: Vec::new(),
    };
    Cell { name: NAME.to_string(), layout, schematic }
}
