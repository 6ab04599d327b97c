//! The op-amp laid out whole: the cells and the loose devices in two rows around one channel.
//!
//! The lower row holds the pair, Cc beside it and the NMOS group (M5, two thirds of M7 and the
//! foot switch under both); the upper row holds the mirror centred above the pair, Rc, the M6
//! group with n1's power-down switch MP3, the bias cell and the rest of M7. So the mirror's drains,
//! Rc and M6's gate lie side by side, and n1 and mir cross the channel straight from the pair to
//! tracks next to the upper row. Every tile is placed from its neighbour's outline, every
//! signal runs from a Metal2 bar of its tile up or down a Metal3 riser to its Metal2 track in the
//! channel, and the supplies run as Metal1 rails along the bottom (VSS) and the top (VDD), fed
//! from each ring by Metal1 stubs or Metal2 straps, or through the VSS track. The subcells are
//! copied in flat, without their labels, so that the top cell holds only its own pins.

use crate::cell::{Cell, Instance, MosInstance, Net, PinSet, Schematic};
use crate::cells::{CcPin, OpampCell, OpampPin};
use crate::geom::{Layout, Rect};
use crate::mosgen::VIA1_LANDING;
use crate::ring::{Ring, Tap};
use crate::route::{self, Channel, GateBar, Port, Side, Tile, BAR_WIDTH, SPACER};
use crate::tech::{Layer, Purpose, GRID, NW_E, V1_A, VN_A};
use crate::units::Nm;

/// Space between neighbouring tiles of a row; the Metal2 runs out of the Cc and bias pins lie in
/// it.
const TILE_GAP: Nm = Nm(4000);
/// Length of the Metal2 run out of a pin at a tile's edge, where its riser finds room.
const PIN_RUN: Nm = Nm(2500);
/// Space from a row's outlines to the nearest track.
const TRACK_CLEARANCE: Nm = Nm(1000);
/// Space between the devices of a group.
const DEVICE_GAP: Nm = Nm(500);
/// Space from a group's NMOS devices to its ptap ring.
const PTAP_CLEARANCE: Nm = Nm(700);
/// Space from a group's PMOS pSD to its ntap ring; above pSD.d1 and Cnt.g1.
const NTAP_CLEARANCE: Nm = Nm(500);
/// Space from the rows' outlines to their supply rail, and the rails' width.
const RAIL_GAP: Nm = Nm(1000);
const RAIL_WIDTH: Nm = Nm(1000);
/// Width of a Metal1 stub from a ring to a rail, and its inset from the ring's corner.
const STUB_WIDTH: Nm = Nm(1000);
const STUB_INSET: Nm = Nm(1000);
/// Inset of a Metal2 bar on a ring side from the ring's corners, and the step of its Via1s.
const RING_PORT_INSET: Nm = Nm(800);
const RING_VIA_STEP: Nm = Nm(4000);
/// Length of the part of a bar that keeps a riser near where it is aimed.
const NEAR_END: Nm = Nm(2000);
/// M7 is drawn as this many parallel tiles, so that the rows stay near the same length.
pub const SINK_TILES: u32 = 3;

/// The tracks of the channel from the bottom.
/// Every capacitance on n1 and mir lowers the Rc·C1 pole and the mirror pole, so both take the
/// tracks next to the upper row, where all their ports but the pair's lie, each between empty
/// tracks and with EN, a static line, beyond them rather than a signal of the loop.
const TRACKS: [&str; 13] = [
    "VINN", "VINP", "tail", "VSS", "foot", "nbias", "ncc", "VOUT", "EN", SPACER, "mir", SPACER,
    "n1",
];
/// Pins that leave the channel at the left edge; VOUT leaves at the right.
const LEFT_PINS: [OpampPin; 3] = [OpampPin::Vinn, OpampPin::Vinp, OpampPin::En];

/// Where a riser leaves its bar.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
enum Aim {
    Anywhere,
    /// Near the right end of the bar, towards the other tiles of its net.
    RightEnd,
    /// Right below the riser of the same net from the upper row, so that the net crosses the
    /// channel straight.
    Partner,
}

/// A port with the metal of its own net that its riser may touch.
struct Landing {
    port: Port,
    own: Vec<Rect>,
    aim: Aim,
}

/// A tile of the floorplan, the ports of its signals and how its rings reach the supplies.
struct Piece {
    tile: Tile,
    landings: Vec<Landing>,
    /// Ring sides joined to the rail beyond the row by Metal1 stubs.
    stubs: Vec<Rect>,
    /// Points on a ring of VDD inside a ring of VSS, joined to the VDD rail by a Metal2 strap.
    straps: Vec<(Nm, Nm)>,
}

impl Piece {
    fn new(tile: Tile) -> Piece {
        Piece {
            tile,
            landings: Vec::new(),
            stubs: Vec::new(),
            straps: Vec::new(),
        }
    }

    fn port(&mut self, net: &str, bar: Rect) {
        self.landings.push(Landing {
            port: Port {
                net: net.to_string(),
                bar,
            },
            own: Vec::new(),
            aim: Aim::Anywhere,
        });
    }

    /// A Metal2 bar along a ring side, tied to it by Via1s, as a port of `net`.
    fn ring_port(&mut self, side: Rect, net: &str) {
        let y = side.centre().1;
        let bar = Rect::new(
            side.x0 + RING_PORT_INSET,
            y - BAR_WIDTH / 2,
            side.x1 - RING_PORT_INSET,
            y + BAR_WIDTH / 2,
        );
        self.tile.layout.rect(Layer::Metal2, bar);
        let (first, last) = (bar.x0 + VIA1_LANDING, bar.x1 - VIA1_LANDING);
        let steps = ((last - first).0 / RING_VIA_STEP.0).max(1);
        for k in 0..=steps {
            let x = (first + Nm((last - first).0 * k / steps)).floor_to(crate::tech::GRID);
            self.tile
                .layout
                .rect(Layer::Via1, Rect::centred(x, y, V1_A, V1_A));
        }
        self.port(net, bar);
    }

    fn moved(mut self, dx: Nm, dy: Nm) -> Piece {
        self.tile = self.tile.moved(dx, dy);
        for landing in &mut self.landings {
            landing.port.bar = landing.port.bar.shifted(dx, dy);
            landing.own = landing.own.iter().map(|r| r.shifted(dx, dy)).collect();
        }
        self.stubs = self.stubs.iter().map(|r| r.shifted(dx, dy)).collect();
        self.straps = self
            .straps
            .iter()
            .map(|(x, y)| (*x + dx, *y + dy))
            .collect();
        self
    }

    /// Metal3 and Via2 of the tile that a riser must keep clear of, but its own.
    fn obstacles(&self, landing: &Landing) -> Vec<Rect> {
        self.tile
            .layout
            .shapes
            .iter()
            .filter(|s| matches!(s.layer, Layer::Metal3 | Layer::Via2))
            .map(|s| s.rect)
            .filter(|r| !landing.own.iter().any(|own| own.contains(r)))
            .collect()
    }
}

/// A subcell's drawn shapes, without its labels, pin shapes and boundary.
fn bare(name: &str, layout: Layout) -> Result<Tile, String> {
    let mut drawn = Layout::new(name);
    drawn.shapes = layout
        .shapes
        .into_iter()
        .filter(|s| s.purpose == Purpose::Drawing && s.layer != Layer::PrBoundary)
        .collect();
    Tile::new(name, drawn, Vec::new(), Vec::new())
}

/// The outline of the piece `name` of a row.
fn piece_outline(pieces: &[Piece], name: &str) -> Result<Rect, String> {
    pieces
        .iter()
        .find(|piece| piece.tile.name == name)
        .map(|piece| piece.tile.outline)
        .ok_or_else(|| format!("opamp: no {name} in its row"))
}

/// The rect of `layout`'s pin `name`.
fn pin_of(layout: &Layout, name: &str) -> Result<Rect, String> {
    Ok(layout.pin_shape(name)?.rect)
}

/// A Metal2 pin of `layout` run on outwards by PIN_RUN, beyond the edge it touches.
fn run_out(tile: &mut Tile, pin: Rect) -> Rect {
    let outline = tile.outline;
    let run = if pin.x1 >= outline.x1 {
        Rect::new(pin.x0, pin.y0, pin.x1 + PIN_RUN, pin.y1)
    } else {
        Rect::new(pin.x0 - PIN_RUN, pin.y0, pin.x1, pin.y1)
    };
    tile.layout.rect(Layer::Metal2, run);
    run
}

/// Loose devices of one polarity in a row inside their own ring, gates facing `gate_faces`.
fn group(
    name: &str,
    devices: &[MosInstance<OpampPin>],
    rail: OpampPin,
    gate_faces: Side,
    gate_bar: GateBar,
) -> Result<(Piece, Ring), String> {
    let tiles = devices
        .iter()
        .map(|device| route::mos_tile(device, Net::Pin(rail), gate_faces, gate_bar))
        .collect::<Result<Vec<_>, _>>()?;
    let placed = route::row(tiles, Nm::ZERO, Nm::ZERO, DEVICE_GAP, Side::Bottom);
    let inner = route::outline_of(&placed).ok_or_else(|| format!("{name}: no device"))?;
    let (tap, clearance) = match rail {
        OpampPin::Vdd => (Tap::Ntap, NTAP_CLEARANCE),
        _ => (Tap::Ptap, PTAP_CLEARANCE),
    };
    let ring = Ring::new(tap, inner.grow(clearance));

    let mut layout = Layout::new(name);
    let mut ports = Vec::new();
    for tile in &placed {
        tile.draw_into(&mut layout);
        for stub in &tile.stubs {
            let side = match stub.toward {
                Side::Top => ring.metal_top(),
                Side::Bottom => ring.metal_bottom(),
            };
            layout.rect(Layer::Metal1, stub.run_to(side.centre().1));
        }
        ports.extend(tile.ports.iter().cloned());
    }
    ring.draw(&mut layout);
    if tap == Tap::Ntap {
        layout.rect(Layer::NWell, ring.outer().grow(NW_E));
    }
    let mut piece = Piece::new(Tile::new(name, layout, Vec::new(), Vec::new())?);
    for port in ports {
        piece.port(&port.net, port.bar);
    }
    Ok((piece, ring))
}

/// Two Metal1 stubs from a ring side towards the rail at `rail_y`.
fn stubs_of(side: Rect) -> Vec<Rect> {
    vec![
        Rect::new(
            side.x0 + STUB_INSET,
            side.y0,
            side.x0 + STUB_INSET + STUB_WIDTH,
            side.y1,
        ),
        Rect::new(
            side.x1 - STUB_INSET - STUB_WIDTH,
            side.y0,
            side.x1 - STUB_INSET,
            side.y1,
        ),
    ]
}

/// Cc as a piece whose risers run to the channel on its `channel` side. The pad nearer the
/// channel lands where it is. The other gets a Via2 and runs out on Metal2 beyond the edge that
/// the pads touch, so that its riser passes the first pad.
fn cc_piece(layout: Layout, channel: Side) -> Result<Piece, String> {
    let mut cc = Piece::new(bare("cc", layout.clone())?);
    let top_pad = pin_of(&layout, CcPin::Top.name())?;
    let bottom_pad = pin_of(&layout, CcPin::Bottom.name())?;
    let bottom_nearer = match channel {
        Side::Top => bottom_pad.y1 > top_pad.y1,
        Side::Bottom => bottom_pad.y0 < top_pad.y0,
    };
    let (near, far) = if bottom_nearer {
        ((bottom_pad, "VOUT"), (top_pad, "ncc"))
    } else {
        ((top_pad, "ncc"), (bottom_pad, "VOUT"))
    };
    let under = |pad: Rect| {
        let (x, y) = pad.centre();
        Rect::centred(x, y, pad.width(), BAR_WIDTH)
    };
    cc.tile.layout.rect(Layer::Metal2, under(near.0));
    cc.landings.push(Landing {
        port: Port {
            net: near.1.to_string(),
            bar: under(near.0),
        },
        own: vec![near.0],
        aim: Aim::Anywhere,
    });
    let (x, y) = far.0.centre();
    cc.tile
        .layout
        .rect(Layer::Via2, Rect::centred(x, y, VN_A, VN_A));
    cc.tile.layout.rect(Layer::Metal2, under(far.0));
    let run = run_out(&mut cc.tile, under(far.0));
    cc.landings.push(Landing {
        port: Port {
            net: far.1.to_string(),
            bar: run,
        },
        own: vec![far.0],
        aim: Aim::Anywhere,
    });
    Ok(cc)
}

impl OpampCell {
    /// M7 as SINK_TILES parallel devices of near-equal finger counts, each its own instance.
    fn sink_parts(&self) -> Result<Vec<MosInstance<OpampPin>>, String> {
        let sink = self
            .instances()
            .into_iter()
            .find_map(|instance| match instance {
                Instance::Mos(m) if m.name == "M7" => Some(m),
                _ => None,
            })
            .ok_or("opamp: no M7")?;
        let fingers = sink.fingers;
        if fingers < SINK_TILES {
            return Err(format!("opamp: M7 has fewer than {SINK_TILES} fingers"));
        }
        let finger_width = sink.total_width / fingers as i64;
        Ok((0..SINK_TILES)
            .map(|k| {
                let mine = fingers / SINK_TILES + u32::from(k < fingers % SINK_TILES);
                MosInstance {
                    name: format!("M7{}", (b'A' + k as u8) as char),
                    fingers: mine,
                    total_width: finger_width * mine as i64,
                    ..sink.clone()
                }
            })
            .collect())
    }

    fn device(&self, name: &str) -> Result<MosInstance<OpampPin>, String> {
        self.instances()
            .into_iter()
            .find_map(|instance| match instance {
                Instance::Mos(m) if m.name == name => Some(m),
                _ => None,
            })
            .ok_or_else(|| format!("opamp: no device {name}"))
    }

    /// The lower row from the left: pair, Cc, NMOS group. Its rings' bottoms feed the VSS rail.
    fn lower_row(&self) -> Result<Vec<Piece>, String> {
        let mut pieces = Vec::new();

        let (layout, ring) = self.pair.draw()?;
        let mut pair = Piece::new(bare("pair", layout.clone())?);
        for (pin, net) in [
            ("G1", "VINN"),
            ("G2", "VINP"),
            ("S", "tail"),
            ("D1", "mir"),
            ("D2", "n1"),
        ] {
            pair.port(net, pin_of(&layout, pin)?);
        }
        for landing in &mut pair.landings {
            if matches!(landing.port.net.as_str(), "mir" | "n1") {
                landing.aim = Aim::Partner;
            }
        }
        pair.ring_port(ring.metal_top(), "VSS");
        pair.stubs = stubs_of(ring.metal_bottom());
        pieces.push(pair);

        // Cc as drawn, its pads on the right towards the NMOS group and Rc
        pieces.push(cc_piece(self.cc.layout()?, Side::Top)?);

        let sink = self.sink_parts()?;
        let mut devices = vec![self.device("M5")?];
        devices.extend(sink[..SINK_TILES as usize - 1].iter().cloned());
        devices.push(self.device("MF")?);
        let (mut nmos, ring) = group("nmos", &devices, OpampPin::Vss, Side::Top, GateBar::Centre)?;
        nmos.ring_port(ring.metal_top(), "VSS");
        nmos.stubs = stubs_of(ring.metal_bottom());
        pieces.push(nmos);

        Ok(pieces)
    }

    /// The upper row from the left: mirror, Rc, M6 group, bias cell, the last part of M7. Its VDD
    /// rings feed the VDD rail above it, and its VSS rings face the channel.
    fn upper_row(&self) -> Result<Vec<Piece>, String> {
        let mut pieces = Vec::new();

        // the mirror with MP2, its drains' risers at their right ends, towards Rc and M6
        let (layout, well_ring, tie) = self.mirror.draw()?;
        let mut mirror = Piece::new(bare("mirror", layout.clone())?);
        for (pin, net) in [("D3", "mir"), ("D4", "n1"), ("EN", "EN")] {
            mirror.port(net, pin_of(&layout, pin)?);
        }
        for landing in &mut mirror.landings {
            if matches!(landing.port.net.as_str(), "mir" | "n1") {
                landing.aim = Aim::RightEnd;
            }
        }
        mirror.ring_port(tie.metal_bottom(), "VSS");
        let top = well_ring.metal_top();
        mirror.straps = vec![(top.centre().0, top.centre().1)];
        pieces.push(mirror);

        // Rc between the mirror and M6, its end A on n1 at the left
        let (layout, ring) = self.rc.draw()?;
        let mut rc = Piece::new(bare("rc", layout.clone())?);
        rc.port("n1", pin_of(&layout, "A")?);
        rc.port("ncc", pin_of(&layout, "B")?);
        rc.ring_port(ring.metal_bottom(), "VSS");
        pieces.push(rc);

        // M6 with n1's power-down switch MP3 at its left and its gate bar at its left end, so
        // that n1 ends where the group begins
        let devices = [self.device("MP3")?, self.device("M6")?];
        let (mut pmos, ring) = group("pmos", &devices, OpampPin::Vdd, Side::Bottom, GateBar::Left)?;
        pmos.stubs = stubs_of(ring.metal_top());
        pieces.push(pmos);

        // the bias cell after M6: EN and nbias, its only signals, are quiet lines
        let drawn = self.bias.draw()?;
        let mut bias = Piece::new(bare("bias", drawn.layout.clone())?);
        for (pin, net) in [("EN", "EN"), ("NBIAS", "nbias")] {
            let rect = pin_of(&drawn.layout, pin)?;
            let run = run_out(&mut bias.tile, rect);
            bias.port(net, run);
        }
        bias.ring_port(drawn.ptap.metal_bottom(), "VSS");
        bias.stubs = stubs_of(drawn.ntap.metal_top());
        pieces.push(bias);

        let sink = self.sink_parts()?;
        let last = &sink[SINK_TILES as usize - 1..];
        let (mut nmos, ring) = group(
            "nmos_upper",
            last,
            OpampPin::Vss,
            Side::Bottom,
            GateBar::Centre,
        )?;
        nmos.ring_port(ring.metal_bottom(), "VSS");
        pieces.push(nmos);

        Ok(pieces)
    }

    /// Places both rows around the channel, routes it and draws the rails and pins.
    pub fn draw(&self) -> Result<Layout, String> {
        let place = |pieces: Vec<Piece>, x0: Nm, y: Nm, align: Side| -> Vec<Piece> {
            let mut x = x0;
            pieces
                .into_iter()
                .map(|piece| {
                    let outline = piece.tile.outline;
                    let bottom = match align {
                        Side::Bottom => y,
                        Side::Top => y - outline.height(),
                    };
                    let placed = piece.moved(x - outline.x0, bottom - outline.y0);
                    x = placed.tile.outline.x1 + TILE_GAP;
                    placed
                })
                .collect()
        };
        let lower = place(self.lower_row()?, Nm::ZERO, Nm::ZERO, Side::Top);
        let channel = Channel::new(
            TRACK_CLEARANCE,
            TRACKS.iter().map(|net| net.to_string()).collect(),
        );

        // the mirror centred above the pair, whose drains leave the middle of the array
        let upper = self.upper_row()?;
        let pair = piece_outline(&lower, "pair")?;
        let mirror = piece_outline(&upper, "mirror")?;
        let upper = place(
            upper,
            (pair.centre().0 - mirror.width() / 2).floor_to(GRID),
            channel.y1() + TRACK_CLEARANCE,
            Side::Bottom,
        );

        // every riser clear of the metal of its own tile, the upper row's first, so that the
        // pair's drains can rise right below the mirror's
        let mut ports: Vec<Port> = Vec::new();
        for (pieces, to_y) in [(&upper, channel.y1()), (&lower, channel.y0)] {
            for piece in pieces.iter() {
                for landing in &piece.landings {
                    let aim = match landing.aim {
                        Aim::Anywhere => None,
                        Aim::RightEnd => Some(landing.port.bar.x1),
                        Aim::Partner => ports
                            .iter()
                            .find(|port| port.net == landing.port.net)
                            .map(|port| port.bar.centre().0),
                    };
                    let obstacles = piece.obstacles(landing);
                    let port = match aim {
                        Some(x) => route::clear_near(&landing.port, to_y, &obstacles, x, NEAR_END),
                        None => route::clear_of(&landing.port, to_y, &obstacles),
                    }
                    .map_err(|e| {
                        format!("opamp: {} of {}: {e}", landing.port.net, piece.tile.name)
                    })?;
                    ports.push(port);
                }
            }
        }
        let mut wiring = channel.route(&ports).map_err(|e| format!("opamp: {e}"))?;

        let mut cell = Layout::new(self.name());
        for piece in lower.iter().chain(&upper) {
            piece.tile.draw_into(&mut cell);
        }
        let contents = cell.bbox().ok_or("opamp: nothing drawn")?;

        // supply rails and what feeds them
        let lower_y0 = lower
            .iter()
            .map(|p| p.tile.outline.y0)
            .min()
            .ok_or("opamp: no lower row")?;
        let upper_y1 = upper
            .iter()
            .map(|p| p.tile.outline.y1)
            .max()
            .ok_or("opamp: no upper row")?;
        let vss_rail = Rect::new(
            contents.x0,
            lower_y0 - RAIL_GAP - RAIL_WIDTH,
            contents.x1,
            lower_y0 - RAIL_GAP,
        );
        let vdd_rail = Rect::new(
            contents.x0,
            upper_y1 + RAIL_GAP,
            contents.x1,
            upper_y1 + RAIL_GAP + RAIL_WIDTH,
        );
        for piece in &lower {
            for stub in &piece.stubs {
                cell.rect(
                    Layer::Metal1,
                    Rect::new(stub.x0, vss_rail.y0, stub.x1, stub.y1),
                );
            }
        }
        for piece in &upper {
            for stub in &piece.stubs {
                cell.rect(
                    Layer::Metal1,
                    Rect::new(stub.x0, stub.y0, stub.x1, vdd_rail.y1),
                );
            }
            for (x, y) in &piece.straps {
                let rail_y = vdd_rail.centre().1;
                cell.rect(
                    Layer::Metal2,
                    Rect::new(
                        *x - VIA1_LANDING / 2,
                        *y - VIA1_LANDING / 2,
                        *x + VIA1_LANDING / 2,
                        rail_y + VIA1_LANDING / 2,
                    ),
                );
                for at in [*y, rail_y] {
                    cell.rect(Layer::Via1, Rect::centred(*x, at, V1_A, V1_A));
                }
            }
        }

        // signal pins at the ends of their tracks
        let pins = [OpampPin::Vinn, OpampPin::Vinp, OpampPin::En, OpampPin::Vout];
        wiring
            .pins_out(
                &mut cell,
                &pins.map(OpampPin::name),
                &LEFT_PINS.map(OpampPin::name),
                contents,
            )
            .map_err(|e| format!("opamp: {e}"))?;
        wiring.draw(&mut cell);
        cell.pin(OpampPin::Vss.name(), Layer::Metal1, vss_rail);
        cell.pin(OpampPin::Vdd.name(), Layer::Metal1, vdd_rail);

        // lower-left corner at the origin, where the LEF abstract has it
        let boundary = cell.bbox().ok_or("opamp: nothing drawn")?;
        let mut cell = cell.shifted(-boundary.x0, -boundary.y0);
        cell.bound().map_err(|e| format!("opamp: {e}"))?;
        Ok(cell)
    }
}

impl Cell for OpampCell {
    fn layout(&self) -> Result<Layout, String> {
        self.check_family()?;
        self.draw()
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::bias::SWITCH;
    use crate::views::spice::SpiceView;

    fn opamp() -> OpampCell {
        crate::cells::opamp::tests::opamp()
    }

    #[test]
    fn every_pin_is_labelled_once_on_metal() {
        let layout = opamp().layout().unwrap();
        for pin in OpampPin::ALL {
            assert!(layout.pin_shape(pin.name()).unwrap().layer.is_metal());
        }
        // no label of a subcell is left in the top cell
        assert_eq!(layout.labels.len(), OpampPin::ALL.len());
    }

    #[test]
    fn m7_is_split_into_parts_of_its_whole_width() {
        let cell = opamp();
        let parts = cell.sink_parts().unwrap();
        let whole = cell.device("M7").unwrap();
        let width: i64 = parts.iter().map(|p| p.total_width.0).sum();
        assert_eq!(width, whole.total_width.0);
        let fingers: u32 = parts.iter().map(|p| p.fingers).sum();
        assert_eq!(fingers, whole.fingers);
        assert!(parts.iter().all(|p| p.length == whole.length));
    }

    #[test]
    fn cc_sits_beside_the_pair_and_rc_beside_the_second_stage() {
        let cell = opamp();
        let names = |pieces: Vec<Piece>| -> Vec<String> {
            pieces.into_iter().map(|piece| piece.tile.name).collect()
        };
        assert_eq!(names(cell.lower_row().unwrap()), ["pair", "cc", "nmos"]);
        assert_eq!(
            names(cell.upper_row().unwrap()),
            ["mirror", "rc", "pmos", "bias", "nmos_upper"]
        );
    }

    #[test]
    fn mp2_sits_in_the_mirror_cell_and_mp3_beside_m6() {
        let cell = opamp();
        let switch = |name: &str, d: &str| {
            format!("X{name} {d} EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1\n")
        };
        assert!(cell.mirror.spice().contains(&switch("MP2", "D3")));
        assert!(cell.spice().contains(&switch("MP3", "n1")));
        assert!(!cell.bias.spice().contains("XMP2") && !cell.bias.spice().contains("XMP3"));

        // each switch's Activ inside the n-well of the tile it pulls
        let upper = cell.upper_row().unwrap();
        let wells = |piece: &Piece| -> Vec<Rect> {
            piece.tile.layout.drawn(Layer::NWell).copied().collect()
        };
        let switches = |piece: &Piece| -> Vec<Rect> {
            piece
                .tile
                .layout
                .drawn(Layer::Activ)
                .filter(|a| a.height() == Nm(SWITCH.width_nm))
                .copied()
                .collect()
        };
        let (mirror, pmos) = (&upper[0], &upper[2]);
        let mp2 = switches(mirror);
        assert_eq!(mp2.len(), 1);
        assert!(wells(mirror).iter().any(|well| well.contains(&mp2[0])));

        // MP3 and M6 side by side in one well, MP3 towards the mirror
        let mp3 = switches(pmos);
        assert_eq!(mp3.len(), 1);
        let m6 = pmos
            .tile
            .layout
            .drawn(Layer::Activ)
            .filter(|a| a.height() == cell.stage2.finger_width().nm())
            .copied()
            .reduce(|a, b| a.union(&b))
            .unwrap();
        let well = wells(pmos);
        assert_eq!(well.len(), 1);
        assert!(well[0].contains(&mp3[0]) && well[0].contains(&m6));
        assert!(mp3[0].x1 < m6.x0 && m6.x0 - mp3[0].x1 < Nm(5000));
    }

    #[test]
    fn cc_lies_over_no_gate() {
        let layout = opamp().layout().unwrap();
        let mims: Vec<&Rect> = layout.drawn(Layer::Mim).collect();
        let pair_gates: Vec<&Rect> = layout.drawn(Layer::GatPoly).collect();
        assert!(!mims.is_empty());
        for mim in &mims {
            assert!(!pair_gates.iter().any(|g| g.overlaps(mim)));
        }
        assert!(layout.faults().is_empty());
    }
}
