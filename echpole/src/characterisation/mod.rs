//! The characterisation of what was built: the benches run outside sign-off, the extracted
//! netlists' passives and wiring, the reports that set the sizing, the model and the schematic
//! beside the sign-off's figures, the xschem testbench held to the benches, and the datasheet with
//! its plots.

pub mod bench;
pub mod compare;
pub mod compensation;
pub mod cp_mismatch;
pub mod datasheet;
pub mod extracted;
pub mod model_va;
pub mod plot;
pub mod postlayout;
pub mod testbench;
pub mod vctrl_range;
pub mod wiring;
