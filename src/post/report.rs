// ============================================================================
// post/report.rs -- run folder, printing and rounding of figures
// ============================================================================

use std::ffi::OsString;
use std::path::PathBuf;

/// Runs a post's report on SIGNOFF_DIR and prints it whole, or nothing on failure.
pub fn print_report(
    args: &[String],
    report: fn(&[String], Option<OsString>) -> Result<String, String>,
) -> Result<(), String> {
    let text = report(args, std::env::var_os("SIGNOFF_DIR"))?;
    print!("{text}");
    Ok(())
}

/// The run folder of a post: `--dir DIR`, or else SIGNOFF_DIR.
pub fn bench_dir(args: &[String], signoff_dir: Option<OsString>, usage: &str) -> Result<PathBuf, String> {
    let dir = match args {
        [flag, dir] if flag == "--dir" => PathBuf::from(dir),
        [] => match signoff_dir {
            Some(dir) if !dir.is_empty() => PathBuf::from(dir),
            _ => return Err(format!("no bench directory, give --dir DIR or set SIGNOFF_DIR\n{usage}")),
        },
        _ => return Err(usage.to_string()),
    };
    if !dir.is_dir() {
        return Err(format!("{}: no such directory", dir.display()));
    }
    Ok(dir)
}

/// Rounds down to 0.01 mV so a margin just under its limit never prints as the limit.
pub fn millivolts(volts: f64) -> String {
    format!("{:.2}", (volts * 1e5 + 1e-6).floor() / 100.0)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rounds_down_near_a_limit() {
        assert_eq!(millivolts(0.0899999), "89.99");
        assert_eq!(millivolts(0.09), "90.00");
        assert_eq!(millivolts(0.61234), "612.34");
    }
    // Every post takes its run folder from here.
    #[test]
    fn bench_dir_arguments() {
        let usage = "usage: sirlay post [--dir DIR]";
        let error = bench_dir(&[], None, usage).unwrap_err();
        assert!(error.contains("SIGNOFF_DIR") && error.contains("--dir"), "{error}");
        let error = bench_dir(&[], Some(OsString::new()), usage).unwrap_err();
        assert!(error.contains("SIGNOFF_DIR"), "{error}");
        let error = bench_dir(&["--dir".to_string(), "/nonexistent/sirlay".to_string()], None, usage).unwrap_err();
        assert!(error.contains("/nonexistent/sirlay: no such directory"), "{error}");
        let error = bench_dir(&["--out".to_string()], None, usage).unwrap_err();
        assert_eq!(error, usage);
        let here = std::env::temp_dir();
        assert_eq!(bench_dir(&[], Some(here.clone().into_os_string()), usage).unwrap(), here);
    }
}
