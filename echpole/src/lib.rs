//! Echpole sizes the two-stage Miller op-amp that buffers a PLL charge pump on IHP SG13G2 and
//! writes its views from one typed description.

pub mod bench;
pub mod cell;
pub mod cells;
pub mod cmim;
pub mod compare;
pub mod design;
pub mod device;
pub mod extracted;
pub mod geom;
pub mod headroom;
pub mod kit;
pub mod model;
pub mod mosgen;
pub mod ngspice;
pub mod ring;
pub mod route;
pub mod rppd;
pub mod sizing;
pub mod spec;
pub mod sweep;
pub mod table;
pub mod tech;
pub mod units;
