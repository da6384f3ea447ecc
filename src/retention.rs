// ============================================================================
// retention.rs -- data retention voltage search
// ============================================================================

/// Entry point of `sirlay retention`.
pub fn main(_args: &[String]) -> Result<(), String> {
    Err("sirlay retention is not written yet".to_string())
}
