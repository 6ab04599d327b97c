//! The input pair M1, M2: a common-centroid array in two rows inside a ptap guard ring.
//!
//! Each device is split into four units of equal fingers, placed ABBA in the upper row and BAAB
//! in the lower one. Within a unit the diffusions alternate source and drain, so neighbouring
//! units share a source diffusion. Drains and the common source run on Metal2 buses outside the
//! rows; the gates run on two Metal2 buses between the rows. The source's buses span the rows and
//! join by Metal3 at the right side. The drains are n1 and the mirror node, so each drain's bus
//! spans only its own diffusions, and a Metal3 riser over the middle of the array, where both rows
//! hold that drain, joins the rows. A dummy finger on its own Activ ends each row, tied to VSS.

use crate::cell::{Cell, Family, Instance, MosInstance, Net, PinSet, Schematic};
use crate::device::{LvNmos, Mos};
use crate::geom::{Layout, Rect};
use crate::mosgen::{FingerRow, Place, STRAP_WIDTH, VIA1_LANDING};
use crate::ring::{Ring, Tap};
use crate::tech::{Layer, ACT_B, V1_A, VN_A, VN_C1};
use crate::units::Nm;

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum PairPin {
    D1,
    D2,
    G1,
    G2,
    S,
    Vss,
}

impl PinSet for PairPin {
    const ALL: &'static [PairPin] = &[
        PairPin::D1,
        PairPin::D2,
        PairPin::G1,
        PairPin::G2,
        PairPin::S,
        PairPin::Vss,
    ];

    fn name(self) -> &'static str {
        match self {
            PairPin::D1 => "D1",
            PairPin::D2 => "D2",
            PairPin::G1 => "G1",
            PairPin::G2 => "G2",
            PairPin::S => "S",
            PairPin::Vss => "VSS",
        }
    }
}

/// Height of a Metal2 bus.
pub const BUS_HEIGHT: Nm = Nm(400);
/// Pitch of the gate buses.
pub const BUS_PITCH: Nm = Nm(1200);
/// Pitch of a row's source and drain buses, which keeps the drains' coupling to their
/// neighbours small.
const ROW_BUS_PITCH: Nm = Nm(2000);
/// Space from the rows' poly ends to the first bus.
const BUS_CLEARANCE: Nm = Nm(500);
/// Space between a gate pad and the nearer gate bus.
const GATE_BUS_CLEARANCE: Nm = Nm(300);
/// Activ space from a row to its dummy, above Act.b.
const DUMMY_GAP: Nm = Nm(300);
/// Space from the contents to the inner edge of the guard ring.
const RING_CLEARANCE: Nm = Nm(700);
/// Space from the right dummy's Activ to the source's Metal3 riser.
const RISER_GAP: Nm = Nm(600);
/// Width of a Metal3 riser: a Via2 with end-cap enclosure.
const RISER_WIDTH: Nm = Nm(VN_A.0 + 2 * VN_C1.0);

/// M1 and M2 of the op-amp with the generator's parameters.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct PairCell {
    /// Each of M1 and M2; the finger count must be a multiple of 8 (four units of an even count).
    pub device: Mos<LvNmos>,
    pub family: Family,
}

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
enum Side {
    A,
    B,
}

impl PairCell {
    pub fn new(device: Mos<LvNmos>) -> Result<PairCell, String> {
        if device.fingers() % 8 != 0 {
            return Err(format!(
                "opamp_pair: {} fingers per device cannot form ABBA units with shared sources; use a multiple of 8",
                device.fingers()
            ));
        }
        Ok(PairCell {
            device,
            family: Family::default(),
        })
    }

    pub fn with_family(self, family: Family) -> PairCell {
        PairCell { family, ..self }
    }

    fn unit_fingers(&self) -> usize {
        self.device.fingers() as usize / 4
    }

    fn row(&self) -> FingerRow {
        FingerRow::new(
            self.device.finger_width().nm(),
            self.device.length().nm(),
            4 * self.unit_fingers(),
        )
    }

    fn dummy(&self) -> FingerRow {
        FingerRow::new(
            self.device.finger_width().nm(),
            self.device.length().nm(),
            1,
        )
    }

    /// First and last diffusion of `net` in a row with the given unit pattern.
    fn span(&self, pattern: [Side; 4], net: PairPin) -> (usize, usize) {
        let on_net: Vec<usize> = (0..=self.row().fingers)
            .filter(|&i| self.diffusion_net(pattern, i) == net)
            .collect();
        let first = *on_net
            .first()
            .expect("every row holds both drains and the source");
        let last = *on_net
            .last()
            .expect("every row holds both drains and the source");
        (first, last)
    }

    fn pattern(upper: bool) -> [Side; 4] {
        if upper {
            [Side::A, Side::B, Side::B, Side::A]
        } else {
            [Side::B, Side::A, Side::A, Side::B]
        }
    }

    /// Net of diffusion `i` in a row with the given unit pattern.
    fn diffusion_net(&self, pattern: [Side; 4], i: usize) -> PairPin {
        let k = self.unit_fingers();
        if (i % k) % 2 == 0 {
            return PairPin::S;
        }
        match pattern[i / k] {
            Side::A => PairPin::D1,
            Side::B => PairPin::D2,
        }
    }
}

/// The nets of a row's buses.
const ROW_NETS: [PairPin; 3] = [PairPin::S, PairPin::D1, PairPin::D2];

fn drain_or_source_bus(pin: PairPin) -> usize {
    match pin {
        PairPin::S => 0,
        PairPin::D1 => 1,
        PairPin::D2 => 2,
        _ => unreachable!("only S, D1 and D2 run on row buses"),
    }
}

fn via1(layout: &mut Layout, x: Nm, y: Nm) {
    layout.rect(Layer::Via1, Rect::centred(x, y, V1_A, V1_A));
}

impl Schematic for PairCell {
    type Pin = PairPin;

    fn name(&self) -> &'static str {
        self.family.pair()
    }

    fn family(&self) -> Family {
        self.family
    }

    fn source(&self) -> &'static str {
        "echpole/src/layout/cells/pair.rs"
    }

    fn instances(&self) -> Vec<Instance<PairPin>> {
        let vss = Net::Pin(PairPin::Vss);
        let dummy = self
            .device
            .with_fingers(1)
            .expect("one finger of a valid device is valid");
        let mut list = vec![
            MosInstance::new(
                "M1",
                &self.device,
                Net::Pin(PairPin::D1),
                Net::Pin(PairPin::G1),
                Net::Pin(PairPin::S),
                vss,
            ),
            MosInstance::new(
                "M2",
                &self.device,
                Net::Pin(PairPin::D2),
                Net::Pin(PairPin::G2),
                Net::Pin(PairPin::S),
                vss,
            ),
        ];
        for k in 1..=4 {
            list.push(MosInstance::new(
                &format!("MD{k}"),
                &dummy,
                vss,
                vss,
                vss,
                vss,
            ));
        }
        list.into_iter().map(Instance::from).collect()
    }
}

impl PairCell {
    /// The layout and its ptap guard ring.
    pub fn draw(&self) -> Result<(Layout, Ring), String> {
        let row = self.row();
        let dummy = self.dummy();
        let w = row.finger_width;
        let k = self.unit_fingers();

        // vertical stack, upper row's Activ bottom at y = 0
        let upper = Place::upright(Nm::ZERO, Nm::ZERO);
        let pad_probe = row.gate_strap(0, 0);
        let pad_bottom = pad_probe.y0 + crate::tech::CNT_D - crate::tech::M1_C1;
        let g1_top = pad_bottom - GATE_BUS_CLEARANCE;
        let g1 = Rect::new(Nm::ZERO, g1_top - BUS_HEIGHT, Nm::ZERO, g1_top);
        let g2 = Rect::new(Nm::ZERO, g1.y0 - BUS_PITCH, Nm::ZERO, g1.y1 - BUS_PITCH);
        let lower_dy = g2.y0 - GATE_BUS_CLEARANCE + pad_bottom;
        let lower = Place::flipped(Nm::ZERO, lower_dy);

        // horizontal: dummy, row, dummy, the source's riser
        let dummy_width = dummy.activ().width();
        let row_x = dummy_width + DUMMY_GAP;
        let upper = Place::upright(row_x, upper.dy);
        let lower = Place::flipped(row_x, lower.dy);
        let left_dummy_x = Nm::ZERO;
        let right_dummy_x = row_x + row.activ().width() + DUMMY_GAP;
        let source_riser_x = right_dummy_x + dummy_width + RISER_GAP;
        let bus_y0 =
            |bus: usize| w + crate::tech::GAT_C + BUS_CLEARANCE + ROW_BUS_PITCH * bus as i64;
        let diffusion_x = |i: usize| row_x + row.diffusion_x(i);

        // each bus's extent in a row, and each riser's x: a drain's riser at a diffusion that
        // both rows' buses reach, D1 at the left end of that stretch and D2 at the right end
        let bus_span = |pattern: [Side; 4], net: PairPin| -> (Nm, Nm) {
            if net == PairPin::S {
                return (
                    diffusion_x(0) - VIA1_LANDING,
                    source_riser_x + RISER_WIDTH / 2,
                );
            }
            let (first, last) = self.span(pattern, net);
            (
                diffusion_x(first) - VIA1_LANDING,
                diffusion_x(last) + VIA1_LANDING,
            )
        };
        let riser_x = |net: PairPin| -> Nm {
            let (upper_first, upper_last) = self.span(PairCell::pattern(true), net);
            let (lower_first, lower_last) = self.span(PairCell::pattern(false), net);
            match net {
                PairPin::D1 => diffusion_x(upper_first.max(lower_first)),
                PairPin::D2 => diffusion_x(upper_last.min(lower_last)),
                _ => source_riser_x,
            }
        };

        let mut cell = Layout::new(self.name());

        for (place, is_upper) in [(upper, true), (lower, false)] {
            let pattern = PairCell::pattern(is_upper);
            let mut local = Layout::new("row");
            row.draw(&mut local);

            // drains and sources up to their buses
            for i in 0..=row.fingers {
                let net = self.diffusion_net(pattern, i);
                let bus = drain_or_source_bus(net);
                let via_y = bus_y0(bus) + BUS_HEIGHT / 2;
                row.strap(&mut local, i, via_y + VIA1_LANDING / 2);
                via1(&mut local, row.diffusion_x(i), via_y);
            }
            for net in ROW_NETS {
                let (x0, x1) = bus_span(pattern, net);
                let y0 = bus_y0(drain_or_source_bus(net));
                local.rect(
                    Layer::Metal2,
                    Rect::new(x0 - place.dx, y0, x1 - place.dx, y0 + BUS_HEIGHT),
                );
            }

            // gates: one pad per unit, a Metal1 stub down to its bus
            for (unit, side) in pattern.iter().enumerate() {
                let pad = row.gate_pad(&mut local, unit * k, unit * k + k - 1);
                let bus = match side {
                    Side::A => g1,
                    Side::B => g2,
                };
                let via_y = place.local_y((bus.y0 + bus.y1) / 2);
                let stub_x0 = if is_upper {
                    pad.x0
                } else {
                    pad.x1 - STRAP_WIDTH
                };
                let stub_x1 = stub_x0 + STRAP_WIDTH;
                let stub = Rect::new(stub_x0, pad.y1, stub_x1, via_y - VIA1_LANDING / 2);
                local.rect(Layer::Metal1, stub);
                via1(&mut local, stub_x0 + STRAP_WIDTH / 2, via_y);
            }
            place.draw_into(&local, &mut cell);
        }

        // gate buses across the rows
        let gate_x0 = row_x;
        let gate_x1 = row_x + row.activ().width();
        for (pin, bus) in [(PairPin::G1, g1), (PairPin::G2, g2)] {
            cell.pin(
                pin.name(),
                Layer::Metal2,
                Rect::new(gate_x0, bus.y0, gate_x1, bus.y1),
            );
        }

        // risers join each bus of the upper row to the same bus of the lower row
        for net in ROW_NETS {
            let bus = drain_or_source_bus(net);
            let upper_y = upper.y(bus_y0(bus) + BUS_HEIGHT / 2);
            let lower_y = lower.y(bus_y0(bus) + BUS_HEIGHT / 2);
            let x = riser_x(net);
            cell.rect(
                Layer::Metal3,
                Rect::new(
                    x - RISER_WIDTH / 2,
                    lower_y - RISER_WIDTH / 2,
                    x + RISER_WIDTH / 2,
                    upper_y + RISER_WIDTH / 2,
                ),
            );
            for y in [upper_y, lower_y] {
                cell.rect(Layer::Via2, Rect::centred(x, y, VN_A, VN_A));
            }
        }
        for net in ROW_NETS {
            let (x0, x1) = bus_span(PairCell::pattern(true), net);
            let y0 = upper.y(bus_y0(drain_or_source_bus(net)));
            cell.pin(
                net.name(),
                Layer::Metal2,
                Rect::new(x0, y0, x1, y0 + BUS_HEIGHT),
            );
        }

        // contents, dummies included, and ring
        let dummies: Vec<Place> = [
            (upper, left_dummy_x),
            (upper, right_dummy_x),
            (lower, left_dummy_x),
            (lower, right_dummy_x),
        ]
        .iter()
        .map(|(place, x)| Place {
            dx: *x,
            dy: place.dy,
            flipped: place.flipped,
        })
        .collect();
        let mut contents = cell.bbox().ok_or("opamp_pair: nothing drawn")?;
        for at in &dummies {
            contents = contents.union(&at.rect(dummy.activ().union(&dummy.gate_strap(0, 0))));
        }
        let ring = Ring::new(Tap::Ptap, contents.grow(RING_CLEARANCE));

        // dummies, shorted on Metal1 and run to the ring
        for at in dummies {
            let mut local = Layout::new("dummy");
            dummy.draw(&mut local);
            let pad = dummy.gate_pad(&mut local, 0, 0);
            let ring_edge = if at.flipped {
                at.local_y(ring.metal_bottom().y1 - STRAP_WIDTH / 2)
            } else {
                at.local_y(ring.metal_top().y0 + STRAP_WIDTH / 2)
            };
            let left = dummy.strap_core(0);
            let right = dummy.strap_core(1);
            local.rect(
                Layer::Metal1,
                Rect::new(left.x0.min(pad.x0), pad.y0, right.x1.max(pad.x1), ring_edge),
            );
            at.draw_into(&local, &mut cell);
        }

        ring.draw(&mut cell);
        cell.pin(PairPin::Vss.name(), Layer::Metal1, ring.metal_bottom());
        let boundary = cell.bbox().ok_or("opamp_pair: nothing drawn")?;
        cell.rect(Layer::PrBoundary, boundary);

        debug_assert!(ACT_B <= DUMMY_GAP);
        let faults = cell.faults();
        if !faults.is_empty() {
            return Err(format!("opamp_pair: {}", faults.join("; ")));
        }
        Ok((cell, ring))
    }
}

impl Cell for PairCell {
    fn layout(&self) -> Result<Layout, String> {
        Ok(self.draw()?.0)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::units::{ChannelLength, ChannelWidth};
    use crate::views::spice::SpiceView;

    fn pair() -> PairCell {
        PairCell::new(Mos::new(ChannelWidth::from_um(2.5), ChannelLength::from_um(2.0), 8).unwrap())
            .unwrap()
    }

    #[test]
    fn rows_are_abba_over_baab_with_shared_sources() {
        let cell = pair();
        let upper: Vec<PairPin> = (0..=8)
            .map(|i| cell.diffusion_net(PairCell::pattern(true), i))
            .collect();
        let lower: Vec<PairPin> = (0..=8)
            .map(|i| cell.diffusion_net(PairCell::pattern(false), i))
            .collect();
        use PairPin::*;
        assert_eq!(upper, vec![S, D1, S, D2, S, D2, S, D1, S]);
        assert_eq!(lower, vec![S, D2, S, D1, S, D1, S, D2, S]);
    }

    #[test]
    fn each_drain_spans_its_own_diffusions_and_joins_the_rows_over_the_middle() {
        let cell = pair();
        // ABBA above: D1 at both ends, D2 in the middle; BAAB below the other way round
        assert_eq!(cell.span(PairCell::pattern(true), PairPin::D1), (1, 7));
        assert_eq!(cell.span(PairCell::pattern(true), PairPin::D2), (3, 5));
        assert_eq!(cell.span(PairCell::pattern(false), PairPin::D1), (3, 5));
        assert_eq!(cell.span(PairCell::pattern(false), PairPin::D2), (1, 7));

        let layout = cell.layout().unwrap();
        let d2 = layout.pin_shape("D2").unwrap().rect;
        let s = layout.pin_shape("S").unwrap().rect;
        assert!(d2.width() < s.width() / 2);
        // three risers, the drains' over the middle and a unit apart, the source's at the right
        let risers: Vec<&Rect> = layout.drawn(Layer::Metal3).collect();
        assert_eq!(risers.len(), 3);
        let middle: Vec<&&Rect> = risers
            .iter()
            .filter(|r| d2.x0 <= r.x0 && r.x1 <= d2.x1)
            .collect();
        assert_eq!(middle.len(), 2);
        assert!((middle[0].x0 - middle[1].x0).0.abs() >= 4000);
        assert!(risers.iter().any(|r| r.x0 > s.x1 - RISER_WIDTH - Nm(10)));
    }

    #[test]
    fn finger_counts_that_break_the_units_are_refused() {
        let device = Mos::new(ChannelWidth::from_um(2.5), ChannelLength::from_um(2.0), 12).unwrap();
        assert!(PairCell::new(device).is_err());
        let device = Mos::new(ChannelWidth::from_um(2.5), ChannelLength::from_um(2.0), 16).unwrap();
        assert!(PairCell::new(device).is_ok());
    }

    #[test]
    fn the_schematic_holds_both_devices_and_four_dummies() {
        let text = pair().spice();
        assert!(text.starts_with("* opamp_pair: written by echpole build"));
        assert!(text.contains(".subckt opamp_pair D1 D2 G1 G2 S VSS\n"));
        assert!(text.contains("XM1 D1 G1 S VSS sg13_lv_nmos w=20u l=2u ng=8\n"));
        assert!(text.contains("XM2 D2 G2 S VSS sg13_lv_nmos w=20u l=2u ng=8\n"));
        assert_eq!(text.matches("XMD").count(), 4);
    }

    #[test]
    fn every_pin_is_labelled_on_metal() {
        let layout = pair().layout().unwrap();
        for pin in PairPin::ALL {
            let shape = layout.pin_shape(pin.name()).unwrap();
            assert!(shape.layer.is_metal());
        }
    }

    #[test]
    fn the_pair_sits_inside_its_ring() {
        let layout = pair().layout().unwrap();
        let activ: Vec<_> = layout.drawn(Layer::Activ).collect();
        let bbox = layout.bbox().unwrap();
        for a in &activ {
            assert!(bbox.contains(a));
        }
        assert!(layout.faults().is_empty());
    }
}
