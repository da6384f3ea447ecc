// ============================================================================
// cells/cell6t.rs -- full-CMOS 6T bit cell, tapless, at array pitch
// ============================================================================
//
// Device names follow the partitioning paper's numbering: N1 and N2 pull down,
// N3 and N4 pass, P5 and P6 pull up. The right half of the cell is the left
// half turned half a turn about the cell centre, so bl/blb and q/qb swap.
//
// The n-well runs along the column through the middle of the cell. Bit lines,
// supplies and the well run vertically; the word line runs horizontally in
// poly, contacted at both cell edges and strapped in met1 across the cell.
// Contacts on the cell outline (supplies, bit lines, word line) are shared
// with the mirrored neighbour.

use crate::cell::{contact_columns, Cell, Layout, Mos, MosKind, Schematic};
use crate::geom::{Rect, Transform};
use crate::tech::{self, Layer};

pub const NAME: &str = "cell6t";

/// Drawn forms of the cell. The array's replica column and replica rows use
/// all but `Plain`; the devices and their gates stay the same in every form.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Variant {
    Plain,
    /// No bit-line contacts, so the access drains are floating stubs (ports sl and sr)
    NoBitContacts,
    /// P5 shorted, so q sits at vdd
    OneOnBl,
    /// P6 shorted, so qb sits at vdd and q holds 0
    ZeroOnBl,
}

impl Variant {
    pub fn name(self) -> &'static str {
        match self {
            Variant::Plain => NAME,
            Variant::NoBitContacts => "cell6t_nobl",
            Variant::OneOnBl => "cell6t_one",
            Variant::ZeroOnBl => "cell6t_zero",
        }
    }
}

/// Drawn sizes in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Size {
    pub width: i64,
    pub length: i64,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Cell6t {
    pub pulldown: Size,
    pub access: Size,
    pub pullup: Size,
}

impl Default for Cell6t {
    fn default() -> Self {
        Cell6t {
            pulldown: Size { width: 1620, length: 150 },
            access: Size { width: 1080, length: 150 },
            pullup: Size { width: 420, length: 150 },
        }
    }
}

/// Positions of the drawn features, nm, in the cell frame.
#[derive(Clone, Copy, Debug)]
pub struct Frame {
    pub width: i64,
    pub height: i64,
    /// Outer and inner edge of the left NMOS strip
    pub nmos_outer: i64,
    pub nmos_inner: i64,
    /// Left PMOS strip
    pub pmos_left: i64,
    pub pmos_right: i64,
    /// Left edge of the n-well
    pub nwell_left: i64,
    /// Pull-down / pull-up gate, bottom edge
    pub gate_y: i64,
    /// Pass gate, bottom edge
    pub pass_y: i64,
    /// Step of the NMOS strip between pull-down and pass widths
    pub step_y: i64,
    /// Storage-node contact row, bottom edge
    pub node_row_y: i64,
    /// x of the bit line and of the left VSS and VDD lines
    pub bl_x: i64,
    pub vss_x: i64,
    pub vdd_x: i64,
    /// Poly contact of the left storage node's gate line, lower left corner
    pub gate_contact: (i64, i64),
}

impl Cell6t {
    pub fn validate(&self) -> Result<(), String> {
        for (name, size) in [("pull-down", self.pulldown), ("access", self.access), ("pull-up", self.pullup)] {
            if size.width < tech::MOS_DIFF_WIDTH.nm {
                return Err(format!(
                    "{name} width {} nm is under {} nm ({})",
                    size.width,
                    tech::MOS_DIFF_WIDTH.nm,
                    tech::MOS_DIFF_WIDTH.name
                ));
            }
            if size.length != tech::POLY_WIDTH.nm {
                return Err(format!("{name} length {} nm; this cell draws {} nm gates", size.length, tech::POLY_WIDTH.nm));
            }
            if size.width % tech::GRID != 0 {
                return Err(format!("{name} width {} nm is off the {} nm grid", size.width, tech::GRID));
            }
        }
        Ok(())
    }

    pub fn frame(&self) -> Frame {
        let half = tech::LICON_SIZE.nm / 2;
        let gate = tech::POLY_WIDTH.nm;

        // rows, bottom contact row centred on y = 0
        let gate_y = half + tech::LICON_GATE_SPACE.nm;
        let node_row_y = gate_y + gate + tech::LICON_GATE_SPACE.nm;
        let pass_y = gate_y + gate + tech::DIFF_EXT_GATE.nm + tech::POLY_DIFF_SPACE.nm;
        let step_y = if self.pulldown.width >= self.access.width {
            gate_y + gate + tech::DIFF_EXT_GATE.nm
        } else {
            gate_y + gate + tech::POLY_DIFF_SPACE.nm
        };
        let height = pass_y + gate + tech::LICON_GATE_SPACE.nm + half;

        // columns, word-line contact centred on x = 0
        let nmos_outer = half + tech::POLY_LICON_DIFF_SPACE.nm;
        let nmos_inner = nmos_outer + self.pulldown.width.max(self.access.width);
        let nwell_left = nmos_inner + tech::NDIFF_NWELL_SPACE.nm;
        let pmos_left = nwell_left + tech::NWELL_ENC_PDIFF.nm;
        let pmos_right = pmos_left + self.pullup.width;
        // licon.14 plus the p+ implant rule (licon.9 + psd.5a) keeps the gate
        // contacts 235 nm from the p diffusion
        let contact_x = pmos_right + 235;
        let pad_right = contact_x + tech::LICON_SIZE.nm + tech::POLY_ENC_LICON_END.nm;
        // The two gate contact pads sit diagonally apart, 95 nm in y, so
        // they need 190 nm in x to keep poly.2.
        let width = 2 * pad_right + 190;

        // The qb gate contact sits a poly space under the pass gate of the
        // other half; this one is its image.
        let gate_contact = (contact_x, gate_y + gate + tech::POLY_SPACE.nm + tech::POLY_ENC_LICON.nm);

        Frame {
            width,
            height,
            nmos_outer,
            nmos_inner,
            pmos_left,
            pmos_right,
            nwell_left,
            gate_y,
            pass_y,
            step_y,
            node_row_y,
            bl_x: nmos_inner - self.access.width / 2,
            // one met2 pitch outside the bit line, so it clears it for any pull-down width
            vss_x: nmos_inner - self.access.width / 2 - 260 - tech::MET2_SPACE.nm,
            vdd_x: pmos_left + self.pullup.width / 2,
            gate_contact,
        }
    }

    pub fn schematic(&self) -> Schematic {
        self.schematic_of(Variant::Plain)
    }

    pub fn schematic_of(&self, variant: Variant) -> Schematic {
        let (q, qb) = match variant {
            Variant::OneOnBl => ("vdd", "qb"),
            Variant::ZeroOnBl => ("q", "vdd"),
            _ => ("q", "qb"),
        };
        let (bl, blb) = match variant {
            Variant::NoBitContacts => ("sl", "sr"),
            _ => ("bl", "blb"),
        };
        let mut ports: Vec<String> = ["bl", "blb", "wl", "vdd", "vss"].iter().map(|s| s.to_string()).collect();
        if variant == Variant::NoBitContacts {
            ports.extend(["sl".to_string(), "sr".to_string()]);
        }
        let mos = |name: &str, kind, d: &str, g: &str, s: &str, b: &str, size: Size| Mos {
            name: name.to_string(),
            kind,
            drain: d.to_string(),
            gate: g.to_string(),
            source: s.to_string(),
            body: b.to_string(),
            width: size.width,
            length: size.length,
        };
        Schematic {
            ports,
            devices: vec![
                mos("N1", MosKind::Nfet, q, qb, "vss", "vss", self.pulldown),
                mos("N2", MosKind::Nfet, qb, q, "vss", "vss", self.pulldown),
                mos("N3", MosKind::Nfet, bl, "wl", q, "vss", self.access),
                mos("N4", MosKind::Nfet, blb, "wl", qb, "vss", self.access),
                mos("P5", MosKind::Pfet, q, qb, "vdd", "vdd", self.pullup),
                mos("P6", MosKind::Pfet, qb, q, "vdd", "vdd", self.pullup),
            ],
            instances: Vec::new(),
        }
    }

    pub fn build(&self) -> Cell {
        self.build_variant(Variant::Plain)
    }

    pub fn build_variant(&self, variant: Variant) -> Cell {
        self.validate().unwrap_or_else(|e| panic!("cell6t: {e}"));
        let f = self.frame();
        let mut left: Vec<(Layer, Rect)> = Vec::new();
        let mut add = |layer, rect| left.push((layer, rect));

        let size = tech::LICON_SIZE.nm;
        let half = size / 2;
        let gate = tech::POLY_WIDTH.nm;
        let diff_end = tech::DIFF_ENC_LICON_END.nm;
        let li_end = tech::LI_ENC_LICON_END.nm;
        let top = f.height;

        // ---- left NMOS strip: pull-down below the step, pass above
        let pd_left = f.nmos_inner - self.pulldown.width;
        let pass_left = f.nmos_inner - self.access.width;
        add(Layer::Diff, Rect::new(pd_left, -half - diff_end, f.nmos_inner, f.step_y));
        add(Layer::Diff, Rect::new(pass_left, f.step_y, f.nmos_inner, top + half + diff_end));

        // ---- left PMOS strip
        add(Layer::Diff, Rect::new(f.pmos_left, -half - diff_end, f.pmos_right, f.node_row_y + size + diff_end));

        // ---- diffusion contacts: VSS and VDD row, storage node row, bit-line row
        let narrow_left = pd_left.max(pass_left);
        let vss_cols = contact_columns(pd_left, f.nmos_inner, tech::DIFF_ENC_LICON.nm);
        let node_cols = contact_columns(narrow_left, f.nmos_inner, tech::DIFF_ENC_LICON.nm);
        let bl_cols = contact_columns(pass_left, f.nmos_inner, tech::DIFF_ENC_LICON.nm);
        let vdd_cols = contact_columns(f.pmos_left, f.pmos_right, tech::DIFF_ENC_LICON.nm);
        for &x in &vss_cols {
            add(Layer::Licon, Rect::new(x, -half, x + size, half));
        }
        for &x in node_cols.iter().chain(vdd_cols.iter()) {
            add(Layer::Licon, Rect::new(x, f.node_row_y, x + size, f.node_row_y + size));
        }
        for &x in &vdd_cols {
            add(Layer::Licon, Rect::new(x, -half, x + size, half));
        }
        for &x in bl_cols.iter().filter(|_| variant != Variant::NoBitContacts) {
            add(Layer::Licon, Rect::new(x, top - half, x + size, top + half));
        }

        // ---- gate line of N1 and P5 (node qb), out to its contact in the gap
        let (gcx, gcy) = f.gate_contact;
        let turn = Transform::half_turn_about_doubled(f.width, f.height);
        let contact_qb = Rect::new(gcx, gcy, gcx + size, gcy + size).transform(&turn);
        let pad_qb = contact_qb.grow(tech::POLY_ENC_LICON_END.nm, tech::POLY_ENC_LICON.nm);
        add(Layer::Poly, Rect::new(pd_left - tech::POLY_EXT_GATE.nm, f.gate_y, pad_qb.x1, f.gate_y + gate));
        add(Layer::Poly, pad_qb);
        add(Layer::Licon, contact_qb);

        // ---- pass gate N3, contacted on the cell edge
        let wl_contact = Rect::new(-half, top - 155 - size, half, top - 155);
        add(Layer::Poly, Rect::new(-half, f.pass_y, f.nmos_inner + tech::POLY_EXT_GATE.nm, f.pass_y + gate));
        add(Layer::Poly, wl_contact.grow(tech::POLY_ENC_LICON_END.nm, tech::POLY_ENC_LICON.nm));
        add(Layer::Licon, wl_contact);
        add(Layer::Li, Rect::new(-half - li_end, 365, half + li_end, wl_contact.y1));
        add(Layer::Mcon, Rect::new(-half, 365, half, 365 + size));

        // ---- local interconnect
        let first = |cols: &Vec<i64>| cols[0] - li_end;
        let last = |cols: &Vec<i64>| cols[cols.len() - 1] + size + li_end;
        // VSS row, reaching the via stack
        let vss_x0 = (f.vss_x - half - 60).min(first(&vss_cols));
        add(Layer::Li, Rect::new(vss_x0, -half - li_end, last(&vss_cols), half + li_end));
        // VDD
        add(Layer::Li, Rect::new(first(&vdd_cols), -half - li_end, last(&vdd_cols), half + li_end));
        // bit line; the bar already has its li.5 ends in y, so it may stop short of the word-line
        // contact, which it reaches when the access device is the wider one
        let bl_li_x0 = first(&bl_cols).max(half + li_end + tech::LI_SPACE.nm);
        add(Layer::Li, Rect::new(bl_li_x0, top - half - li_end, last(&bl_cols), top + half + li_end));
        // node q: NMOS drain to PMOS drain to the gate contact of N2 and P6
        let contact_q = Rect::new(gcx, gcy, gcx + size, gcy + size);
        add(Layer::Li, Rect::new(first(&node_cols), f.node_row_y, contact_q.x1, f.node_row_y + size));
        add(Layer::Li, Rect::new(contact_q.x0, f.node_row_y, contact_q.x1, contact_q.y1 + li_end));

        // ---- li across P5's gate, which ties q to vdd; drawn once, not in both halves
        let pullup_short = Rect::new(first(&vdd_cols), 0, last(&vdd_cols), f.node_row_y + size);

        // ---- via stacks to met2: VSS and VDD at the bottom, bit line at the top
        for (x, y) in [(f.vss_x, 0), (f.vdd_x, 0), (f.bl_x, top)] {
            add(Layer::Mcon, Rect::centred(x, y, size, size));
            add(Layer::Met1, Rect::centred(x, y, 320, 260));
            add(Layer::Via1, Rect::centred(x, y, 150, 150));
            add(Layer::Met2, Rect::new(x - 130, -160, x + 130, top + 160));
        }

        // ---- implants around each strip
        let enc = tech::IMPLANT_ENC_DIFF.nm;
        add(Layer::Nsdm, Rect::new(0, -half - diff_end - enc, f.nmos_inner + enc, top + half + diff_end + enc));
        add(
            Layer::Psdm,
            Rect::new(f.pmos_left - enc, -half - diff_end - enc, f.pmos_right + enc, f.node_row_y + size + diff_end + enc),
        );

        // ---- right half, half a turn about the centre
        let mut layout = Layout::new(Rect::new(0, 0, f.width, f.height));
        for (layer, rect) in &left {
            layout.add(*layer, *rect);
            layout.add(*layer, rect.transform(&turn));
        }

        match variant {
            Variant::OneOnBl => layout.add(Layer::Li, pullup_short),
            Variant::ZeroOnBl => layout.add(Layer::Li, pullup_short.transform(&turn)),
            _ => {}
        }

        // ---- shapes drawn once across the whole cell
        layout.add(Layer::Met1, Rect::new(-145, 335, f.width + 145, 570));
        let well_bottom = -half - diff_end - tech::NWELL_ENC_PDIFF.nm;
        layout.add(Layer::Nwell, Rect::new(f.nwell_left, well_bottom, f.width - f.nwell_left, top - well_bottom));
        let npc = tech::NPC_ENC_LICON.nm;
        layout.add(Layer::Npc, Rect::new(contact_q.x0 - npc, 0, contact_qb.x1 + npc, top));
        layout.add(Layer::Npc, Rect::new(wl_contact.x0 - npc, wl_contact.y0 - npc, wl_contact.x1 + npc, top));
        let wl_right = wl_contact.transform(&turn);
        layout.add(Layer::Npc, Rect::new(wl_right.x0 - npc, 0, wl_right.x1 + npc, wl_right.y1 + npc));

        Cell { name: variant.name().to_string(), layout, schematic: self.schematic_of(variant) }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn frame_of_the_planned_sizes() {
        let f = Cell6t::default().frame();
        assert_eq!(f.height, 905);
        assert_eq!(f.width, 6830);
        assert_eq!(f.pass_y, 615);
        assert_eq!(f.step_y, 540);
    }

    #[test]
    fn refuses_a_diffusion_under_the_device_minimum() {
        let mut c = Cell6t::default();
        c.pullup.width = 400;
        assert!(c.validate().unwrap_err().contains("difftap.2"));
    }

    #[test]
    fn every_shape_is_on_grid() {
        for shape in Cell6t::default().build().layout.shapes {
            assert!(shape.rect.on_grid(), "{:?}", shape);
        }
    }

    #[test]
    fn schematic_sizes() {
        let s = Cell6t::default().schematic();
        let n1 = s.devices.iter().find(|d| d.name == "N1").unwrap();
        assert_eq!((n1.width, n1.length), (1620, 150));
        let n3 = s.devices.iter().find(|d| d.name == "N3").unwrap();
        assert_eq!((n3.drain.as_str(), n3.source.as_str()), ("bl", "q"));
    }

    #[test]
    fn each_variant_changes_one_half_only() {
        let cell = Cell6t::default();
        let count = |v: Variant, layer: Layer| cell.build_variant(v).layout.on(layer).count();
        let li = count(Variant::Plain, Layer::Li);
        assert_eq!(count(Variant::OneOnBl, Layer::Li), li + 1);
        assert_eq!(count(Variant::ZeroOnBl, Layer::Li), li + 1);
        // the tie of q sits in the left half, the tie of qb in the right
        let f = cell.frame();
        let extra = |v: Variant| {
            let plain = cell.build().layout;
            cell.build_variant(v).layout.shapes.into_iter().find(|s| !plain.shapes.contains(s)).unwrap().rect
        };
        assert!(extra(Variant::OneOnBl).x1 < f.width / 2);
        assert!(extra(Variant::ZeroOnBl).x0 > f.width / 2);
        // no bit-line contacts in either half
        let bl_contacts = crate::cell::contact_columns(f.nmos_inner - cell.access.width, f.nmos_inner, tech::DIFF_ENC_LICON.nm).len();
        assert_eq!(count(Variant::NoBitContacts, Layer::Licon), count(Variant::Plain, Layer::Licon) - 2 * bl_contacts);
    }
}
