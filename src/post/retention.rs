// ============================================================================
// post/retention.rs -- data retention voltage search
// ============================================================================

use crate::post::report::bench_dir;
use crate::post::table::{expect_names, parse_table, read_table, Columns, Header, Names, Row, Width};
use std::ffi::OsString;
use std::path::Path;

const USAGE: &str = "usage: sirlay retention [--dir DIR]   (default DIR: $SIGNOFF_DIR)";

const TABLE: &str = "retention.dat";

const COLUMNS: [&str; 6] = ["supply", "state", "survived", "held", "drift", "restored"];

const TRIALS: Columns = Columns {
    width:      Width::Exactly(COLUMNS.len()),
    names:      Names::Required,
    rising:     None,
    min_points: 1,
};

/// Widest bracket the search may leave, in volts.
const RESOLUTION: f64 = 1e-3;

/// Trial criteria of benches/retention.sp, in volts.
const HELD_MIN: f64 = 10e-3;
const DRIFT_MAX: f64 = 1e-3;

/// Allowance for supplies read back from the simulation, in volts.
const SLACK: f64 = 1e-6;

/// Largest excess of a restored state over the full supply, in volts.
const RESTORED_OVER: f64 = 10e-3;

// ----------------------------------------------------------------------------
// Trial table
// ----------------------------------------------------------------------------

/// One retention trial: the cell stored `q_high`, dwelt at `supply` and came back.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Trial {
    pub line: usize,
    pub supply: f64,
    pub q_high: bool,
    pub survived: bool,
    /// Stored-state polarity of q - qb at the end of the dwell.
    pub held: f64,
    /// Change of `held` over the last quarter of the dwell.
    pub drift: f64,
    /// Stored-state polarity of q - qb after the return to full supply.
    pub restored: f64,
}

impl Trial {
    /// The bench's own verdict, recomputed from the voltages.
    fn holds(&self, full: f64) -> bool {
        self.held >= HELD_MIN && self.drift.abs() <= DRIFT_MAX && self.restored >= 0.5 * full
    }
}

pub fn read_trials(path: &Path) -> Result<Vec<Trial>, String> {
    read_table(path, parse_trials)
}

/// Reads the trials in file order.
///
/// The bench reads its own supply before the search and runs the first trial of each stored
/// state there, so the first row gives the full supply that every other row is judged against.
pub fn parse_trials(name: &str, text: &str) -> Result<Vec<Trial>, String> {
    let check_header = |header: &Header| expect_names(name, header, &COLUMNS);
    let mut trials: Vec<Trial> = Vec::new();
    let mut full: Option<(f64, usize)> = None;
    parse_table(name, text, &TRIALS, check_header, |row, _| {
        let (full, full_line) = match full {
            Some(found) => found,
            None => *full.insert((full_supply(name, row)?, row.line)),
        };
        let trial = trial(name, row, full)?;

        // first trial of each state
        if !trials.iter().any(|earlier| earlier.q_high == trial.q_high) && (trial.supply - full).abs() > SLACK {
            return Err(format!(
                "{name}:{}: the first trial with {} is at {} V, not at the full supply of {full} V of line {full_line}",
                trial.line,
                state_name(trial.q_high),
                trial.supply
            ));
        }
        trials.push(trial);
        Ok(())
    })?;
    Ok(trials)
}

fn full_supply(name: &str, first: &Row) -> Result<f64, String> {
    let supply = first.values[0];
    if supply <= 0.0 {
        let line = first.line;
        return Err(format!("{name}:{line}: the first trial is at {supply} V, so the table gives no full supply"));
    }
    Ok(supply)
}

fn trial(name: &str, row: &Row, full: f64) -> Result<Trial, String> {
    let number = row.line;
    let values = &row.values;
    let (supply, state, survived) = (values[0], values[1], values[2]);
    let (held, drift, restored) = (values[3], values[4], values[5]);
    if !(supply > 0.0 && supply <= full + SLACK) {
        return Err(format!(
            "{name}:{number}: supply {supply} V is outside 0 to {full} V, the full supply of the first trial"
        ));
    }

    // A restored state well above the supply of the first row means that row was not the run's
    // full supply, for instance because the top trials were cut from the table.
    if restored.abs() > full + RESTORED_OVER {
        return Err(format!(
            "{name}:{number}: restored {restored} V is above the full supply of {full} V of the first trial"
        ));
    }
    let flag = |column: &str, value: f64| match value {
        1.0 => Ok(true),
        0.0 => Ok(false),
        _ => Err(format!("{name}:{number}: {column} is {value}, not 0 or 1")),
    };
    let trial = Trial {
        line: number,
        supply,
        q_high: flag("state", state)?,
        survived: flag("survived", survived)?,
        held,
        drift,
        restored,
    };
    if trial.survived != trial.holds(full) {
        return Err(format!(
            "{name}:{number}: survived is {survived} but held {held} V, drift {drift} V and restored {restored} V say {}",
            u8::from(trial.holds(full))
        ));
    }
    Ok(trial)
}

// ----------------------------------------------------------------------------
// Retention voltage
// ----------------------------------------------------------------------------

/// Retention voltage of one stored state, and any passing trials below a failing one.
#[derive(Clone, Debug, PartialEq)]
pub struct Search {
    pub drv: f64,
    pub failing: f64,
    pub inversions: Vec<Trial>,
}

fn state_name(q_high: bool) -> &'static str {
    if q_high { "q high" } else { "q low" }
}

/// Lowest passing supply above the highest failing one, for one stored state, in trials as
/// `parse_trials` returns them, with the full supply first.
///
/// A pass below a failing trial does not lower the figure. A bank at that supply would still
/// lose the state at the higher one on its way down or under a small supply error, so the
/// figure stays above every failure and the inversion is returned for a warning.
pub fn search(trials: &[Trial], q_high: bool) -> Result<Search, String> {
    let state = state_name(q_high);
    let own: Vec<&Trial> = trials.iter().filter(|trial| trial.q_high == q_high).collect();
    if own.is_empty() {
        return Err(format!("no trial with {state}"));
    }
    let full = trials[0].supply;
    if !own.iter().any(|trial| trial.survived) {
        return Err(format!("no trial with {state} survives, not even at {full} V"));
    }
    if !own.iter().any(|trial| trial.survived && trial.supply >= full - SLACK) {
        return Err(format!("no trial with {state} survives at {full} V"));
    }

    let failing = own
        .iter()
        .filter(|trial| !trial.survived)
        .map(|trial| trial.supply)
        .reduce(f64::max)
        .ok_or_else(|| format!("every trial with {state} survives, so the bracket is not closed from below"))?;
    let drv = own
        .iter()
        .filter(|trial| trial.survived && trial.supply > failing)
        .map(|trial| trial.supply)
        .fold(f64::INFINITY, f64::min);
    if !drv.is_finite() {
        return Err(format!("no trial with {state} survives above the failure at {:.2} mV", failing * 1e3));
    }
    if drv - failing > RESOLUTION + SLACK {
        return Err(format!(
            "{state}: bracket {:.2} mV to {:.2} mV is wider than the {} mV resolution",
            failing * 1e3,
            drv * 1e3,
            RESOLUTION * 1e3
        ));
    }

    let inversions = own
        .iter()
        .filter(|trial| trial.survived && trial.supply <= failing)
        .map(|&&trial| trial)
        .collect();
    Ok(Search { drv, failing, inversions })
}

/// Rounds up to 0.01 mV so a voltage just over its limit never prints as the limit.
/// `report::millivolts` rounds down, which suits margins but not a maximum.
pub fn millivolts_up(volts: f64) -> String {
    format!("{:.2}", (volts * 1e5 - 1e-6).ceil() / 100.0)
}

// ----------------------------------------------------------------------------
// sirlay retention
// ----------------------------------------------------------------------------

/// Entry point of `sirlay retention`.
pub fn main(args: &[String]) -> Result<(), String> {
    let (figures, warnings) = report(args, std::env::var_os("SIGNOFF_DIR"))?;
    for warning in warnings {
        eprintln!("sirlay retention: {warning}");
    }
    print!("{figures}");
    Ok(())
}

/// The figures as printed and any warnings, or the first problem found.
pub fn report(args: &[String], signoff_dir: Option<OsString>) -> Result<(String, Vec<String>), String> {
    let dir = bench_dir(args, signoff_dir, USAGE)?;

    let path = dir.join(TABLE);
    let trials = read_trials(&path)?;
    let high = search(&trials, true).map_err(|e| format!("{}: {e}", path.display()))?;
    let low = search(&trials, false).map_err(|e| format!("{}: {e}", path.display()))?;

    let mut warnings = Vec::new();
    for (q_high, result) in [(true, &high), (false, &low)] {
        for trial in &result.inversions {
            warnings.push(format!(
                "{}:{}: {} survives at {:.2} mV below the failure at {:.2} mV, so the higher bracket is kept",
                path.display(),
                trial.line,
                state_name(q_high),
                trial.supply * 1e3,
                result.failing * 1e3
            ));
        }
    }
    let figures = format!(
        "drv_mv = {}\ndrv_q1_mv = {}\ndrv_q0_mv = {}\n",
        millivolts_up(high.drv.max(low.drv)),
        millivolts_up(high.drv),
        millivolts_up(low.drv)
    );
    Ok((figures, warnings))
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::fs;
    use std::path::PathBuf;
    use crate::post::butterfly;

    const HEADER: &str = " supply            state             survived          held              drift             restored\n";

    /// Full supply of most tables below, in volts.
    const VDD: f64 = 1.8;

    /// A bench row whose voltages agree with its verdict.
    fn row(supply: f64, q_high: bool, survived: bool) -> String {
        row_under(VDD, supply, q_high, survived)
    }

    /// A bench row of a run at the full supply `full`.
    fn row_under(full: f64, supply: f64, q_high: bool, survived: bool) -> String {
        let (held, restored) = if survived { (0.5 * supply, full) } else { (2e-8, 1e-14) };
        format!(
            " {supply:.10e}  {:.10e}  {:.10e}  {held:.10e}  {:.10e}  {restored:.10e}\n",
            f64::from(u8::from(q_high)),
            f64::from(u8::from(survived)),
            -1e-10
        )
    }

    fn searched(q_high: bool, drv: f64) -> String {
        searched_under(VDD, q_high, drv)
    }

    /// Grid from the top down to 50 mV, then bisection to 1 mV, as the bench runs it.
    fn searched_under(full: f64, q_high: bool, drv: f64) -> String {
        let holds = |supply: f64| supply >= drv - 1e-12;
        let row = |supply: f64, q_high: bool, survived: bool| row_under(full, supply, q_high, survived);
        let mut text = String::new();
        let (mut low, mut high) = (0.0, 0.0);
        let grid = [full, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05];
        for supply in grid {
            text.push_str(&row(supply, q_high, holds(supply)));
            if low == 0.0 {
                if holds(supply) { high = supply } else { low = supply }
            }
        }
        while low > 0.0 && high > 0.0 && high - low >= 1.00001e-3 {
            let trial = (5000.0 * (low + high) + 0.5f64).floor() / 10000.0;
            text.push_str(&row(trial, q_high, holds(trial)));
            if holds(trial) { high = trial } else { low = trial }
        }
        text
    }

    fn table(q1_drv: f64, q0_drv: f64) -> String {
        format!("{HEADER}{}{}", searched(true, q1_drv), searched(false, q0_drv))
    }

    fn figures(text: &str) -> Result<(String, Vec<String>), String> {
        let trials = parse_trials("retention.dat", text)?;
        let high = search(&trials, true)?;
        let low = search(&trials, false)?;
        let figures = format!(
            "{} {} {}",
            millivolts_up(high.drv.max(low.drv)),
            millivolts_up(high.drv),
            millivolts_up(low.drv)
        );
        let inversions = high.inversions.iter().chain(&low.inversions).map(|trial| format!("{}", trial.supply)).collect();
        Ok((figures, inversions))
    }

    fn bench_dir(name: &str, text: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("sirlay-retention-{}-{name}", std::process::id()));
        fs::create_dir_all(&dir).unwrap();
        fs::write(dir.join(TABLE), text).unwrap();
        dir
    }

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------

    // A pass at 136.0 mV over a failure at 135.2 mV sets 136.00. Midpoints are rounded to
    // 0.1 mV, so a 100 mV bracket of the grid closes to 0.8 mV or 0.7 mV in seven steps.
    #[test]
    fn lowest_pass_above_the_highest_failure() {
        let text = format!("{HEADER}{}{}", searched(true, 0.136), searched(false, 0.136));
        let trials = parse_trials("retention.dat", &text).unwrap();
        let result = search(&trials, true).unwrap();
        assert!((result.drv - 0.136).abs() < 1e-12, "{result:?}");
        assert!((result.failing - 0.1352).abs() < 1e-12, "{result:?}");
        assert!(result.inversions.is_empty());
        assert_eq!(trials.len(), 36);
    }

    #[test]
    fn higher_state_sets_the_figure_in_both_orders() {
        let (q1_first, _) = figures(&table(0.3125, 0.2414)).unwrap();
        assert_eq!(q1_first, "312.50 312.50 241.40");
        let (q0_first, _) = figures(&table(0.2414, 0.3125)).unwrap();
        assert_eq!(q0_first, "312.50 241.40 312.50");
    }

    #[test]
    fn figures_just_past_the_limit() {
        // The limit of 600 mV is judged by signoff, so exactly what was searched must print
        let (past, _) = figures(&table(0.6008, 0.2)).unwrap();
        assert_eq!(past, "600.80 600.80 200.00");
        let (at, _) = figures(&table(0.2, 0.6)).unwrap();
        assert_eq!(at, "600.00 200.00 600.00");
    }

    #[test]
    fn rounds_up_near_a_limit() {
        assert_eq!(millivolts_up(0.6), "600.00");
        assert_eq!(millivolts_up(0.6000001), "600.01");
        assert_eq!(millivolts_up(0.136), "136.00");
        assert_eq!(millivolts_up(0.599991), "600.00");
        assert_eq!(millivolts_up(0.59999), "599.99");
        assert_eq!(millivolts_up(0.5999899), "599.99");
    }

    #[test]
    fn unclosed_bracket_is_an_error() {
        // Every trial holds, down to 50 mV
        let text = format!("{HEADER}{}{}", searched(true, 0.03), searched(false, 0.2));
        let error = figures(&text).unwrap_err();
        assert!(error.contains("q high survives, so the bracket is not closed"), "{error}");

        // Bisection stopped at 3.1 mV
        let text = format!(
            "{HEADER}{}{}{}{}",
            searched(false, 0.2),
            row(VDD, true, true),
            row(0.3, true, true),
            row(0.2969, true, false)
        );
        let error = figures(&text).unwrap_err();
        assert!(error.contains("bracket 296.90 mV to 300.00 mV is wider than the 1 mV resolution"), "{error}");
        let text = format!("{HEADER}{}{}{}{}", searched(false, 0.2), row(VDD, true, true), row(0.3, true, true), row(0.299, true, false));
        assert_eq!(figures(&text).unwrap().0, "300.00 300.00 200.00");
    }

    #[test]
    fn no_passing_trial_is_an_error() {
        let failing: String = [VDD, 0.9, 0.5, 0.1].iter().map(|&v| row(v, false, false)).collect();
        let text = format!("{HEADER}{}{failing}", searched(true, 0.2));
        let error = figures(&text).unwrap_err();
        assert!(error.contains("no trial with q low survives"), "{error}");

        // Passes below a failure at the top do not count
        let text = format!("{HEADER}{}{}{}", searched(true, 0.2), row(VDD, false, false), row(0.5, false, true));
        let error = figures(&text).unwrap_err();
        assert!(error.contains("no trial with q low survives at 1.8 V"), "{error}");
    }

    #[test]
    fn missing_state_is_an_error() {
        let text = format!("{HEADER}{}", searched(true, 0.2));
        let error = figures(&text).unwrap_err();
        assert_eq!(error, "no trial with q low");
    }

    #[test]
    fn pass_below_a_failure_keeps_the_higher_bracket() {
        for q_high in [true, false] {
            let mut text = format!("{HEADER}{}{}", searched(q_high, 0.3125), searched(!q_high, 0.2));
            text.push_str(&row(0.25, q_high, true));
            let (found, inversions) = figures(&text).unwrap();
            assert!(found.starts_with("312.50 "), "{found}");
            assert_eq!(inversions, ["0.25"]);
        }
    }

    // ------------------------------------------------------------------------
    // Full supply
    // ------------------------------------------------------------------------

    const LOW_VDD: f64 = 1.62;

    fn parsed(text: &str) -> Result<Vec<Trial>, String> {
        parse_trials("retention.dat", &format!("{HEADER}{text}"))
    }

    /// The table without the trial at full supply of each state.
    fn cut_top(text: &str) -> String {
        text.lines().skip(1).map(|line| format!("{line}\n")).collect()
    }

    #[test]
    fn full_supply_from_the_first_trial() {
        let (high, low) = (searched_under(LOW_VDD, true, 0.3125), searched_under(LOW_VDD, false, 0.2414));
        let text = format!("{HEADER}{high}{low}");
        assert_eq!(parse_trials("retention.dat", &text).unwrap()[0].supply, LOW_VDD);
        assert_eq!(figures(&text).unwrap().0, "312.50 312.50 241.40");

        // Restored against half of 1.62 V, not of 1.8 V
        let first = row_under(LOW_VDD, LOW_VDD, true, true);
        assert!(parsed(&format!("{first} 0.2 1 1 0.05 0 0.811\n")).unwrap()[1].survived);
        assert!(!parsed(&format!("{first} 0.2 1 0 0.05 0 0.809\n")).unwrap()[1].survived);
        for case in [" 0.2 1 0 0.05 0 0.811\n", " 0.2 1 1 0.05 0 0.809\n"] {
            let error = parsed(&format!("{first}{case}")).unwrap_err();
            assert!(error.starts_with("retention.dat:3: survived is"), "{error}");
        }

        let text = format!(
            "{HEADER}{}{}{}",
            searched_under(LOW_VDD, true, 0.2),
            row_under(LOW_VDD, LOW_VDD, false, false),
            row_under(LOW_VDD, 0.5, false, true)
        );
        let error = figures(&text).unwrap_err();
        assert_eq!(error, "no trial with q low survives at 1.62 V");
    }

    #[test]
    fn supplies_above_the_first_trial_are_rejected() {
        let first = row_under(LOW_VDD, LOW_VDD, true, true);
        let error = parsed(&format!("{first}{}", row_under(LOW_VDD, LOW_VDD + 2e-6, true, true))).unwrap_err();
        assert!(error.starts_with("retention.dat:3: supply 1.620002 V is outside 0 to 1.62 V"), "{error}");
        assert!(parsed(&format!("{first}{}", row_under(LOW_VDD, LOW_VDD + 0.9e-6, true, true))).is_ok());

        // First row below the highest supply of the file
        let text = format!("{}{}", row_under(1.5, 1.5, true, true), searched_under(LOW_VDD, false, 0.2));
        let error = parsed(&text).unwrap_err();
        assert!(error.starts_with("retention.dat:3: supply 1.62 V is outside 0 to 1.5 V"), "{error}");
    }

    #[test]
    fn restored_above_the_full_supply_is_rejected() {
        let first = row_under(LOW_VDD, LOW_VDD, true, true);
        for case in [" 0.5 1 1 0.25 0 1.6301\n", " 0.5 1 0 2e-8 0 -1.6301\n"] {
            let error = parsed(&format!("{first}{case}")).unwrap_err();
            assert!(error.starts_with("retention.dat:3: restored "), "{error}");
            assert!(error.contains("V is above the full supply of 1.62 V"), "{error}");
        }
        for case in [" 0.5 1 1 0.25 0 1.6299\n", " 0.5 1 0 2e-8 0 -1.6299\n"] {
            assert!(parsed(&format!("{first}{case}")).is_ok(), "{case}");
        }
        let error = parsed(" 1.62 1 1 0.81 0 1.6301\n").unwrap_err();
        assert!(error.starts_with("retention.dat:2: restored 1.6301 V"), "{error}");
    }

    #[test]
    fn each_state_starts_at_the_full_supply() {
        let high = searched_under(LOW_VDD, true, 0.2);
        let line = 2 + high.lines().count();
        let low = cut_top(&searched_under(LOW_VDD, false, 0.2));

        let text = format!("{high}{}{low}", row_under(LOW_VDD, LOW_VDD - 2e-6, false, true));
        let error = parsed(&text).unwrap_err();
        let expected = "the first trial with q low is at 1.619998 V, not at the full supply of 1.62 V of line 2";
        assert_eq!(error, format!("retention.dat:{line}: {expected}"));
        let text = format!("{high}{}{low}", row_under(LOW_VDD, LOW_VDD - 0.9e-6, false, true));
        assert!(parsed(&text).is_ok());

        // States at different supplies, in both orders
        let error = parsed(&format!("{}{}", searched(true, 0.2), searched_under(LOW_VDD, false, 0.2))).unwrap_err();
        assert!(error.ends_with("the first trial with q low is at 1.62 V, not at the full supply of 1.8 V of line 2"), "{error}");
        let error = parsed(&format!("{}{}", searched_under(LOW_VDD, false, 0.2), searched(true, 0.2))).unwrap_err();
        assert!(error.contains("supply 1.8 V is outside 0 to 1.62 V"), "{error}");
    }

    #[test]
    fn missing_full_supply_is_an_error() {
        for first in [" 0 1 0 0 0 0\n", " -1.62 1 1 0.81 0 1.62\n"] {
            let error = parsed(&format!("{first}{}", row_under(LOW_VDD, 0.9, true, true))).unwrap_err();
            assert!(error.starts_with("retention.dat:2: the first trial is at "), "{error}");
            assert!(error.ends_with("V, so the table gives no full supply"), "{error}");
        }

        // Top trials cut from both states, then from q high alone
        let high = searched_under(LOW_VDD, true, 0.2);
        let low = searched_under(LOW_VDD, false, 0.2);
        for text in [format!("{}{}", cut_top(&high), cut_top(&low)), format!("{}{low}", cut_top(&high))] {
            let error = parsed(&text).unwrap_err();
            assert_eq!(error, "retention.dat:2: restored 1.62 V is above the full supply of 0.9 V of the first trial");
        }

        let error = parsed(" 1.62x 1 1 0.81 0 1.62\n").unwrap_err();
        assert_eq!(error, "retention.dat:2: `1.62x` is not a number");
    }

    // ------------------------------------------------------------------------
    // Hold butterflies
    // ------------------------------------------------------------------------

    fn hold_snm(millivolts: &str) -> f64 {
        let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/retention/snm_tt");
        let forward = butterfly::read_sweep(&dir.join(format!("hold_fwd_{millivolts}.dat"))).unwrap();
        let reverse = butterfly::read_sweep(&dir.join(format!("hold_rev_{millivolts}.dat"))).unwrap();
        butterfly::lobes(&forward, &reverse).unwrap().snm()
    }

    // Schematic at tt. The hold butterflies of benches/retention_snm.sp have no eyes at
    // 131.0 mV and two at 131.5 mV. The search of benches/retention.sp fails at 131.3 mV
    // and passes at 132.1 mV, so the two brackets overlap.
    #[test]
    fn agrees_with_the_hold_butterflies() {
        let closed = hold_snm("131.0");
        let open = hold_snm("131.5");
        assert_eq!(closed, 0.0);
        assert!(open > 0.0, "{open}");

        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/retention/tt_schematic/retention.dat");
        let trials = read_trials(&path).unwrap();
        for q_high in [true, false] {
            let found = search(&trials, q_high).unwrap();
            assert!(found.inversions.is_empty());
            assert!(found.failing < 0.1315 && found.drv > 0.131, "{found:?}");
            assert!((found.drv - 0.1315).abs() <= RESOLUTION + 2e-3, "{found:?}");
        }
    }

    // Extracted layout at tt with the supply at 1.62 V, whose post printed 132.10 mV for both
    // states (the run is named in the case's SOURCE).
    #[test]
    fn reads_a_run_at_1v62() {
        let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/retention/tt_1v62");
        let trials = read_trials(&dir.join(TABLE)).unwrap();
        assert_eq!(trials[0].supply, 1.62);
        let (figures, warnings) = report(&["--dir".to_string(), dir.display().to_string()], None).unwrap();
        assert_eq!(figures, "drv_mv = 132.10\ndrv_q1_mv = 132.10\ndrv_q0_mv = 132.10\n");
        assert!(warnings.is_empty(), "{warnings:?}");
    }

    // ------------------------------------------------------------------------
    // Files and command line
    // ------------------------------------------------------------------------

    #[test]
    fn parses_the_bench_table() {
        let text = "\
 supply            state             survived          held              drift             restored         
 1.8000000000e+00  1.0000000000e+00  1.0000000000e+00  1.7999999529e+00 -7.8381745539e-14  1.7999999529e+00 
 1.8000000000e+00  0.0000000000e+00  1.0000000000e+00  1.7999999529e+00 -4.0412118096e-14  1.7999999529e+00 
 1.3520000000e-01  0.0000000000e+00  0.0000000000e+00  2.5221365880e-06 -2.3848133519e-09 -1.7999999529e+00 
 1.3600000000e-01  0.0000000000e+00  1.0000000000e+00  1.1635840452e-02 -7.0164233498e-06  1.7999999529e+00 
";
        let trials = parse_trials("retention.dat", text).unwrap();
        assert_eq!(trials.len(), 4);
        assert_eq!(trials[0].line, 2);
        assert!(trials[0].q_high && trials[0].survived);
        assert!(!trials[1].q_high && trials[1].survived);
        assert_eq!(trials[2].supply, 0.1352);
        assert!(!trials[2].q_high && !trials[2].survived);
        assert_eq!(trials[3].held, 1.1635840452e-02);
        assert_eq!(trials[3].drift, -7.0164233498e-06);
    }

    #[test]
    fn bad_tables_are_rejected() {
        let good = row(VDD, true, true);
        let cases = [
            (String::new(), "retention.dat: file is empty"),
            ("\n \n".to_string(), "retention.dat: file is empty"),
            (HEADER.to_string(), "retention.dat: header line only"),
            (good.clone(), "retention.dat:1: expected the header"),
            (" supply state survived held restored drift\n".to_string() + &good, "retention.dat:1: expected the header"),
            (format!("{HEADER}{good} 0.2 1 0 0.1 0\n"), "retention.dat:3: expected 6 columns, found 5"),
            (format!("{HEADER} 0.2 1 0 abc 0 1.8\n"), "retention.dat:2: `abc` is not a number"),
            (format!("{HEADER} 0.2 1 0 0.1 nan 1.8\n"), "retention.dat:2: `nan` is not a finite number"),
            (format!("{HEADER} 0.2 2 0 0 0 0\n"), "retention.dat:2: state is 2, not 0 or 1"),
            (format!("{HEADER} 0.2 1 0.5 0 0 0\n"), "retention.dat:2: survived is 0.5, not 0 or 1"),
            (format!("{HEADER}{good} 0 1 0 0 0 0\n"), "retention.dat:3: supply 0 V is outside"),
            (format!("{HEADER}{good} 1.9 1 1 1.9 0 1.8\n"), "retention.dat:3: supply 1.9 V is outside 0 to 1.8 V"),
        ];
        for (text, expected) in cases {
            let error = parse_trials("retention.dat", &text).unwrap_err();
            assert!(error.starts_with(expected), "`{error}` should start with `{expected}`");
        }
    }

    #[test]
    fn verdict_must_match_the_voltages() {
        // Each row breaks one criterion but claims to have survived, then the reverse
        let cases = [
            " 0.2 1 1 0.009 0 1.8\n",
            " 0.2 1 1 0.05 0.0011 1.8\n",
            " 0.2 1 1 0.05 -0.0011 1.8\n",
            " 0.2 1 1 0.05 0 0.89\n",
            " 0.2 1 0 0.011 0.0009 0.91\n",
        ];
        let first = row(VDD, true, true);
        for case in cases {
            let error = parse_trials("retention.dat", &format!("{HEADER}{first}{case}")).unwrap_err();
            assert!(error.starts_with("retention.dat:3: survived is"), "{error}");
        }
    }

    #[test]
    fn prints_the_figures_from_a_directory() {
        let dir = bench_dir("good", &table(0.2414, 0.3125));
        let (figures, warnings) = report(&["--dir".to_string(), dir.display().to_string()], None).unwrap();
        assert_eq!(figures, "drv_mv = 312.50\ndrv_q1_mv = 241.40\ndrv_q0_mv = 312.50\n");
        assert!(warnings.is_empty());
        let (from_env, _) = report(&[], Some(dir.clone().into_os_string())).unwrap();
        assert_eq!(from_env, figures);
        fs::remove_dir_all(dir).unwrap();
    }

    #[test]
    fn inversion_is_named_in_a_warning() {
        let mut text = table(0.2, 0.3125);
        text.push_str(&row(0.25, false, true));
        let dir = bench_dir("inversion", &text);
        let (figures, warnings) = report(&["--dir".to_string(), dir.display().to_string()], None).unwrap();
        assert_eq!(figures, "drv_mv = 312.50\ndrv_q1_mv = 200.00\ndrv_q0_mv = 312.50\n");
        assert_eq!(warnings.len(), 1);
        let line = text.lines().count();
        assert!(
            warnings[0].ends_with(&format!(
                "retention.dat:{line}: q low survives at 250.00 mV below the failure at 311.70 mV, so the higher bracket is kept"
            )),
            "{}",
            warnings[0]
        );
        fs::remove_dir_all(dir).unwrap();
    }

    #[test]
    fn missing_inputs_are_rejected() {
        let error = read_trials(Path::new("/nonexistent/sirlay/retention.dat")).unwrap_err();
        assert!(error.starts_with("/nonexistent/sirlay/retention.dat: "), "{error}");

        let dir = bench_dir("empty", "");
        fs::remove_file(dir.join(TABLE)).unwrap();
        let error = report(&["--dir".to_string(), dir.display().to_string()], None).unwrap_err();
        assert!(error.starts_with(&dir.join(TABLE).display().to_string()), "{error}");
        fs::remove_dir_all(dir).unwrap();

        let error = report(&[], None).unwrap_err();
        assert!(error.contains("SIGNOFF_DIR") && error.contains("--dir"), "{error}");
    }
}
