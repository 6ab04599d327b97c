//! Echpole sizes the two-stage Miller op-amp that buffers a PLL charge pump on IHP SG13G2 and
//! writes its views from one typed description.
//!
//! The folders follow the flow: kit (the kit's cards, layers, rules and gm/ID tables), sizing
//! (the model and the search), layout (geometry, MOS rows, rings, passives, routing and the
//! cells), views (the SPICE, GDS, LEF and Verilog-A writers), then characterisation (the benches,
//! the extracted netlists and the reports of what was built). The modules keep their earlier
//! names at the crate's root as well.

pub mod cell;
pub mod characterisation;
pub mod core_description;
pub mod design;
pub mod device;
pub mod files;
pub mod kit;
pub mod layout;
pub mod ngspice;
pub mod sizing;
pub mod spec;
pub mod units;
pub mod views;
pub mod workers;

pub use characterisation::{
    bench, compare, compensation, cp_mismatch, datasheet, extracted, model_va, plot, postlayout, vctrl_range,
    wiring,
};
pub use kit::{sweep, table, tech};
pub use layout::geometry as geom;
pub use layout::mos as mosgen;
pub use layout::passives::{cmim, rppd};
pub use layout::{cells, ring, route};
pub use sizing::{headroom, model};
