//! The LEF abstract of a drawn block, written with lef21.
