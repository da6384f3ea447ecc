// ============================================================================
// post/cellarea.rs -- bit-cell footprint from the built LEF
// ============================================================================

use lef21::LefLibrary;
use rust_decimal::prelude::ToPrimitive;
use std::path::Path;

pub const DEFAULT_LEF: &str = "build/lef/cell6t.lef";

/// Width times height of a macro's SIZE, um2.
pub fn footprint(lef: &LefLibrary, macro_name: &str) -> Result<f64, String> {
    let mac = lef
        .macros
        .iter()
        .find(|m| m.name == macro_name)
        .ok_or_else(|| format!("no macro {macro_name} in the LEF"))?;
    let (width, height) = mac.size.as_ref().ok_or_else(|| format!("macro {macro_name} has no SIZE"))?;
    let width = width.to_f64().ok_or("SIZE width is not a number")?;
    let height = height.to_f64().ok_or("SIZE height is not a number")?;
    if width <= 0.0 || height <= 0.0 {
        return Err(format!("macro {macro_name} has an empty SIZE {width} by {height}"));
    }
    Ok(width * height)
}

pub fn footprint_of_file(path: &Path, macro_name: &str) -> Result<f64, String> {
    if !path.is_file() {
        return Err(format!("{}: no such LEF file", path.display()));
    }
    let lef = LefLibrary::open(path).map_err(|e| format!("{}: {e:?}", path.display()))?;
    footprint(&lef, macro_name).map_err(|e| format!("{}: {e}", path.display()))
}

/// Sorted (model, W nm, L nm) of every MOS line of a SPICE netlist.
pub fn devices_of_netlist(text: &str) -> Result<Vec<(String, i64, i64)>, String> {
    let mut devices = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        let model = match fields.iter().find(|f| f.starts_with("sky130_fd_pr__")) {
            Some(model) if fields[0].starts_with(['X', 'x', 'M', 'm']) => model.to_string(),
            _ => continue,
        };
        let size = |key: &str| -> Result<i64, String> {
            let value = fields
                .iter()
                .find_map(|f| f.strip_prefix(key))
                .ok_or_else(|| format!("line {}: device without {key}", number + 1))?;
            let um: f64 = value.parse().map_err(|_| format!("line {}: {key}{value} is not a number", number + 1))?;
            Ok((um * 1000.0).round() as i64)
        };
        devices.push((model, size("w=")?, size("l=")?));
    }
    devices.sort();
    Ok(devices)
}

/// Refuses a netlist whose devices are not the drawn cell's, so the footprint
/// printed belongs to the circuit under test.
pub fn check_netlist(text: &str) -> Result<(), String> {
    let found = devices_of_netlist(text)?;
    let mut drawn: Vec<(String, i64, i64)> = crate::cells::cell6t::Cell6t::default()
        .schematic()
        .devices
        .iter()
        .map(|d| (d.kind.model().to_string(), d.width, d.length))
        .collect();
    drawn.sort();
    if found != drawn {
        return Err(format!("the netlist holds {found:?}, not the devices of cell6t {drawn:?}"));
    }
    Ok(())
}

/// Entry point of `sirlay cellarea`. Under signoff the netlist of the run is
/// read from SIGNOFF_NETLIST and held against the drawn cell.
pub fn main(args: &[String]) -> Result<(), String> {
    let path = match args {
        [] => DEFAULT_LEF,
        [path] => path.as_str(),
        _ => return Err("usage: sirlay cellarea [LEF]".to_string()),
    };
    if let Some(netlist) = std::env::var_os("SIGNOFF_NETLIST").filter(|v| !v.is_empty()) {
        let text = std::fs::read_to_string(&netlist)
            .map_err(|e| format!("{}: {e}", Path::new(&netlist).display()))?;
        check_netlist(&text).map_err(|e| format!("{}: {e}", Path::new(&netlist).display()))?;
    }
    let area = footprint_of_file(Path::new(path), crate::cells::cell6t::NAME)?;
    println!("bitcell_um2 = {}", square_microns_up(area));
    Ok(())
}

/// Four decimals, rounded up, because the row is a largest value and a
/// footprint a hair over it must not print as met.
pub fn square_microns_up(area: f64) -> String {
    format!("{:.4}", (area * 1e4 - 1e-6).ceil() / 1e4)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::{self, cell6t::Cell6t};
    use crate::emit;

    #[test]
    fn footprint_is_the_drawn_pitch() {
        let (lib, _) = cells::signed_off();
        let lef = emit::lef(&lib, cells::cell6t::NAME);
        let frame = Cell6t::default().frame();
        let drawn = (frame.width * frame.height) as f64 / 1e6;
        assert!((footprint(&lef, "cell6t").unwrap() - drawn).abs() < 1e-9);
        assert!((drawn - 6.830 * 0.905).abs() < 1e-9);
    }

    #[test]
    fn footprints_just_past_the_limit() {
        assert_eq!(square_microns_up(8.0), "8.0000");
        assert_eq!(square_microns_up(8.00001), "8.0001");
        assert_eq!(square_microns_up(7.99999), "8.0000");
        assert_eq!(square_microns_up(6.830 * 0.905), "6.1812");
    }

    #[test]
    fn refuses_a_missing_macro_or_file() {
        let (lib, _) = cells::signed_off();
        let lef = emit::lef(&lib, cells::cell6t::NAME);
        assert!(footprint(&lef, "nocell").unwrap_err().contains("no macro"));
        assert!(footprint_of_file(Path::new("tests/cases/cellarea/absent.lef"), "cell6t")
            .unwrap_err()
            .contains("no such LEF"));
    }

    const EXTRACTED: &str = "\
.subckt cell6t_tile bl blb wl vdd vss
X0 q qb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X1 qb wl blb vss sky130_fd_pr__nfet_01v8 ad=0.225 pd=1.825 as=0.285 ps=2.57 w=1.08 l=0.15
X2 vdd q qb vdd sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X3 bl wl q vss sky130_fd_pr__nfet_01v8 ad=0.285 pd=2.57 as=0.225 ps=1.825 w=1.08 l=0.15
X4 q qb vss vss sky130_fd_pr__nfet_01v8 ad=0.225 pd=1.825 as=0.4275 ps=3.57 w=1.62 l=0.15
X5 vss q qb vss sky130_fd_pr__nfet_01v8 ad=0.4275 pd=3.57 as=0.225 ps=1.825 w=1.62 l=0.15
Cw0 bl q 8.922e-17
.ends cell6t_tile
";

    #[test]
    fn netlist_of_the_drawn_cell_is_accepted() {
        check_netlist(EXTRACTED).unwrap();
    }

    #[test]
    fn netlist_of_another_cell_is_refused() {
        let narrow = EXTRACTED.replacen("w=1.62 l=0.15", "w=0.42 l=0.15", 1);
        assert!(check_netlist(&narrow).unwrap_err().contains("not the devices"));
        let short = EXTRACTED.replace("X5 vss", "* X5 vss");
        assert!(check_netlist(&short).is_err());
        assert!(check_netlist("* empty\n").is_err());
        let garbled = EXTRACTED.replace("w=1.08 l", "w=one l");
        assert!(check_netlist(&garbled).unwrap_err().contains("not a number"));
    }

    #[test]
    fn refuses_a_garbled_file() {
        let dir = std::env::temp_dir().join(format!("sirlay-cellarea-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("garbled.lef");
        std::fs::write(&path, "MACRO cell6t\n  SIZE 6.59 BY\nEND cell6t\n").unwrap();
        assert!(footprint_of_file(&path, "cell6t").is_err());
        std::fs::write(&path, "VERSION 5.8 ;\nMACRO cell6t\nEND cell6t\nEND LIBRARY\n").unwrap();
        assert!(footprint_of_file(&path, "cell6t").unwrap_err().contains("no SIZE"));
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
