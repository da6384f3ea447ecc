// ============================================================================
// post/writetrip.rs -- write margin from a word-line ramp
// ============================================================================

use crate::post::report::{bench_dir, millivolts, print_report};
use crate::post::table::{expect_names, parse_table, read_table, Columns, Header, Names, Row, Scale, Width};
use std::ffi::OsString;
use std::path::Path;

const USAGE: &str = "usage: sirlay write-trip [--dir DIR]   (default DIR: $SIGNOFF_DIR)";

const COLUMNS: [&str; 5] = ["time", "v(wl)", "v(xdut.q)", "v(xdut.qb)", "v(vdd)"];

const MIN_POINTS: usize = 10;

const RAMP: Columns = Columns {
    width:      Width::Exactly(COLUMNS.len()),
    names:      Names::Required,
    rising:     Some(Scale { quantity: "time", unit: "s" }),
    min_points: MIN_POINTS,
};

/// Largest gap allowed between the word line and 0 V at the start of the ramp, or VDD at its end.
const RAMP_ENDS: f64 = 1e-3;

// ----------------------------------------------------------------------------
// Ramp files
// ----------------------------------------------------------------------------

/// One word-line ramp as written by the bench, in seconds and volts.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Ramp {
    pub time: Vec<f64>,
    pub word_line: Vec<f64>,
    pub q: Vec<f64>,
    pub qb: Vec<f64>,
    pub supply: Vec<f64>,
}

pub fn read_ramp(path: &Path) -> Result<Ramp, String> {
    read_table(path, parse_ramp)
}

/// Parses a ramp table of `COLUMNS`, headed by their names.
pub fn parse_ramp(name: &str, text: &str) -> Result<Ramp, String> {
    let check_header = |header: &Header| expect_names(name, header, &COLUMNS);
    let check_row = |row: &Row, previous: Option<&Row>| match previous {
        Some(previous) if row.values[1] < previous.values[1] => Err(format!(
            "{name}:{}: word line falls from {} V to {} V",
            row.line, previous.values[1], row.values[1]
        )),
        _ => Ok(()),
    };
    let table = parse_table(name, text, &RAMP, check_header, check_row)?;
    Ok(Ramp {
        time: table.column(0),
        word_line: table.column(1),
        q: table.column(2),
        qb: table.column(3),
        supply: table.column(4),
    })
}

// ----------------------------------------------------------------------------
// Trip point
// ----------------------------------------------------------------------------

/// The stored state that a ramp writes over.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Stored {
    /// q high, written low through bl
    One,
    /// q low, qb written low through blb
    Zero,
}

impl Stored {
    fn file(self) -> &'static str {
        match self {
            Stored::One => "write_q1.dat",
            Stored::Zero => "write_q0.dat",
        }
    }

    /// The high node minus the low node of the stored state.
    fn difference(self, ramp: &Ramp, index: usize) -> f64 {
        match self {
            Stored::One => ramp.q[index] - ramp.qb[index],
            Stored::Zero => ramp.qb[index] - ramp.q[index],
        }
    }
}

/// Word-line voltage at which the cell flipped, and the supply at that point, in volts.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Trip {
    pub word_line: f64,
    pub supply: f64,
}

impl Trip {
    pub fn margin(&self) -> f64 {
        self.supply - self.word_line
    }
}

/// Word line at the last fall of the stored difference through zero, linear within the step.
///
/// The last fall is taken so that a state lost and regained counts where it is lost for good. A
/// cell that still holds its state at the end of the ramp has failed the write. That is an error
/// rather than a margin, because there is no trip voltage to subtract from VDD.
pub fn trip(ramp: &Ramp, stored: Stored) -> Result<Trip, String> {
    if ramp.time.len() < 2 {
        return Err(format!("{} points, a ramp needs at least 2", ramp.time.len()));
    }
    let last = ramp.time.len() - 1;
    let (start, end) = (ramp.word_line[0], ramp.word_line[last]);
    if start.abs() > RAMP_ENDS {
        return Err(format!("the word line starts at {start} V, not at 0 V"));
    }
    if (end - ramp.supply[last]).abs() > RAMP_ENDS {
        return Err(format!("the word line ends at {end} V, not at VDD ({} V)", ramp.supply[last]));
    }

    let held = stored.difference(ramp, 0);
    if held < 0.5 * ramp.supply[0] {
        return Err(format!(
            "the stored difference starts at {held} V, so the cell does not hold the state to be written"
        ));
    }
    let written = stored.difference(ramp, last);

    let Some(index) = (1..=last)
        .rev()
        .find(|&i| stored.difference(ramp, i - 1) > 0.0 && stored.difference(ramp, i) <= 0.0)
    else {
        return Err(format!(
            "the cell never flips, so the write fails (stored difference {written} V with the word line at {end} V)"
        ));
    };
    if written > -0.5 * ramp.supply[last] {
        return Err(format!(
            "the stored difference ends at {written} V with the word line at {end} V, so the write does not complete"
        ));
    }

    let (before, after) = (stored.difference(ramp, index - 1), stored.difference(ramp, index));
    let (low, high) = (ramp.word_line[index - 1], ramp.word_line[index]);
    Ok(Trip { word_line: low + (high - low) * before / (before - after), supply: ramp.supply[index] })
}

// ----------------------------------------------------------------------------
// sirlay write-trip
// ----------------------------------------------------------------------------

/// Entry point of `sirlay write-trip`.
pub fn main(args: &[String]) -> Result<(), String> {
    print_report(args, report)
}

/// The worse margin and both per-state margins as printed, or the first problem found.
pub fn report(args: &[String], signoff_dir: Option<OsString>) -> Result<String, String> {
    let dir = bench_dir(args, signoff_dir, USAGE)?;

    let one = trip_in(&dir, Stored::One)?;
    let zero = trip_in(&dir, Stored::Zero)?;
    Ok(format!(
        "write_margin_mv = {}\nwrite_margin_q1_mv = {}\nwrite_margin_q0_mv = {}\n",
        millivolts(one.margin().min(zero.margin())),
        millivolts(one.margin()),
        millivolts(zero.margin())
    ))
}

fn trip_in(dir: &Path, stored: Stored) -> Result<Trip, String> {
    let path = dir.join(stored.file());
    let ramp = read_ramp(&path)?;
    trip(&ramp, stored).map_err(|e| format!("{}: {e}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::fs;
    use std::path::PathBuf;

    const VDD: f64 = 1.8;
    const HEADER: &str = " time            v(wl)           v(xdut.q)       v(xdut.qb)      v(vdd)         \n";

    /// A 4 us ramp of `points` samples whose stored difference holds at 1.6 V and falls linearly
    /// through zero at `flip` over a 40 mV edge, so the crossing is exact. With no flip the cell
    /// holds its state up to VDD.
    fn waveform(stored: Stored, flip: Option<f64>, points: usize) -> String {
        let mut text = String::from(HEADER);
        for i in 0..points {
            let word_line = VDD * i as f64 / (points - 1) as f64;
            let difference = match flip {
                Some(flip) => (-80.0 * (word_line - flip)).clamp(-1.6, 1.6),
                None => 1.6,
            };
            let (high, low) = (0.9 + 0.5 * difference, 0.9 - 0.5 * difference);
            let (q, qb) = match stored {
                Stored::One => (high, low),
                Stored::Zero => (low, high),
            };
            let time = 4e-6 * i as f64 / (points - 1) as f64;
            text.push_str(&format!(" {time:.10e}  {word_line:.10e}  {q:.10e}  {qb:.10e}  {VDD:.10e} \n"));
        }
        text
    }

    fn bench_dir(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("sirlay-writetrip-{}-{name}", std::process::id()));
        let _ = fs::remove_dir_all(&dir);
        fs::create_dir_all(&dir).unwrap();
        dir
    }

    fn run(dir: &Path, one: Option<f64>, zero: Option<f64>) -> Result<String, String> {
        fs::write(dir.join("write_q1.dat"), waveform(Stored::One, one, 1801)).unwrap();
        fs::write(dir.join("write_q0.dat"), waveform(Stored::Zero, zero, 1801)).unwrap();
        report(&["--dir".to_string(), dir.display().to_string()], None)
    }

    fn figure(report: &str, name: &str) -> f64 {
        let prefix = format!("{name} = ");
        let line = report.lines().find(|line| line.starts_with(&prefix)).unwrap();
        line[prefix.len()..].parse().unwrap()
    }

    // ------------------------------------------------------------------------
    // Trip point and margins
    // ------------------------------------------------------------------------

    #[test]
    fn crossing_on_a_linear_edge() {
        // The edge is sampled every 1 mV and crosses zero at 0.9123 V, between samples
        for stored in [Stored::One, Stored::Zero] {
            let ramp = parse_ramp("write.dat", &waveform(stored, Some(0.9123), 1801)).unwrap();
            let found = trip(&ramp, stored).unwrap();
            assert!((found.word_line - 0.9123).abs() < 1e-9, "{found:?}");
            assert_eq!(found.supply, VDD);
            assert!((found.margin() - 0.8877).abs() < 1e-9, "{found:?}");
        }
    }

    #[test]
    fn worse_state_sets_the_margin_in_both_orders() {
        let dir = bench_dir("order");
        let printed = run(&dir, Some(0.95), Some(1.05)).unwrap();
        assert_eq!(printed, "write_margin_mv = 750.00\nwrite_margin_q1_mv = 850.00\nwrite_margin_q0_mv = 750.00\n");
        let printed = run(&dir, Some(1.05), Some(0.95)).unwrap();
        assert_eq!(printed, "write_margin_mv = 750.00\nwrite_margin_q1_mv = 750.00\nwrite_margin_q0_mv = 850.00\n");
        fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn margins_just_past_the_limit() {
        let dir = bench_dir("limit");
        for (flip, passes) in [(VDD - 0.2995, false), (VDD - 0.3005, true)] {
            for (one, zero) in [(flip, 1.0), (1.0, flip)] {
                let printed = run(&dir, Some(one), Some(zero)).unwrap();
                let margin = figure(&printed, "write_margin_mv");
                assert_eq!(margin >= 300.0, passes, "{printed}");
                assert!((margin - (VDD - flip) * 1e3).abs() < 0.011, "{printed}");
            }
        }
        fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn a_cell_that_never_flips_fails() {
        let dir = bench_dir("stuck");
        for (one, zero, file) in [(None, Some(1.0), "write_q1.dat"), (Some(1.0), None, "write_q0.dat")] {
            let error = run(&dir, one, zero).unwrap_err();
            let expected = format!("{}: the cell never flips", dir.join(file).display());
            assert!(error.starts_with(&expected), "{error}");
            assert!(error.contains("the write fails"), "{error}");
        }
        fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn incomplete_or_misplaced_ramps_fail() {
        let edit = |text: String, column: usize, change: &dyn Fn(usize, f64) -> f64| -> String {
            let mut lines = text.lines();
            let mut out = format!("{}\n", lines.next().unwrap());
            for (i, line) in lines.enumerate() {
                let mut fields: Vec<String> = line.split_whitespace().map(str::to_string).collect();
                let value: f64 = fields[column].parse().unwrap();
                fields[column] = format!("{:.10e}", change(i, value));
                out.push_str(&fields.join("  "));
                out.push('\n');
            }
            out
        };
        let base = || waveform(Stored::One, Some(1.0), 200);

        // Word line from 10 mV, or up to 1.7 V only
        let late = edit(base(), 1, &|_, v| v + 0.01);
        let short = edit(base(), 1, &|_, v| v * 1.7 / VDD);
        // q and qb swapped, so the state written is already stored
        let swapped = edit(edit(base(), 2, &|_, v| VDD - v), 3, &|_, v| VDD - v);
        // The stored difference crosses zero and stops at -0.4 V
        let partial = edit(edit(base(), 2, &|_, v| v.max(0.7)), 3, &|_, v| v.min(1.1));

        let cases = [
            (late, "the word line starts at 0.01"),
            (short, "the word line ends at 1.7"),
            (swapped, "the stored difference starts at -1."),
            (partial, "the stored difference ends at -0.4"),
        ];
        for (text, expected) in cases {
            let ramp = parse_ramp("write_q1.dat", &text).unwrap();
            let error = trip(&ramp, Stored::One).unwrap_err();
            assert!(error.starts_with(expected), "`{error}` should start with `{expected}`");
        }
    }

    #[test]
    fn agrees_with_the_dc_sweep() {
        // Transient runs of the schematic at tt, kept whole within 5 mV of the crossing and
        // thinned to every 100th point elsewhere by tests/cases/write_trip/thin.awk. ngspice -b
        // benches/write_trip_dc.sp gives 849.27 mV in both states from the DC fold (commit
        // 87b5f85, 12:14:54 UTC on 2026-12-25), and the 4 us ramp lags the fold by 0.75 mV.
        let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/write_trip/tt_schematic");
        let printed = report(&["--dir".to_string(), dir.display().to_string()], None).unwrap();
        for name in ["write_margin_mv", "write_margin_q1_mv", "write_margin_q0_mv"] {
            let margin = figure(&printed, name);
            assert!((margin - 849.27).abs() < 2.0, "{name} = {margin} mV, DC sweep 849.27 mV");
        }
    }

    // ------------------------------------------------------------------------
    // Files and command line
    // ------------------------------------------------------------------------

    #[test]
    fn parses_ngspice_wrdata() {
        let text = format!(
            "{HEADER}{}",
            (0..10)
                .map(|i| format!(
                    " {:.10e}  {:.10e}  1.8000002147e+00  1.4480982000e-07  1.8000000000e+00 \n",
                    1e-11 * i as f64,
                    4.5e-6 * i as f64
                ))
                .collect::<String>()
        );
        let ramp = parse_ramp("write_q1.dat", &text).unwrap();
        assert_eq!(ramp.time.len(), 10);
        assert_eq!(ramp.word_line[2], 9e-6);
        assert_eq!(ramp.q[9], 1.8000002147);
        assert_eq!(ramp.qb[0], 1.4480982e-7);
        assert_eq!(ramp.supply[5], 1.8);
    }

    #[test]
    fn bad_tables_are_rejected() {
        let full = waveform(Stored::One, Some(1.0), 200);
        let table = |lines: usize| full.lines().take(lines + 1).map(|line| format!("{line}\n")).collect::<String>();
        let with = |lines: usize, extra: &str| format!("{}{extra}\n", table(lines));

        let reordered = " time v(wl) v(xdut.qb) v(xdut.q) v(vdd)\n".to_string() + &table(12)[HEADER.len()..];
        let cases = [
            (String::new(), "write_q1.dat: file is empty"),
            ("  \n\n".to_string(), "write_q1.dat: file is empty"),
            (HEADER.to_string(), "write_q1.dat: header line only"),
            (table(12)[HEADER.len()..].to_string(), "write_q1.dat:1: expected the header"),
            (reordered, "write_q1.dat:1: expected the header `time v(wl) v(xdut.q) v(xdut.qb) v(vdd)`"),
            (with(12, "1e-6 0.1 abc 0.2 1.8"), "write_q1.dat:14: `abc` is not a number"),
            (with(12, "1e-6 0.1 1.7 inf 1.8"), "write_q1.dat:14: `inf` is not a finite number"),
            (with(12, "1e-6 0.1 1.7 0.1"), "write_q1.dat:14: expected 5 columns, found 4"),
            (with(12, "1e-9 0.2 1.7 0.1 1.8"), "write_q1.dat:14: time 0.000000001 s does not rise above"),
            (with(12, "1e-6 0.01 1.7 0.1 1.8"), "write_q1.dat:14: word line falls from"),
            (table(9), "write_q1.dat: 9 points, at least 10 are needed"),
        ];
        for (text, expected) in cases {
            let error = parse_ramp("write_q1.dat", &text).unwrap_err();
            assert!(error.starts_with(expected), "`{error}` should start with `{expected}`");
        }
    }

    #[test]
    fn missing_inputs_are_rejected() {
        let dir = bench_dir("missing");
        fs::write(dir.join("write_q1.dat"), waveform(Stored::One, Some(1.0), 200)).unwrap();
        let args = ["--dir".to_string(), dir.display().to_string()];
        let error = report(&args, None).unwrap_err();
        assert!(error.starts_with(&format!("{}: ", dir.join("write_q0.dat").display())), "{error}");

        fs::write(dir.join("write_q0.dat"), "").unwrap();
        let error = report(&args, None).unwrap_err();
        assert!(error.ends_with("write_q0.dat: file is empty"), "{error}");
        fs::remove_dir_all(&dir).unwrap();

        let error = report(&[], None).unwrap_err();
        assert!(error.contains("SIGNOFF_DIR") && error.contains("--dir"), "{error}");
    }
}
