//! The nulling resistor Rc: an rppd chain of equal segments inside a ptap ring on VSS, which is
//! also the body of every segment.

use crate::cell::{Cell, Instance, Net, PinSet, ResistorInstance, Schematic};
use crate::device::RppdChain;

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
}

impl RcCell {
    pub fn new(chain: RppdChain) -> Result<RcCell, String> {
        if chain.segments() as usize > JOINTS.len() + 1 {
            return Err(format!(
                "opamp_rc: {} segments have more joints than are named",
                chain.segments()
            ));
        }
        Ok(RcCell { chain })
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
        "opamp_rc"
    }

    fn source(&self) -> &'static str {
        "echpole/src/cells/rc.rs"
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

impl Cell for RcCell {
    fn layout(&self) -> Result<crate::geom::Layout, String> {
        Err("opamp_rc: the layout is not drawn yet".to_string())
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::units::Nm;

    pub(crate) fn rc() -> RcCell {
        RcCell::new(RppdChain::of_resistance(13470.0, Nm(1000), 260.0).unwrap()).unwrap()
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
}
