//! The charge pump's core: the cascoded NMOS sink and PMOS source mirrored 1:1 from IREF, their
//! low-voltage cascode bias, the switches that steer each current to VCTRL or to DUM, and the
//! inverters that drive the switches.
//!
//! The NMOS devices lie in one row inside a ptap ring and the PMOS devices in one row in an n-well
//! inside an ntap ring, with a channel of tracks between the rows. The matched mirror devices sit
//! side by side with their cascodes beside them, and both switch pairs sit at the right end, where
//! VCTRL and DUM leave the channel.

use std::collections::BTreeMap;

use crate::cell::{Cell, Family, Instance, MosInstance, Net, PinSet, Schematic};
use crate::device::Polarity::{N, P};
use crate::device::{LvNmos, LvPmos, Mos, Polarity};
use crate::geom::Layout;
use crate::ring::{draw_supplies, Ring, Tap, RING_ACTIV, RING_PSD_OVERLAP};
use crate::route::{self, Channel, GateBar, Side, Tile, Wiring, SPACER};
use crate::tech::{Layer, NW_E};
use crate::units::Nm;

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum CpCorePin {
    Iref,
    Up,
    Dn,
    Vctrl,
    Dum,
    Vdd,
    Vss,
}

impl PinSet for CpCorePin {
    const ALL: &'static [CpCorePin] = &[
        CpCorePin::Iref,
        CpCorePin::Up,
        CpCorePin::Dn,
        CpCorePin::Vctrl,
        CpCorePin::Dum,
        CpCorePin::Vdd,
        CpCorePin::Vss,
    ];

    fn name(self) -> &'static str {
        match self {
            CpCorePin::Iref => "IREF",
            CpCorePin::Up => "UP",
            CpCorePin::Dn => "DN",
            CpCorePin::Vctrl => "VCTRL",
            CpCorePin::Dum => "DUM",
            CpCorePin::Vdd => "VDD",
            CpCorePin::Vss => "VSS",
        }
    }
}

const IREF: Net<CpCorePin> = Net::Pin(CpCorePin::Iref);
const UP: Net<CpCorePin> = Net::Pin(CpCorePin::Up);
const DN: Net<CpCorePin> = Net::Pin(CpCorePin::Dn);
const VCTRL: Net<CpCorePin> = Net::Pin(CpCorePin::Vctrl);
const DUM: Net<CpCorePin> = Net::Pin(CpCorePin::Dum);
const VDD: Net<CpCorePin> = Net::Pin(CpCorePin::Vdd);
const VSS: Net<CpCorePin> = Net::Pin(CpCorePin::Vss);

// inner nets between each mirror device and its cascode
pub const NR: Net<CpCorePin> = Net::Inner("nr");
pub const ND: Net<CpCorePin> = Net::Inner("nd");
pub const N4: Net<CpCorePin> = Net::Inner("n4");
pub const PR: Net<CpCorePin> = Net::Inner("pr");
/// MP2's drain. SPICE folds case, so this node cannot be called pu beside PU, the source's
/// output: both would be one net, and MP2C would be shorted.
pub const P2: Net<CpCorePin> = Net::Inner("p2");

// the PMOS mirror's gate, the cascode gates and the switches' common nodes
pub const PG: Net<CpCorePin> = Net::Inner("PG");
pub const VBN: Net<CpCorePin> = Net::Inner("VBN");
pub const VBP: Net<CpCorePin> = Net::Inner("VBP");
pub const PU: Net<CpCorePin> = Net::Inner("PU");
pub const PD: Net<CpCorePin> = Net::Inner("PD");

// the switches' gates
pub const UPG: Net<CpCorePin> = Net::Inner("upg");
pub const UPBG: Net<CpCorePin> = Net::Inner("upbg");
pub const DNBG: Net<CpCorePin> = Net::Inner("dnbg");
pub const DNG: Net<CpCorePin> = Net::Inner("dng");

/// One device of the core with its drain, gate and source; its body is VSS or VDD by its kind.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct Role {
    pub name: &'static str,
    pub polarity: Polarity,
    pub drain: Net<CpCorePin>,
    pub gate: Net<CpCorePin>,
    pub source: Net<CpCorePin>,
}

const fn mos(
    polarity: Polarity,
    name: &'static str,
    drain: Net<CpCorePin>,
    gate: Net<CpCorePin>,
    source: Net<CpCorePin>,
) -> Role {
    Role {
        name,
        polarity,
        drain,
        gate,
        source,
    }
}

/// Every device of the core, in the order of the netlist.
pub const DEVICES: [Role; 26] = [
    // NMOS reference, DN sink and the copy into the PMOS reference, each with its cascode
    mos(N, "MN1", NR, IREF, VSS),
    mos(N, "MN1C", IREF, VBN, NR),
    mos(N, "MN2", ND, IREF, VSS),
    mos(N, "MN2C", PD, VBN, ND),
    mos(N, "MN4", N4, IREF, VSS),
    mos(N, "MN4C", PG, VBN, N4),
    // PMOS reference and UP source
    mos(P, "MP1", PR, PG, VDD),
    mos(P, "MP1C", PG, VBP, PR),
    mos(P, "MP2", P2, PG, VDD),
    mos(P, "MP2C", PU, VBP, P2),
    // low-voltage cascode bias of both sides
    mos(N, "MNB", VBN, VBN, VSS),
    mos(P, "MP5", VBN, VBP, VDD),
    mos(P, "MPB", VBP, VBP, VDD),
    mos(N, "MN5", VBP, IREF, VSS),
    // switches
    mos(P, "MUP", VCTRL, UPG, PU),
    mos(P, "MUPB", DUM, UPBG, PU),
    mos(N, "MDN", VCTRL, DNG, PD),
    mos(N, "MDNB", DUM, DNBG, PD),
    // inverters: upg = not UP, upbg = UP, dnbg = not DN, dng = DN
    mos(P, "MI1P", UPG, UP, VDD),
    mos(N, "MI1N", UPG, UP, VSS),
    mos(P, "MI2P", UPBG, UPG, VDD),
    mos(N, "MI2N", UPBG, UPG, VSS),
    mos(P, "MI3P", DNBG, DN, VDD),
    mos(N, "MI3N", DNBG, DN, VSS),
    mos(P, "MI4P", DNG, DNBG, VDD),
    mos(N, "MI4N", DNG, DNBG, VSS),
];

/// The cell's name, under which the charge pump's benches and sign-off know it.
pub const NAME: &str = "cp_core";

/// The role of the device `name`, if the core has it.
pub fn role(name: &str) -> Option<&'static Role> {
    DEVICES.iter().find(|role| role.name == name)
}

/// The core with every device as sized.
#[derive(Clone, Debug, PartialEq)]
pub struct CpCoreCell {
    nmos: BTreeMap<&'static str, Mos<LvNmos>>,
    pmos: BTreeMap<&'static str, Mos<LvPmos>>,
}

impl CpCoreCell {
    /// The core whose devices `nmos` and `pmos` give by name, each asked for in its own kind.
    pub fn new(
        mut nmos: impl FnMut(&str) -> Result<Mos<LvNmos>, String>,
        mut pmos: impl FnMut(&str) -> Result<Mos<LvPmos>, String>,
    ) -> Result<CpCoreCell, String> {
        let mut cell = CpCoreCell {
            nmos: BTreeMap::new(),
            pmos: BTreeMap::new(),
        };
        for role in &DEVICES {
            match role.polarity {
                Polarity::N => {
                    cell.nmos.insert(role.name, nmos(role.name)?);
                }
                Polarity::P => {
                    cell.pmos.insert(role.name, pmos(role.name)?);
                }
            }
        }
        Ok(cell)
    }

    fn instance(&self, role: &Role) -> MosInstance<CpCorePin> {
        let (d, g, s) = (role.drain, role.gate, role.source);
        match role.polarity {
            Polarity::N => MosInstance::new(role.name, &self.nmos[role.name], d, g, s, VSS),
            Polarity::P => MosInstance::new(role.name, &self.pmos[role.name], d, g, s, VDD),
        }
    }
}

impl Schematic for CpCoreCell {
    type Pin = CpCorePin;

    fn name(&self) -> &'static str {
        NAME
    }

    /// The charge pump's cells are named with cp_ in front, as the replica buffer's are.
    fn family(&self) -> Family {
        Family::CpOpamp
    }

    fn source(&self) -> &'static str {
        "echpole/src/layout/cells/cp_core.rs"
    }

    fn instances(&self) -> Vec<Instance<CpCorePin>> {
        DEVICES
            .iter()
            .map(|role| self.instance(role).into())
            .collect()
    }
}

/// The NMOS row from the left: the cascode bias, the mirror devices with MN1 between its two
/// copies, their cascodes in the same order, the inverters and the DN switches at the right end.
const NMOS_ROW: [&str; 14] = [
    "MNB", "MN5", "MN4", "MN1", "MN2", "MN4C", "MN1C", "MN2C", "MI1N", "MI2N", "MI3N", "MI4N",
    "MDNB", "MDN",
];
/// The PMOS row from the left, in the same order.
const PMOS_ROW: [&str; 12] = [
    "MPB", "MP5", "MP1", "MP2", "MP1C", "MP2C", "MI1P", "MI2P", "MI3P", "MI4P", "MUPB", "MUP",
];
/// Pins that leave the channel at the cell's left edge; the others leave at the right, beside
/// the switches and the inverters.
const LEFT_PINS: [CpCorePin; 1] = [CpCorePin::Iref];
/// The channel's tracks from the bottom: the NMOS row's own nets, the bias nets and the sink's
/// node, VCTRL and DUM, the inverters' nets between empty tracks, then the source's node, the
/// bias nets of the PMOS row and its own nets. The switching nets of the inverters sit where
/// only the switches' nets run beside them.
const TRACKS: [&str; 21] = [
    "nr", "nd", "n4", "IREF", "VBN", "PD", "DUM", "VCTRL", SPACER, "dng", "DN", "dnbg", "upg",
    "UP", "upbg", SPACER, "PU", "PG", "VBP", "pr", "p2",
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
/// Risers for which every port of a tile holds room on its bars. The small devices at the right
/// end of both rows lie across the channel from each other, so each bar holds room for its own
/// risers and as many of the other row's.
const RISER_ROOM: i64 = 2;

/// The drawn cell with its rings, its rows and the channel's wiring.
pub struct Drawn {
    pub layout: Layout,
    pub ptap: Ring,
    pub ntap: Ring,
    pub nmos_row: Vec<Tile>,
    pub pmos_row: Vec<Tile>,
    pub wiring: Wiring,
}

impl CpCoreCell {
    fn tiles(
        &self,
        names: &[&str],
        rail: Net<CpCorePin>,
        gate_faces: Side,
    ) -> Result<Vec<Tile>, String> {
        names
            .iter()
            .map(|name| {
                let role =
                    role(name).ok_or_else(|| format!("cp_core: no device {name} to place"))?;
                route::mos_tile_with_room(
                    &self.instance(role),
                    rail,
                    gate_faces,
                    GateBar::Centre,
                    RISER_ROOM,
                )
            })
            .collect()
    }

    /// The NMOS row inside a ptap ring, a channel of tracks above it, and the PMOS row above the
    /// channel in an NWell inside an ntap ring, both rows' right ends at one x. The gates of both
    /// rows face the channel, and sources on VSS or VDD run straight on to the far side of their
    /// ring.
    pub fn draw(&self) -> Result<Drawn, String> {
        // NMOS row, tops at y = 0
        let mut lower = route::row(
            self.tiles(&NMOS_ROW, VSS, Side::Top)?,
            Nm::ZERO,
            Nm::ZERO,
            TILE_GAP,
            Side::Top,
        );
        let lower_box = route::outline_of(&lower).ok_or("cp_core: no NMOS row")?;
        let ptap_top = lower_box.y1 + PTAP_CLEARANCE + RING_ACTIV;

        // channel above the NMOS row, PMOS row above it and clear of the ptap ring
        let nets = TRACKS.iter().map(|net| net.to_string()).collect();
        let channel = Channel::new(lower_box.y1 + TRACK_CLEARANCE, nets);
        let well_floor = ptap_top + RING_PSD_OVERLAP + WELL_CLEARANCE;
        let upper_y =
            (channel.y1() + TRACK_CLEARANCE).max(well_floor + NW_E + RING_ACTIV + NTAP_CLEARANCE);
        let mut upper = route::row(
            self.tiles(&PMOS_ROW, VDD, Side::Bottom)?,
            Nm::ZERO,
            upper_y,
            TILE_GAP,
            Side::Bottom,
        );
        let upper_box = route::outline_of(&upper).ok_or("cp_core: no PMOS row")?;

        // right ends aligned, so both switch pairs sit at the channel's right end
        let shift = upper_box.x1 - lower_box.x1;
        if shift > Nm::ZERO {
            lower = lower
                .into_iter()
                .map(|t| t.moved(shift, Nm::ZERO))
                .collect();
        } else {
            upper = upper
                .into_iter()
                .map(|t| t.moved(-shift, Nm::ZERO))
                .collect();
        }
        let lower_box = route::outline_of(&lower).ok_or("cp_core: no NMOS row")?;
        let upper_box = route::outline_of(&upper).ok_or("cp_core: no PMOS row")?;
        let ptap = Ring::new(Tap::Ptap, lower_box.grow(PTAP_CLEARANCE));
        let ntap = Ring::new(Tap::Ntap, upper_box.grow(NTAP_CLEARANCE));

        let mut cell = Layout::new(self.name());
        for tile in lower.iter().chain(&upper) {
            tile.draw_into(&mut cell);
        }

        // rails: every stub runs on to the far side of its row's ring
        for (row, ring) in [(&lower, &ptap), (&upper, &ntap)] {
            for stub in row.iter().flat_map(|tile| &tile.stubs) {
                cell.rect(Layer::Metal1, stub.run_on_to(ring));
            }
        }
        draw_supplies(&mut cell, &ptap, &ntap, VSS.name(), VDD.name());

        // channel wiring, the signal pins at the cell's edges
        let signals: Vec<&str> = CpCorePin::ALL
            .iter()
            .filter(|pin| !matches!(pin, CpCorePin::Vdd | CpCorePin::Vss))
            .map(|pin| pin.name())
            .collect();
        let left = LEFT_PINS.map(CpCorePin::name);
        let wiring = channel
            .wire(&mut cell, lower.iter().chain(&upper), &signals, &left)
            .map_err(|e| format!("cp_core: {e}"))?;
        cell.bound().map_err(|e| format!("cp_core: {e}"))?;
        Ok(Drawn {
            layout: cell,
            ptap,
            ntap,
            nmos_row: lower,
            pmos_row: upper,
            wiring,
        })
    }
}

impl Cell for CpCoreCell {
    fn layout(&self) -> Result<Layout, String> {
        Ok(self.draw()?.layout)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::core_description::tests::CASE;
    use crate::core_description::CoreDescription;
    use crate::design::SizedDevice;
    use crate::geom::Rect;
    use crate::route::RISER_PITCH;
    use crate::tech::VN_A;
    use crate::views::spice::SpiceView;

    /// The core of the hand-made case with every device changed by `resize`.
    fn resized(resize: impl Fn(&str, &mut SizedDevice)) -> CpCoreCell {
        let mut description = CoreDescription::parse(CASE, "case").unwrap();
        for (name, device) in description.device.iter_mut() {
            resize(name, device);
        }
        description.cell().unwrap()
    }

    fn core() -> CpCoreCell {
        resized(|_, _| ())
    }

    /// Size sets beside the hand-made case that the generator must draw as well.
    fn size_sets() -> Vec<(&'static str, CpCoreCell)> {
        vec![
            (
                "every width doubled",
                resized(|_, d| d.finger_width_um *= 2.0),
            ),
            (
                "the switches at 4 fingers",
                resized(|name, d| {
                    if ["MUP", "MUPB", "MDN", "MDNB"].contains(&name) {
                        d.fingers = 4;
                    }
                }),
            ),
            (
                "PMOS sources of 100 um",
                resized(|name, d| {
                    if ["MP1", "MP2", "MP1C", "MP2C"].contains(&name) {
                        d.fingers = 40;
                    }
                }),
            ),
            (
                "the NMOS row the longer",
                resized(|name, d| {
                    if name.starts_with("MN") {
                        d.fingers *= 4;
                    } else if name.starts_with("MP") {
                        d.fingers = d.fingers.div_ceil(4);
                    }
                }),
            ),
            (
                "one finger each",
                resized(|_, d| {
                    d.fingers = 1;
                    d.finger_width_um = 0.3;
                }),
            ),
        ]
    }

    fn line<'a>(text: &'a str, name: &str) -> &'a str {
        text.lines()
            .find(|l| l.split_whitespace().next() == Some(name))
            .unwrap_or_else(|| panic!("no {name} in\n{text}"))
    }

    #[test]
    fn the_netlist_names_every_device_with_its_nets_as_the_topology_says() {
        // drain gate source body, as the topology's table gives them
        let topology = [
            ("MN1", "nr IREF VSS VSS sg13_lv_nmos"),
            ("MN1C", "IREF VBN nr VSS sg13_lv_nmos"),
            ("MN2", "nd IREF VSS VSS sg13_lv_nmos"),
            ("MN2C", "PD VBN nd VSS sg13_lv_nmos"),
            ("MN4", "n4 IREF VSS VSS sg13_lv_nmos"),
            ("MN4C", "PG VBN n4 VSS sg13_lv_nmos"),
            ("MP1", "pr PG VDD VDD sg13_lv_pmos"),
            ("MP1C", "PG VBP pr VDD sg13_lv_pmos"),
            ("MP2", "p2 PG VDD VDD sg13_lv_pmos"),
            ("MP2C", "PU VBP p2 VDD sg13_lv_pmos"),
            ("MNB", "VBN VBN VSS VSS sg13_lv_nmos"),
            ("MP5", "VBN VBP VDD VDD sg13_lv_pmos"),
            ("MPB", "VBP VBP VDD VDD sg13_lv_pmos"),
            ("MN5", "VBP IREF VSS VSS sg13_lv_nmos"),
            ("MUP", "VCTRL upg PU VDD sg13_lv_pmos"),
            ("MUPB", "DUM upbg PU VDD sg13_lv_pmos"),
            ("MDN", "VCTRL dng PD VSS sg13_lv_nmos"),
            ("MDNB", "DUM dnbg PD VSS sg13_lv_nmos"),
            ("MI1P", "upg UP VDD VDD sg13_lv_pmos"),
            ("MI1N", "upg UP VSS VSS sg13_lv_nmos"),
            ("MI2P", "upbg upg VDD VDD sg13_lv_pmos"),
            ("MI2N", "upbg upg VSS VSS sg13_lv_nmos"),
            ("MI3P", "dnbg DN VDD VDD sg13_lv_pmos"),
            ("MI3N", "dnbg DN VSS VSS sg13_lv_nmos"),
            ("MI4P", "dng dnbg VDD VDD sg13_lv_pmos"),
            ("MI4N", "dng dnbg VSS VSS sg13_lv_nmos"),
        ];
        let text = core().spice();
        assert!(text.contains("\n.subckt cp_core IREF UP DN VCTRL DUM VDD VSS\n"));
        let devices: Vec<&str> = text.lines().filter(|l| l.starts_with('X')).collect();
        assert_eq!(devices.len(), topology.len());
        for (name, nets) in topology {
            let fields = line(&text, &format!("X{name}"));
            assert!(
                fields.starts_with(&format!("X{name} {nets} w=")),
                "{fields}"
            );
        }
        assert!(line(&text, "XMP1").ends_with(" w=60u l=2u ng=24"));
        assert!(line(&text, "XMUP").ends_with(" w=20u l=0.13u ng=8"));
    }

    #[test]
    fn no_two_nets_differ_only_in_case() {
        // SPICE folds case, so two such names would be one net in LVS and in every bench
        let mut nets: Vec<&str> = DEVICES
            .iter()
            .flat_map(|role| [role.drain, role.gate, role.source])
            .map(|net| net.name())
            .chain(CpCorePin::ALL.iter().map(|pin| pin.name()))
            .collect();
        nets.sort();
        nets.dedup();
        let mut folded: Vec<String> = nets.iter().map(|net| net.to_lowercase()).collect();
        folded.sort();
        folded.dedup();
        assert_eq!(folded.len(), nets.len(), "{nets:?}");
    }

    #[test]
    fn every_device_has_one_place_in_the_row_of_its_kind() {
        for role in &DEVICES {
            let row: &[&str] = match role.polarity {
                Polarity::N => &NMOS_ROW,
                Polarity::P => &PMOS_ROW,
            };
            assert_eq!(
                row.iter().filter(|name| **name == role.name).count(),
                1,
                "{}",
                role.name
            );
        }
        assert_eq!(NMOS_ROW.len() + PMOS_ROW.len(), DEVICES.len());
    }

    /// The names of a row's tiles from the left.
    fn order(row: &[Tile]) -> Vec<&str> {
        let mut tiles: Vec<&Tile> = row.iter().collect();
        tiles.sort_by_key(|tile| tile.outline.x0);
        tiles.iter().map(|tile| tile.name.as_str()).collect()
    }

    /// Whether `names` stand next to each other in `row`, in that order.
    fn side_by_side(row: &[&str], names: &[&str]) -> bool {
        row.windows(names.len()).any(|window| window == names)
    }

    #[test]
    fn the_mirrors_sit_side_by_side_with_their_cascodes_beside_them() {
        let drawn = core().draw().unwrap();
        let nmos = order(&drawn.nmos_row);
        let pmos = order(&drawn.pmos_row);
        assert!(side_by_side(
            &nmos,
            &["MN4", "MN1", "MN2", "MN4C", "MN1C", "MN2C"]
        ));
        assert!(side_by_side(&pmos, &["MP1", "MP2", "MP1C", "MP2C"]));
        // the inverters in the rows of their kinds
        assert!(side_by_side(&nmos, &["MI1N", "MI2N", "MI3N", "MI4N"]));
        assert!(side_by_side(&pmos, &["MI1P", "MI2P", "MI3P", "MI4P"]));
    }

    #[test]
    fn the_switches_sit_at_the_right_end_where_vctrl_and_dum_leave() {
        for (set, cell) in [("the hand-made case", core())]
            .into_iter()
            .chain(size_sets())
        {
            let drawn = cell.draw().unwrap_or_else(|e| panic!("{set}: {e}"));
            let edges = drawn.layout.bbox().unwrap();
            assert_eq!(order(&drawn.nmos_row)[12..], ["MDNB", "MDN"], "{set}");
            assert_eq!(order(&drawn.pmos_row)[10..], ["MUPB", "MUP"], "{set}");
            let nmos_end = route::outline_of(&drawn.nmos_row).unwrap().x1;
            let pmos_end = route::outline_of(&drawn.pmos_row).unwrap().x1;
            assert_eq!(nmos_end, pmos_end, "{set}");
            for pin in [
                CpCorePin::Vctrl,
                CpCorePin::Dum,
                CpCorePin::Up,
                CpCorePin::Dn,
            ] {
                let shape = drawn.layout.pin_shape(pin.name()).unwrap();
                assert_eq!(shape.rect.x1, edges.x1, "{set}: {pin:?}");
            }
            let iref = drawn.layout.pin_shape("IREF").unwrap();
            assert_eq!(iref.rect.x0, edges.x0, "{set}");
        }
    }

    #[test]
    fn every_pin_is_labelled_once_on_metal() {
        let drawn = core().draw().unwrap();
        for pin in CpCorePin::ALL {
            let shape = drawn.layout.pin_shape(pin.name()).unwrap();
            let labels = drawn.layout.labels.iter().filter(|l| l.text == pin.name());
            assert_eq!(labels.count(), 1, "{pin:?}");
            assert!(shape.layer.is_metal(), "{pin:?}");
        }
        assert_eq!(
            drawn.layout.pin_shape("VSS").unwrap().rect,
            drawn.ptap.metal_bottom()
        );
        assert_eq!(
            drawn.layout.pin_shape("VDD").unwrap().rect,
            drawn.ntap.metal_top()
        );
        assert_eq!(drawn.layout.labels.len(), CpCorePin::ALL.len());
    }

    /// Whether the drawn shapes of `layer` cover every point of the ring's centre line.
    fn closes(layout: &Layout, layer: Layer, ring: &Ring) -> bool {
        let line = ring.inner.grow(RING_ACTIV / 2);
        let shapes: Vec<&Rect> = layout.drawn(layer).collect();
        let covered = |x: Nm, y: Nm| {
            shapes
                .iter()
                .any(|r| r.x0 <= x && x <= r.x1 && r.y0 <= y && y <= r.y1)
        };
        let step = Nm(10);
        let along = |from: Nm, to: Nm| (0..=(to - from).0 / step.0).map(move |k| from + step * k);
        along(line.x0, line.x1).all(|x| covered(x, line.y0) && covered(x, line.y1))
            && along(line.y0, line.y1).all(|y| covered(line.x0, y) && covered(line.x1, y))
    }

    #[test]
    fn both_rings_are_closed() {
        let drawn = core().draw().unwrap();
        for ring in [&drawn.ptap, &drawn.ntap] {
            assert!(closes(&drawn.layout, Layer::Activ, ring), "{ring:?}");
            assert!(closes(&drawn.layout, Layer::Metal1, ring), "{ring:?}");
            // the Cont squares stand apart, so an open line is told from a closed one
            assert!(!closes(&drawn.layout, Layer::Cont, ring));
        }
        assert!(closes(&drawn.layout, Layer::PSd, &drawn.ptap));
        let well = *drawn.layout.drawn(Layer::NWell).next().unwrap();
        assert!(well.contains(&drawn.ntap.outer()));
        assert!(!well.overlaps(&drawn.ptap.outer().grow(RING_PSD_OVERLAP)));
    }

    #[test]
    fn every_activ_sits_inside_its_ring() {
        let drawn = core().draw().unwrap();
        let well = *drawn.layout.drawn(Layer::NWell).next().unwrap();
        let on = |ring: &Ring, a: &Rect| ring.outer().contains(a) && !ring.inner.overlaps(a);
        for activ in drawn.layout.drawn(Layer::Activ) {
            let nmos = drawn.ptap.inner.contains(activ) && !well.overlaps(activ);
            let pmos = drawn.ntap.inner.contains(activ) && well.contains(activ);
            assert!(
                nmos || pmos || on(&drawn.ptap, activ) || on(&drawn.ntap, activ),
                "{activ:?}"
            );
        }
        for psd in drawn.layout.drawn(Layer::PSd).filter(|p| well.overlaps(p)) {
            assert!(drawn.ntap.inner.contains(psd), "{psd:?}");
        }
    }

    #[test]
    fn every_riser_has_an_x_of_its_own_and_lands_on_its_own_track() {
        for (set, cell) in [("the hand-made case", core())]
            .into_iter()
            .chain(size_sets())
        {
            let wiring = cell.draw().unwrap().wiring;
            let mut xs: Vec<Nm> = wiring.risers.iter().map(|r| r.x).collect();
            xs.sort();
            assert!(xs.windows(2).all(|w| w[1] - w[0] >= RISER_PITCH), "{set}");
            for riser in &wiring.risers {
                let end = Rect::centred(riser.x, riser.to, VN_A, VN_A);
                assert!(wiring.track(&riser.net).unwrap().contains(&end), "{set}");
                for (net, track) in &wiring.tracks {
                    if *net != riser.net {
                        assert!(!track.overlaps(&end), "{set}: {} on {net}", riser.net);
                        let start = Rect::centred(riser.x, riser.from, VN_A, VN_A);
                        assert!(!track.overlaps(&start), "{set}: {} on {net}", riser.net);
                    }
                }
            }
            let nets = TRACKS.iter().filter(|net| **net != SPACER).count();
            assert_eq!(wiring.tracks.len(), nets, "{set}");
        }
    }

    #[test]
    fn the_gaps_keep_their_rules() {
        use crate::tech::{ACT_B, EXTB_C, MN_B, NW_F, PSD_B};
        assert!(TILE_GAP >= PSD_B.max(EXTB_C).max(ACT_B).max(MN_B));
        assert!(WELL_CLEARANCE + RING_PSD_OVERLAP >= NW_F);
        assert!(TRACK_CLEARANCE >= MN_B);
    }
}
