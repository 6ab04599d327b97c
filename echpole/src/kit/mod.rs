//! What Echpole reads from the kit: the model cards, the layers and layout rules, and the gm/ID
//! and flicker-noise tables swept from the kit's devices.

pub mod cards;
pub mod flicker;
pub mod sweep;
pub mod table;
pub mod tech;

pub use cards::*;
