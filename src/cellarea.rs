// ============================================================================
// cellarea.rs -- bit-cell footprint from the built LEF
// ============================================================================

/// Entry point of `sirlay cellarea`.
pub fn main(_args: &[String]) -> Result<(), String> {
    Err("sirlay cellarea is not written yet".to_string())
}
