// ============================================================================
// lib.rs -- sirlay: SKY130 layout primitives and SRAM banks
// ============================================================================

pub mod cell;
pub mod cells;
pub mod emit;
pub mod geom;
pub mod post;
pub mod tech;
