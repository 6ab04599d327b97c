//! Writers of the views: SPICE subcircuits, GDS, LEF, the Verilog-A model and the xschem symbol
//! and testbench.

pub mod gds;
pub mod lef;
pub mod spice;
pub mod verilog_a;
pub mod xschem;
