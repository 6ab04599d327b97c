//! Arrays of equal cap_cmim units drawn from the layout rules.
//!
//! The units sit in one row on a shared Metal5 bottom plate, and one TopMetal1 sheet over them
//! all is their joined top plate. Both terminals come down to Metal3 pads at the right side: the
//! top plate through TopVia1 onto a Metal5 island of its own, the bottom plate through a Metal5
//! tab, each then by a Via4 and Via3 stack.

use crate::geom::{Layout, Rect};
use crate::tech::{
    Layer, GRID, MIM_A, MIM_B, MIM_C, MIM_D, MIM_E, MN_B, MN_E, MN_E_RUN, MN_E_WIDTH, MN_F,
    MN_F_RUN, MN_F_WIDTH, TM1_A, TM1_B, TV1_A, TV1_B, TV1_C, TV1_D, VN_A, VN_B, VN_C1,
};
use crate::units::Nm;

/// Space between neighbouring units: MIM.b exactly.
pub const UNIT_GAP: Nm = MIM_B;
/// Pitch of the Vmim field on a unit.
pub const VMIM_PITCH: Nm = Nm(TV1_A.0 + TV1_B.0);
/// TopMetal1 sheet beyond the MIMs, so that every TopMetal1 edge keeps MIM.e.
pub const SHEET_ENCLOSURE: Nm = MIM_E;
/// Metal5 space from the bottom plate to the top-plate island, the wide-metal space Mn.f.
pub const ISLAND_GAP: Nm = MN_F;
/// TopVia1 in each row and column of the island.
pub const TOP_VIAS: i64 = 2;
/// Side of the TopVia1 field on the island.
pub const TOP_VIA_FIELD: Nm = Nm(TOP_VIAS * TV1_A.0 + (TOP_VIAS - 1) * TV1_B.0);
/// Via3 and Via4 in each row and column of a stack; Vn.b1 applies only past 3 by 3.
pub const STACK_VIAS: i64 = 3;
/// Side of a stack's Metal3 and Metal4 pads, with the end-cap enclosure on every side.
pub const STACK_PAD: Nm = Nm(STACK_VIAS * VN_A.0 + (STACK_VIAS - 1) * VN_B.0 + 2 * VN_C1.0);

/// A row of `units` equal MIMs, `width` along the row and `length` across it.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct CmimArray {
    pub width: Nm,
    pub length: Nm,
    pub units: usize,
    /// Space between neighbouring MIMs; UNIT_GAP in every drawn cell.
    pub gap: Nm,
}

/// The Metal3 pads of the two plates.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct Terminals {
    pub top: Rect,
    pub bottom: Rect,
}

impl CmimArray {
    pub fn new(width: Nm, length: Nm, units: usize) -> CmimArray {
        CmimArray {
            width,
            length,
            units,
            gap: UNIT_GAP,
        }
    }

    /// MIM of unit `k`, counted from the left.
    pub fn mim(&self, k: usize) -> Rect {
        let x0 = MIM_C + (self.width + self.gap) * k as i64;
        Rect::new(x0, MIM_C, x0 + self.width, MIM_C + self.length)
    }

    /// Bounding box of every MIM.
    pub fn core(&self) -> Rect {
        self.mim(0).union(&self.mim(self.units - 1))
    }

    /// The shared Metal5 bottom plate.
    pub fn plate(&self) -> Rect {
        self.core().grow(MIM_C)
    }

    /// The TopMetal1 sheet that joins the top plates.
    pub fn sheet(&self) -> Rect {
        self.core().grow(SHEET_ENCLOSURE)
    }

    /// Left or bottom edges of the Vmim squares across `from..to`, MIM.d in from each end and
    /// TV1.b apart.
    fn vmim_edges(from: Nm, to: Nm) -> Vec<Nm> {
        let room = to - from - MIM_D * 2;
        let count = ((room + TV1_B).0 / VMIM_PITCH.0).max(1);
        let used = TV1_A * count + TV1_B * (count - 1);
        let start = (from + MIM_D + (room - used) / 2).floor_to(GRID);
        (0..count).map(|k| start + VMIM_PITCH * k).collect()
    }

    /// Lower-left corner of the island's TopVia1 field.
    fn top_via_corner(&self) -> (Nm, Nm) {
        let sheet = self.sheet();
        let x0 = self.plate().x1 + ISLAND_GAP + TV1_C;
        let y1 = sheet.y1 - TV1_D;
        (x0, y1 - TOP_VIA_FIELD)
    }

    /// Left edge of both stacks, past the TopVia1 field.
    fn stack_x0(&self) -> Nm {
        self.top_via_corner().0 + TOP_VIA_FIELD + TV1_C
    }

    /// Draws the array, labels the top plate's Metal3 pad `top` and the bottom plate's `bottom`,
    /// and returns both pads.
    pub fn draw(&self, layout: &mut Layout, top: &str, bottom: &str) -> Result<Terminals, String> {
        if self.units == 0 {
            return Err("a cap_cmim array needs one unit at least".to_string());
        }

        // units and their Vmim fields
        for k in 0..self.units {
            let mim = self.mim(k);
            layout.rect(Layer::Mim, mim);
            for x in CmimArray::vmim_edges(mim.x0, mim.x1) {
                for y in CmimArray::vmim_edges(mim.y0, mim.y1) {
                    layout.rect(Layer::Vmim, Rect::new(x, y, x + TV1_A, y + TV1_A));
                }
            }
        }

        // plates
        let plate = self.plate();
        let sheet = self.sheet();
        layout.rect(Layer::Metal5, plate);
        layout.rect(Layer::TopMetal1, sheet);

        // top plate: TopVia1 onto the island, then down the stack
        let (via_x0, via_y0) = self.top_via_corner();
        for i in 0..TOP_VIAS {
            for j in 0..TOP_VIAS {
                let x = via_x0 + (TV1_A + TV1_B) * i;
                let y = via_y0 + (TV1_A + TV1_B) * j;
                layout.rect(Layer::TopVia1, Rect::new(x, y, x + TV1_A, y + TV1_A));
            }
        }
        let field = Rect::new(
            via_x0,
            via_y0,
            via_x0 + TOP_VIA_FIELD,
            via_y0 + TOP_VIA_FIELD,
        );
        layout.rect(
            Layer::TopMetal1,
            Rect::new(sheet.x1, field.y0 - TV1_D, field.x1 + TV1_D, sheet.y1),
        );
        let stack_x0 = self.stack_x0();
        let top_pad = Rect::new(
            stack_x0,
            field.centre().1 - STACK_PAD / 2,
            stack_x0 + STACK_PAD,
            field.centre().1 - STACK_PAD / 2 + STACK_PAD,
        );
        let island = field.grow(TV1_C).union(&top_pad);
        layout.rect(Layer::Metal5, island);

        // bottom plate: a tab along the plate's lower edge, then down the stack
        let bottom_pad = Rect::new(
            stack_x0,
            plate.y0,
            stack_x0 + STACK_PAD,
            plate.y0 + STACK_PAD,
        );
        if island.y0 - bottom_pad.y1 < ISLAND_GAP {
            return Err(format!(
                "units {} long leave no room for both terminals at the side",
                self.length
            ));
        }
        layout.rect(
            Layer::Metal5,
            Rect::new(plate.x1, bottom_pad.y0, bottom_pad.x1, bottom_pad.y1),
        );

        for (pad, name) in [(top_pad, top), (bottom_pad, bottom)] {
            stack(layout, pad);
            layout.pin(name, Layer::Metal3, pad);
        }
        Ok(Terminals {
            top: top_pad,
            bottom: bottom_pad,
        })
    }
}

/// Via4, the Metal4 pad and Via3 under a Metal3 pad; the Metal5 above must cover `pad`.
fn stack(layout: &mut Layout, pad: Rect) {
    layout.rect(Layer::Metal4, pad);
    for i in 0..STACK_VIAS {
        for j in 0..STACK_VIAS {
            let x = pad.x0 + VN_C1 + (VN_A + VN_B) * i;
            let y = pad.y0 + VN_C1 + (VN_A + VN_B) * j;
            let via = Rect::new(x, y, x + VN_A, y + VN_A);
            layout.rect(Layer::Via4, via);
            layout.rect(Layer::Via3, via);
        }
    }
}

/// Distances of two rectangles along x and y, zero where they overlap or touch on that axis.
fn gaps(a: &Rect, b: &Rect) -> (i64, i64) {
    let dx = (a.x0.max(b.x0) - a.x1.min(b.x1)).0.max(0);
    let dy = (a.y0.max(b.y0) - a.y1.min(b.y1)).0.max(0);
    (dx, dy)
}

/// Whether two rectangles that do not touch are closer than `rule`, corner to corner included.
fn closer_than(a: &Rect, b: &Rect, rule: Nm) -> bool {
    let (dx, dy) = gaps(a, b);
    (dx > 0 || dy > 0) && dx * dx + dy * dy < rule.0 * rule.0
}

fn narrow_side(r: &Rect) -> Nm {
    r.width().min(r.height())
}

/// Metal space for two lines: Mn.f or Mn.e next to a wide line over a long run, Mn.b otherwise.
fn metal_space(a: &Rect, b: &Rect) -> Nm {
    let (dx, dy) = gaps(a, b);
    let run = if dx > 0 && dy == 0 {
        a.y1.min(b.y1) - a.y0.max(b.y0)
    } else if dy > 0 && dx == 0 {
        a.x1.min(b.x1) - a.x0.max(b.x0)
    } else {
        Nm::ZERO
    };
    let wide = narrow_side(a).max(narrow_side(b));
    if wide > MN_F_WIDTH && run > MN_F_RUN {
        MN_F
    } else if wide > MN_E_WIDTH && run > MN_E_RUN {
        MN_E
    } else {
        MN_B
    }
}

/// Checks a drawn array against the rules its geometry was built from, shape by shape.
pub fn faults(layout: &Layout) -> Vec<String> {
    let shapes = |layer: Layer| -> Vec<Rect> { layout.drawn(layer).copied().collect() };
    let mims = shapes(Layer::Mim);
    let vmims = shapes(Layer::Vmim);
    let metal5 = shapes(Layer::Metal5);
    let sheets = shapes(Layer::TopMetal1);
    let mut faults = Vec::new();

    // MIM
    for (i, mim) in mims.iter().enumerate() {
        if narrow_side(mim) < MIM_A {
            faults.push(format!("MIM.a: {mim:?} is narrower than {MIM_A}"));
        }
        for other in &mims[i + 1..] {
            if closer_than(mim, other, MIM_B) {
                faults.push(format!(
                    "MIM.b: {mim:?} and {other:?} are closer than {MIM_B}"
                ));
            }
        }
        if !metal5.iter().any(|m| m.contains(&mim.grow(MIM_C))) {
            faults.push(format!("MIM.c: no Metal5 encloses {mim:?} by {MIM_C}"));
        }
        if !vmims.iter().any(|v| mim.contains(v)) {
            faults.push(format!("MIM.h: {mim:?} has no Vmim"));
        }
    }
    for via in &vmims {
        if !mims.iter().any(|m| m.contains(&via.grow(MIM_D))) {
            faults.push(format!(
                "MIM.d: no MIM encloses the Vmim {via:?} by {MIM_D}"
            ));
        }
        if !sheets.iter().any(|t| t.contains(&via.grow(TV1_D))) {
            faults.push(format!(
                "TV1.d: no TopMetal1 encloses the Vmim {via:?} by {TV1_D}"
            ));
        }
    }
    for sheet in &sheets {
        for mim in &mims {
            let kept = mim.contains(sheet)
                || sheet.contains(&mim.grow(MIM_E))
                || !(sheet.overlaps(mim) || closer_than(sheet, mim, MIM_E));
            if !kept {
                faults.push(format!(
                    "MIM.e: TopMetal1 {sheet:?} runs within {MIM_E} of {mim:?}"
                ));
            }
        }
    }

    // TopMetal1
    for (i, sheet) in sheets.iter().enumerate() {
        if narrow_side(sheet) < TM1_A {
            faults.push(format!(
                "TM1.a: TopMetal1 {sheet:?} is narrower than {TM1_A}"
            ));
        }
        for other in &sheets[i + 1..] {
            if closer_than(sheet, other, TM1_B) {
                faults.push(format!(
                    "TM1.b: TopMetal1 {sheet:?} and {other:?} are closer than {TM1_B}"
                ));
            }
        }
    }

    // TopVia1 and Vmim
    for layer in [Layer::TopVia1, Layer::Vmim] {
        let vias = shapes(layer);
        for (i, via) in vias.iter().enumerate() {
            if via.width() != TV1_A || via.height() != TV1_A {
                faults.push(format!("TV1.a: {layer:?} {via:?} is not {TV1_A} square"));
            }
            for other in &vias[i + 1..] {
                if via.overlaps(other) || closer_than(via, other, TV1_B) {
                    faults.push(format!(
                        "TV1.b: {layer:?} {via:?} and {other:?} are closer than {TV1_B}"
                    ));
                }
            }
        }
    }
    for via in shapes(Layer::TopVia1) {
        if !metal5.iter().any(|m| m.contains(&via.grow(TV1_C))) {
            faults.push(format!(
                "TV1.c: no Metal5 encloses the TopVia1 {via:?} by {TV1_C}"
            ));
        }
        if !sheets.iter().any(|t| t.contains(&via.grow(TV1_D))) {
            faults.push(format!(
                "TV1.d: no TopMetal1 encloses the TopVia1 {via:?} by {TV1_D}"
            ));
        }
    }

    // Via3 and Via4
    for (layer, below, above) in [
        (Layer::Via3, Layer::Metal3, Layer::Metal4),
        (Layer::Via4, Layer::Metal4, Layer::Metal5),
    ] {
        let vias = shapes(layer);
        for (i, via) in vias.iter().enumerate() {
            if via.width() != VN_A || via.height() != VN_A {
                faults.push(format!("Vn.a: {layer:?} {via:?} is not {VN_A} square"));
            }
            for other in &vias[i + 1..] {
                if via.overlaps(other) || closer_than(via, other, VN_B) {
                    faults.push(format!(
                        "Vn.b: {layer:?} {via:?} and {other:?} are closer than {VN_B}"
                    ));
                }
            }
            for metal in [below, above] {
                if !layout.drawn(metal).any(|m| m.contains(&via.grow(VN_C1))) {
                    faults.push(format!(
                        "Vn.c1: no {metal:?} encloses the {layer:?} {via:?} by {VN_C1}"
                    ));
                }
            }
        }
    }

    // Metal3 to Metal5
    for layer in [Layer::Metal3, Layer::Metal4, Layer::Metal5] {
        let metals = shapes(layer);
        for (i, metal) in metals.iter().enumerate() {
            for other in &metals[i + 1..] {
                let space = metal_space(metal, other);
                if closer_than(metal, other, space) {
                    faults.push(format!(
                        "Mn: {layer:?} {metal:?} and {other:?} are closer than {space}"
                    ));
                }
            }
        }
    }
    faults
}

#[cfg(test)]
mod tests {
    use super::*;

    fn drawn(array: &CmimArray) -> Layout {
        let mut layout = Layout::new("probe");
        array.draw(&mut layout, "TOP", "BOTTOM").unwrap();
        layout
    }

    fn cc_array() -> CmimArray {
        CmimArray::new(Nm(12860), Nm(12860), 2)
    }

    fn names(faults: &[String], rule: &str) -> bool {
        faults.iter().any(|f| f.starts_with(&format!("{rule}:")))
    }

    /// Replaces the first drawn shape on `layer` equal to `from` by `to`.
    fn redraw(layout: &mut Layout, layer: Layer, from: Rect, to: Rect) {
        let shape = layout
            .shapes
            .iter_mut()
            .find(|s| s.layer == layer && s.rect == from)
            .expect("the shape is drawn");
        shape.rect = to;
    }

    #[test]
    fn the_drawn_array_keeps_every_rule_it_checks() {
        for array in [cc_array(), CmimArray::new(Nm(5000), Nm(20000), 3)] {
            let layout = drawn(&array);
            assert_eq!(faults(&layout), Vec::<String>::new());
            assert!(layout.faults().is_empty());
        }
    }

    #[test]
    fn units_sit_exactly_mim_b_apart() {
        let array = cc_array();
        assert_eq!(array.mim(1).x0 - array.mim(0).x1, MIM_B);
        let layout = drawn(&array);
        let mims: Vec<_> = layout.drawn(Layer::Mim).collect();
        assert_eq!(mims.len(), 2);
        assert!(mims
            .iter()
            .all(|m| m.width() == Nm(12860) && m.height() == Nm(12860)));
    }

    #[test]
    fn units_0_6_um_apart_pass_and_0_595_um_fail_mim_b() {
        let mut array = cc_array();
        assert!(faults(&drawn(&array)).is_empty());
        array.gap = MIM_B - GRID;
        let found = faults(&drawn(&array));
        assert!(names(&found, "MIM.b"), "{found:?}");
        assert!(found.iter().all(|f| f.starts_with("MIM.b:")), "{found:?}");
    }

    #[test]
    fn a_unit_1_14_um_wide_passes_and_1_135_um_fails_mim_a() {
        let narrow = CmimArray::new(MIM_A, Nm(12860), 2);
        assert!(faults(&drawn(&narrow)).is_empty());
        let narrower = CmimArray::new(MIM_A - GRID, Nm(12860), 2);
        assert!(names(&faults(&drawn(&narrower)), "MIM.a"));
    }

    #[test]
    fn the_plate_at_mim_c_passes_and_5_nm_short_fails() {
        let array = cc_array();
        let mut layout = drawn(&array);
        let plate = array.plate();
        assert_eq!(array.mim(0).x0 - plate.x0, MIM_C);
        assert!(!names(&faults(&layout), "MIM.c"));
        let short = Rect::new(plate.x0 + GRID, plate.y0, plate.x1, plate.y1);
        redraw(&mut layout, Layer::Metal5, plate, short);
        assert!(names(&faults(&layout), "MIM.c"));
    }

    #[test]
    fn a_vmim_at_mim_d_passes_and_5_nm_nearer_the_edge_fails() {
        // a unit of MIM.a holds one Vmim column with MIM.d on each side
        let array = CmimArray::new(MIM_A, Nm(12860), 1);
        let mut layout = drawn(&array);
        let mim = array.mim(0);
        let via = *layout.drawn(Layer::Vmim).next().unwrap();
        assert_eq!(via.x0 - mim.x0, MIM_D);
        assert!(faults(&layout).is_empty());
        let shifted = Rect::new(via.x0 - GRID, via.y0, via.x1 - GRID, via.y1);
        redraw(&mut layout, Layer::Vmim, via, shifted);
        assert!(names(&faults(&layout), "MIM.d"));
    }

    #[test]
    fn topmetal1_1_64_um_wide_passes_and_1_635_um_fails_tm1_a() {
        let array = cc_array();
        let mut layout = drawn(&array);
        let sheet = array.sheet();
        let x0 = sheet.x0;
        let at_rule = Rect::new(x0, sheet.y0, x0 + TM1_A, sheet.y1);
        layout.rect(Layer::TopMetal1, at_rule);
        assert!(!names(&faults(&layout), "TM1.a"));
        redraw(
            &mut layout,
            Layer::TopMetal1,
            at_rule,
            Rect::new(x0, sheet.y0, x0 + TM1_A - GRID, sheet.y1),
        );
        assert!(names(&faults(&layout), "TM1.a"));
    }

    #[test]
    fn topmetal1_outside_a_mim_keeps_mim_e() {
        let array = cc_array();
        let mut layout = drawn(&array);
        let mim = array.mim(1);
        let at_rule = Rect::new(mim.x1 + MIM_E, mim.y0, mim.x1 + MIM_E + TM1_A, mim.y1);
        layout.rect(Layer::TopMetal1, at_rule);
        assert!(!names(&faults(&layout), "MIM.e"));
        let near = Rect::new(at_rule.x0 - GRID, at_rule.y0, at_rule.x1, at_rule.y1);
        redraw(&mut layout, Layer::TopMetal1, at_rule, near);
        assert!(names(&faults(&layout), "MIM.e"));
    }

    #[test]
    fn the_island_keeps_the_wide_metal_space_from_the_plate() {
        let array = cc_array();
        let layout = drawn(&array);
        let plate = array.plate();
        let island = layout
            .drawn(Layer::Metal5)
            .find(|m| m.x0 > plate.x1 && m.y1 > plate.centre().1)
            .copied()
            .unwrap();
        assert_eq!(island.x0 - plate.x1, ISLAND_GAP);
        assert!(ISLAND_GAP >= MN_E && ISLAND_GAP >= MN_B);
    }

    #[test]
    fn both_pads_are_labelled_on_metal3_at_the_right_side() {
        let array = cc_array();
        let mut layout = Layout::new("probe");
        let terminals = array.draw(&mut layout, "TOP", "BOTTOM").unwrap();
        let right = layout.bbox().unwrap().x1;
        for (name, pad) in [("TOP", terminals.top), ("BOTTOM", terminals.bottom)] {
            let pin = layout.pins.iter().find(|p| p.name == name).unwrap();
            assert_eq!((pin.layer, pin.rect), (Layer::Metal3, pad));
            assert_eq!(pad.x1, right);
            assert!(layout
                .labels
                .iter()
                .any(|l| l.text == name && pad.contains(&Rect::new(l.x, l.y, l.x, l.y))));
        }
        assert!(terminals.top.y0 - terminals.bottom.y1 >= MN_B);
    }

    #[test]
    fn units_too_short_for_both_terminals_are_refused() {
        let array = CmimArray::new(Nm(12860), MIM_A, 2);
        assert!(array
            .draw(&mut Layout::new("probe"), "TOP", "BOTTOM")
            .is_err());
    }
}
