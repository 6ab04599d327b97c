//! The op-amp's cells.

pub mod mirror;
pub mod opamp;
pub mod pair;

pub use mirror::{MirrorCell, MirrorPin};
pub use opamp::{OpampCell, OpampPin};
pub use pair::{PairCell, PairPin};
