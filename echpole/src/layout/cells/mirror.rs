//! The mirror load M3, M4: interdigitated PMOS in one n-well inside an ntap ring on VDD.
//!
//! Each device is split into two units placed ABBA in one row, with a dummy finger at each end
//! on the shared VDD diffusion. All active gates share one poly strap, which is the diode node
//! D3: the drain straps of M3 run down into its pad. Sources run up to the ring, and the drain
//! of M4 runs on a Metal2 bus above the row. The power-down switch MP2 of the mirror gate sits
//! beside the row in the same well, so that D3 leaves the cell only towards the pair.

use crate::cell::{Cell, Family, Instance, MosInstance, Net, PinSet, Schematic};
use crate::cells::bias::SWITCH;
use crate::device::{LvPmos, Mos};
use crate::geom::{Layout, Rect};
use crate::mosgen::{FingerRow, Place, VIA1_LANDING};
use crate::ring::{Ring, Tap};
use crate::route::{BAR_WIDTH, GATE_BAR_LENGTH, GATE_LANDING_LENGTH};
use crate::tech::{Layer, GAT_C, NW_E, PSD_I, V1_A};
use crate::units::Nm;

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum MirrorPin {
    D3,
    D4,
    En,
    Vdd,
    Vss,
}

impl PinSet for MirrorPin {
    const ALL: &'static [MirrorPin] = &[
        MirrorPin::D3,
        MirrorPin::D4,
        MirrorPin::En,
        MirrorPin::Vdd,
        MirrorPin::Vss,
    ];

    fn name(self) -> &'static str {
        match self {
            MirrorPin::D3 => "D3",
            MirrorPin::D4 => "D4",
            MirrorPin::En => "EN",
            MirrorPin::Vdd => "VDD",
            MirrorPin::Vss => "VSS",
        }
    }
}

const BUS_HEIGHT: Nm = crate::cells::pair::BUS_HEIGHT;
/// Space from the poly ends to the drain bus.
const BUS_CLEARANCE: Nm = Nm(500);
/// Space from the pSD of the devices to the ntap ring's Activ; above pSD.d1 and Cnt.g1.
const RING_CLEARANCE: Nm = Nm(500);

/// Space from the n-well to the substrate tie's Activ; above NW.f.
const TIE_CLEARANCE: Nm = Nm(500);

/// Activ space from the row to the switch MP2; above Act.b, and the facing straps keep M1.b.
const SWITCH_GAP: Nm = Nm(500);

/// M3 and M4 of the op-amp with the generator's parameters.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct MirrorCell {
    /// Each of M3 and M4; the finger count must be a multiple of 4 (two units of an even count).
    pub device: Mos<LvPmos>,
    pub family: Family,
}

impl MirrorCell {
    pub fn new(device: Mos<LvPmos>) -> Result<MirrorCell, String> {
        if device.fingers() % 4 != 0 {
            return Err(format!(
                "opamp_mirror: {} fingers per device cannot form ABBA units with shared sources; use a multiple of 4",
                device.fingers()
            ));
        }
        Ok(MirrorCell {
            device,
            family: Family::default(),
        })
    }

    pub fn with_family(self, family: Family) -> MirrorCell {
        MirrorCell { family, ..self }
    }

    fn unit_fingers(&self) -> usize {
        self.device.fingers() as usize / 2
    }

    /// The whole row: a dummy, four units and a dummy.
    fn row(&self) -> FingerRow {
        FingerRow::new(
            self.device.finger_width().nm(),
            self.device.length().nm(),
            4 * self.unit_fingers() + 2,
        )
    }

    /// Net of diffusion `i` of the row, dummies included.
    fn diffusion_net(&self, i: usize) -> MirrorPin {
        let k = self.unit_fingers();
        let active = 4 * k;
        if i <= 1 || i >= active + 1 {
            return MirrorPin::Vdd;
        }
        let j = i - 1;
        if (j % k) % 2 == 0 {
            return MirrorPin::Vdd;
        }
        match j / k {
            0 | 3 => MirrorPin::D3,
            _ => MirrorPin::D4,
        }
    }
}

impl Schematic for MirrorCell {
    type Pin = MirrorPin;

    fn name(&self) -> &'static str {
        self.family.mirror()
    }

    fn family(&self) -> Family {
        self.family
    }

    fn source(&self) -> &'static str {
        "echpole/src/layout/cells/mirror.rs"
    }

    fn instances(&self) -> Vec<Instance<MirrorPin>> {
        let vdd = Net::Pin(MirrorPin::Vdd);
        let d3 = Net::Pin(MirrorPin::D3);
        let dummy = self
            .device
            .with_fingers(1)
            .expect("one finger of a valid device is valid");
        vec![
            MosInstance::new("M3", &self.device, d3, d3, vdd, vdd),
            MosInstance::new("M4", &self.device, Net::Pin(MirrorPin::D4), d3, vdd, vdd),
            MosInstance::new("MD1", &dummy, vdd, vdd, vdd, vdd),
            MosInstance::new("MD2", &dummy, vdd, vdd, vdd, vdd),
            // power-down: pulls the mirror gate to VDD while EN is low
            MosInstance::new(
                "MP2",
                &SWITCH.mos::<LvPmos>(),
                d3,
                Net::Pin(MirrorPin::En),
                vdd,
                vdd,
            ),
        ]
        .into_iter()
        .map(Instance::from)
        .collect()
    }
}

impl MirrorCell {
    /// The layout, its ntap ring on VDD and the ptap ring around the well on VSS.
    pub fn draw(&self) -> Result<(Layout, Ring, Ring), String> {
        let row = self.row();
        let w = row.finger_width;
        let last = row.fingers - 1;
        let place = Place::upright(Nm::ZERO, Nm::ZERO);
        let bus_y0 = w + GAT_C + BUS_CLEARANCE;
        let bus_via_y = bus_y0 + BUS_HEIGHT / 2;

        let mut local = Layout::new("row");
        row.draw(&mut local);
        let gate = row.gate_pad(&mut local, 1, last - 1);
        let left_dummy = row.gate_pad(&mut local, 0, 0);
        let right_dummy = row.gate_pad(&mut local, last, last);

        // MP2 right of the row, flipped so that its gate faces up and its straps run down
        let switch = FingerRow::new(Nm(SWITCH.width_nm), Nm(SWITCH.length_nm), 1);
        let switch_at = Place::flipped(row.activ().x1 + SWITCH_GAP, switch.finger_width);
        let mut switch_local = Layout::new("switch");
        switch.draw(&mut switch_local);
        let switch_gate = switch_at.rect(switch.gate_pad(&mut switch_local, 0, 0));
        let switch_devices = switch_at.rect(switch.activ()).union(&switch_gate);

        // pSD over the devices and their gate straps, NWell and ring around
        let devices = row
            .activ()
            .union(&gate)
            .union(&left_dummy)
            .union(&right_dummy)
            .union(&switch_devices);
        let psd = devices.grow(PSD_I);
        let bus = Rect::new(
            row.diffusion_x(0) - VIA1_LANDING,
            bus_y0,
            row.diffusion_x(row.fingers) + VIA1_LANDING,
            bus_y0 + BUS_HEIGHT,
        );
        let ring = Ring::new(Tap::Ntap, psd.union(&bus).grow(RING_CLEARANCE));
        let ring_top = ring.metal_top().centre().1;
        let ring_bottom = ring.metal_bottom().centre().1;

        for i in 0..=row.fingers {
            match self.diffusion_net(i) {
                MirrorPin::Vdd => {
                    row.strap(&mut local, i, ring_top);
                }
                MirrorPin::D3 => {
                    row.strap(&mut local, i, gate.y0);
                }
                MirrorPin::D4 => {
                    row.strap(&mut local, i, bus_via_y + VIA1_LANDING / 2);
                    local.rect(
                        Layer::Via1,
                        Rect::centred(row.diffusion_x(i), bus_via_y, V1_A, V1_A),
                    );
                }
                MirrorPin::En | MirrorPin::Vss => {
                    unreachable!("no diffusion of the row is on EN or VSS")
                }
            }
        }
        for pad in [left_dummy, right_dummy] {
            local.rect(
                Layer::Metal1,
                Rect::new(pad.x0, ring_bottom, pad.x1, pad.y1),
            );
        }
        local.rect(Layer::PSd, psd);

        // MP2's drain on a Metal2 bar to the right end of the D3 pad, its source down to the ring.
        // The Via1 sits on the pad itself: a landing taller than the pad would leave a notch
        // against the drain strap beside it.
        let (_, d3_y) = gate.centre();
        let d3_x = gate.x1 - VIA1_LANDING / 2;
        let drain_x = switch_at.dx + switch.diffusion_x(0);
        switch.strap(
            &mut switch_local,
            0,
            switch_at.local_y(d3_y - VIA1_LANDING / 2),
        );
        switch.strap(&mut switch_local, 1, switch_at.local_y(ring_bottom));
        let d3_bar = Rect::new(
            d3_x - VIA1_LANDING / 2,
            d3_y - BAR_WIDTH / 2,
            drain_x + VIA1_LANDING / 2,
            d3_y + BAR_WIDTH / 2,
        );

        // MP2's gate to the EN bar
        let (en_x, en_y) = switch_gate.centre();
        let en_landing = Rect::centred(
            en_x,
            en_y,
            switch_gate.width().max(GATE_LANDING_LENGTH),
            VIA1_LANDING,
        );
        let en_bar = Rect::centred(en_x, en_y, GATE_BAR_LENGTH, BAR_WIDTH);

        let mut cell = Layout::new(self.name());
        place.draw_into(&local, &mut cell);
        switch_at.draw_into(&switch_local, &mut cell);
        cell.rect(Layer::Metal1, en_landing);
        for (x, y) in [(d3_x, d3_y), (drain_x, d3_y), (en_x, en_y)] {
            cell.rect(Layer::Via1, Rect::centred(x, y, V1_A, V1_A));
        }
        cell.pin(MirrorPin::D4.name(), Layer::Metal2, bus);
        cell.pin(MirrorPin::D3.name(), Layer::Metal2, d3_bar);
        cell.pin(MirrorPin::En.name(), Layer::Metal2, en_bar);
        ring.draw(&mut cell);
        cell.pin(MirrorPin::Vdd.name(), Layer::Metal1, ring.metal_bottom());
        let well = ring.outer().grow(NW_E);
        cell.rect(Layer::NWell, well);

        // substrate tie around the well
        let tie = Ring::new(Tap::Ptap, well.grow(TIE_CLEARANCE));
        tie.draw(&mut cell);
        cell.pin(MirrorPin::Vss.name(), Layer::Metal1, tie.metal_bottom());
        let boundary = cell.bbox().ok_or("opamp_mirror: nothing drawn")?;
        cell.rect(Layer::PrBoundary, boundary);

        let faults = cell.faults();
        if !faults.is_empty() {
            return Err(format!("opamp_mirror: {}", faults.join("; ")));
        }
        Ok((cell, ring, tie))
    }
}

impl Cell for MirrorCell {
    fn layout(&self) -> Result<Layout, String> {
        Ok(self.draw()?.0)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::units::{ChannelLength, ChannelWidth};
    use crate::views::spice::SpiceView;

    fn mirror() -> MirrorCell {
        MirrorCell::new(
            Mos::new(ChannelWidth::from_um(2.0), ChannelLength::from_um(1.0), 4).unwrap(),
        )
        .unwrap()
    }

    #[test]
    fn the_row_is_interdigitated_with_vdd_dummies() {
        let cell = mirror();
        use MirrorPin::*;
        let nets: Vec<MirrorPin> = (0..=cell.row().fingers)
            .map(|i| cell.diffusion_net(i))
            .collect();
        assert_eq!(
            nets,
            vec![Vdd, Vdd, D3, Vdd, D4, Vdd, D4, Vdd, D3, Vdd, Vdd]
        );
    }

    #[test]
    fn finger_counts_that_break_the_units_are_refused() {
        let device = Mos::new(ChannelWidth::from_um(2.0), ChannelLength::from_um(1.0), 6).unwrap();
        assert!(MirrorCell::new(device).is_err());
    }

    #[test]
    fn m3_is_diode_connected_in_the_schematic() {
        let text = mirror().spice();
        assert!(text.contains(".subckt opamp_mirror D3 D4 EN VDD VSS\n"));
        assert!(text.contains("XM3 D3 D3 VDD VDD sg13_lv_pmos w=8u l=1u ng=4\n"));
        assert!(text.contains("XM4 D4 D3 VDD VDD sg13_lv_pmos w=8u l=1u ng=4\n"));
    }

    #[test]
    fn the_switch_pulls_the_mirror_gate_to_vdd_from_inside_the_ring() {
        let text = mirror().spice();
        assert!(text.contains("XMP2 D3 EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1\n"));
        let (layout, ring, _) = mirror().draw().unwrap();
        let activs: Vec<&Rect> = layout
            .drawn(Layer::Activ)
            .filter(|a| ring.inner.contains(a))
            .collect();
        // the row and MP2, each on its own Activ inside the ntap ring
        assert_eq!(activs.len(), 2);
        let switch = activs.iter().min_by_key(|a| a.width()).unwrap();
        assert_eq!(switch.height(), Nm(SWITCH.width_nm));
        for pin in MirrorPin::ALL {
            assert!(layout.pin_shape(pin.name()).unwrap().layer.is_metal());
        }
        let d3 = layout.pin_shape("D3").unwrap().rect;
        assert!(d3.x1 > switch.x0 && d3.x0 < switch.x0);
    }

    #[test]
    fn the_well_covers_the_ring_by_nw_e() {
        let layout = mirror().layout().unwrap();
        let well = layout.drawn(Layer::NWell).next().unwrap();
        let tie = Ring::new(Tap::Ptap, well.grow(TIE_CLEARANCE));
        for activ in layout.drawn(Layer::Activ) {
            let in_well = well.grow(-NW_E).contains(activ);
            let in_tie =
                tie.outer().contains(activ) && !well.grow(crate::tech::NW_F).overlaps(activ);
            assert!(in_well || in_tie, "{activ:?}");
        }
        assert!(TIE_CLEARANCE >= crate::tech::NW_F);
        assert!(layout.faults().is_empty());
    }
}
