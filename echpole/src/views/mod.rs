//! Writers of the views: SPICE subcircuits, GDS and LEF.

pub mod gds;
pub mod lef;
pub mod spice;
