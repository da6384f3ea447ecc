// ============================================================================
// post/snm.rs -- sirlay snm, hold and read SNM of a run
// ============================================================================

use crate::post::butterfly::{lobes, read_sweep, Lobes, Sweep};
use crate::post::report::{bench_dir, millivolts, print_report};
use std::ffi::OsString;
use std::path::Path;

const USAGE: &str = "usage: sirlay snm [--dir DIR]   (default DIR: $SIGNOFF_DIR)";

/// Largest gap allowed between the end points of the two sweeps of one butterfly.
const RANGE_MATCH: f64 = 1e-3;

/// Entry point of `sirlay snm`.
pub fn snm_main(args: &[String]) -> Result<(), String> {
    print_report(args, snm_report)
}

/// Both figures as printed, or the first problem found; nothing is printed on failure.
pub fn snm_report(args: &[String], signoff_dir: Option<OsString>) -> Result<String, String> {
    let dir = bench_dir(args, signoff_dir, USAGE)?;

    let hold = butterfly(&dir, "hold")?;
    let read = butterfly(&dir, "read")?;
    Ok(format!("hold_snm_mv = {}\nread_snm_mv = {}\n", millivolts(hold.snm()), millivolts(read.snm())))
}

fn butterfly(dir: &Path, mode: &str) -> Result<Lobes, String> {
    let forward_path = dir.join(format!("{mode}_fwd.dat"));
    let reverse_path = dir.join(format!("{mode}_rev.dat"));
    let forward = read_sweep(&forward_path)?;
    let reverse = read_sweep(&reverse_path)?;

    let ends = |sweep: &Sweep| (sweep.swept[0], sweep.swept[sweep.swept.len() - 1]);
    let (forward_start, forward_stop) = ends(&forward);
    let (reverse_start, reverse_stop) = ends(&reverse);
    if (forward_start - reverse_start).abs() > RANGE_MATCH || (forward_stop - reverse_stop).abs() > RANGE_MATCH {
        return Err(format!(
            "{} sweeps {forward_start} V to {forward_stop} V but {} sweeps {reverse_start} V to {reverse_stop} V",
            forward_path.display(),
            reverse_path.display()
        ));
    }

    lobes(&forward, &reverse)
        .map_err(|e| format!("{} and {}: {e}", forward_path.display(), reverse_path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn missing_inputs_are_rejected() {
        let error = read_sweep(Path::new("/nonexistent/sirlay/hold_fwd.dat")).unwrap_err();
        assert!(error.starts_with("/nonexistent/sirlay/hold_fwd.dat: "), "{error}");

        let error = snm_report(&[], None).unwrap_err();
        assert!(error.contains("SIGNOFF_DIR") && error.contains("--dir"), "{error}");
    }
}
