// ============================================================================
// tech.rs -- sky130 layers and the logic rules this crate draws to
// ============================================================================

use std::path::Path;

/// Manufacturing grid, nm
pub const GRID: i64 = 5;

/// Supply of every bank and bench, mV
pub const VDD_MV: i64 = 1800;

// ----------------------------------------------------------------------------
// Layers
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Psdm,
    Nsdm,
    Poly,
    Npc,
    Licon,
    Li,
    Mcon,
    Met1,
    Via1,
    Met2,
    Via2,
    Met3,
    Via3,
    Met4,
    /// Cell outline for abutment
    Boundary,
}

impl Layer {
    /// GDS layer and datatype of the drawing
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Psdm => (94, 20),
            Layer::Nsdm => (93, 44),
            Layer::Poly => (66, 20),
            Layer::Npc => (95, 20),
            Layer::Licon => (66, 44),
            Layer::Li => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via1 => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, 20),
            Layer::Via3 => (70, 44),
            Layer::Met4 => (71, 20),
            Layer::Boundary => (235, 4),
        }
    }

    /// GDS layer and texttype of a label, or None for layers that carry none
    pub fn label_gds(self) -> Option<(i16, i16)> {
        match self {
            Layer::Li => Some((67, 5)),
            Layer::Met1 => Some((68, 5)),
            Layer::Met2 => Some((69, 5)),
            Layer::Met3 => Some((70, 5)),
            Layer::Met4 => Some((71, 5)),
            _ => None,
        }
    }

    /// GDS layer and datatype of a pin shape
    pub fn pin_gds(self) -> Option<(i16, i16)> {
        match self {
            Layer::Li => Some((67, 16)),
            Layer::Met1 => Some((68, 16)),
            Layer::Met2 => Some((69, 16)),
            Layer::Met3 => Some((70, 16)),
            Layer::Met4 => Some((71, 16)),
            _ => None,
        }
    }

    /// Layer name in the kit's technology LEF
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Li => Some("li1"),
            Layer::Met1 => Some("met1"),
            Layer::Met2 => Some("met2"),
            Layer::Met3 => Some("met3"),
            Layer::Met4 => Some("met4"),
            _ => None,
        }
    }

    pub fn is_routing(self) -> bool {
        self.lef_name().is_some()
    }
}

// ----------------------------------------------------------------------------
// Logic rules, nm (periphery rules of the kit)
// ----------------------------------------------------------------------------

/// A rule value with the kit's rule name.
#[derive(Clone, Copy, Debug)]
pub struct Rule {
    pub name: &'static str,
    pub nm: i64,
}

macro_rules! rules {
    ($($id:ident = $name:literal, $nm:literal;)*) => {
        $(pub const $id: Rule = Rule { name: $name, nm: $nm };)*
        /// Every rule this crate draws to
        pub const ALL_RULES: &[Rule] = &[$($id),*];
    };
}

rules! {
    NWELL_WIDTH          = "nwell.1",      840;
    NWELL_SPACE          = "nwell.2a",    1270;
    DIFF_WIDTH           = "difftap.1",    150;
    MOS_DIFF_WIDTH       = "difftap.2",    420;
    DIFF_SPACE           = "difftap.3",    270;
    NWELL_ENC_PDIFF      = "difftap.8",    180;
    NDIFF_NWELL_SPACE    = "difftap.9",    340;
    NWELL_ENC_NTAP       = "difftap.10",   180;
    PTAP_NWELL_SPACE     = "difftap.11",   130;
    POLY_WIDTH           = "poly.1a",      150;
    POLY_SPACE           = "poly.2",       210;
    POLY_DIFF_SPACE      = "poly.4",        75;
    DIFF_EXT_GATE        = "poly.7",       250;
    POLY_EXT_GATE        = "poly.8",       130;
    IMPLANT_WIDTH        = "nsd.1",        380;
    IMPLANT_SPACE        = "nsd.2",        380;
    IMPLANT_ENC_DIFF     = "nsd.5a",       125;
    NPC_WIDTH            = "npc.1",        270;
    LICON_SIZE           = "licon.1",      170;
    LICON_SPACE          = "licon.2",      170;
    DIFF_ENC_LICON       = "licon.5a",      40;
    DIFF_ENC_LICON_END   = "licon.5c",      60;
    TAP_ENC_LICON        = "licon.7",      120;
    POLY_ENC_LICON       = "licon.8",       50;
    POLY_ENC_LICON_END   = "licon.8a",      80;
    LICON_GATE_SPACE     = "licon.11",      55;
    POLY_LICON_DIFF_SPACE= "licon.14",     190;
    NPC_ENC_LICON        = "licon.15",     100;
    LI_WIDTH             = "li.1",         170;
    LI_SPACE             = "li.3",         170;
    LI_ENC_LICON_END     = "li.5",          80;
    LI_AREA              = "li.6",       56100;
    MCON_SIZE            = "ct.1",         170;
    MCON_SPACE           = "ct.2",         190;
    MET1_WIDTH           = "m1.1",         140;
    MET1_SPACE           = "m1.2",         140;
    MET1_ENC_MCON        = "m1.4",          30;
    MET1_ENC_MCON_END    = "m1.5",          60;
    MET1_AREA            = "m1.6",       83000;
    VIA1_SIZE            = "via.1a",       150;
    VIA1_SPACE           = "via.2",        170;
    MET1_ENC_VIA1        = "via.4a",        55;
    MET1_ENC_VIA1_END    = "via.5a",        85;
    MET2_WIDTH           = "m2.1",         140;
    MET2_SPACE           = "m2.2",         140;
    MET2_ENC_VIA1        = "m2.4",          55;
    MET2_ENC_VIA1_END    = "m2.5",          85;
    MET2_AREA            = "m2.6",       67600;
    VIA2_SIZE            = "via2.1a",      200;
    VIA2_SPACE           = "via2.2",       200;
    MET2_ENC_VIA2        = "via2.4",        40;
    MET2_ENC_VIA2_END    = "via2.5",        85;
    MET3_WIDTH           = "m3.1",         300;
    MET3_SPACE           = "m3.2",         300;
    MET3_ENC_VIA2        = "m3.4",          65;
    VIA3_SIZE            = "via3.1a",      200;
    VIA3_SPACE           = "via3.2",       200;
    MET3_ENC_VIA3        = "via3.4",        60;
    MET3_ENC_VIA3_END    = "via3.5",        90;
    MET4_WIDTH           = "m4.1",         300;
    MET4_SPACE           = "m4.2",         300;
    MET4_ENC_VIA3        = "m4.3",          65;
    TAP_DISTANCE         = "LU.2",       15000;
}

/// Snaps up to the manufacturing grid.
pub fn snap_up(nm: i64) -> i64 {
    (nm + GRID - 1).div_euclid(GRID) * GRID
}

// ----------------------------------------------------------------------------
// Model bins
// ----------------------------------------------------------------------------

/// One W/L bin of a binned device model, nm
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Bin {
    pub name: String,
    pub lmin: i64,
    pub lmax: i64,
    pub wmin: i64,
    pub wmax: i64,
}

const SIZE_KEYS: [&str; 4] = ["lmin", "lmax", "wmin", "wmax"];

/// Reads the bins of every model in a model file whose name starts with `prefix`.
pub fn model_bins(path: &Path, prefix: &str) -> Result<Vec<Bin>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    let mut bins = Vec::new();
    let mut current: Option<(String, [Option<String>; 4])> = None;

    for line in text.lines().map(str::trim).chain([".end"]) {
        if line.starts_with('.') {
            if let Some((name, sizes)) = current.take() {
                bins.push(bin_of(path, name, sizes)?);
            }
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.len() > 1 && words[0].eq_ignore_ascii_case(".model") && words[1].starts_with(prefix) {
                current = Some((words[1].to_string(), Default::default()));
            }
        } else if let (Some((_, sizes)), Some(rest)) = (current.as_mut(), line.strip_prefix('+')) {
            let spaced = rest.replace('=', " = ");
            let words: Vec<&str> = spaced.split_whitespace().collect();
            for pair in words.windows(3).filter(|w| w[1] == "=") {
                if let Some(slot) = SIZE_KEYS.iter().position(|k| pair[0].eq_ignore_ascii_case(k)) {
                    sizes[slot] = Some(pair[2].to_string());
                }
            }
        }
    }

    if bins.is_empty() {
        return Err(format!("{}: no model named {prefix}*", path.display()));
    }
    Ok(bins)
}

fn bin_of(path: &Path, name: String, sizes: [Option<String>; 4]) -> Result<Bin, String> {
    let mut nm = [0; 4];
    for ((key, value), out) in SIZE_KEYS.iter().zip(&sizes).zip(&mut nm) {
        let value = value.as_deref().ok_or_else(|| format!("{}: model {name} has no {key}", path.display()))?;
        let metres = value
            .parse::<f64>()
            .ok()
            .filter(|m| *m > 0.0 && *m < 1.0)
            .ok_or_else(|| format!("{}: model {name} has {key} = {value}, not a size in metres", path.display()))?;
        *out = (metres * 1e9).round() as i64;
    }
    let [lmin, lmax, wmin, wmax] = nm;
    if lmin >= lmax || wmin >= wmax {
        return Err(format!("{}: model {name} has an empty bin", path.display()));
    }
    Ok(Bin { name, lmin, lmax, wmin, wmax })
}

/// Fails when no bin holds the device, or when its width is an edge between two bins that
/// both hold its length. On such an edge plain ngspice takes the lower bin and its HSPICE
/// mode the upper one, which moved read SNM by 1.1 mV.
pub fn check_bin_edges(bins: &[Bin], device: &str, width: i64, length: i64) -> Result<(), String> {
    // abutting L ranges share their ends, so both ends hold
    let holding: Vec<&Bin> = bins.iter().filter(|b| b.lmin <= length && length <= b.lmax).collect();
    if !holding.iter().any(|b| b.wmin <= width && width <= b.wmax) {
        return Err(format!("{device}: no bin holds W = {width} nm, L = {length} nm"));
    }

    let across: Vec<&Bin> = bins.iter().filter(|b| b.wmin <= width && width <= b.wmax).collect();
    for shorter in across.iter().filter(|b| b.lmax == length) {
        if let Some(longer) = across.iter().find(|b| b.lmin == length) {
            return Err(format!(
                "{device}: L = {length} nm at W = {width} nm is the edge between bins {} and {}",
                shorter.name, longer.name
            ));
        }
    }
    for below in holding.iter().filter(|b| b.wmax == width) {
        if let Some(above) = holding.iter().find(|b| b.wmin == width) {
            return Err(format!(
                "{device}: W = {width} nm at L = {length} nm is the edge between bins {} and {}",
                below.name, above.name
            ));
        }
    }
    Ok(())
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use std::path::PathBuf;

    #[test]
    fn every_rule_is_on_grid() {
        for rule in ALL_RULES {
            assert_eq!(rule.nm % GRID, 0, "{} is off grid", rule.name);
        }
    }

    #[test]
    fn snap_rounds_up() {
        assert_eq!(snap_up(171), 175);
        assert_eq!(snap_up(170), 170);
    }

    // ------------------------------------------------------------------------
    // Model bins
    // ------------------------------------------------------------------------

    pub(crate) const CORNERS: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];

    fn model_file(model: &str, corner: &str) -> PathBuf {
        let root = std::env::var_os("PDK_ROOT").unwrap_or_else(|| "/opt/pdk".into());
        Path::new(&root).join("sky130A/libs.ref/sky130_fd_pr/spice").join(format!("{model}__{corner}.pm3.spice"))
    }

    const NFET: &str = "sky130_fd_pr__nfet_01v8";
    const PFET: &str = "sky130_fd_pr__pfet_01v8";

    pub(crate) fn kit_bins(model: &str, corner: &str) -> Vec<Bin> {
        model_bins(&model_file(model, corner), &format!("{model}__model.")).unwrap_or_else(|e| panic!("{e}"))
    }

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/binedge").join(name)
    }

    #[test]
    fn edges_inside_the_range_fail() {
        let nfet = kit_bins(NFET, "tt");
        assert!(check_bin_edges(&nfet, "n", 1000, 150).is_err());
        assert!(check_bin_edges(&nfet, "n", 420, 150).is_err());
        // lengths too: 0.5 um is the edge between two L ranges, 0.45 um lies inside one
        assert!(check_bin_edges(&nfet, "n", 1500, 500).unwrap_err().contains("L = 500 nm"));
        assert_eq!(check_bin_edges(&nfet, "n", 1500, 450), Ok(()));
    }

    #[test]
    fn lowest_edge_passes() {
        let pfet = kit_bins(PFET, "tt");
        assert_eq!(check_bin_edges(&pfet, "p", 420, 150), Ok(()));
    }

    #[test]
    fn widths_off_the_edges_pass() {
        let nfet = kit_bins(NFET, "tt");
        for width in [1005, 1080, 1620] {
            assert_eq!(check_bin_edges(&nfet, "n", width, 150), Ok(()), "nfet {width} nm");
        }
    }

    #[test]
    fn width_outside_every_bin_fails() {
        let nfet = kit_bins(NFET, "tt");
        let message = check_bin_edges(&nfet, "n", 355, 150).unwrap_err();
        assert!(message.contains("no bin holds"), "{message}");
    }

    #[test]
    fn missing_model_file_fails() {
        let path = Path::new("/tmp/binedge/nokit/sky130_fd_pr__nfet_01v8__tt.pm3.spice");
        assert!(!path.exists());
        let message = model_bins(path, "sky130_fd_pr__nfet_01v8__model.").unwrap_err();
        assert!(message.contains("nokit"), "{message}");
    }

    #[test]
    fn garbled_size_fails() {
        let message = model_bins(&case("garbled.pm3.spice"), "sky130_fd_pr__nfet_01v8__model.").unwrap_err();
        assert!(message.contains("garbled.pm3.spice") && message.contains("wmin"), "{message}");
    }

    #[test]
    fn model_without_sizes_fails() {
        let message = model_bins(&case("nosize.pm3.spice"), "sky130_fd_pr__nfet_01v8__model.").unwrap_err();
        assert!(message.contains("nosize.pm3.spice") && message.contains("has no"), "{message}");
    }

    #[test]
    fn file_without_the_model_fails() {
        let message = model_bins(&case("nosize.pm3.spice"), "sky130_fd_pr__pfet_01v8__model.").unwrap_err();
        assert!(message.contains("no model named"), "{message}");
    }

    #[test]
    fn snippet_reads_in_nm() {
        let bins = model_bins(&case("good.pm3.spice"), "sky130_fd_pr__nfet_01v8__model.").unwrap();
        let sizes: Vec<_> = bins.iter().map(|b| (b.name.as_str(), b.lmin, b.lmax, b.wmin, b.wmax)).collect();
        assert_eq!(
            sizes,
            [
                ("sky130_fd_pr__nfet_01v8__model.0", 150, 180, 390, 420),
                ("sky130_fd_pr__nfet_01v8__model.1", 150, 180, 420, 520),
            ]
        );
    }
}
