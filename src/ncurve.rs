// ============================================================================
// ncurve.rs -- N-curve noise and write margins
// ============================================================================

/// Entry point of `sirlay ncurve`.
pub fn main(_args: &[String]) -> Result<(), String> {
    Err("sirlay ncurve is not written yet".to_string())
}
