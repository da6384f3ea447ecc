// ============================================================================
// cells/mod.rs -- cells of the bank and the primitive demos
// ============================================================================

pub mod array;
pub mod cell6t;
pub mod column;
pub mod decoder;
pub mod demo;
pub mod logic;
pub mod row_driver;
pub mod sense_amp;
pub mod tile;

/// The strap row above the tile's cell
pub const STRAP: &str = "cell6t_strap";

use crate::cell::Library;
use crate::tech::Layer;

/// Every cell that sign-off or a bench names, with the cells below it.
pub fn signed_off() -> (Library, Vec<&'static str>) {
    let mut lib = Library::default();
    let bit = cell6t::Cell6t::default().build();
    let strap = array::strap_row(&cell6t::Cell6t::default(), 1).build(STRAP).expect("the tile's strap row draws");
    let tile = tile::tile(&bit, &strap);
    lib.add(bit);
    lib.add(strap);
    lib.add(tile);
    let array = array::Array::bank16().build().expect("the 16x16 array draws");
    for cell in array.cells.into_values() {
        lib.add(cell);
    }
    let mut tops = vec![tile::NAME, cell6t::NAME, array::NAME];
    for gate in logic::cells() {
        let cell = gate.build().unwrap_or_else(|e| panic!("{e}"));
        tops.push(logic::NAMES.iter().find(|n| **n == cell.name).expect("every gate is named"));
        lib.add(cell);
    }
    for cell in column::cells().unwrap_or_else(|e| panic!("{e}")) {
        tops.push([column::PRECHARGE, column::COLMUX, column::WRITE_DRIVER].into_iter().find(|n| *n == cell.name).expect("named"));
        lib.add(cell);
    }
    lib.add(sense_amp::build().unwrap_or_else(|e| panic!("{e}")));
    tops.push(sense_amp::NAME);
    lib.add(row_driver::RowDriver::default().build());
    tops.push(row_driver::NAME);
    let decoder = decoder::build(&lib).unwrap_or_else(|e| panic!("{e}"));
    lib.add(decoder);
    tops.push(decoder::NAME);
    (lib, tops)
}

/// Bounding box of every drawn shape but the outline.
pub fn extent(lib: &Library, name: &str) -> crate::geom::Rect {
    lib.flatten(name)
        .iter()
        .filter(|s| s.layer != Layer::Boundary)
        .map(|s| s.rect)
        .reduce(|a, b| a.union(&b))
        .expect("cell has no shapes")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::{abstract_of, MosKind};
    use crate::emit;
    use crate::tech::check_bin_edges;
    use crate::tech::tests::{kit_bins, CORNERS};
    use lef21::LefLibrary;

    #[test]
    fn array_obstructions_are_one_per_layer() {
        let (lib, _) = signed_off();
        let cell = lib.get(array::NAME).unwrap();
        let abs = abstract_of(cell, &lib.flatten(array::NAME));
        let layers: Vec<Layer> = abs.obstructions.iter().map(|s| s.layer).collect();
        assert_eq!(layers.len(), 3, "{layers:?}");
        let tile = lib.get(tile::NAME).unwrap();
        assert!(abstract_of(tile, &lib.flatten(tile::NAME)).obstructions.len() > 3);
    }

    // ------------------------------------------------------------------------
    // Views
    // ------------------------------------------------------------------------

    #[test]
    fn gds_is_the_same_on_every_build() {
        let (lib, tops) = signed_off();
        for top in tops {
            let bytes = |pass: u32| {
                let path = std::env::temp_dir().join(format!("sirlay-{}-{pass}-{top}.gds", std::process::id()));
                emit::gds(&lib, top).save(&path).unwrap();
                let bytes = std::fs::read(&path).unwrap();
                std::fs::remove_file(&path).unwrap();
                bytes
            };
            let first = bytes(1);
            std::thread::sleep(std::time::Duration::from_millis(1100));
            assert!(first == bytes(2), "{top} differs between two builds");
        }
    }

    #[test]
    fn lef_reads_back() {
        let (lib, tops) = signed_off();
        for top in tops {
            let text = emit::lef_text(&lib, top).unwrap();
            assert!(text.lines().any(|l| l == format!("MACRO {top}")), "{text}");
            let path = std::env::temp_dir().join(format!("sirlay-{}-{top}.lef", std::process::id()));
            std::fs::write(&path, &text).unwrap();
            let back = LefLibrary::open(&path).unwrap_or_else(|e| panic!("{top}: {e:?}"));
            std::fs::remove_file(&path).unwrap();
            assert_eq!(back.macros[0].name, top);
        }
    }

    // ------------------------------------------------------------------------
    // Model bins
    // ------------------------------------------------------------------------

    /// Every device of every signed-off cell on a bin edge, as (cell, message)
    fn bin_edge_failures() -> Vec<(String, String)> {
        let mut tables = Vec::new();
        for corner in CORNERS {
            for kind in [MosKind::Nfet, MosKind::Pfet] {
                tables.push((corner, kind, kit_bins(kind.model(), corner)));
            }
        }

        let (cells, _) = signed_off();
        let (demos, _) = demo::signed_off();
        let mut failures = Vec::new();
        for cell in cells.cells.values().chain(demos.cells.values()) {
            for mos in &cell.schematic.devices {
                let device = format!("{}/{} {}", cell.name, mos.name, mos.kind.model());
                let mut message = String::new();
                let mut corners = Vec::new();
                for (corner, _, bins) in tables.iter().filter(|t| t.1 == mos.kind) {
                    if let Err(text) = check_bin_edges(bins, &device, mos.width, mos.length) {
                        message = text;
                        corners.push(*corner);
                    }
                }
                if !corners.is_empty() {
                    failures.push((cell.name.clone(), format!("{message} ({})", corners.join(" "))));
                }
            }
        }
        failures
    }

    #[test]
    fn signed_off_devices_are_off_bin_edges() {
        let failures: Vec<String> = bin_edge_failures().into_iter().map(|(_, m)| m).collect();
        assert!(failures.is_empty(), "devices on a bin edge:\n{}", failures.join("\n"));
    }
}
