//! The op-amp's cells and the charge pump's core.

pub mod bias;
pub mod cc;
pub mod cp_core;
pub mod floorplan;
pub mod mirror;
pub mod opamp;
pub mod pair;
pub mod rc;

pub use bias::{BiasCell, BiasPin, FOOT_SWITCH};
pub use cc::{CapRole, CcCell, CcPin};
pub use cp_core::{CpCoreCell, CpCorePin};
pub use mirror::{MirrorCell, MirrorPin};
pub use opamp::{OpampCell, OpampPin};
pub use pair::{PairCell, PairPin};
pub use rc::{RcCell, RcPin};
