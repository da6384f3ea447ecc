// ============================================================================
// post/mod.rs -- bench post-processors
// ============================================================================

pub mod butterfly;
pub mod cellarea;
pub mod ncurve;
pub mod report;
pub mod retention;
pub mod snm;
pub mod table;
pub mod writetrip;
