// ============================================================================
// lib.rs -- sirlay: SKY130 layout primitives and SRAM banks
// ============================================================================

pub mod cell;
pub mod cellarea;
pub mod cells;
pub mod emit;
pub mod geom;
pub mod ncurve;
pub mod post;
pub mod retention;
pub mod sizing;
pub mod tech;
pub mod writetrip;
