//! The nulling resistor Rc: an rppd chain of equal segments inside a ptap ring on VSS, which is
//! also the body of every segment.

use crate::cell::{Cell, Family, Instance, Net, PinSet, ResistorInstance, Schematic};
use crate::device::RppdChain;
use crate::geom::{Layout, Rect};
use crate::mosgen::VIA1_LANDING;
use crate::ring::{Ring, Tap};
use crate::rppd::{chain_outline, draw_chain};
use crate::tech::{Layer, V1_A};
use crate::units::Nm;

/// Space from the chain's pSD and EXTBlock to the ring's Activ: the ring's own pSD stays beyond
/// EXTB.c and pSD.b, and the pin tabs fit below the chain.
const RING_CLEARANCE: Nm = Nm(1500);
/// Length of the Metal1 tab from an end head out to its Via1.
const TAB_DROP: Nm = Nm(700);
/// Width and height of a Metal2 pin pad over its Via1: room for two risers side by side, since a
/// chain of one segment has both pads at the same x.
const PIN_PAD_WIDTH: Nm = Nm(1600);
const PIN_PAD_HEIGHT: Nm = Nm(600);

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum RcPin {
    A,
    B,
    Vss,
}

impl PinSet for RcPin {
    const ALL: &'static [RcPin] = &[RcPin::A, RcPin::B, RcPin::Vss];

    fn name(self) -> &'static str {
        match self {
            RcPin::A => "A",
            RcPin::B => "B",
            RcPin::Vss => "VSS",
        }
    }
}

/// Nets between the segments, from A towards B.
pub const JOINTS: [&str; 15] = [
    "r1", "r2", "r3", "r4", "r5", "r6", "r7", "r8", "r9", "r10", "r11", "r12", "r13", "r14", "r15",
];

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct RcCell {
    pub chain: RppdChain,
    pub family: Family,
}

impl RcCell {
    pub fn new(chain: RppdChain) -> Result<RcCell, String> {
        if chain.segments() % 2 == 0 {
            return Err(format!(
                "opamp_rc: a chain of {} segments ends twice on one side, where its two pin pads would overlap; it must have an odd number",
                chain.segments()
            ));
        }
        if chain.segments() as usize > JOINTS.len() + 1 {
            return Err(format!(
                "opamp_rc: {} segments have more joints than are named",
                chain.segments()
            ));
        }
        Ok(RcCell {
            chain,
            family: Family::default(),
        })
    }

    pub fn with_family(self, family: Family) -> RcCell {
        RcCell { family, ..self }
    }

    /// The nets from A to B along the chain, one more than its segments.
    pub fn nets(&self) -> Vec<Net<RcPin>> {
        let segments = self.chain.segments() as usize;
        let mut nets = vec![Net::Pin(RcPin::A)];
        nets.extend(JOINTS[..segments - 1].iter().map(|name| Net::Inner(name)));
        nets.push(Net::Pin(RcPin::B));
        nets
    }
}

impl Schematic for RcCell {
    type Pin = RcPin;

    fn name(&self) -> &'static str {
        self.family.rc()
    }

    fn family(&self) -> Family {
        self.family
    }

    fn source(&self) -> &'static str {
        "echpole/src/layout/cells/rc.rs"
    }

    fn instances(&self) -> Vec<Instance<RcPin>> {
        self.nets()
            .windows(2)
            .enumerate()
            .map(|(k, ends)| {
                Instance::Resistor(ResistorInstance {
                    name: format!("R{}", k + 1),
                    ends: [ends[0], ends[1]],
                    body: Net::Pin(RcPin::Vss),
                    resistor: self.chain.unit(),
                })
            })
            .collect()
    }
}

impl RcCell {
    /// The layout and its ptap ring.
    pub fn draw(&self) -> Result<(Layout, Ring), String> {
        let mut cell = Layout::new(self.name());
        let outline = chain_outline(&self.chain);
        let ends = draw_chain(&self.chain, &mut cell, Nm::ZERO, Nm::ZERO);

        // each end: a Metal1 tab out of the chain, a Via1 and a Metal2 pin pad
        for (pin, head) in [(RcPin::A, ends.first), (RcPin::B, ends.last)] {
            let (x, y) = head.centre();
            let (via_y, tab) = if y < outline.centre().1 {
                let via_y = outline.y0 - TAB_DROP;
                (
                    via_y,
                    Rect::new(
                        x - VIA1_LANDING / 2,
                        via_y - VIA1_LANDING / 2,
                        x + VIA1_LANDING / 2,
                        head.y1,
                    ),
                )
            } else {
                let via_y = outline.y1 + TAB_DROP;
                (
                    via_y,
                    Rect::new(
                        x - VIA1_LANDING / 2,
                        head.y0,
                        x + VIA1_LANDING / 2,
                        via_y + VIA1_LANDING / 2,
                    ),
                )
            };
            cell.rect(Layer::Metal1, tab);
            cell.rect(Layer::Via1, Rect::centred(x, via_y, V1_A, V1_A));
            cell.pin(
                pin.name(),
                Layer::Metal2,
                Rect::centred(x, via_y, PIN_PAD_WIDTH, PIN_PAD_HEIGHT),
            );
        }

        // substrate tie, which is also the body of every segment
        let contents = cell.bbox().ok_or("opamp_rc: nothing drawn")?;
        let ring = Ring::new(Tap::Ptap, contents.union(&outline).grow(RING_CLEARANCE));
        ring.draw(&mut cell);
        cell.pin(RcPin::Vss.name(), Layer::Metal1, ring.metal_bottom());
        let boundary = cell.bbox().ok_or("opamp_rc: nothing drawn")?;
        cell.rect(Layer::PrBoundary, boundary);

        let mut faults = cell.faults();
        faults.extend(crate::rppd::chain_faults(&cell));
        if !faults.is_empty() {
            return Err(format!("opamp_rc: {}", faults.join("; ")));
        }
        Ok((cell, ring))
    }
}

impl Cell for RcCell {
    fn layout(&self) -> Result<Layout, String> {
        Ok(self.draw()?.0)
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::units::Nm;
    use crate::views::spice::SpiceView;

    pub(crate) fn rc() -> RcCell {
        RcCell::new(RppdChain::of_resistance_odd(13470.0, Nm(1000), 260.0).unwrap()).unwrap()
    }

    #[test]
    fn the_chain_runs_from_a_to_b_with_its_body_on_vss() {
        let cell = rc();
        let text = cell.spice();
        let n = cell.chain.segments();
        assert!(text.contains(".subckt opamp_rc A B VSS\n"));
        assert!(text.contains("XR1 A r1 VSS rppd w=1u"));
        assert!(text.contains(&format!("XR{n} r{} B VSS rppd w=1u", n - 1)));
        assert_eq!(text.matches(" rppd ").count(), n as usize);
    }

    #[test]
    fn every_pin_is_labelled_once_on_metal_inside_the_ring() {
        let one_segment =
            RcCell::new(RppdChain::of_resistance(1500.0, Nm(1000), 260.0).unwrap()).unwrap();
        assert_eq!(one_segment.chain.segments(), 1);
        for layout in [rc().layout().unwrap(), one_segment.layout().unwrap()] {
            every_pin_inside_the_ring(&layout);
        }
    }

    #[test]
    fn a_chain_that_would_end_twice_on_one_side_is_refused_and_the_odd_one_draws() {
        // 2915 ohm at 260 ohm per square runs 11 um, past one segment's 10 um: two segments
        let even = RppdChain::of_resistance(2915.0, Nm(1000), 260.0).unwrap();
        assert_eq!(even.segments(), 2);
        assert!(RcCell::new(even).is_err());
        let odd = RppdChain::of_resistance_odd(2915.0, Nm(1000), 260.0).unwrap();
        assert_eq!(odd.segments(), 3);
        assert!((odd.resistance(260.0) / 2915.0 - 1.0).abs() < 0.01);
        let cell = RcCell::new(odd).unwrap();
        let layout = cell.layout().unwrap();
        every_pin_inside_the_ring(&layout);
        let a = layout.pin_shape("A").unwrap().rect;
        let b = layout.pin_shape("B").unwrap().rect;
        assert!(!a.overlaps(&b), "{a:?} {b:?}");
    }

    fn every_pin_inside_the_ring(layout: &Layout) {
        let ring_activ = layout
            .drawn(Layer::Activ)
            .copied()
            .reduce(|a, b| a.union(&b))
            .unwrap();
        for pin in RcPin::ALL {
            let shape = layout.pin_shape(pin.name()).unwrap();
            assert!(shape.layer.is_metal());
            assert!(ring_activ.contains(&shape.rect), "{pin:?}");
        }
        assert!(layout.faults().is_empty());
    }
}
