//! The rppd chain drawn from the layout rules: straight segments side by side under one SalBlock,
//! each with a Cont row at both ends, joined head to head on Metal1 in a serpentine.
//!
//! A segment's body is PolyRes between the SalBlock edges, its heads GatPoly, and pSD and EXTBlock
//! cover the whole chain. The Cont rows sit exactly Rppd.c from the SalBlock, so the drawn body
//! length is the netlist's l, which Magic reads from the PolyRes under the SalBlock.

use crate::device::RppdChain;
use crate::geom::{Layout, Rect};
use crate::mosgen::spread;
use crate::tech::{
    Layer, CNT_A, CNT_D, GAT_B, M1_C1, PSD_N, RPPD_A, RPPD_B, RPPD_C, RPPD_D, RPPD_E, SAL_C,
};
use crate::units::Nm;

/// How a chain is drawn; the defaults keep the rules with room to spare where a rule allows it.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct ChainRules {
    /// GatPoly space between neighbouring segments, at least Gat.b.
    pub segment_space: Nm,
    /// pSD and EXTBlock beyond the GatPoly, at least Rppd.b, pSD.n and Rppd.d.
    pub block_margin: Nm,
    /// SalBlock space to the Cont rows, exactly Rppd.c.
    pub contact_gap: Nm,
}

impl Default for ChainRules {
    fn default() -> ChainRules {
        ChainRules {
            segment_space: Nm(400),
            block_margin: Nm(200),
            contact_gap: RPPD_C,
        }
    }
}

/// The Metal1 heads of a chain's two ends: `first` on the first net of the chain, `last` on the
/// last.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct ChainEnds {
    pub first: Rect,
    pub last: Rect,
}

/// Length of GatPoly beyond the body at each end: the contact gap, a Cont and its enclosure.
fn head_length(rules: &ChainRules) -> Nm {
    rules.contact_gap + CNT_A + CNT_D
}

/// The drawn area of `chain` at the origin, pSD and EXTBlock included.
pub fn chain_outline(chain: &RppdChain) -> Rect {
    outline_with(chain, &ChainRules::default())
}

fn outline_with(chain: &RppdChain, rules: &ChainRules) -> Rect {
    let unit = chain.unit();
    let segments = chain.segments() as i64;
    let poly_width = unit.width() * segments + rules.segment_space * (segments - 1);
    let poly_height = unit.length() + head_length(rules) * 2;
    Rect::new(
        Nm::ZERO,
        Nm::ZERO,
        poly_width + rules.block_margin * 2,
        poly_height + rules.block_margin * 2,
    )
}

/// Draws `chain` with its outline's lower-left corner at (x, y).
pub fn draw_chain(chain: &RppdChain, layout: &mut Layout, x: Nm, y: Nm) -> ChainEnds {
    draw_with(chain, &ChainRules::default(), layout, x, y)
}

fn draw_with(
    chain: &RppdChain,
    rules: &ChainRules,
    layout: &mut Layout,
    x: Nm,
    y: Nm,
) -> ChainEnds {
    let unit = chain.unit();
    let (width, length) = (unit.width(), unit.length());
    let head = head_length(rules);
    let outline = outline_with(chain, rules);
    let outline = Rect::new(x, y, x + outline.width(), y + outline.height());
    let body_y0 = y + rules.block_margin + head;
    let body_y1 = body_y0 + length;
    let poly_x0 = |k: i64| x + rules.block_margin + (width + rules.segment_space) * k;

    // blocking layers over the whole chain
    layout.rect(Layer::PSd, outline);
    layout.rect(Layer::ExtBlock, outline);
    let last_x1 = poly_x0(chain.segments() as i64 - 1) + width;
    layout.rect(
        Layer::SalBlock,
        Rect::new(poly_x0(0) - SAL_C, body_y0, last_x1 + SAL_C, body_y1),
    );

    // segments: body, heads and the Cont row and Metal1 of each head
    let mut heads = Vec::new();
    for k in 0..chain.segments() as i64 {
        let x0 = poly_x0(k);
        let x1 = x0 + width;
        layout.rect(Layer::PolyRes, Rect::new(x0, body_y0, x1, body_y1));
        layout.rect(Layer::GatPoly, Rect::new(x0, body_y0 - head, x1, body_y0));
        layout.rect(Layer::GatPoly, Rect::new(x0, body_y1, x1, body_y1 + head));
        let columns = spread(x0, x1, CNT_D);
        let bottom_row = body_y0 - rules.contact_gap - CNT_A;
        let top_row = body_y1 + rules.contact_gap;
        let mut pair = Vec::new();
        for row in [bottom_row, top_row] {
            for column in &columns {
                layout.rect(
                    Layer::Cont,
                    Rect::new(*column, row, *column + CNT_A, row + CNT_A),
                );
            }
            let metal = Rect::new(
                columns[0] - M1_C1,
                row - M1_C1,
                *columns.last().expect("a head holds a contact") + CNT_A + M1_C1,
                row + CNT_A + M1_C1,
            );
            layout.rect(Layer::Metal1, metal);
            pair.push(metal);
        }
        heads.push((pair[0], pair[1]));
    }

    // serpentine: even segments leave at the top, odd ones at the bottom
    for k in 0..heads.len().saturating_sub(1) {
        let (left, right) = if k % 2 == 0 {
            (heads[k].1, heads[k + 1].1)
        } else {
            (heads[k].0, heads[k + 1].0)
        };
        layout.rect(Layer::Metal1, left.union(&right));
    }
    let last = heads.len() - 1;
    ChainEnds {
        first: heads[0].0,
        last: if last % 2 == 0 {
            heads[last].1
        } else {
            heads[last].0
        },
    }
}

/// Every rule of the rppd that a drawn chain breaks, measured on its shapes.
pub fn chain_faults(layout: &Layout) -> Vec<String> {
    let mut faults = Vec::new();
    let bodies: Vec<Rect> = layout.drawn(Layer::PolyRes).copied().collect();
    let salblocks: Vec<Rect> = layout.drawn(Layer::SalBlock).copied().collect();
    let mut poly: Vec<Rect> = layout.drawn(Layer::GatPoly).copied().collect();
    poly.extend(bodies.iter().copied());
    let Some(extent) = poly.iter().copied().reduce(|a, b| a.union(&b)) else {
        return vec!["no rppd drawn".to_string()];
    };

    for body in &bodies {
        if body.width() < RPPD_A {
            faults.push(format!("Rppd.a: body {} um wide", body.width().um()));
        }
        if body.height() < RPPD_E {
            faults.push(format!("Rppd.e: SalBlock {} um long", body.height().um()));
        }
        if !salblocks
            .iter()
            .any(|s| s.y0 == body.y0 && s.y1 == body.y1 && s.x0 <= body.x0 && s.x1 >= body.x1)
        {
            faults.push("the SalBlock does not cover the body exactly".to_string());
        }
    }

    // neighbouring segments
    let mut xs: Vec<(Nm, Nm)> = bodies.iter().map(|b| (b.x0, b.x1)).collect();
    xs.sort();
    for pair in xs.windows(2) {
        if pair[1].0 - pair[0].1 < GAT_B {
            faults.push(format!(
                "Gat.b: segments {} um apart",
                (pair[1].0 - pair[0].1).um()
            ));
        }
    }

    // Cont rows on the heads exactly Rppd.c from the SalBlock
    let heads: Vec<&Rect> = layout.drawn(Layer::GatPoly).collect();
    for contact in layout
        .drawn(Layer::Cont)
        .filter(|c| heads.iter().any(|h| h.contains(c)))
    {
        let gap = salblocks
            .iter()
            .map(|s| {
                if contact.y1 <= s.y0 {
                    s.y0 - contact.y1
                } else {
                    contact.y0 - s.y1
                }
            })
            .min()
            .unwrap_or(Nm::ZERO);
        if gap != RPPD_C {
            faults.push(format!("Rppd.c: Cont {} um from the SalBlock", gap.um()));
        }
    }

    // pSD and EXTBlock around all GatPoly
    for (layer, least, rule) in [
        (Layer::PSd, RPPD_B.max(PSD_N), "Rppd.b"),
        (Layer::ExtBlock, RPPD_D, "Rppd.d"),
    ] {
        if !layout
            .drawn(layer)
            .any(|shape| shape.contains(&extent.grow(least)))
        {
            faults.push(format!(
                "{rule}: {layer:?} encloses the GatPoly by less than {least}"
            ));
        }
    }
    faults
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::GRID;

    fn chain(width: Nm) -> RppdChain {
        RppdChain::of_resistance(13470.0, width, 260.0).unwrap()
    }

    fn drawn(chain: &RppdChain, rules: &ChainRules) -> Layout {
        let mut layout = Layout::new("chain");
        draw_with(chain, rules, &mut layout, Nm(1000), Nm(2000));
        layout
    }

    fn rules_with(change: impl Fn(&mut ChainRules)) -> ChainRules {
        let mut rules = ChainRules::default();
        change(&mut rules);
        rules
    }

    #[test]
    fn the_default_chain_keeps_its_rules_and_its_outline() {
        let chain = chain(Nm(1000));
        let layout = drawn(&chain, &ChainRules::default());
        assert_eq!(chain_faults(&layout), Vec::<String>::new());
        assert!(layout.faults().is_empty());
        let outline = chain_outline(&chain);
        let bbox = layout.bbox().unwrap();
        assert_eq!(
            (bbox.width(), bbox.height()),
            (outline.width(), outline.height())
        );
    }

    #[test]
    fn every_body_has_the_netlist_size() {
        let chain = chain(Nm(1000));
        let layout = drawn(&chain, &ChainRules::default());
        let bodies: Vec<&Rect> = layout.drawn(Layer::PolyRes).collect();
        assert_eq!(bodies.len(), chain.segments() as usize);
        for body in bodies {
            assert_eq!(body.width(), chain.unit().width());
            assert_eq!(body.height(), chain.unit().length());
        }
    }

    #[test]
    fn rppd_a_at_the_rule_passes_and_just_below_fails() {
        let at = drawn(&chain(RPPD_A), &ChainRules::default());
        assert!(chain_faults(&at).is_empty());
        let below = drawn(&chain(RPPD_A - GRID), &ChainRules::default());
        assert!(chain_faults(&below).iter().any(|f| f.starts_with("Rppd.a")));
    }

    #[test]
    fn segments_at_gat_b_pass_and_just_closer_fail() {
        let chain = chain(Nm(1000));
        let at = drawn(&chain, &rules_with(|r| r.segment_space = GAT_B));
        assert!(chain_faults(&at).is_empty());
        let closer = drawn(&chain, &rules_with(|r| r.segment_space = GAT_B - GRID));
        assert!(chain_faults(&closer).iter().any(|f| f.starts_with("Gat.b")));
    }

    #[test]
    fn contacts_off_rppd_c_either_way_fail() {
        let chain = chain(Nm(1000));
        for gap in [RPPD_C - GRID, RPPD_C + GRID] {
            let layout = drawn(&chain, &rules_with(|r| r.contact_gap = gap));
            assert!(
                chain_faults(&layout)
                    .iter()
                    .any(|f| f.starts_with("Rppd.c")),
                "{gap}"
            );
        }
    }

    #[test]
    fn blocking_layers_at_the_rule_pass_and_just_short_fail() {
        let chain = chain(Nm(1000));
        let at = drawn(&chain, &rules_with(|r| r.block_margin = RPPD_B.max(RPPD_D)));
        assert!(chain_faults(&at).is_empty());
        let short = drawn(&chain, &rules_with(|r| r.block_margin = RPPD_B - GRID));
        let faults = chain_faults(&short);
        assert!(faults.iter().any(|f| f.starts_with("Rppd.b")));
        assert!(faults.iter().any(|f| f.starts_with("Rppd.d")));
    }

    #[test]
    fn the_serpentine_joins_each_segment_to_the_next_once() {
        let chain = chain(Nm(1000));
        let mut layout = Layout::new("chain");
        let ends = draw_chain(&chain, &mut layout, Nm::ZERO, Nm::ZERO);
        // six segments: the chain enters at the bottom of the first and leaves at the bottom of
        // the last
        assert_eq!(chain.segments(), 6);
        assert_eq!(ends.first.y0, ends.last.y0);
        assert!(ends.last.x0 > ends.first.x1);
        let metal: Vec<&Rect> = layout.drawn(Layer::Metal1).collect();
        let jumpers = metal
            .iter()
            .filter(|m| m.width() > chain.unit().width() * 2)
            .count();
        assert_eq!(jumpers, chain.segments() as usize - 1);
    }
}
