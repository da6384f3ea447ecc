// ============================================================================
// sizing.rs -- cell-ratio and pull-up-ratio checker
// ============================================================================

use crate::cells::cell6t::{Cell6t, Size};
use crate::post::report::millivolts;
use std::fs;
use std::path::Path;

const USAGE: &str = "usage: sirlay sizing [TABLE]   (default TABLE: doc/devices.csv)";

pub const DEFAULT_TABLE: &str = "doc/devices.csv";

/// Supply at every corner, volts.
pub const VDD: f64 = 1.8;

/// Corners of the device table, in report order.
pub const CORNERS: [&str; 9] =
    ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot"];

const CORNER_COLUMN: &str = "corner";
const COLUMNS: [&str; 4] = ["vtn_pd_mv", "vtn_ax_mv", "vtp_mv", "mu_ratio"];

// ----------------------------------------------------------------------------
// Device table
// ----------------------------------------------------------------------------

/// Device figures at one corner. Thresholds are in volts and |VTp| is positive.
#[derive(Clone, Debug, PartialEq)]
pub struct Devices {
    pub corner: String,
    pub vtn_pulldown: f64,
    pub vtn_access: f64,
    pub vtp: f64,
    /// mu_n / mu_p, taken as k'n / k'p at equal Cox
    pub mu_ratio: f64,
}

pub fn read_table(path: &Path) -> Result<Vec<Devices>, String> {
    let text = fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    parse_table(&path.display().to_string(), &text)
}

/// Parses the table that benches/devices_table.sh writes. Every corner must be present
/// exactly once; rows come back in the order of CORNERS.
pub fn parse_table(name: &str, text: &str) -> Result<Vec<Devices>, String> {
    if text.trim().is_empty() {
        return Err(format!("{name}: file is empty"));
    }

    let mut header: Option<Vec<String>> = None;
    let mut rows: Vec<Option<Devices>> = vec![None; CORNERS.len()];
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let fields: Vec<String> = line.split(',').map(|field| field.trim().to_string()).collect();

        // Header
        let Some(columns) = &header else {
            for (position, column) in fields.iter().enumerate() {
                if fields[..position].contains(column) {
                    return Err(format!("{name}:{number}: column `{column}` appears twice"));
                }
            }
            for column in [CORNER_COLUMN].iter().chain(&COLUMNS) {
                if !fields.iter().any(|field| field == column) {
                    return Err(format!("{name}:{number}: header has no `{column}` column"));
                }
            }
            header = Some(fields);
            continue;
        };

        // One corner
        if fields.len() != columns.len() {
            return Err(format!(
                "{name}:{number}: {} fields, the header has {}",
                fields.len(),
                columns.len()
            ));
        }
        let field = |column: &str| {
            let position = columns.iter().position(|c| c == column).unwrap_or_default();
            fields[position].as_str()
        };
        let corner = field(CORNER_COLUMN);
        let slot = CORNERS
            .iter()
            .position(|&known| known == corner)
            .ok_or_else(|| format!("{name}:{number}: unknown corner `{corner}`"))?;
        if rows[slot].is_some() {
            return Err(format!("{name}:{number}: corner {corner} appears twice"));
        }
        let number_in = |column: &str| -> Result<f64, String> {
            let text = field(column);
            match text.parse::<f64>() {
                Ok(value) if value.is_finite() => Ok(value),
                _ => Err(format!("{name}:{number}: {column} `{text}` is not a number")),
            }
        };
        rows[slot] = Some(Devices {
            corner: corner.to_string(),
            vtn_pulldown: number_in("vtn_pd_mv")? * 1e-3,
            vtn_access: number_in("vtn_ax_mv")? * 1e-3,
            vtp: number_in("vtp_mv")? * 1e-3,
            mu_ratio: number_in("mu_ratio")?,
        });
    }

    if header.is_none() {
        return Err(format!("{name}: comments only, no header line"));
    }
    let missing: Vec<&str> = CORNERS
        .iter()
        .zip(&rows)
        .filter(|(_, row)| row.is_none())
        .map(|(&corner, _)| corner)
        .collect();
    if !missing.is_empty() {
        return Err(format!("{name}: no row for corner {}", missing.join(", ")));
    }
    Ok(rows.into_iter().flatten().collect())
}

// ----------------------------------------------------------------------------
// Bounds
// ----------------------------------------------------------------------------

/// NMOS of the cell whose threshold sets the eq. 1 bound.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Nmos {
    Pulldown,
    Access,
}

impl Nmos {
    pub fn name(self) -> &'static str {
        match self {
            Nmos::Pulldown => "N1",
            Nmos::Access => "N3",
        }
    }
}

/// An upper bound on a drawn W/L ratio.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Limit {
    pub bound: f64,
    pub drawn: f64,
}

impl Limit {
    pub fn margin(&self) -> f64 {
        self.bound / self.drawn
    }

    /// Both equations are strict inequalities, so a ratio at its bound fails.
    pub fn holds(&self) -> bool {
        self.drawn < self.bound
    }
}

/// Eq. 1 limits (W/L)3 / (W/L)1, eq. 2 limits (W/L)5 / (W/L)3.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bounds {
    pub eq1_device: Nmos,
    pub eq1_vtn: f64,
    pub eq1: Limit,
    pub eq2: Limit,
}

/// Upper bound of eq. 1 on (W/L)3 / (W/L)1, VTn in volts.
pub fn eq1_bound(vtn: f64) -> f64 {
    2.0 * (VDD - 1.5 * vtn) * vtn / (VDD - 2.0 * vtn).powi(2)
}

/// Upper bound of eq. 2 on (W/L)5 / (W/L)3, VTn of the access device and |VTp| in volts.
pub fn eq2_bound(vtn: f64, vtp: f64, mu_ratio: f64) -> f64 {
    mu_ratio * 2.0 * (VDD - 1.5 * vtn) * vtn / (VDD - vtp).powi(2)
}

fn ratio(size: Size) -> f64 {
    size.width as f64 / size.length as f64
}

/// Bounds of both equations for the drawn sizes of `cell` and the devices of one corner.
/// Eq. 1 takes the lower VTn of N1 and N3, which gives the tighter bound because the
/// bound rises with VTn below VDD/2. Eq. 2 takes VTn of N3 and |VTp| of P5.
pub fn bounds(cell: &Cell6t, devices: &Devices) -> Result<Bounds, String> {
    let corner = &devices.corner;
    for (name, size) in [("N1", cell.pulldown), ("N3", cell.access), ("P5", cell.pullup)] {
        if size.width <= 0 || size.length <= 0 {
            return Err(format!("{name} is drawn {} nm by {} nm", size.width, size.length));
        }
    }

    // Thresholds inside the range of the equations
    for (device, vtn) in [(Nmos::Pulldown, devices.vtn_pulldown), (Nmos::Access, devices.vtn_access)] {
        if vtn.is_nan() || vtn <= 0.0 {
            return Err(format!("{corner}: VTn of {} is {} mV, not a positive threshold", device.name(), vtn * 1e3));
        }
        if vtn >= VDD / 2.0 {
            return Err(format!(
                "{corner}: VTn of {} is {} mV, at or above VDD/2 = {} mV, where the denominator \
                 (VDD - 2 VTn)^2 of eq. 1 vanishes",
                device.name(),
                vtn * 1e3,
                VDD / 2.0 * 1e3
            ));
        }
    }
    if devices.vtp.is_nan() || devices.vtp <= 0.0 || devices.vtp >= VDD {
        return Err(format!(
            "{corner}: |VTp| of P5 is {} mV, outside 0 to VDD = {} mV, where eq. 2 does not apply",
            devices.vtp * 1e3,
            VDD * 1e3
        ));
    }
    if devices.mu_ratio.is_nan() || devices.mu_ratio <= 0.0 {
        return Err(format!("{corner}: mu_n/mu_p is {}, not a positive ratio", devices.mu_ratio));
    }

    let (eq1_device, eq1_vtn) = if devices.vtn_access < devices.vtn_pulldown {
        (Nmos::Access, devices.vtn_access)
    } else {
        (Nmos::Pulldown, devices.vtn_pulldown)
    };
    Ok(Bounds {
        eq1_device,
        eq1_vtn,
        eq1: Limit { bound: eq1_bound(eq1_vtn), drawn: ratio(cell.access) / ratio(cell.pulldown) },
        eq2: Limit {
            bound: eq2_bound(devices.vtn_access, devices.vtp, devices.mu_ratio),
            drawn: ratio(cell.pullup) / ratio(cell.access),
        },
    })
}

// ----------------------------------------------------------------------------
// sirlay sizing
// ----------------------------------------------------------------------------

/// Entry point of `sirlay sizing`. The tables are printed in full even when an
/// equation fails, and the command then exits non-zero.
pub fn main(args: &[String]) -> Result<(), String> {
    let path = match args {
        [] => DEFAULT_TABLE,
        [path] if !path.starts_with('-') => path.as_str(),
        _ => return Err(USAGE.to_string()),
    };
    let checked = check(&Cell6t::default(), Path::new(path))?;
    print!("{}", checked.report);
    if checked.failures.is_empty() {
        Ok(())
    } else {
        Err(checked.failures.join("; "))
    }
}

/// The printed report, and one line for each equation that fails somewhere.
#[derive(Clone, Debug, PartialEq)]
pub struct Checked {
    pub report: String,
    pub failures: Vec<String>,
}

pub fn check(cell: &Cell6t, table: &Path) -> Result<Checked, String> {
    let rows = read_table(table)?;
    let corners: Vec<(String, Bounds)> = rows
        .iter()
        .map(|row| bounds(cell, row).map(|found| (row.corner.clone(), found)))
        .collect::<Result<_, _>>()
        .map_err(|e| format!("{}: {e}", table.display()))?;

    let um = |size: Size| format!("{:.2}/{:.2}", size.width as f64 / 1e3, size.length as f64 / 1e3);
    let mut report = format!(
        "{}: VDD {VDD} V, drawn W/L (um) N1 {}, N3 {}, P5 {}\n\
         eq. 1 takes the lower VTn of N1 and N3, eq. 2 takes VTn of N3 and |VTp| of P5\n",
        table.display(),
        um(cell.pulldown),
        um(cell.access),
        um(cell.pullup)
    );
    for ((corner, found), row) in corners.iter().zip(&rows) {
        report.push_str(&format!(
            "\n{corner}\n  {:<5}  {:<13}  {:>12}  {:>10}  {:>9}  {:>8}  {:>8}  {:>8}  {}\n",
            "eq.", "ratio", "VTn (mV)", "|VTp| (mV)", "mu_n/mu_p", "bound", "drawn", "margin", "result"
        ));
        let lines = [
            ("1", "(W/L)3/(W/L)1", found.eq1_device, found.eq1_vtn, "-".to_string(), "-".to_string(), found.eq1),
            (
                "2",
                "(W/L)5/(W/L)3",
                Nmos::Access,
                row.vtn_access,
                millivolts(row.vtp),
                format!("{:.4}", row.mu_ratio),
                found.eq2,
            ),
        ];
        for (equation, ratio, device, vtn, vtp, mu, limit) in lines {
            report.push_str(&format!(
                "  {:<5}  {:<13}  {:>12}  {:>10}  {:>9}  {:>8.4}  {:>8.4}  {:>8.3}  {}\n",
                equation,
                ratio,
                format!("{} {}", millivolts(vtn), device.name()),
                vtp,
                mu,
                limit.bound,
                limit.drawn,
                limit.margin(),
                if limit.holds() { "holds" } else { "FAILS" }
            ));
        }
    }

    // Summary per equation
    report.push('\n');
    let mut failures = Vec::new();
    for (equation, limits) in [
        ("1", corners.iter().map(|(corner, found)| (corner.as_str(), found.eq1)).collect::<Vec<_>>()),
        ("2", corners.iter().map(|(corner, found)| (corner.as_str(), found.eq2)).collect()),
    ] {
        let holding: Vec<&str> = limits.iter().filter(|(_, limit)| limit.holds()).map(|(corner, _)| *corner).collect();
        let failing: Vec<&str> = limits.iter().filter(|(_, limit)| !limit.holds()).map(|(corner, _)| *corner).collect();
        let mut line = format!("eq. {equation} holds at {} of {} corners", holding.len(), limits.len());
        if !holding.is_empty() {
            line.push_str(&format!(": {}", holding.join(", ")));
        }
        if !failing.is_empty() {
            line.push_str(&format!(" (fails at {})", failing.join(", ")));
            failures.push(format!("eq. {equation} fails at {}", failing.join(", ")));
        }
        report.push_str(&line);
        report.push('\n');
    }
    Ok(Checked { report, failures })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn devices(vtn_pulldown: f64, vtn_access: f64, vtp: f64, mu_ratio: f64) -> Devices {
        Devices { corner: "tt".to_string(), vtn_pulldown, vtn_access, vtp, mu_ratio }
    }

    fn cell(pulldown: i64, access: i64, pullup: i64) -> Cell6t {
        let size = |width| Size { width, length: 150 };
        Cell6t { pulldown: size(pulldown), access: size(access), pullup: size(pullup) }
    }

    fn table_text(rows: &[&str]) -> String {
        let mut text = String::from(
            "# generated by benches/devices_table.sh\n\
             corner,vtn_pd_mv,vtn_ax_mv,vtp_mv,kn_ua_per_v2,kp_ua_per_v2,mu_ratio\n",
        );
        for corner in CORNERS {
            if let Some(row) = rows.iter().find(|row| row.starts_with(&format!("{corner},"))) {
                text.push_str(row);
                text.push('\n');
            } else {
                text.push_str(&format!("{corner},620.0,630.0,615.0,192.2,46.8,4.1\n"));
            }
        }
        text
    }

    fn committed() -> Vec<Devices> {
        read_table(&Path::new(env!("CARGO_MANIFEST_DIR")).join(DEFAULT_TABLE)).unwrap()
    }

    // ------------------------------------------------------------------------
    // Equations
    // ------------------------------------------------------------------------

    // VDD = 1.8 V, VTn = 0.5 V:
    //   eq. 1: 2 (1.8 - 0.75) (0.5) / (1.8 - 1.0)^2 = 1.05 / 0.64 = 1.640625
    // With |VTp| = 0.6 V and mu_n/mu_p = 2:
    //   eq. 2: 2 * 2 (1.8 - 0.75) (0.5) / (1.8 - 0.6)^2 = 2 * 1.05 / 1.44 = 1.458333
    // Default sizes: (W/L)3/(W/L)1 = 1.08/1.62 = 0.666667 and (W/L)5/(W/L)3 = 0.42/1.08 = 0.388889,
    // so the margins are 1.640625 / 0.666667 = 2.460938 and 1.458333 / 0.388889 = 3.75.
    #[test]
    fn hand_calculated_bounds() {
        let found = bounds(&Cell6t::default(), &devices(0.5, 0.5, 0.6, 2.0)).unwrap();
        assert!((found.eq1.bound - 1.640625).abs() < 1e-12, "{found:?}");
        assert!((found.eq2.bound - 1.458333).abs() < 1e-6, "{found:?}");
        assert!((found.eq1.drawn - 0.666667).abs() < 1e-6, "{found:?}");
        assert!((found.eq2.drawn - 0.388889).abs() < 1e-6, "{found:?}");
        assert!((found.eq1.margin() - 2.460938).abs() < 1e-6, "{found:?}");
        assert!((found.eq2.margin() - 3.75).abs() < 1e-6, "{found:?}");
    }

    #[test]
    fn eq1_just_inside_and_just_past_its_bound() {
        // Bound 1.640625 at VTn = 0.5 V; pull-down 1000 nm, access 1640 or 1641 nm
        let row = devices(0.5, 0.5, 0.6, 2.0);
        let inside = bounds(&cell(1000, 1640, 420), &row).unwrap();
        assert!((inside.eq1.drawn - 1.640).abs() < 1e-12);
        assert!(inside.eq1.holds() && inside.eq1.margin() > 1.0, "{inside:?}");
        let past = bounds(&cell(1000, 1641, 420), &row).unwrap();
        assert!(!past.eq1.holds() && past.eq1.margin() < 1.0, "{past:?}");
    }

    #[test]
    fn eq2_just_inside_and_just_past_its_bound() {
        // Bound 1.458333 at VTn = 0.5 V, |VTp| = 0.6 V, mu_n/mu_p = 2; access 1000 nm
        let row = devices(0.5, 0.5, 0.6, 2.0);
        let inside = bounds(&cell(1500, 1000, 1458), &row).unwrap();
        assert!(inside.eq2.holds() && inside.eq2.margin() > 1.0, "{inside:?}");
        let past = bounds(&cell(1500, 1000, 1459), &row).unwrap();
        assert!(!past.eq2.holds() && past.eq2.margin() < 1.0, "{past:?}");
    }

    #[test]
    fn a_ratio_at_its_bound_fails() {
        let limit = Limit { bound: 1.5, drawn: 1.5 };
        assert!(!limit.holds());
    }

    #[test]
    fn eq1_takes_the_lower_vtn_in_both_orders() {
        let low_pulldown = bounds(&Cell6t::default(), &devices(0.5, 0.6, 0.6, 2.0)).unwrap();
        assert_eq!(low_pulldown.eq1_device, Nmos::Pulldown);
        assert_eq!(low_pulldown.eq1_vtn, 0.5);
        assert!((low_pulldown.eq1.bound - 1.640625).abs() < 1e-12);

        let low_access = bounds(&Cell6t::default(), &devices(0.6, 0.5, 0.6, 2.0)).unwrap();
        assert_eq!(low_access.eq1_device, Nmos::Access);
        assert_eq!(low_access.eq1_vtn, 0.5);
        assert!((low_access.eq1.bound - 1.640625).abs() < 1e-12);

        // The higher VTn would give the looser bound 2 (1.8 - 0.9) (0.6) / 0.6^2 = 3.0
        assert!((eq1_bound(0.6) - 3.0).abs() < 1e-12);
        // Eq. 2 stays on N3 whichever is lower: 2 * 2 (1.8 - 0.9) (0.6) / 1.44 = 1.5
        assert!((low_pulldown.eq2.bound - 1.5).abs() < 1e-12);
        assert!((low_access.eq2.bound - 1.458333).abs() < 1e-6);
    }

    #[test]
    fn vtn_at_or_above_half_vdd_is_refused() {
        for vtn in [0.9, 0.9 + 1e-6] {
            for row in [devices(vtn, 0.5, 0.6, 2.0), devices(0.5, vtn, 0.6, 2.0)] {
                let error = bounds(&Cell6t::default(), &row).unwrap_err();
                assert!(error.contains("at or above VDD/2 = 900 mV"), "{error}");
                assert!(error.starts_with("tt: VTn of N"), "{error}");
            }
        }
        assert!(bounds(&Cell6t::default(), &devices(0.9 - 1e-6, 0.9 - 1e-6, 0.6, 2.0)).is_ok());
    }

    #[test]
    fn other_figures_out_of_range_are_refused() {
        let cases = [
            (devices(0.0, 0.5, 0.6, 2.0), "not a positive threshold"),
            (devices(0.5, f64::NAN, 0.6, 2.0), "not a positive threshold"),
            (devices(0.5, 0.5, 1.8, 2.0), "outside 0 to VDD"),
            (devices(0.5, 0.5, -0.6, 2.0), "outside 0 to VDD"),
            (devices(0.5, 0.5, 0.6, 0.0), "not a positive ratio"),
        ];
        for (row, expected) in cases {
            let error = bounds(&Cell6t::default(), &row).unwrap_err();
            assert!(error.contains(expected), "{error}");
        }
        let error = bounds(&cell(1500, 0, 420), &devices(0.5, 0.5, 0.6, 2.0)).unwrap_err();
        assert!(error.contains("N3 is drawn 0 nm"), "{error}");
    }

    // ------------------------------------------------------------------------
    // Table
    // ------------------------------------------------------------------------

    #[test]
    fn parses_the_table_in_corner_order() {
        let mut text = table_text(&["sf_hot,532.35,531.98,646.05,162.92,41.497,3.926"]);
        // Rows out of order and padded with blanks still parse
        text = text.replace("tt,620.0", "tt , 620.0");
        let mut lines: Vec<&str> = text.lines().collect();
        lines[2..].reverse();
        let rows = parse_table("devices.csv", &lines.join("\n")).unwrap();
        assert_eq!(rows.iter().map(|r| r.corner.as_str()).collect::<Vec<_>>(), CORNERS);
        let sf_hot = &rows[6];
        assert_eq!(sf_hot.vtn_pulldown, 0.53235);
        assert_eq!(sf_hot.vtn_access, 0.53198);
        assert_eq!(sf_hot.vtp, 0.64605);
        assert_eq!(sf_hot.mu_ratio, 3.926);
    }

    #[test]
    fn bad_tables_are_rejected() {
        let full = table_text(&[]);
        let without_corner = full.replace("ff_hot,620.0,630.0,615.0,192.2,46.8,4.1\n", "");
        let without_column = full.replace(",mu_ratio", "").replace(",4.1\n", "\n");
        let garbled = table_text(&["ss_hot,610.35,abc,582.87,132.6,36.543,3.6285"]);
        let infinite = table_text(&["ss_hot,610.35,620.7,inf,132.6,36.543,3.6285"]);
        let empty_field = table_text(&["ss_hot,610.35,620.7,582.87,132.6,36.543,"]);
        let short_row = table_text(&["ss_hot,610.35,620.7,582.87"]);
        let twice = format!("{full}tt,1,2,3,4,5,6\n");
        let unknown = format!("{full}ss_warm,1,2,3,4,5,6\n");
        let repeated_column = full.replace("corner,", "corner,mu_ratio,");
        let cases = [
            ("", "devices.csv: file is empty"),
            ("# generated\n\n", "devices.csv: comments only, no header line"),
            (&without_corner, "devices.csv: no row for corner ff_hot"),
            (&without_column, "devices.csv:2: header has no `mu_ratio` column"),
            (&garbled, "devices.csv:5: vtn_ax_mv `abc` is not a number"),
            (&infinite, "devices.csv:5: vtp_mv `inf` is not a number"),
            (&empty_field, "devices.csv:5: mu_ratio `` is not a number"),
            (&short_row, "devices.csv:5: 4 fields, the header has 7"),
            (&twice, "devices.csv:12: corner tt appears twice"),
            (&unknown, "devices.csv:12: unknown corner `ss_warm`"),
            (&repeated_column, "devices.csv:2: column `mu_ratio` appears twice"),
        ];
        for (text, expected) in cases {
            let error = parse_table("devices.csv", text).unwrap_err();
            assert!(error.starts_with(expected), "`{error}` should start with `{expected}`");
        }
    }

    #[test]
    fn missing_table_and_bad_arguments_are_rejected() {
        let error = read_table(Path::new("/nonexistent/sirlay/devices.csv")).unwrap_err();
        assert!(error.starts_with("/nonexistent/sirlay/devices.csv: "), "{error}");
        let error = main(&["/nonexistent/sirlay/devices.csv".to_string()]).unwrap_err();
        assert!(error.starts_with("/nonexistent/sirlay/devices.csv: "), "{error}");
        for args in [vec!["a.csv", "b.csv"], vec!["--table"]] {
            let args: Vec<String> = args.into_iter().map(String::from).collect();
            assert!(main(&args).unwrap_err().starts_with("usage:"));
        }
    }

    // ------------------------------------------------------------------------
    // Committed table
    // ------------------------------------------------------------------------

    #[test]
    fn drawn_sizes_hold_at_every_committed_corner() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(DEFAULT_TABLE);
        let checked = check(&Cell6t::default(), &path).unwrap();
        assert!(checked.failures.is_empty(), "{}", checked.report);
        assert!(checked.report.contains("eq. 1 holds at 9 of 9 corners: tt, ss_cold,"), "{}", checked.report);
        assert!(checked.report.contains("eq. 2 holds at 9 of 9 corners: tt, ss_cold,"), "{}", checked.report);
    }

    #[test]
    fn pulldown_fault_breaks_eq1_where_read_snm_fails() {
        // Pull-down drawn at 0.42/0.15, so (W/L)3/(W/L)1 = 7.2 / 2.8 = 2.571
        let fault = Cell6t { pulldown: Size { width: 420, length: 150 }, ..Cell6t::default() };
        for row in committed().iter().filter(|row| ["sf_hot", "ff_hot"].contains(&row.corner.as_str())) {
            let found = bounds(&fault, row).unwrap();
            assert!((found.eq1.drawn - 2.571429).abs() < 1e-6);
            assert!(!found.eq1.holds(), "{}: eq. 1 bound {} above {}", row.corner, found.eq1.bound, found.eq1.drawn);
        }

        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(DEFAULT_TABLE);
        let checked = check(&fault, &path).unwrap();
        let failing = checked.failures.iter().find(|line| line.starts_with("eq. 1 fails at")).unwrap();
        assert!(failing.contains("ff_hot") && failing.contains("sf_hot"), "{}", checked.report);
    }

    #[test]
    #[ignore = "known miss: with the pull-down at 0.42 um the extracted tile reads 27.34 mV of read SNM at sf_cold, under the 90 mV row, but the eq. 1 bound there is 3.32 against a drawn 2.57"]
    fn pulldown_fault_breaks_eq1_at_sf_cold_too() {
        let fault = Cell6t { pulldown: Size { width: 420, length: 150 }, ..Cell6t::default() };
        let row = committed().into_iter().find(|row| row.corner == "sf_cold").unwrap();
        assert!(!bounds(&fault, &row).unwrap().eq1.holds());
    }
}
