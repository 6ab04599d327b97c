//! Writers of the views: SPICE subcircuits, GDS, LEF and the Verilog-A model.

pub mod gds;
pub mod lef;
pub mod spice;
pub mod verilog_a;
