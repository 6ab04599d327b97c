//! Device tiles placed side by side from their outlines, and nets wired through a channel.
//!
//! A tile is a piece of layout with its outline, its ports (Metal2 bars on which a riser may land
//! anywhere along their length) and its rail stubs (Metal1 that runs on to a supply ring). Rows
//! place tiles from their outlines, so a resized device moves its neighbours. A channel gives each
//! routed net one horizontal Metal2 track and joins every port to its net's track with a vertical
//! Metal3 riser, a Via2 at each end and every riser at an x of its own, so no two nets can touch.

use std::cmp::Reverse;
use std::collections::BinaryHeap;

use crate::cell::{MosInstance, Net, PinSet};
use crate::device::{LvNmos, LvPmos, MosKind, RppdChain};
use crate::geom::{Layout, Rect};
use crate::mosgen::{FingerRow, Place, VIA1_LANDING};
use crate::ring::Ring;
use crate::rppd::{chain_outline, draw_chain};
use crate::tech::{Layer, GAT_C, GRID, MN_E, PSD_I, V1_A, VN_A, VN_C1};
use crate::units::Nm;

/// Height of a Metal2 bar or track: a Via1 or Via2 with its end-cap enclosure on both sides.
pub const BAR_WIDTH: Nm = VIA1_LANDING;
/// Pitch of the bars of one tile, nearly twice Mn.b between them.
pub const BAR_PITCH: Nm = Nm(700);
/// Space from the poly ends of a row to its first bar.
pub const BAR_CLEARANCE: Nm = Nm(500);
/// Length of the Metal1 under a gate's Via1, which keeps M1.d (0.09 um2) at VIA1_LANDING height.
pub const GATE_LANDING_LENGTH: Nm = Nm(400);
/// Length of a gate's bar: room for two risers.
pub const GATE_BAR_LENGTH: Nm = Nm(1500);
/// Shortest bar or track, which keeps M2.d (0.144 um2) at BAR_WIDTH.
pub const BAR_MIN_LENGTH: Nm = Nm(500);
/// Width of a Metal3 riser: a Via2 with Vn.c1 on each side.
pub const RISER_WIDTH: Nm = Nm(VN_A.0 + 2 * VN_C1.0);
/// Pitch of the risers, a third above Mn.b between them.
pub const RISER_PITCH: Nm = Nm(600);
/// Pitch of the channel's tracks.
pub const TRACK_PITCH: Nm = Nm(700);
/// Length of a pin at the end of a track.
pub const PIN_LENGTH: Nm = Nm(1000);

/// An edge of a tile or a row.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum Side {
    Top,
    Bottom,
}

impl Side {
    pub fn opposite(self) -> Side {
        match self {
            Side::Top => Side::Bottom,
            Side::Bottom => Side::Top,
        }
    }
}

/// Where a tile's gate bar lies along its gate pad.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum GateBar {
    Centre,
    /// At the pad's left end, towards a tile on the left that shares the gate's net.
    Left,
}

/// A Metal2 bar of one net, on which a riser lands.
#[derive(Clone, Debug, PartialEq)]
pub struct Port {
    pub net: String,
    pub bar: Rect,
}

/// Metal1 of a supply net that is run on, straight up or down, to the ring on `toward`.
#[derive(Clone, Debug, PartialEq)]
pub struct Stub {
    pub net: String,
    pub metal: Rect,
    pub toward: Side,
}

impl Stub {
    /// The Metal1 from the stub to the ring's metal side, whose centre lies at `ring_y`.
    pub fn run_to(&self, ring_y: Nm) -> Rect {
        match self.toward {
            Side::Top => Rect::new(self.metal.x0, self.metal.y0, self.metal.x1, ring_y),
            Side::Bottom => Rect::new(self.metal.x0, ring_y, self.metal.x1, self.metal.y1),
        }
    }

    /// The Metal1 from the stub to the side of `ring` that it runs towards.
    pub fn run_on_to(&self, ring: &Ring) -> Rect {
        let side = match self.toward {
            Side::Top => ring.metal_top(),
            Side::Bottom => ring.metal_bottom(),
        };
        self.run_to(side.centre().1)
    }
}

/// A placed piece of layout, its outline and what the cell connects to it.
#[derive(Clone, Debug)]
pub struct Tile {
    pub name: String,
    pub layout: Layout,
    pub outline: Rect,
    pub ports: Vec<Port>,
    pub stubs: Vec<Stub>,
}

impl Tile {
    /// A tile of `layout`, its outline the layout's bounding box.
    pub fn new(
        name: &str,
        layout: Layout,
        ports: Vec<Port>,
        stubs: Vec<Stub>,
    ) -> Result<Tile, String> {
        let outline = layout
            .bbox()
            .ok_or_else(|| format!("{name}: the tile is empty"))?;
        Ok(Tile {
            name: name.to_string(),
            layout,
            outline,
            ports,
            stubs,
        })
    }

    pub fn moved(mut self, dx: Nm, dy: Nm) -> Tile {
        self.layout = self.layout.shifted(dx, dy);
        for port in &mut self.ports {
            port.bar = port.bar.shifted(dx, dy);
        }
        for stub in &mut self.stubs {
            stub.metal = stub.metal.shifted(dx, dy);
        }
        self.outline = self.outline.shifted(dx, dy);
        self
    }

    /// The tile moved so that its outline's lower-left corner lies at (x, y).
    pub fn at(self, x: Nm, y: Nm) -> Tile {
        let (dx, dy) = (x - self.outline.x0, y - self.outline.y0);
        self.moved(dx, dy)
    }

    pub fn draw_into(&self, cell: &mut Layout) {
        cell.shapes.extend(self.layout.shapes.iter().cloned());
    }
}

/// Places tiles left to right from `x`, `gap` apart, with the `align` edge of every outline at `y`.
pub fn row(tiles: Vec<Tile>, x: Nm, y: Nm, gap: Nm, align: Side) -> Vec<Tile> {
    let mut next_x = x;
    tiles
        .into_iter()
        .map(|tile| {
            let bottom = match align {
                Side::Bottom => y,
                Side::Top => y - tile.outline.height(),
            };
            let placed = tile.at(next_x, bottom);
            next_x = placed.outline.x1 + gap;
            placed
        })
        .collect()
}

/// Bounding box of the tiles' outlines.
pub fn outline_of(tiles: &[Tile]) -> Option<Rect> {
    tiles
        .iter()
        .map(|tile| tile.outline)
        .reduce(|a, b| a.union(&b))
}

fn via(layout: &mut Layout, layer: Layer, x: Nm, y: Nm) {
    let side = if layer == Layer::Via1 { V1_A } else { VN_A };
    layout.rect(layer, Rect::centred(x, y, side, side));
}

/// A MOS device of a schematic as a tile: one finger row, sources and drains alternating from the
/// left, every diffusion and the gate strapped on Metal1. Diffusions on `rail` run on as stubs
/// away from the gate; every other net gets one Metal2 bar across the tile, the gate beside its
/// strap and the diffusions' beyond the poly ends. The diffusions' bars span the tile and leave
/// room for one riser each; the gate's bar is short and lies where `gate_bar` asks.
pub fn mos_tile<P: PinSet>(
    device: &MosInstance<P>,
    rail: Net<P>,
    gate_faces: Side,
    gate_bar: GateBar,
) -> Result<Tile, String> {
    mos_tile_with_room(device, rail, gate_faces, gate_bar, 1)
}

/// A MOS tile as `mos_tile` draws it, whose diffusions' bars hold `room` risers for every port of
/// the tile, so that a small device keeps room for its risers beside small devices across the
/// channel.
pub fn mos_tile_with_room<P: PinSet>(
    device: &MosInstance<P>,
    rail: Net<P>,
    gate_faces: Side,
    gate_bar: GateBar,
    room: i64,
) -> Result<Tile, String> {
    let [drain, gate, source, body] = device.terminals;
    let p_type = match device.model {
        LvPmos::MODEL => true,
        LvNmos::MODEL => false,
        other => return Err(format!("{}: no tile for the model {other}", device.name)),
    };
    if body != rail {
        return Err(format!(
            "{}: its body {} is not the rail {} of its row",
            device.name,
            body.name(),
            rail.name()
        ));
    }
    let fingers = device.fingers as usize;
    let row = FingerRow::new(
        device.total_width / device.fingers as i64,
        device.length,
        fingers,
    );
    let diffusion_net = |i: usize| if i % 2 == 0 { source } else { drain };
    let mut bar_nets: Vec<Net<P>> = Vec::new();
    for i in 0..=fingers {
        let net = diffusion_net(i);
        if net != rail && !bar_nets.contains(&net) {
            bar_nets.push(net);
        }
    }
    let ports_count = bar_nets.len() + usize::from(gate != rail);

    // drawn upright, gate strap below the Activ, then flipped if the gate faces up
    let mut local = Layout::new(&device.name);
    row.draw(&mut local);
    let pad = row.gate_pad(&mut local, 0, fingers - 1);
    let poly_end = row.finger_width + GAT_C;
    let bar_y0 = |k: usize| poly_end + BAR_CLEARANCE + BAR_PITCH * k as i64;
    let rail_y = match bar_nets.len() {
        0 => poly_end + BAR_CLEARANCE,
        n => bar_y0(n - 1) + BAR_WIDTH,
    };

    // bars across the device, widened to hold their risers
    let device_x0 = (row.diffusion_x(0) - VIA1_LANDING / 2).min(pad.x0);
    let device_x1 = (row.diffusion_x(fingers) + VIA1_LANDING / 2).max(pad.x1);
    let span = (device_x1 - device_x0)
        .max(RISER_PITCH * (ports_count as i64 * room))
        .max(BAR_MIN_LENGTH);
    let bar_x0 = ((device_x0 + device_x1 - span) / 2).floor_to(GRID);
    let bar_x1 = bar_x0 + span.ceil_to(GRID);
    let bar = |y0: Nm| Rect::new(bar_x0, y0, bar_x1, y0 + BAR_WIDTH);

    let mut local_ports = Vec::new();
    let mut local_stubs = Vec::new();
    for (k, net) in bar_nets.iter().enumerate() {
        local.rect(Layer::Metal2, bar(bar_y0(k)));
        local_ports.push((*net, bar(bar_y0(k))));
    }
    for i in 0..=fingers {
        let net = diffusion_net(i);
        if net == rail {
            let strap = row.strap(&mut local, i, rail_y);
            local_stubs.push((strap, gate_faces.opposite()));
            continue;
        }
        let k = bar_nets
            .iter()
            .position(|n| *n == net)
            .expect("every diffusion net off the rail has a bar");
        let via_y = bar_y0(k) + BAR_WIDTH / 2;
        row.strap(&mut local, i, via_y + VIA1_LANDING / 2);
        via(&mut local, Layer::Via1, row.diffusion_x(i), via_y);
    }

    // gate
    let (pad_x, pad_y) = pad.centre();
    if gate == rail {
        local_stubs.push((pad, gate_faces));
    } else {
        let landing = Rect::centred(
            pad_x,
            pad_y,
            pad.width().max(GATE_LANDING_LENGTH),
            VIA1_LANDING,
        );
        local.rect(Layer::Metal1, landing);
        // a short gate bar keeps the gate's capacitance to the rail under it small
        let (via_x, gate_bar) = match gate_bar {
            GateBar::Centre => (
                pad_x,
                Rect::centred(pad_x, pad_y, GATE_BAR_LENGTH, BAR_WIDTH),
            ),
            GateBar::Left => (
                landing.x0 + GATE_LANDING_LENGTH / 2,
                Rect::new(
                    landing.x0,
                    pad_y - BAR_WIDTH / 2,
                    landing.x0 + GATE_BAR_LENGTH,
                    pad_y + BAR_WIDTH / 2,
                ),
            ),
        };
        via(&mut local, Layer::Via1, via_x, pad_y);
        local.rect(Layer::Metal2, gate_bar);
        local_ports.push((gate, gate_bar));
    }

    if p_type {
        let devices = row.activ().union(&row.gate_strap(0, fingers - 1));
        local.rect(Layer::PSd, devices.grow(PSD_I));
    }

    let place = match gate_faces {
        Side::Bottom => Place::upright(Nm::ZERO, Nm::ZERO),
        Side::Top => Place::flipped(Nm::ZERO, Nm::ZERO),
    };
    let mut layout = Layout::new(&device.name);
    place.draw_into(&local, &mut layout);
    let ports = local_ports
        .into_iter()
        .map(|(net, rect)| Port {
            net: net.name().to_string(),
            bar: place.rect(rect),
        })
        .collect();
    let stubs = local_stubs
        .into_iter()
        .map(|(rect, toward)| Stub {
            net: rail.name().to_string(),
            metal: place.rect(rect),
            toward,
        })
        .collect();
    Tile::new(&device.name, layout, ports, stubs)
}

/// An rppd chain as a tile from its outline. An end on `rail` runs on as a stub away from the
/// chain; the other end gets a Via1 on its head under a Metal2 bar as long as the head.
pub fn chain_tile<P: PinSet>(
    name: &str,
    chain: &RppdChain,
    first: Net<P>,
    last: Net<P>,
    rail: Net<P>,
) -> Result<Tile, String> {
    let outline = chain_outline(chain);
    let mut layout = Layout::new(name);
    let ends = draw_chain(chain, &mut layout, outline.x0, outline.y0);
    let mut ports = Vec::new();
    let mut stubs = Vec::new();
    for (net, head) in [(first, ends.first), (last, ends.last)] {
        let (x, y) = head.centre();
        if net == rail {
            let toward = if y < outline.centre().1 {
                Side::Bottom
            } else {
                Side::Top
            };
            stubs.push(Stub {
                net: net.name().to_string(),
                metal: head,
                toward,
            });
        } else {
            via(&mut layout, Layer::Via1, x, y);
            let bar = Rect::new(head.x0, y - BAR_WIDTH / 2, head.x1, y + BAR_WIDTH / 2);
            layout.rect(Layer::Metal2, bar);
            ports.push(Port {
                net: net.name().to_string(),
                bar,
            });
        }
    }
    let mut tile = Tile::new(name, layout, ports, stubs)?;
    tile.outline = outline;
    Ok(tile)
}

/// The stretches of riser centres along `port`'s bar from which a riser can run straight to
/// `to_y` without coming within Mn.e of any of `obstacles` (Metal3 and Via2 already drawn).
fn free_stretches(port: &Port, to_y: Nm, obstacles: &[Rect]) -> Vec<(Nm, Nm)> {
    let half = RISER_WIDTH / 2;
    let from_y = port.bar.centre().1;
    let corridor = Rect::new(
        port.bar.x0,
        from_y.min(to_y) - half - MN_E,
        port.bar.x1,
        from_y.max(to_y) + half + MN_E,
    );
    let mut blocked: Vec<(Nm, Nm)> = obstacles
        .iter()
        .filter(|o| o.y0 < corridor.y1 && o.y1 > corridor.y0)
        .map(|o| (o.x0 - MN_E - half, o.x1 + MN_E + half))
        .collect();
    blocked.sort();

    let (first, last) = (port.bar.x0 + half, port.bar.x1 - half);
    let mut free = Vec::new();
    let mut start = first;
    for (x0, x1) in blocked {
        if x0 > start {
            free.push((start, x0.min(last)));
        }
        start = start.max(x1);
    }
    free.push((start, last));
    free.into_iter()
        .map(|(a, b)| (a.ceil_to(GRID), b.floor_to(GRID)))
        .filter(|(a, b)| a <= b)
        .collect()
}

fn no_clear_part(port: &Port) -> String {
    format!(
        "no riser of {} can leave its bar {:?} clear of the metal in its way",
        port.net, port.bar
    )
}

/// The longest part of `port`'s bar from which a riser can run straight to `to_y` without coming
/// within Mn.e of any of `obstacles` (Metal3 and Via2 already drawn). A bar with no such part
/// fails.
pub fn clear_of(port: &Port, to_y: Nm, obstacles: &[Rect]) -> Result<Port, String> {
    let half = RISER_WIDTH / 2;
    let (x0, x1) = free_stretches(port, to_y, obstacles)
        .into_iter()
        .max_by_key(|(a, b)| (*b - *a, -(a.0)))
        .ok_or_else(|| no_clear_part(port))?;
    Ok(Port {
        net: port.net.clone(),
        bar: Rect::new(x0 - half, port.bar.y0, x1 + half, port.bar.y1),
    })
}

/// The part of `port`'s bar, at most `length` long, that lies clear as in `clear_of` and nearest
/// to the x `aim`, so that its riser leaves the bar there.
pub fn clear_near(
    port: &Port,
    to_y: Nm,
    obstacles: &[Rect],
    aim: Nm,
    length: Nm,
) -> Result<Port, String> {
    let half = RISER_WIDTH / 2;
    let distance = |(a, b): &(Nm, Nm)| (*a - aim).max(aim - *b).max(Nm::ZERO);
    let (a, b) = free_stretches(port, to_y, obstacles)
        .into_iter()
        .min_by_key(distance)
        .ok_or_else(|| no_clear_part(port))?;
    let span = (length - RISER_WIDTH).max(Nm::ZERO);
    let centre = aim.max(a).min(b);
    let x0 = (centre - span / 2)
        .max(a)
        .min((b - span).max(a))
        .floor_to(GRID);
    let x1 = (x0 + span).min(b);
    Ok(Port {
        net: port.net.clone(),
        bar: Rect::new(x0 - half, port.bar.y0, x1 + half, port.bar.y1),
    })
}

/// A vertical Metal3 riser from a port at y `from` to a track at y `to`, both via centres.
#[derive(Clone, Debug, PartialEq)]
pub struct Riser {
    pub net: String,
    pub x: Nm,
    pub from: Nm,
    pub to: Nm,
}

impl Riser {
    pub fn metal(&self) -> Rect {
        let half = RISER_WIDTH / 2;
        Rect::new(
            self.x - half,
            self.from.min(self.to) - half,
            self.x + half,
            self.from.max(self.to) + half,
        )
    }
}

/// The channel's tracks and risers.
#[derive(Clone, Debug, PartialEq)]
pub struct Wiring {
    pub tracks: Vec<(String, Rect)>,
    pub risers: Vec<Riser>,
}

impl Wiring {
    pub fn track(&self, net: &str) -> Option<Rect> {
        self.tracks
            .iter()
            .find(|(name, _)| name == net)
            .map(|(_, rect)| *rect)
    }

    /// Runs the track of `net` on to `x`, and returns its last PIN_LENGTH there as the pin.
    pub fn reach(&mut self, net: &str, x: Nm) -> Result<Rect, String> {
        let (_, track) = self
            .tracks
            .iter_mut()
            .find(|(name, _)| name == net)
            .ok_or_else(|| format!("no track for the pin {net}"))?;
        let leftwards = x <= track.x0;
        *track = track.union(&Rect::new(x, track.y0, x, track.y1));
        Ok(if leftwards {
            Rect::new(x, track.y0, x + PIN_LENGTH, track.y1)
        } else {
            Rect::new(x - PIN_LENGTH, track.y0, x, track.y1)
        })
    }

    /// Runs the track of `net` on to `x` and labels its end as the pin of `net` in `cell`.
    pub fn pin_out(&mut self, cell: &mut Layout, net: &str, x: Nm) -> Result<(), String> {
        let shape = self.reach(net, x)?;
        cell.pin(net, Layer::Metal2, shape);
        Ok(())
    }

    /// Runs the track of each of `pins` out to the left edge of `edges` for those in `left` and
    /// to its right edge for the others, and labels each end as its pin in `cell`.
    pub fn pins_out(
        &mut self,
        cell: &mut Layout,
        pins: &[&str],
        left: &[&str],
        edges: Rect,
    ) -> Result<(), String> {
        for pin in pins {
            let x = if left.contains(pin) {
                edges.x0
            } else {
                edges.x1
            };
            self.pin_out(cell, pin, x)?;
        }
        Ok(())
    }

    pub fn draw(&self, layout: &mut Layout) {
        for (_, track) in &self.tracks {
            layout.rect(Layer::Metal2, *track);
        }
        for riser in &self.risers {
            layout.rect(Layer::Metal3, riser.metal());
            via(layout, Layer::Via2, riser.x, riser.from);
            via(layout, Layer::Via2, riser.x, riser.to);
        }
    }
}

/// A track left empty, which keeps its neighbours a pitch further apart.
pub const SPACER: &str = "";

/// Horizontal Metal2 tracks, one a net from `y0` upwards in the given order; a SPACER keeps a
/// track empty.
#[derive(Clone, Debug, PartialEq)]
pub struct Channel {
    pub y0: Nm,
    pub nets: Vec<String>,
}

impl Channel {
    pub fn new(y0: Nm, nets: Vec<String>) -> Channel {
        Channel { y0, nets }
    }

    /// Upper edge of the last track.
    pub fn y1(&self) -> Nm {
        self.y0 + TRACK_PITCH * (self.nets.len() as i64 - 1) + BAR_WIDTH
    }

    /// Centre line of the track of `net`.
    pub fn track_y(&self, net: &str) -> Option<Nm> {
        if net == SPACER {
            return None;
        }
        let k = self.nets.iter().position(|name| name == net)?;
        Some(self.y0 + TRACK_PITCH * k as i64 + BAR_WIDTH / 2)
    }

    /// Routes the ports of `tiles`, runs the track of each of `pins` out to the left edge of
    /// `cell` for those in `left` and to its right edge for the others, and draws the wiring.
    pub fn wire<'a>(
        &self,
        cell: &mut Layout,
        tiles: impl IntoIterator<Item = &'a Tile>,
        pins: &[&str],
        left: &[&str],
    ) -> Result<Wiring, String> {
        let ports: Vec<Port> = tiles
            .into_iter()
            .flat_map(|tile| tile.ports.iter().cloned())
            .collect();
        let mut wiring = self.route(&ports)?;
        let edges = cell.bbox().ok_or("nothing drawn")?;
        wiring.pins_out(cell, pins, left, edges)?;
        wiring.draw(cell);
        Ok(wiring)
    }

    /// Gives every port a riser to its net's track. The risers' x are chosen earliest deadline
    /// first along the bars, RISER_PITCH apart, so that no two risers share an x anywhere.
    pub fn route(&self, ports: &[Port]) -> Result<Wiring, String> {
        let half = RISER_WIDTH / 2;
        let windows: Vec<(Nm, Nm)> = ports
            .iter()
            .map(|port| {
                (
                    (port.bar.x0 + half).ceil_to(GRID),
                    (port.bar.x1 - half).floor_to(GRID),
                )
            })
            .collect();
        for (port, (earliest, latest)) in ports.iter().zip(&windows) {
            if earliest > latest {
                return Err(format!(
                    "the bar of {} at {:?} is too short for a riser",
                    port.net, port.bar
                ));
            }
            if self.track_y(&port.net).is_none() {
                return Err(format!("no track for the net {}", port.net));
            }
        }

        // sweep from the left, the waiting port whose bar ends first taking the next x
        let mut order: Vec<usize> = (0..ports.len()).collect();
        order.sort_by_key(|&i| (windows[i].0, i));
        let mut xs = vec![Nm::ZERO; ports.len()];
        let mut waiting = BinaryHeap::new();
        let mut next = 0;
        let mut x = windows.iter().map(|w| w.0).min().unwrap_or(Nm::ZERO);
        while next < order.len() || !waiting.is_empty() {
            if waiting.is_empty() {
                x = x.max(windows[order[next]].0);
            }
            while next < order.len() && windows[order[next]].0 <= x {
                let i = order[next];
                waiting.push(Reverse((windows[i].1, i)));
                next += 1;
            }
            let Reverse((latest, i)) = waiting.pop().expect("a port is waiting");
            if x > latest {
                return Err(format!(
                    "no free x for a riser of {} on its bar {:?}; widen the tiles or their gap",
                    ports[i].net, ports[i].bar
                ));
            }
            xs[i] = x;
            x = x + RISER_PITCH;
        }

        let risers: Vec<Riser> = ports
            .iter()
            .zip(&xs)
            .map(|(port, x)| Riser {
                net: port.net.clone(),
                x: *x,
                from: port.bar.centre().1,
                to: self.track_y(&port.net).expect("checked above"),
            })
            .collect();
        let mut tracks = Vec::new();
        for net in self.nets.iter().filter(|net| *net != SPACER) {
            let mine: Vec<Nm> = risers
                .iter()
                .filter(|r| &r.net == net)
                .map(|r| r.x)
                .collect();
            let Some(first) = mine.iter().min() else {
                return Err(format!("the track {net} has no port"));
            };
            let last = *mine.iter().max().expect("not empty");
            let y = self.track_y(net).expect("a track of the channel");
            let mut track = Rect::new(
                *first - half,
                y - BAR_WIDTH / 2,
                last + half,
                y + BAR_WIDTH / 2,
            );
            if track.width() < BAR_MIN_LENGTH {
                track.x1 = track.x0 + BAR_MIN_LENGTH;
            }
            tracks.push((net.clone(), track));
        }
        Ok(Wiring { tracks, risers })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn port(net: &str, x0: i64, x1: i64, y: i64) -> Port {
        Port {
            net: net.to_string(),
            bar: Rect::new(Nm(x0), Nm(y), Nm(x1), Nm(y) + BAR_WIDTH),
        }
    }

    fn channel() -> Channel {
        Channel::new(
            Nm(0),
            vec!["a".to_string(), "b".to_string(), "c".to_string()],
        )
    }

    #[test]
    fn risers_keep_their_pitch_and_land_on_their_own_bars_and_tracks() {
        let ports = vec![
            port("a", 0, 1000, 5000),
            port("b", 0, 1000, 5700),
            port("c", 200, 2400, -3000),
            port("a", 500, 2000, -2000),
            port("b", 3000, 4000, -2000),
        ];
        let channel = channel();
        let wiring = channel.route(&ports).unwrap();
        let mut xs: Vec<Nm> = wiring.risers.iter().map(|r| r.x).collect();
        xs.sort();
        assert!(xs.windows(2).all(|w| w[1] - w[0] >= RISER_PITCH), "{xs:?}");
        for (riser, port) in wiring.risers.iter().zip(&ports) {
            let via = Rect::centred(riser.x, riser.from, VN_A, VN_A);
            let capped = Rect::new(via.x0 - VN_C1, via.y0, via.x1 + VN_C1, via.y1);
            assert!(port.bar.contains(&capped));
            let track = wiring.track(&riser.net).unwrap();
            assert!(track.contains(&Rect::centred(riser.x, riser.to, VN_A, VN_A)));
        }
    }

    #[derive(Copy, Clone, Debug, PartialEq, Eq)]
    enum ProbePin {
        D,
        G,
        Vss,
    }

    impl PinSet for ProbePin {
        const ALL: &'static [ProbePin] = &[ProbePin::D, ProbePin::G, ProbePin::Vss];
        fn name(self) -> &'static str {
            match self {
                ProbePin::D => "D",
                ProbePin::G => "G",
                ProbePin::Vss => "VSS",
            }
        }
    }

    #[test]
    fn a_tile_gives_each_net_off_the_rail_one_bar_and_runs_the_rail_on() {
        use crate::device::Mos;
        use crate::units::{ChannelLength, ChannelWidth};
        let device =
            Mos::<LvNmos>::new(ChannelWidth::from_um(2.5), ChannelLength::from_um(2.0), 3).unwrap();
        let (d, g, vss) = (
            Net::Pin(ProbePin::D),
            Net::Pin(ProbePin::G),
            Net::Pin(ProbePin::Vss),
        );
        let tile = mos_tile(
            &MosInstance::new("M1", &device, d, g, vss, vss),
            vss,
            Side::Top,
            GateBar::Centre,
        )
        .unwrap();
        let nets: Vec<&str> = tile.ports.iter().map(|p| p.net.as_str()).collect();
        assert_eq!(nets, ["D", "G"]);
        // sources at diffusions 0 and 2 run down, away from the gate that faces up
        assert_eq!(tile.stubs.len(), 2);
        assert!(tile
            .stubs
            .iter()
            .all(|s| s.toward == Side::Bottom && s.net == "VSS"));
        let (drain, gate) = (tile.ports[0].bar, tile.ports[1].bar);
        assert!(gate.y0 > drain.y1);
        assert!(tile.ports.iter().all(|p| p.bar.width() >= RISER_PITCH * 2));
        assert!(tile.outline.contains(&drain) && tile.outline.contains(&gate));

        let pmos =
            Mos::<LvPmos>::new(ChannelWidth::from_um(1.0), ChannelLength::from_um(0.5), 1).unwrap();
        let wrong_body = MosInstance::new("M2", &pmos, d, g, vss, d);
        assert!(mos_tile(&wrong_body, vss, Side::Bottom, GateBar::Centre).is_err());
    }

    #[test]
    fn a_crowded_bar_is_refused_rather_than_shared() {
        let ports = vec![port("a", 0, 700, 5000), port("b", 0, 700, 5700)];
        assert!(channel().route(&ports).is_err());
    }

    #[test]
    fn a_row_places_each_tile_beside_the_last() {
        let tile = |width: i64, height: i64| {
            let mut layout = Layout::new("t");
            layout.rect(
                Layer::Metal1,
                Rect::new(Nm(0), Nm(0), Nm(width), Nm(height)),
            );
            Tile::new("t", layout, vec![], vec![]).unwrap()
        };
        let placed = row(
            vec![tile(1000, 500), tile(3000, 2000)],
            Nm(0),
            Nm(0),
            Nm(400),
            Side::Top,
        );
        assert_eq!(placed[1].outline.x0, Nm(1400));
        assert!(placed.iter().all(|t| t.outline.y1 == Nm(0)));
    }

    #[test]
    fn a_bar_is_clipped_to_the_longest_part_clear_of_metal3() {
        let bar = port("n1", 0, 10000, 0);
        // one riser of another net crosses the corridor at x 3 to 3.29 um, another lies beyond it
        let obstacles = [
            Rect::new(Nm(3000), Nm(-2000), Nm(3290), Nm(2000)),
            Rect::new(Nm(6000), Nm(5000), Nm(6290), Nm(9000)),
        ];
        let clear = clear_of(&bar, Nm(4000), &obstacles).unwrap();
        // a riser's edge keeps Mn.b from the first obstacle; the second is out of the corridor
        assert_eq!(clear.bar.x0, Nm(3290) + MN_E);
        assert_eq!(clear.bar.x1, Nm(10000));
        // the same obstacles in the other order give the same part
        let reversed = [obstacles[1], obstacles[0]];
        assert_eq!(clear_of(&bar, Nm(4000), &reversed).unwrap(), clear);
        // an obstacle beyond the bar's end leaves the bar whole
        let beyond = [Rect::new(Nm(12000), Nm(-2000), Nm(12290), Nm(2000))];
        assert_eq!(clear_of(&bar, Nm(4000), &beyond).unwrap().bar, bar.bar);
        // an obstacle that spans the bar leaves nothing
        let wall = [Rect::new(Nm(-500), Nm(1000), Nm(10500), Nm(1500))];
        assert!(clear_of(&bar, Nm(4000), &wall).is_err());
        // but not when the riser runs the other way
        assert!(clear_of(&bar, Nm(-4000), &wall).is_ok());
    }

    #[test]
    fn a_bar_aimed_at_an_x_keeps_its_riser_near_it() {
        let bar = port("n1", 0, 10000, 0);
        let obstacles = [Rect::new(Nm(3000), Nm(-2000), Nm(3290), Nm(2000))];
        let half = RISER_WIDTH / 2;
        // the aim lies in the shorter free stretch, left of the obstacle
        let near = clear_near(&bar, Nm(4000), &obstacles, Nm(1000), Nm(2000)).unwrap();
        assert_eq!(near.bar.width(), Nm(2000));
        assert!(near.bar.x0 <= Nm(1000) && near.bar.x1 >= Nm(1000));
        // an aim beyond the bar's end takes the end of the bar
        let end = clear_near(&bar, Nm(4000), &obstacles, Nm(20000), Nm(2000)).unwrap();
        assert_eq!(end.bar.x1, Nm(10000));
        assert!(end.bar.width() <= Nm(2000) + GRID);
        // an aim on the obstacle takes the nearest free stretch
        let blocked = clear_near(&bar, Nm(4000), &obstacles, Nm(3100), Nm(2000)).unwrap();
        assert!(blocked.bar.x1 <= Nm(3000) - MN_E + half || blocked.bar.x0 >= Nm(3290) + MN_E);
    }
}
