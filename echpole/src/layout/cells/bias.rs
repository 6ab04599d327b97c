//! The bias cell: the constant-gm core with its rppd Rb, the start-up branch, the EN inverter and
//! the core's power-down switches.
//!
//! The core is a beta multiplier: Mb1 is the diode, Mb2 is ratio times wider with Rb at its source,
//! and Mb3, Mb4 mirror Mb2's current into Mb1, so every gm mirrored from nbias scales with 1/Rb.
//! While EN is low the switches pull pbias to VDD and nbias to VSS (the switches of the mirror gate
//! and n1 sit beside the nodes they pull, in the mirror cell and beside M6), so no branch of the
//! op-amp conducts, and two foot switches open the core's branches at their feet:
//! an off device with its gate at its source still leaks tens of nA per um at ff 125 C, and an
//! open foot lets the device above it rise off VSS, so that its gate lies below its source.

use crate::cell::{Cell, Family, Instance, MosInstance, Net, PinSet, ResistorInstance, Schematic};
use crate::device::{LvNmos, LvPmos, Mos, MosKind, RppdChain};
use crate::geom::Layout;
use crate::ring::{draw_supplies, Ring, Tap, RING_ACTIV, RING_PSD_OVERLAP};
use crate::route::{self, Channel, GateBar, Side, Tile, Wiring};
use crate::tech::{Layer, NW_E};
use crate::units::{ChannelLength, ChannelWidth, Nm};

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum BiasPin {
    En,
    Nbias,
    Vdd,
    Vss,
}

impl PinSet for BiasPin {
    const ALL: &'static [BiasPin] = &[BiasPin::En, BiasPin::Nbias, BiasPin::Vdd, BiasPin::Vss];

    fn name(self) -> &'static str {
        match self {
            BiasPin::En => "EN",
            BiasPin::Nbias => "NBIAS",
            BiasPin::Vdd => "VDD",
            BiasPin::Vss => "VSS",
        }
    }
}

// inner nets
pub const PBIAS: Net<BiasPin> = Net::Inner("pbias");
pub const RB_TOP: Net<BiasPin> = Net::Inner("nrb");
pub const EN_BAR: Net<BiasPin> = Net::Inner("enb");
pub const START: Net<BiasPin> = Net::Inner("nstart");
/// The foot of Mb1 and the foot of Rb, each above its own switch to VSS.
pub const MB1_FOOT: Net<BiasPin> = Net::Inner("mb1foot");
pub const RB_FOOT: Net<BiasPin> = Net::Inner("rbfoot");
/// Nets between the segments of Rb, from nrb towards VSS.
pub const RB_JOINTS: [&str; 15] = [
    "rb1", "rb2", "rb3", "rb4", "rb5", "rb6", "rb7", "rb8", "rb9", "rb10", "rb11", "rb12", "rb13",
    "rb14", "rb15",
];

/// A device of fixed size that sizing does not set: the switches, the inverter and the start-up
/// branch. Widths and lengths in nm.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct Fixed {
    pub width_nm: i64,
    pub length_nm: i64,
}

impl Fixed {
    pub fn mos<K: MosKind>(self) -> Mos<K> {
        Mos::new(
            ChannelWidth::from_nm(self.width_nm),
            ChannelLength::from_nm(self.length_nm),
            1,
        )
        .expect("the fixed devices are drawable")
    }
}

/// EN inverter.
pub const INVERTER_PMOS: Fixed = Fixed {
    width_nm: 1000,
    length_nm: 130,
};
pub const INVERTER_NMOS: Fixed = Fixed {
    width_nm: 500,
    length_nm: 130,
};
/// Power-down switches. They sit on high-impedance nodes while EN is high, so they are longer
/// than the minimum to keep their leakage well below the branch currents.
pub const SWITCH: Fixed = Fixed {
    width_nm: 500,
    length_nm: 500,
};
/// Foot switches, on EN. Mb1's and Rb's are equal and carry the same current, so their drops
/// cancel around the core's loop (VGS1 + I·Rs = VGS2 + I·Rb + I·Rs) and the core's current is the
/// one sized; the op-amp's foot switch under M5 and M7 is as wide per current as these, so that
/// M5 and M7 stand on the same source voltage as Mb1.
pub const FOOT_SWITCH: Fixed = Fixed {
    width_nm: 1000,
    length_nm: 130,
};

/// Fingers of FOOT_SWITCH under M5 and M7: as many as M5 and M7 carry Mb1's current, rounded to
/// the nearest.
pub fn foot_switch_fingers(tail_ua: f64, sink_ua: f64, core_ua: f64) -> u32 {
    ((tail_ua + sink_ua) / core_ua).round().max(1.0) as u32
}
/// Start-up pull-up: its current flows for as long as EN is high, so it is long and narrow.
pub const START_PULL_UP: Fixed = Fixed {
    width_nm: 500,
    length_nm: 40000,
};
/// Start-up sense: nbias turns it on once the core conducts, and it pulls the start-up node low
/// against the pull-up at every corner.
pub const START_SENSE: Fixed = Fixed {
    width_nm: 5000,
    length_nm: 2000,
};
/// Start-up injector from pbias into nbias.
pub const START_INJECT: Fixed = Fixed {
    width_nm: 500,
    length_nm: 1000,
};

/// The bias cell with the core's devices as sized.
#[derive(Clone, Debug, PartialEq)]
pub struct BiasCell {
    pub core_narrow: Mos<LvNmos>,
    pub core_wide: Mos<LvNmos>,
    /// Each of the core's two PMOS devices.
    pub core_mirror: Mos<LvPmos>,
    pub rb: RppdChain,
    pub family: Family,
}

impl BiasCell {
    pub fn new(
        core_narrow: Mos<LvNmos>,
        core_wide: Mos<LvNmos>,
        core_mirror: Mos<LvPmos>,
        rb: RppdChain,
    ) -> Result<BiasCell, String> {
        if rb.segments() as usize > RB_JOINTS.len() + 1 {
            return Err(format!(
                "opamp_bias: Rb of {} segments has more joints than are named",
                rb.segments()
            ));
        }
        Ok(BiasCell {
            core_narrow,
            core_wide,
            core_mirror,
            rb,
            family: Family::default(),
        })
    }

    pub fn with_family(self, family: Family) -> BiasCell {
        BiasCell { family, ..self }
    }

    /// The nets from nrb to Rb's foot switch along Rb, one more than its segments.
    pub fn rb_nets(&self) -> Vec<Net<BiasPin>> {
        let segments = self.rb.segments() as usize;
        let mut nets = vec![RB_TOP];
        nets.extend(
            RB_JOINTS[..segments - 1]
                .iter()
                .map(|name| Net::Inner(name)),
        );
        nets.push(RB_FOOT);
        nets
    }
}

fn mos_n(
    name: &str,
    device: &Mos<LvNmos>,
    d: Net<BiasPin>,
    g: Net<BiasPin>,
    s: Net<BiasPin>,
) -> Instance<BiasPin> {
    MosInstance::new(name, device, d, g, s, Net::Pin(BiasPin::Vss)).into()
}

fn mos_p(
    name: &str,
    device: &Mos<LvPmos>,
    d: Net<BiasPin>,
    g: Net<BiasPin>,
    s: Net<BiasPin>,
) -> Instance<BiasPin> {
    MosInstance::new(name, device, d, g, s, Net::Pin(BiasPin::Vdd)).into()
}

impl Schematic for BiasCell {
    type Pin = BiasPin;

    fn name(&self) -> &'static str {
        self.family.bias()
    }

    fn family(&self) -> Family {
        self.family
    }

    fn source(&self) -> &'static str {
        "echpole/src/layout/cells/bias.rs"
    }

    fn instances(&self) -> Vec<Instance<BiasPin>> {
        let vdd = Net::Pin(BiasPin::Vdd);
        let vss = Net::Pin(BiasPin::Vss);
        let en = Net::Pin(BiasPin::En);
        let nbias = Net::Pin(BiasPin::Nbias);

        // constant-gm core, Rb as its chain of segments, each branch on its foot switch
        let mut list = vec![
            mos_n("MB1", &self.core_narrow, nbias, nbias, MB1_FOOT),
            mos_n("MFB", &FOOT_SWITCH.mos(), MB1_FOOT, en, vss),
            mos_n("MB2", &self.core_wide, PBIAS, nbias, RB_TOP),
        ];
        let nets = self.rb_nets();
        for (k, ends) in nets.windows(2).enumerate() {
            list.push(Instance::Resistor(ResistorInstance {
                name: format!("RB{}", k + 1),
                ends: [ends[0], ends[1]],
                body: vss,
                resistor: self.rb.unit(),
            }));
        }
        list.push(mos_n("MFR", &FOOT_SWITCH.mos(), RB_FOOT, en, vss));
        list.extend([
            mos_p("MB3", &self.core_mirror, PBIAS, PBIAS, vdd),
            mos_p("MB4", &self.core_mirror, nbias, PBIAS, vdd),
        ]);

        // start-up: pulled up while the core is off, it injects from pbias into nbias
        list.extend([
            mos_p("MS1", &START_PULL_UP.mos(), START, EN_BAR, vdd),
            mos_n("MS2", &START_SENSE.mos(), START, nbias, vss),
            mos_n("MS3", &START_INJECT.mos(), PBIAS, START, nbias),
            mos_n("MS4", &SWITCH.mos(), START, EN_BAR, vss),
        ]);

        // EN inverter and power-down switches
        list.extend([
            mos_p("MI1", &INVERTER_PMOS.mos(), EN_BAR, en, vdd),
            mos_n("MI2", &INVERTER_NMOS.mos(), EN_BAR, en, vss),
            mos_p("MP1", &SWITCH.mos(), PBIAS, en, vdd),
            mos_n("MP4", &SWITCH.mos(), nbias, EN_BAR, vss),
        ]);
        list
    }
}

/// The NMOS row from the left, Rb at its right end; the gates face the channel above.
const NMOS_ROW: [&str; 9] = [
    "MI2", "MP4", "MS4", "MS3", "MS2", "MFB", "MB1", "MB2", "MFR",
];
/// The PMOS row from the left; the gates face up, to the pull-up's row.
const PMOS_ROW: [&str; 4] = ["MB3", "MB4", "MI1", "MP1"];
/// The start-up pull-up, 40 um long, on a row of its own above the PMOS row and in the same well;
/// its gate faces down.
const PULL_UP_ROW: [&str; 1] = ["MS1"];
/// Pins that leave the channel at the cell's left edge; the others leave at the right.
const LEFT_PINS: [BiasPin; 1] = [BiasPin::En];
/// The channel's tracks from the bottom. NBIAS runs between the two quiet bias nets, away from
/// EN and enb, which swing at every power-up.
const TRACKS: [Net<BiasPin>; 8] = [
    MB1_FOOT,
    RB_FOOT,
    EN_BAR,
    Net::Pin(BiasPin::En),
    START,
    PBIAS,
    Net::Pin(BiasPin::Nbias),
    RB_TOP,
];

/// Space between the outlines of neighbouring tiles; above pSD.b, EXTB.c and Act.b.
const TILE_GAP: Nm = Nm(500);
/// Space from the NMOS row to the inner edge of the ptap ring.
const PTAP_CLEARANCE: Nm = Nm(700);
/// Space from the pSD of the PMOS row to the ntap ring's Activ; above pSD.d1 and Cnt.g1.
const NTAP_CLEARANCE: Nm = Nm(500);
/// Space from the ptap ring's pSD to the NWell; the Activ lies further, above NW.f.
const WELL_CLEARANCE: Nm = Nm(500);
/// Metal2 space from a row's bars to the nearest track.
const TRACK_CLEARANCE: Nm = Nm(500);

/// The drawn cell with its rings and the channel's wiring.
pub struct Drawn {
    pub layout: Layout,
    pub ptap: Ring,
    pub ntap: Ring,
    pub wiring: Wiring,
}

impl BiasCell {
    fn tiles(&self, names: &[&str], rail: BiasPin, gate_faces: Side) -> Result<Vec<Tile>, String> {
        let instances = self.instances();
        names
            .iter()
            .map(|name| {
                let device = instances
                    .iter()
                    .find_map(|instance| match instance {
                        Instance::Mos(m) if m.name == *name => Some(m),
                        _ => None,
                    })
                    .ok_or_else(|| format!("opamp_bias: no device {name} to place"))?;
                route::mos_tile(device, Net::Pin(rail), gate_faces, GateBar::Centre)
            })
            .collect()
    }

    /// The NMOS row with Rb at its right end inside a ptap ring, a channel of tracks above it, and
    /// two PMOS rows above the channel in one NWell inside an ntap ring. The gates of each row
    /// face away from its ring side, and sources on VSS or VDD run straight on to that side.
    pub fn draw(&self) -> Result<Drawn, String> {
        let vss = BiasPin::Vss.name();
        let vdd = BiasPin::Vdd.name();
        for instance in self.instances() {
            if let Instance::Mos(m) = instance {
                let name = m.name.as_str();
                if ![&NMOS_ROW[..], &PMOS_ROW, &PULL_UP_ROW]
                    .iter()
                    .any(|row| row.contains(&name))
                {
                    return Err(format!("opamp_bias: {} has no place in a row", m.name));
                }
            }
        }

        // NMOS row and Rb, tops at y = 0, inside the ptap ring
        let mut lower_tiles = self.tiles(&NMOS_ROW, BiasPin::Vss, Side::Top)?;
        let rb_nets = self.rb_nets();
        lower_tiles.push(route::chain_tile(
            "RB",
            &self.rb,
            rb_nets[0],
            rb_nets[rb_nets.len() - 1],
            Net::Pin(BiasPin::Vss),
        )?);
        let lower = route::row(lower_tiles, Nm::ZERO, Nm::ZERO, TILE_GAP, Side::Top);
        let lower_box = route::outline_of(&lower).ok_or("opamp_bias: no NMOS row")?;
        let ptap = Ring::new(Tap::Ptap, lower_box.grow(PTAP_CLEARANCE));

        // channel above the ptap ring
        let nets = TRACKS.iter().map(|net| net.name().to_string()).collect();
        let channel = Channel::new(lower_box.y1 + TRACK_CLEARANCE, nets);

        // PMOS rows above the channel and clear of the ptap ring, in one well and ntap ring
        let well_floor = ptap.outer().y1 + RING_PSD_OVERLAP + WELL_CLEARANCE;
        let upper_y =
            (channel.y1() + TRACK_CLEARANCE).max(well_floor + NW_E + RING_ACTIV + NTAP_CLEARANCE);
        let mut upper = route::row(
            self.tiles(&PMOS_ROW, BiasPin::Vdd, Side::Top)?,
            Nm::ZERO,
            upper_y,
            TILE_GAP,
            Side::Bottom,
        );
        let pmos_top = route::outline_of(&upper)
            .ok_or("opamp_bias: no PMOS row")?
            .y1;
        upper.extend(route::row(
            self.tiles(&PULL_UP_ROW, BiasPin::Vdd, Side::Bottom)?,
            Nm::ZERO,
            pmos_top + TILE_GAP,
            TILE_GAP,
            Side::Bottom,
        ));
        let upper_box = route::outline_of(&upper).ok_or("opamp_bias: no PMOS row")?;
        let ntap = Ring::new(Tap::Ntap, upper_box.grow(NTAP_CLEARANCE));

        let mut cell = Layout::new(self.name());
        for tile in lower.iter().chain(&upper) {
            tile.draw_into(&mut cell);
        }

        // rails: every stub runs straight on to its ring
        for tile in lower.iter().chain(&upper) {
            for stub in &tile.stubs {
                let ring = if stub.net == vss {
                    &ptap
                } else if stub.net == vdd {
                    &ntap
                } else {
                    return Err(format!(
                        "opamp_bias: {} has a stub on {}",
                        tile.name, stub.net
                    ));
                };
                cell.rect(Layer::Metal1, stub.run_on_to(ring));
            }
        }
        draw_supplies(&mut cell, &ptap, &ntap, vss, vdd);

        // channel wiring, the signal pins at the cell's edges
        let pins = [BiasPin::En, BiasPin::Nbias].map(BiasPin::name);
        let left = LEFT_PINS.map(BiasPin::name);
        let wiring = channel
            .wire(&mut cell, lower.iter().chain(&upper), &pins, &left)
            .map_err(|e| format!("opamp_bias: {e}"))?;
        cell.bound().map_err(|e| format!("opamp_bias: {e}"))?;
        Ok(Drawn {
            layout: cell,
            ptap,
            ntap,
            wiring,
        })
    }
}

impl Cell for BiasCell {
    fn layout(&self) -> Result<Layout, String> {
        Ok(self.draw()?.layout)
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::geom::Rect;
    use crate::route::RISER_PITCH;
    use crate::tech::VN_A;
    use crate::views::spice::SpiceView;

    pub(crate) fn bias() -> BiasCell {
        let mos_n = |w: f64, l: f64, f: u32| {
            Mos::<LvNmos>::new(ChannelWidth::from_um(w), ChannelLength::from_um(l), f).unwrap()
        };
        let mos_p = |w: f64, l: f64, f: u32| {
            Mos::<LvPmos>::new(ChannelWidth::from_um(w), ChannelLength::from_um(l), f).unwrap()
        };
        BiasCell::new(
            mos_n(2.5, 2.0, 2),
            mos_n(2.5, 2.0, 8),
            mos_p(2.5, 2.0, 3),
            RppdChain::of_resistance(15300.0, Nm(1000), 260.0).unwrap(),
        )
        .unwrap()
    }

    fn line<'a>(text: &'a str, name: &str) -> &'a str {
        text.lines()
            .find(|l| l.split_whitespace().next() == Some(name))
            .unwrap_or_else(|| panic!("no {name} in\n{text}"))
    }

    #[test]
    fn rb_runs_as_a_chain_from_nrb_to_its_foot_switch() {
        let cell = bias();
        let text = cell.spice();
        let segments = cell.rb.segments() as usize;
        assert!(segments > 1);
        assert!(line(&text, "XRB1").starts_with("XRB1 nrb rb1 VSS rppd w=1u"));
        let last = format!("XRB{segments}");
        assert!(
            line(&text, &last).starts_with(&format!("{last} rb{} rbfoot VSS rppd", segments - 1))
        );
    }

    #[test]
    fn the_core_stands_on_two_equal_foot_switches_on_en() {
        let text = bias().spice();
        assert!(line(&text, "XMB1").starts_with("XMB1 NBIAS NBIAS mb1foot VSS sg13_lv_nmos"));
        let mfb: Vec<&str> = line(&text, "XMFB").split_whitespace().collect();
        let mfr: Vec<&str> = line(&text, "XMFR").split_whitespace().collect();
        assert_eq!(mfb[1..5], ["mb1foot", "EN", "VSS", "VSS"]);
        assert_eq!(mfr[1..5], ["rbfoot", "EN", "VSS", "VSS"]);
        // equal devices, so that their drops cancel around the core's loop
        assert_eq!(mfb[5..], mfr[5..]);
        assert_eq!(mfb[5..], ["sg13_lv_nmos", "w=1u", "l=0.13u", "ng=1"]);
    }

    #[test]
    fn every_switch_turns_off_its_branch_while_en_is_low() {
        let text = bias().spice();
        assert!(text.contains(".subckt opamp_bias EN NBIAS VDD VSS\n"));
        // the PMOS switch with its gate on EN pulls to VDD; the NMOS one on enb pulls to VSS
        let fields: Vec<&str> = line(&text, "XMP1").split_whitespace().collect();
        assert_eq!(fields[1..5], ["pbias", "EN", "VDD", "VDD"]);
        let fields: Vec<&str> = line(&text, "XMP4").split_whitespace().collect();
        assert_eq!(fields[1..5], ["NBIAS", "enb", "VSS", "VSS"]);
        let fields: Vec<&str> = line(&text, "XMS4").split_whitespace().collect();
        assert_eq!(fields[1..5], ["nstart", "enb", "VSS", "VSS"]);
    }

    #[test]
    fn every_device_has_one_place() {
        let mut placed: Vec<&str> = NMOS_ROW
            .iter()
            .chain(&PMOS_ROW)
            .chain(&PULL_UP_ROW)
            .copied()
            .collect();
        placed.sort();
        let mut devices: Vec<String> = bias()
            .instances()
            .iter()
            .filter_map(|instance| match instance {
                Instance::Mos(m) => Some(m.name.clone()),
                _ => None,
            })
            .collect();
        devices.sort();
        assert_eq!(placed, devices);
    }

    #[test]
    fn every_pin_is_labelled_once_on_metal() {
        let drawn = bias().draw().unwrap();
        let edges = drawn.layout.bbox().unwrap();
        for pin in BiasPin::ALL {
            let shape = drawn.layout.pin_shape(pin.name()).unwrap();
            assert!(shape.layer.is_metal());
            if !matches!(pin, BiasPin::Vdd | BiasPin::Vss) {
                let rect = shape.rect;
                assert!(
                    rect.x0 == edges.x0 || rect.x1 == edges.x1,
                    "{pin:?} is off the edge"
                );
            }
        }
    }

    #[test]
    fn every_activ_sits_inside_its_ring() {
        let drawn = bias().draw().unwrap();
        let well = *drawn.layout.drawn(Layer::NWell).next().unwrap();
        let in_ring = |ring: &Ring, a: &Rect| ring.outer().contains(a) && !ring.inner.overlaps(a);
        for activ in drawn.layout.drawn(Layer::Activ) {
            let in_ptap = drawn.ptap.inner.contains(activ) && !well.overlaps(activ);
            let in_ntap = drawn.ntap.inner.contains(activ) && well.contains(activ);
            let ring = in_ring(&drawn.ptap, activ) || in_ring(&drawn.ntap, activ);
            assert!(in_ptap || in_ntap || ring, "{activ:?}");
        }
        for body in drawn.layout.drawn(Layer::PolyRes) {
            assert!(drawn.ptap.inner.contains(body));
        }
        // the PMOS devices' pSD lies in the well, clear of the ntap ring's Activ
        for psd in drawn.layout.drawn(Layer::PSd).filter(|p| well.overlaps(p)) {
            assert!(drawn.ntap.inner.contains(psd), "{psd:?}");
        }
        assert!(drawn.layout.faults().is_empty());
    }

    #[test]
    fn no_two_risers_share_an_x_and_each_lands_on_its_own_track() {
        let drawn = bias().draw().unwrap();
        let mut xs: Vec<Nm> = drawn.wiring.risers.iter().map(|r| r.x).collect();
        xs.sort();
        assert!(xs.windows(2).all(|w| w[1] - w[0] >= RISER_PITCH), "{xs:?}");
        for riser in &drawn.wiring.risers {
            let track = drawn.wiring.track(&riser.net).unwrap();
            assert!(track.contains(&Rect::centred(riser.x, riser.to, VN_A, VN_A)));
            // no other net's track meets the riser's Via2 ends
            for (net, other) in &drawn.wiring.tracks {
                if *net != riser.net {
                    assert!(!other.overlaps(&Rect::centred(riser.x, riser.to, VN_A, VN_A)));
                    assert!(!other.overlaps(&Rect::centred(riser.x, riser.from, VN_A, VN_A)));
                }
            }
        }
        // every track of the list carries a net that some device reaches
        assert_eq!(drawn.wiring.tracks.len(), TRACKS.len());
    }

    #[test]
    fn the_gaps_keep_their_rules() {
        use crate::tech::{ACT_B, EXTB_C, MN_B, NW_F, PSD_B};
        assert!(TILE_GAP >= PSD_B.max(EXTB_C).max(ACT_B).max(MN_B));
        assert!(WELL_CLEARANCE + RING_PSD_OVERLAP >= NW_F);
        assert!(TRACK_CLEARANCE >= MN_B);
    }

    #[test]
    fn the_cell_stays_compact() {
        let area = bias().layout().unwrap().bbox().unwrap().area_um2();
        assert!(area < 3000.0, "{area} um2");
    }
}
