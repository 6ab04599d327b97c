//! The op-amp's cells.

pub mod mirror;
pub mod pair;

pub use mirror::{MirrorCell, MirrorPin};
pub use pair::{PairCell, PairPin};
