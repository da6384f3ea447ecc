// ============================================================================
// lib.rs -- sirlay: SKY130 layout primitives and SRAM banks
// ============================================================================

// ---- drawing core
pub mod cell;
pub mod emit;
pub mod geom;
pub mod tech;

// ---- primitives, cells and banks
pub mod bank;
pub mod cells;
pub mod prim;

// ---- checks and bench post-processors
pub mod post;
pub mod sizing;

// ---- the README's examples, run by cargo test
#[doc = include_str!("../README.md")]
#[cfg(doctest)]
pub struct ReadmeExamples;
