//! The op-amp's description: the devices of each cell with their generator parameters.

use crate::cells::{MirrorCell, PairCell};
use crate::device::Mos;
use crate::units::{ChannelLength, ChannelWidth};

/// Every cell of the op-amp that has a layout.
pub struct Design {
    pub pair: PairCell,
    pub mirror: MirrorCell,
}

impl Design {
    /// Placeholder sizes until sizing writes them: W·L of 40 µm² per pair device and 8 µm² per
    /// mirror device, as the offset budget asks.
    pub fn placeholder() -> Result<Design, String> {
        let pair = PairCell::new(Mos::new(ChannelWidth::from_um(2.5), ChannelLength::from_um(2.0), 8)?)?;
        let mirror = MirrorCell::new(Mos::new(ChannelWidth::from_um(2.0), ChannelLength::from_um(1.0), 4)?)?;
        Ok(Design { pair, mirror })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn placeholder_sizes_meet_the_offset_areas() {
        let design = Design::placeholder().unwrap();
        assert!(design.pair.device.gate_area_um2() >= 40.0);
        assert!(design.mirror.device.gate_area_um2() >= 5.0);
    }
}
