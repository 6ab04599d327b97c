//! The rppd chain and the cap_cmim array.

pub mod cmim;
pub mod rppd;
