// ============================================================================
// writetrip.rs -- write margin from a word-line ramp
// ============================================================================

/// Entry point of `sirlay write-trip`.
pub fn main(_args: &[String]) -> Result<(), String> {
    Err("sirlay write-trip is not written yet".to_string())
}
