// ============================================================================
// tech.rs -- sky130 layers and the logic rules this crate draws to
// ============================================================================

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
            Layer::Boundary => (235, 4),
        }
    }

    /// GDS layer and texttype of a label, or None for layers that carry none
    pub fn label_gds(self) -> Option<(i16, i16)> {
        match self {
            Layer::Li => Some((67, 5)),
            Layer::Met1 => Some((68, 5)),
            Layer::Met2 => Some((69, 5)),
            _ => None,
        }
    }

    /// GDS layer and datatype of a pin shape
    pub fn pin_gds(self) -> Option<(i16, i16)> {
        match self {
            Layer::Li => Some((67, 16)),
            Layer::Met1 => Some((68, 16)),
            Layer::Met2 => Some((69, 16)),
            _ => None,
        }
    }

    /// Layer name in the kit's technology LEF
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Li => Some("li1"),
            Layer::Met1 => Some("met1"),
            Layer::Met2 => Some("met2"),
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
    TAP_DISTANCE         = "LU.2",       15000;
}

/// Snaps up to the manufacturing grid.
pub fn snap_up(nm: i64) -> i64 {
    (nm + GRID - 1).div_euclid(GRID) * GRID
}

#[cfg(test)]
mod tests {
    use super::*;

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
}
