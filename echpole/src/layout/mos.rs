//! Multi-finger MOS rows drawn from the layout rules.
//!
//! A row is one Activ strip crossed by vertical GatPoly fingers, with a Cont column on every
//! diffusion between them. It is drawn in its own coordinates, Activ from y = 0 to the finger
//! width and gate straps below y = 0, and a cell places it upright or flipped.

use crate::geom::{Layout, Rect};
use crate::tech::{
    Layer, CNT_A, CNT_B, CNT_C, CNT_D, CNT_E, CNT_F, GAT_B, GAT_C, GAT_D, GRID, M1_C1, V1_A, V1_C1,
};
use crate::units::Nm;

/// Width of a diffusion between two fingers: a Cont column with Cnt.f on each side.
pub const INNER_DIFFUSION: Nm = Nm(CNT_F.0 * 2 + CNT_A.0);
/// Width of the diffusion at a row end: Cnt.c, a Cont and Cnt.f.
pub const END_DIFFUSION: Nm = Nm(CNT_C.0 + CNT_A.0 + CNT_F.0);
/// Width of a Metal1 strap over a Cont column, with the end-cap enclosure on every side.
pub const STRAP_WIDTH: Nm = Nm(CNT_A.0 + 2 * M1_C1.0);
/// Space from the Activ edge to the gate strap; above Gat.d, and with Cnt.e and Metal1 space kept.
pub const GATE_STRAP_GAP: Nm = Nm(250);
/// Height of a gate strap: a Cont with Cnt.d above and below.
pub const GATE_STRAP_HEIGHT: Nm = Nm(CNT_A.0 + 2 * CNT_D.0);
/// Metal1 landing for a Via1 with the end-cap enclosure on every side.
pub const VIA1_LANDING: Nm = Nm(V1_A.0 + 2 * V1_C1.0);

/// Where a row lies in its cell: shifted, and mirrored about its own x axis when flipped.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct Place {
    pub dx: Nm,
    pub dy: Nm,
    pub flipped: bool,
}

impl Place {
    pub fn upright(dx: Nm, dy: Nm) -> Place {
        Place {
            dx,
            dy,
            flipped: false,
        }
    }

    pub fn flipped(dx: Nm, dy: Nm) -> Place {
        Place {
            dx,
            dy,
            flipped: true,
        }
    }

    pub fn y(&self, local: Nm) -> Nm {
        if self.flipped {
            self.dy - local
        } else {
            self.dy + local
        }
    }

    /// The row's own y of a cell y.
    pub fn local_y(&self, global: Nm) -> Nm {
        if self.flipped {
            self.dy - global
        } else {
            global - self.dy
        }
    }

    pub fn rect(&self, local: Rect) -> Rect {
        Rect::new(
            local.x0 + self.dx,
            self.y(local.y0),
            local.x1 + self.dx,
            self.y(local.y1),
        )
    }

    /// Copies every shape of `local` into `cell` at this place.
    pub fn draw_into(&self, local: &Layout, cell: &mut Layout) {
        for shape in &local.shapes {
            cell.shapes.push(crate::geom::Shape {
                layer: shape.layer,
                purpose: shape.purpose,
                rect: self.rect(shape.rect),
            });
        }
    }
}

/// A row of equal fingers.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct FingerRow {
    pub finger_width: Nm,
    pub length: Nm,
    pub fingers: usize,
}

impl FingerRow {
    pub fn new(finger_width: Nm, length: Nm, fingers: usize) -> FingerRow {
        FingerRow {
            finger_width,
            length,
            fingers,
        }
    }

    /// Left edge of finger `i`.
    pub fn gate_x0(&self, i: usize) -> Nm {
        END_DIFFUSION + (self.length + INNER_DIFFUSION) * i as i64
    }

    pub fn gate(&self, i: usize) -> (Nm, Nm) {
        let x0 = self.gate_x0(i);
        (x0, x0 + self.length)
    }

    /// Centre of the Cont column of diffusion `i`, from 0 (left end) to `fingers` (right end).
    pub fn diffusion_x(&self, i: usize) -> Nm {
        if i == 0 {
            CNT_C + CNT_A / 2
        } else {
            self.gate(i - 1).1 + CNT_F + CNT_A / 2
        }
    }

    pub fn activ(&self) -> Rect {
        let right = self.gate(self.fingers - 1).1 + END_DIFFUSION;
        Rect::new(Nm::ZERO, Nm::ZERO, right, self.finger_width)
    }

    /// Bottom edges of the Cont squares of one diffusion column.
    pub fn contact_rows(&self) -> Vec<Nm> {
        spread(Nm::ZERO, self.finger_width, CNT_C)
    }

    /// The Metal1 that covers one diffusion's Cont column.
    pub fn strap_core(&self, i: usize) -> Rect {
        let rows = self.contact_rows();
        let x = self.diffusion_x(i);
        Rect::new(
            x - STRAP_WIDTH / 2,
            rows[0] - M1_C1,
            x + STRAP_WIDTH / 2,
            *rows.last().expect("a finger holds at least one contact") + CNT_A + M1_C1,
        )
    }

    /// Draws Activ, the fingers and the Cont columns. Fingers reach down to the gate strap.
    pub fn draw(&self, layout: &mut Layout) {
        layout.rect(Layer::Activ, self.activ());
        for i in 0..self.fingers {
            let (x0, x1) = self.gate(i);
            layout.rect(
                Layer::GatPoly,
                Rect::new(x0, -GATE_STRAP_GAP, x1, self.finger_width + GAT_C),
            );
        }
        for i in 0..=self.fingers {
            let x = self.diffusion_x(i);
            for y in self.contact_rows() {
                layout.rect(
                    Layer::Cont,
                    Rect::new(x - CNT_A / 2, y, x + CNT_A / 2, y + CNT_A),
                );
            }
        }
    }

    /// Draws a Metal1 strap over diffusion `i` that runs on to `to_y` in the row's own y.
    pub fn strap(&self, layout: &mut Layout, i: usize, to_y: Nm) -> Rect {
        let core = self.strap_core(i);
        let strap = Rect::new(core.x0, core.y0.min(to_y), core.x1, core.y1.max(to_y));
        layout.rect(Layer::Metal1, strap);
        strap
    }

    /// The GatPoly strap that joins fingers `first..=last` below the Activ.
    pub fn gate_strap(&self, first: usize, last: usize) -> Rect {
        let mut x0 = self.gate(first).0;
        let mut x1 = self.gate(last).1;
        let min_width = CNT_A + CNT_D * 2;
        if x1 - x0 < min_width {
            let extra = ((min_width - (x1 - x0)) / 2).ceil_to(GRID);
            x0 = x0 - extra;
            x1 = x1 + extra;
        }
        let top = -GATE_STRAP_GAP;
        Rect::new(x0, top - GATE_STRAP_HEIGHT, x1, top)
    }

    /// Draws the gate strap of fingers `first..=last` with its Cont row and Metal1 pad, and
    /// returns the pad.
    pub fn gate_pad(&self, layout: &mut Layout, first: usize, last: usize) -> Rect {
        let strap = self.gate_strap(first, last);
        layout.rect(Layer::GatPoly, strap);
        let y = strap.y0 + CNT_D;
        let columns = spread(strap.x0, strap.x1, CNT_D);
        for x in &columns {
            layout.rect(Layer::Cont, Rect::new(*x, y, *x + CNT_A, y + CNT_A));
        }
        let pad = Rect::new(
            columns[0] - M1_C1,
            y - M1_C1,
            *columns
                .last()
                .expect("a gate strap holds at least one contact")
                + CNT_A
                + M1_C1,
            y + CNT_A + M1_C1,
        );
        layout.rect(Layer::Metal1, pad);
        pad
    }
}

/// Positions of Cont squares spread evenly from `from` to `to`, `margin` in from each end and at
/// least Cnt.b apart; always one at least.
pub fn spread(from: Nm, to: Nm, margin: Nm) -> Vec<Nm> {
    let room = to - from - margin * 2;
    let pitch = CNT_A + CNT_B;
    let count = ((room + CNT_B).0 / pitch.0).max(1);
    let used = CNT_A * count + CNT_B * (count - 1);
    let start = (from + margin + (room - used) / 2).floor_to(GRID);
    (0..count).map(|k| start + pitch * k).collect()
}

/// Checks that a row keeps the rules its geometry was built from.
pub fn row_faults(row: &FingerRow) -> Vec<String> {
    let mut faults = Vec::new();
    let activ = row.activ();
    if row.gate(0).0 < crate::tech::ACT_C {
        faults.push("Act.c: end diffusion too short".to_string());
    }
    for y in row.contact_rows() {
        if y < activ.y0 + CNT_C || y + CNT_A > activ.y1 - CNT_C {
            faults.push(format!("Cnt.c: contact at {y} leaves the Activ"));
        }
    }
    let strap = row.gate_strap(0, 0);
    if -strap.y1 < GAT_D {
        faults.push("Gat.d: gate strap too near the Activ".to_string());
    }
    if -(strap.y0 + CNT_D + CNT_A) < CNT_E {
        faults.push("Cnt.e: gate contact too near the Activ".to_string());
    }
    if row.fingers > 1 && row.gate(1).0 - row.gate(0).1 < GAT_B {
        faults.push("Gat.b: fingers too close".to_string());
    }
    faults
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pair_row() -> FingerRow {
        FingerRow::new(Nm(2500), Nm(2000), 8)
    }

    #[test]
    fn diffusions_sit_between_fingers_with_cnt_f_kept() {
        let row = pair_row();
        for i in 1..row.fingers {
            let x = row.diffusion_x(i);
            assert_eq!(x - CNT_A / 2 - row.gate(i - 1).1, CNT_F);
            assert_eq!(row.gate(i).0 - (x + CNT_A / 2), CNT_F);
        }
        assert_eq!(row.diffusion_x(0) - CNT_A / 2, CNT_C);
        assert_eq!(
            row.activ().x1 - (row.diffusion_x(row.fingers) + CNT_A / 2),
            CNT_C
        );
    }

    #[test]
    fn contacts_fill_the_finger_with_cnt_b_and_cnt_c() {
        let rows = pair_row().contact_rows();
        assert_eq!(rows.len(), 7);
        assert!(rows[0] >= CNT_C);
        assert!(*rows.last().unwrap() + CNT_A <= Nm(2500) - CNT_C);
        assert!(rows.windows(2).all(|w| w[1] - w[0] - CNT_A >= CNT_B));
    }

    #[test]
    fn one_contact_fits_the_narrowest_finger() {
        let rows = FingerRow::new(Nm(300), Nm(130), 1).contact_rows();
        assert_eq!(rows, vec![CNT_C]);
    }

    #[test]
    fn a_short_finger_gets_a_gate_strap_wide_enough_for_a_contact() {
        let row = FingerRow::new(Nm(1000), Nm(130), 2);
        let strap = row.gate_strap(0, 0);
        assert!(strap.width() >= CNT_A + CNT_D * 2);
        assert!(row.gate(1).0 - strap.x1 >= GAT_B);
    }

    #[test]
    fn rows_keep_their_rules() {
        assert!(row_faults(&pair_row()).is_empty());
        assert!(row_faults(&FingerRow::new(Nm(300), Nm(130), 3)).is_empty());
    }

    #[test]
    fn a_flipped_place_mirrors_and_returns() {
        let place = Place::flipped(Nm(100), Nm(5000));
        let r = place.rect(Rect::new(Nm(0), Nm(0), Nm(10), Nm(20)));
        assert_eq!(r, Rect::new(Nm(100), Nm(4980), Nm(110), Nm(5000)));
        assert_eq!(place.local_y(place.y(Nm(-250))), Nm(-250));
        let upright = Place::upright(Nm(0), Nm(300));
        assert_eq!(upright.local_y(upright.y(Nm(42))), Nm(42));
    }
}
