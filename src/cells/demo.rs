// ============================================================================
// cells/demo.rs -- demo cells that sign off each primitive
// ============================================================================

use crate::cell::{Cell, Layout, Library, MosKind, Schematic, SubcktInstance};
use crate::geom::Rect;
use crate::prim::{GateSides, MatchedPair, Mirror, Mos, Pattern, Side, TapKind, TapRing};
use crate::tech::Layer;

/// Gap between a primitive's drawn extent and its tap ring.
pub const ENCLOSURE: i64 = 300;

/// A primitive inside a tap ring, its ports labelled in the top cell and its body on the ring.
fn ringed(lib: &mut Library, name: &str, inner: Cell, kind: TapKind, supply: &str) -> Cell {
    let extent = crate::prim::extent(&inner.layout);
    let ring = TapRing::new(kind, extent, ENCLOSURE, &[], supply).expect("demo ring").build();
    let ring_inner = extent.grow(ENCLOSURE, ENCLOSURE);

    let mut layout = Layout::default();
    layout.place(&inner, "dut", Default::default());
    layout.place(&ring, "ring", Default::default());

    // body ties of the dummies reach across to the ring in li
    for label in inner.layout.labels.iter().filter(|l| l.port && l.text == "b") {
        let y = label.rect.centre().y;
        let (from, to) = if label.rect.x0 <= extent.x0 {
            (ring_inner.x0 - 200, label.rect.x1 - 100)
        } else {
            (label.rect.x0 + 100, ring_inner.x1 + 200)
        };
        layout.add(Layer::Li, Rect::new(from, y - 85, to, y + 85));
    }

    for label in inner.layout.labels.iter().filter(|l| l.port && l.text != "b") {
        layout.label(label.layer, &label.text, label.rect, true);
    }
    for label in ring.layout.labels.iter().filter(|l| l.port) {
        layout.label(label.layer, supply, label.rect, true);
    }
    let well = crate::tech::NWELL_ENC_NTAP.nm;
    layout.boundary = match kind {
        TapKind::Well => ring.layout.boundary.grow(well, well),
        TapKind::Substrate => ring.layout.boundary.grow(crate::tech::IMPLANT_ENC_DIFF.nm, crate::tech::IMPLANT_ENC_DIFF.nm),
    };
    layout.move_to_origin();

    let mut ports: Vec<String> = inner.schematic.ports.iter().filter(|p| *p != "b").cloned().collect();
    ports.push(supply.to_string());
    let instance_nets = inner.schematic.ports.iter().map(|p| if p == "b" { supply.to_string() } else { p.clone() }).collect();
    let schematic = Schematic {
        ports,
        devices: Vec::new(),
        instances: vec![SubcktInstance { name: "dut".to_string(), cell: inner.name.clone(), nets: instance_nets }],
    };
    lib.add(inner);
    lib.add(ring);
    Cell { name: name.to_string(), layout, schematic }
}

/// Further sizes and options of the transistor primitives, each in its tap ring, so that the
/// parameter space offered is drawn and checked beyond the four demo cells: the other pattern,
/// pfets, several dummies and none, a narrow finger with stripes reaching below it, and a
/// long single finger contacted on both sides. Every size sits inside one of the kit's model bins.
fn variants() -> Vec<(&'static str, Cell, TapKind, &'static str)> {
    let mut narrow = Mos::new(MosKind::Nfet, 450, 150, 3, GateSides::Top).expect("variant");
    narrow.finger.contacts = Some(1);
    let mut pfet = Mos::new(MosKind::Pfet, 800, 450, 2, GateSides::Top).expect("variant");
    pfet.finger.contacts = Some(2);
    let pair = |kind, w, l, pattern, dummies| MatchedPair::new(kind, w, l, pattern, dummies).expect("variant").build();
    let substrate = (TapKind::Substrate, "vss");
    let well = (TapKind::Well, "vdd");
    let cells = [
        ("var_pair_abba", pair(MosKind::Nfet, 1500, 450, Pattern::Interdigitated, 1), substrate),
        ("var_pair_pfet", pair(MosKind::Pfet, 2500, 350, Pattern::CommonCentroid, 2), well),
        ("var_pair_bare", pair(MosKind::Nfet, 700, 150, Pattern::CommonCentroid, 0), substrate),
        ("var_mirror_pfet", Mirror::new(MosKind::Pfet, 1500, 900, 2, 3, 2).expect("variant").build(), well),
        ("var_mirror_narrow", Mirror::new(MosKind::Nfet, 450, 150, 1, 2, 1).expect("variant").build(), substrate),
        ("var_mos_narrow", narrow.build(), substrate),
        ("var_mos_long", Mos::new(MosKind::Nfet, 4800, 1800, 1, GateSides::Both).expect("variant").build(), substrate),
        ("var_mos_pfet", pfet.build(), well),
    ];
    cells.into_iter().map(|(name, cell, (kind, supply))| (name, cell, kind, supply)).collect()
}

/// The demo cells and the cells below them, with the names of the demo cells.
pub fn signed_off() -> (Library, Vec<String>) {
    let mut lib = Library::default();
    let mut tops = Vec::new();

    let pair = MatchedPair::new(MosKind::Nfet, 1500, 450, Pattern::CommonCentroid, 1).expect("demo pair");
    let cell = ringed(&mut lib, "demo_pair", pair.build(), TapKind::Substrate, "vss");
    tops.push(cell.name.clone());
    lib.add(cell);

    let mirror = Mirror::new(MosKind::Nfet, 1500, 1500, 1, 4, 1).expect("demo mirror");
    let cell = ringed(&mut lib, "demo_mirror", mirror.build(), TapKind::Substrate, "vss");
    tops.push(cell.name.clone());
    lib.add(cell);

    let mos = Mos::new(MosKind::Pfet, 1500, 150, 4, GateSides::Both).expect("demo transistor");
    let cell = ringed(&mut lib, "demo_mos", mos.build(), TapKind::Well, "vdd");
    tops.push(cell.name.clone());
    lib.add(cell);

    for (name, inner, kind, supply) in variants() {
        let cell = ringed(&mut lib, name, inner, kind, supply);
        tops.push(cell.name.clone());
        lib.add(cell);
    }

    // Mosaic and StrapRow: 4 by 4 bit cells in their dummy ring, a strap row below and above
    let mosaic = super::array::Array {
        name: "demo_mosaic".to_string(),
        rows: 4,
        columns: 4,
        replica_rows: 0,
        strap_interval: 4,
        ..super::array::Array::bank16()
    };
    for cell in mosaic.build().expect("demo mosaic").cells.into_values() {
        lib.add(cell);
    }
    tops.push(mosaic.name.clone());

    let ring = TapRing::new(TapKind::Well, Rect::new(0, 0, 5000, 3000), 0, &[Side::Bottom], "vdd").expect("demo ring");
    let mut cell = ring.build();
    cell.name = "demo_tapring".to_string();
    let well = crate::tech::NWELL_ENC_NTAP.nm;
    cell.layout.boundary = cell.layout.boundary.grow(well, well);
    cell.layout.move_to_origin();
    tops.push(cell.name.clone());
    lib.add(cell);

    (lib, tops)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_demo_port_is_labelled_on_metal() {
        let (lib, tops) = signed_off();
        for top in &tops {
            let cell = lib.get(top).unwrap();
            for port in &cell.schematic.ports {
                assert!(
                    cell.layout.labels.iter().any(|l| l.port && &l.text == port && l.layer.is_routing()),
                    "{top}: port {port} has no label"
                );
            }
        }
    }

    #[test]
    fn demo_ring_is_one_labelled_net() {
        let (lib, _) = signed_off();
        let demo = lib.get("demo_tapring").unwrap();
        let found = crate::prim::tapring::tests::pieces(demo);
        assert_eq!((found.len(), found[0].1), (1, demo.layout.labels.len()));
    }

    #[test]
    fn every_shape_is_on_grid() {
        let (lib, tops) = signed_off();
        for top in &tops {
            for shape in lib.flatten(top) {
                assert!(shape.rect.on_grid(), "{top}: {shape:?}");
            }
        }
    }
}
