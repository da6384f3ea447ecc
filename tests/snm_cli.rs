// ============================================================================
// snm_cli.rs -- sirlay snm run as a command
// ============================================================================

use std::fs;
use std::path::PathBuf;
use std::process::{Command, Output};

const VDD: f64 = 1.8;

/// Ramp inverter in wrdata layout, knees sampled exactly.
fn ramp_table(a: f64, b: f64) -> String {
    let mut swept: Vec<f64> = (0..=900).map(|i| 0.002 * i as f64).collect();
    swept.extend([a, b]);
    swept.sort_by(f64::total_cmp);
    swept.dedup_by(|x, y| (*x - *y).abs() < 1e-9);
    let mut text = String::from(" v-sweep                  v(xdut.qb)\n");
    for v in swept {
        let recorded = (VDD * (b - v) / (b - a)).clamp(0.0, VDD);
        text.push_str(&format!(" {v:.15e}  {recorded:.15e}\n"));
    }
    text
}

/// Bench directory with the butterflies of the unit tests: hold 528.57 mV, read 425.00 mV.
fn bench(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("sirlay-snm-{}-{name}", std::process::id()));
    fs::create_dir_all(&dir).unwrap();
    for (file, a, b) in [
        ("hold_fwd.dat", 0.5, 1.1),
        ("hold_rev.dat", 0.5, 0.8),
        ("read_fwd.dat", 0.3, 0.9),
        ("read_rev.dat", 0.6, 1.0),
    ] {
        fs::write(dir.join(file), ramp_table(a, b)).unwrap();
    }
    dir
}

fn snm(args: &[&str], signoff_dir: Option<&PathBuf>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_sirlay"));
    command.arg("snm").args(args).env_remove("SIGNOFF_DIR");
    if let Some(dir) = signoff_dir {
        command.env("SIGNOFF_DIR", dir);
    }
    command.output().unwrap()
}

const EXPECTED: &str = "hold_snm_mv = 528.57\nread_snm_mv = 425.00\n";

#[test]
fn prints_both_margins() {
    let dir = bench("dir");
    let output = snm(&["--dir", dir.to_str().unwrap()], None);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(String::from_utf8_lossy(&output.stdout), EXPECTED);
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn reads_signoff_dir_by_default() {
    let dir = bench("env");
    let output = snm(&[], Some(&dir));
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(String::from_utf8_lossy(&output.stdout), EXPECTED);
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn fails_without_a_directory() {
    let output = snm(&[], None);
    assert!(!output.status.success());
    assert!(output.stdout.is_empty());
    assert!(String::from_utf8_lossy(&output.stderr).contains("SIGNOFF_DIR"));
}

#[test]
fn fails_on_a_missing_or_bad_file() {
    let dir = bench("bad");
    fs::remove_file(dir.join("read_rev.dat")).unwrap();
    let output = snm(&["--dir", dir.to_str().unwrap()], None);
    assert!(!output.status.success());
    assert!(output.stdout.is_empty(), "a partial report was printed");
    assert!(String::from_utf8_lossy(&output.stderr).contains("read_rev.dat"));

    fs::write(dir.join("hold_fwd.dat"), " v-sweep  v(xdut.qb)\n 0.0  1.8\n 0.1  1,7\n").unwrap();
    let output = snm(&["--dir", dir.to_str().unwrap()], None);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("hold_fwd.dat:3: `1,7` is not a number"));
    fs::remove_dir_all(dir).unwrap();
}
