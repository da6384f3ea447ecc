// ============================================================================
// sizing.rs -- cell-ratio and pull-up-ratio checker
// ============================================================================

/// Entry point of `sirlay sizing`.
pub fn main(_args: &[String]) -> Result<(), String> {
    Err("sirlay sizing is not written yet".to_string())
}
