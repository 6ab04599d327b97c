//! Layout drawn from the kit's rules: rectangles and flat cells, MOS rows, guard rings, the rppd
//! and cap_cmim generators, tiles and channel routing, and the op-amp's cells.

pub mod cells;
pub mod geometry;
pub mod mos;
pub mod passives;
pub mod ring;
pub mod route;
