// ============================================================================
// post.rs -- bench post-processing
// ============================================================================

/// Entry point of `sirlay snm`.
pub fn snm_main(_args: &[String]) -> Result<(), String> {
    Err("sirlay snm is not written yet".to_string())
}
