//! Closed ptap and ntap guard rings.

use crate::geom::{Layout, Rect};
use crate::mosgen::STRAP_WIDTH;
#[cfg(test)]
use crate::tech::PSD_C1;
use crate::tech::{Layer, CNT_A, CNT_B, CNT_C, GRID, NW_E};
use crate::units::Nm;

/// Width of the ring's Activ: one Cont with Cnt.c on each side.
pub const RING_ACTIV: Nm = Nm(CNT_A.0 + 2 * CNT_C.0);
/// pSD beyond a ptap ring's Activ, above pSD.c1 and wide enough for pSD.a.
pub const RING_PSD_OVERLAP: Nm = Nm(100);

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum Tap {
    /// P+ Activ outside NWell, tying the substrate.
    Ptap,
    /// N+ Activ inside NWell, tying the well.
    Ntap,
}

/// A ring drawn around `inner`, the inner edge of its Activ.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct Ring {
    pub tap: Tap,
    pub inner: Rect,
}

impl Ring {
    pub fn new(tap: Tap, inner: Rect) -> Ring {
        Ring { tap, inner }
    }

    pub fn outer(&self) -> Rect {
        self.inner.grow(RING_ACTIV)
    }

    /// The centre line of the ring, on which the Cont squares sit.
    fn centre_line(&self) -> Rect {
        self.inner.grow(RING_ACTIV / 2)
    }

    /// Inner edge of the ring's Metal1.
    pub fn metal_inner(&self) -> Rect {
        self.centre_line().grow(-(STRAP_WIDTH / 2))
    }

    /// The four sides of a band `width` wide around `centre`: bottom, top, left, right.
    fn band(centre: Rect, width: Nm) -> [Rect; 4] {
        let half = width / 2;
        let outer = centre.grow(half);
        let inner = centre.grow(-half);
        [
            Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
            Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
            Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
            Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
        ]
    }

    /// The bottom side of the ring's Metal1, where its pin is placed.
    pub fn metal_bottom(&self) -> Rect {
        Ring::band(self.centre_line(), STRAP_WIDTH)[0]
    }

    /// The top side of the ring's Metal1.
    pub fn metal_top(&self) -> Rect {
        Ring::band(self.centre_line(), STRAP_WIDTH)[1]
    }

    /// Centres of the Cont squares, a row along each side, corners included once.
    pub fn contact_centres(&self) -> Vec<(Nm, Nm)> {
        let line = self.centre_line();
        let mut centres = Vec::new();
        let along = |from: Nm, to: Nm| -> Vec<Nm> {
            let pitch = CNT_A + CNT_B + GRID;
            let gaps = ((to - from).0 / pitch.0).max(1);
            (0..=gaps)
                .map(|k| (from + Nm((to - from).0 * k / gaps)).floor_to(GRID))
                .collect()
        };
        for x in along(line.x0, line.x1) {
            centres.push((x, line.y0));
            centres.push((x, line.y1));
        }
        let ys = along(line.y0, line.y1);
        for y in &ys[1..ys.len() - 1] {
            centres.push((line.x0, *y));
            centres.push((line.x1, *y));
        }
        centres
    }

    pub fn draw(&self, layout: &mut Layout) {
        let line = self.centre_line();
        for side in Ring::band(line, RING_ACTIV) {
            layout.rect(Layer::Activ, side);
        }
        for side in Ring::band(line, STRAP_WIDTH) {
            layout.rect(Layer::Metal1, side);
        }
        if self.tap == Tap::Ptap {
            for side in Ring::band(line, RING_ACTIV + RING_PSD_OVERLAP * 2) {
                layout.rect(Layer::PSd, side);
            }
        }
        for (x, y) in self.contact_centres() {
            layout.rect(Layer::Cont, Rect::centred(x, y, CNT_A, CNT_A));
        }
    }
}

/// Draws the rings of a cell with its NMOS below and its PMOS above: the ptap ring with its pin
/// `vss` on its bottom side, and the ntap ring in its NWell with its pin `vdd` on its top side.
pub fn draw_supplies(layout: &mut Layout, ptap: &Ring, ntap: &Ring, vss: &str, vdd: &str) {
    ptap.draw(layout);
    ntap.draw(layout);
    layout.rect(Layer::NWell, ntap.outer().grow(NW_E));
    layout.pin(vss, Layer::Metal1, ptap.metal_bottom());
    layout.pin(vdd, Layer::Metal1, ntap.metal_top());
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ring() -> Ring {
        Ring::new(Tap::Ptap, Rect::new(Nm(0), Nm(0), Nm(10000), Nm(7000)))
    }

    #[test]
    fn contacts_keep_cnt_b_and_reach_every_side() {
        let centres = ring().contact_centres();
        let line = ring().inner.grow(RING_ACTIV / 2);
        for side in [line.x0, line.x1] {
            assert!(centres.iter().any(|(x, _)| *x == side));
        }
        for (i, a) in centres.iter().enumerate() {
            for b in &centres[i + 1..] {
                let dx = (a.0 - b.0).0.abs();
                let dy = (a.1 - b.1).0.abs();
                assert!(
                    dx.max(dy) >= (CNT_A + CNT_B).0,
                    "{a:?} and {b:?} are too close"
                );
            }
        }
    }

    #[test]
    fn no_stretch_of_ring_is_further_than_lu_d_from_a_contact() {
        let centres = ring().contact_centres();
        let mut xs: Vec<i64> = centres
            .iter()
            .filter(|c| c.1 == centres[0].1)
            .map(|c| c.0 .0)
            .collect();
        xs.sort();
        assert!(xs.windows(2).all(|w| w[1] - w[0] <= crate::tech::LU_D.0));
    }

    #[test]
    fn ptap_psd_is_wide_enough() {
        assert!(RING_ACTIV + RING_PSD_OVERLAP * 2 >= crate::tech::PSD_A);
        assert!(RING_PSD_OVERLAP >= PSD_C1);
    }
}
