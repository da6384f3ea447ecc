// ============================================================================
// post.rs -- bench post-processing
// ============================================================================

use std::ffi::OsString;
use std::fs;
use std::path::{Path, PathBuf};

const USAGE: &str = "usage: sirlay snm [--dir DIR]   (default DIR: $SIGNOFF_DIR)";

const MIN_POINTS: usize = 10;

/// Largest gap allowed between the end points of the two sweeps of one butterfly.
const RANGE_MATCH: f64 = 1e-3;

/// Curve separations at or below this many volts count as touching.
const TOUCH: f64 = 1e-6;

// ----------------------------------------------------------------------------
// wrdata tables
// ----------------------------------------------------------------------------

/// Fields a data line must carry. Only the first `count` are read from a line that may carry more.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Width {
    Exactly(usize),
    AtLeast(usize),
}

/// Whether the first line must be a header of vector names or may be left out.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Names {
    Optional,
    Required,
}

/// Name and unit of a first column that must rise strictly from line to line.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Scale {
    pub quantity: &'static str,
    pub unit: &'static str,
}

/// Layout of one kind of table.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Columns {
    pub width: Width,
    pub names: Names,
    pub rising: Option<Scale>,
    pub min_points: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Header {
    pub line: usize,
    pub names: Vec<String>,
}

/// One data line: its line number in the file and its values.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub line: usize,
    pub values: Vec<f64>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub header: Option<Header>,
    pub rows: Vec<Row>,
}

impl Table {
    pub fn column(&self, index: usize) -> Vec<f64> {
        self.rows.iter().map(|row| row.values[index]).collect()
    }
}

/// Reads a table file and hands its text to `parse` under the file's own name.
pub fn read_table<T>(path: &Path, parse: impl FnOnce(&str, &str) -> Result<T, String>) -> Result<T, String> {
    let text = fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    parse(&path.display().to_string(), &text)
}

/// Refuses a header that does not name exactly `expected`, in order; case is ignored.
pub fn expect_names(name: &str, header: &Header, expected: &[&str]) -> Result<(), String> {
    if header.names.iter().map(|column| column.to_lowercase()).eq(expected.iter().map(|c| c.to_lowercase())) {
        return Ok(());
    }
    Err(format!(
        "{name}:{}: expected the header `{}`, found `{}`",
        header.line,
        expected.join(" "),
        header.names.join(" ")
    ))
}

/// Parses an ngspice `wrdata` table (single scale) laid out as `columns`.
///
/// The caller's own checks run in file order with the shared ones, so the first problem in the
/// file is the one reported: `check_header` on the header line, and `check_row` on every data
/// line after its numbers and rising first column have passed, with the data line before it.
pub fn parse_table(
    name: &str,
    text: &str,
    columns: &Columns,
    check_header: impl FnOnce(&Header) -> Result<(), String>,
    mut check_row: impl FnMut(&Row, Option<&Row>) -> Result<(), String>,
) -> Result<Table, String> {
    let mut lines = text
        .lines()
        .enumerate()
        .map(|(index, line)| (index + 1, line.split_whitespace().collect::<Vec<&str>>()))
        .filter(|(_, fields)| !fields.is_empty())
        .peekable();
    if lines.peek().is_none() {
        return Err(format!("{name}: file is empty"));
    }

    // Header line
    let header = lines
        .next_if(|(_, fields)| {
            columns.names == Names::Required || fields.iter().all(|field| field.parse::<f64>().is_err())
        })
        .map(|(line, fields)| Header { line, names: fields.into_iter().map(str::to_string).collect() });
    if let Some(header) = &header {
        check_header(header)?;
    }

    // Data lines
    let mut rows: Vec<Row> = Vec::new();
    for (line, fields) in lines {
        let count = match columns.width {
            Width::Exactly(count) if fields.len() != count => {
                return Err(format!("{name}:{line}: expected {count} columns, found {}", fields.len()));
            }
            Width::AtLeast(count) if fields.len() < count => {
                return Err(format!("{name}:{line}: expected at least {count} columns, found {}", fields.len()));
            }
            Width::Exactly(count) | Width::AtLeast(count) => count,
        };
        let values = fields[..count]
            .iter()
            .map(|field| finite(name, line, field))
            .collect::<Result<Vec<f64>, String>>()?;
        let row = Row { line, values };

        let previous = rows.last();
        if let (Some(scale), Some(previous)) = (columns.rising, previous) {
            let (value, last) = (row.values[0], previous.values[0]);
            if value <= last {
                let Scale { quantity, unit } = scale;
                return Err(format!(
                    "{name}:{line}: {quantity} {value} {unit} does not rise above {last} {unit} of line {}",
                    previous.line
                ));
            }
        }
        check_row(&row, previous)?;
        rows.push(row);
    }

    match rows.len() {
        0 => Err(format!("{name}: header line only, no data")),
        count if count < columns.min_points => {
            Err(format!("{name}: {count} points, at least {} are needed", columns.min_points))
        }
        _ => Ok(Table { header, rows }),
    }
}

fn finite(name: &str, line: usize, field: &str) -> Result<f64, String> {
    let value: f64 = field
        .parse()
        .map_err(|_| format!("{name}:{line}: `{field}` is not a number"))?;
    if !value.is_finite() {
        return Err(format!("{name}:{line}: `{field}` is not a finite number"));
    }
    Ok(value)
}

// ----------------------------------------------------------------------------
// Sweep files
// ----------------------------------------------------------------------------

const SWEEP: Columns = Columns {
    width:      Width::AtLeast(2),
    names:      Names::Optional,
    rising:     Some(Scale { quantity: "swept voltage", unit: "V" }),
    min_points: MIN_POINTS,
};

/// One DC transfer curve: the swept node voltage and the recorded one, in volts.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Sweep {
    pub swept: Vec<f64>,
    pub recorded: Vec<f64>,
}

pub fn read_sweep(path: &Path) -> Result<Sweep, String> {
    read_table(path, parse_sweep)
}

/// Parses a sweep table, swept voltage first and recorded voltage second.
pub fn parse_sweep(name: &str, text: &str) -> Result<Sweep, String> {
    let table = parse_table(name, text, &SWEEP, |_| Ok(()), |row, previous| {
        let Some(previous) = previous else {
            return Ok(());
        };
        let (swept, recorded) = (row.values[0], row.values[1]);
        let (last_swept, last_recorded) = (previous.values[0], previous.values[1]);

        // A transfer curve must fall, so the recorded node may never gain as much as the sweep.
        if recorded - last_recorded >= swept - last_swept {
            return Err(format!(
                "{name}:{}: recorded voltage rises from {last_recorded} V to {recorded} V, \
                 as fast as the sweep, so this is not an inverter transfer curve",
                row.line
            ));
        }
        Ok(())
    })?;
    Ok(Sweep { swept: table.column(0), recorded: table.column(1) })
}

// ----------------------------------------------------------------------------
// Butterfly
// ----------------------------------------------------------------------------

/// Sides of the largest squares in the two lobes of a butterfly, in volts.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Lobes {
    pub upper_left: f64,
    pub lower_right: f64,
}

impl Lobes {
    pub fn snm(&self) -> f64 {
        self.upper_left.min(self.lower_right)
    }
}

/// A curve in the (q, qb) plane indexed by c = qb - q, which rises strictly along it.
struct Diagonal {
    offset: Vec<f64>,
    q: Vec<f64>,
}

impl Diagonal {
    /// Curve A: q swept, qb recorded.
    fn forward(sweep: &Sweep) -> Self {
        let (mut offset, mut q): (Vec<f64>, Vec<f64>) = sweep
            .swept
            .iter()
            .zip(&sweep.recorded)
            .map(|(&q, &qb)| (qb - q, q))
            .unzip();
        offset.reverse();
        q.reverse();
        Diagonal { offset, q }
    }

    /// Curve B: qb swept, q recorded.
    fn reverse(sweep: &Sweep) -> Self {
        let (offset, q) = sweep
            .swept
            .iter()
            .zip(&sweep.recorded)
            .map(|(&qb, &q)| (qb - q, q))
            .unzip();
        Diagonal { offset, q }
    }

    fn first(&self) -> f64 {
        self.offset[0]
    }

    fn last(&self) -> f64 {
        self.offset[self.offset.len() - 1]
    }

    /// q where the line qb = q + c meets the curve; c must lie within the curve's own span.
    fn q_at(&self, c: f64) -> f64 {
        let upper = self.offset.partition_point(|&offset| offset < c);
        if upper == 0 {
            return self.q[0];
        }
        if upper == self.offset.len() {
            return self.q[upper - 1];
        }
        let (c0, c1) = (self.offset[upper - 1], self.offset[upper]);
        let (q0, q1) = (self.q[upper - 1], self.q[upper]);
        q0 + (q1 - q0) * (c - c0) / (c1 - c0)
    }
}

/// Largest square in each lobe of the butterfly of curve A (forward) and curve B (reverse).
///
/// A square between two falling curves touches them at opposite corners on a line of slope +1,
/// so its side is the q distance between the curves along that line. The distance is linear in
/// c between the vertices of the two polylines, so its peaks are found exactly at the vertices.
pub fn lobes(forward: &Sweep, reverse: &Sweep) -> Result<Lobes, String> {
    let a = Diagonal::forward(forward);
    let b = Diagonal::reverse(reverse);
    for (curve, name) in [(&a, "forward"), (&b, "reverse")] {
        if curve.offset.len() < 2 || curve.offset.windows(2).any(|pair| pair[0] >= pair[1]) {
            return Err(format!("the {name} curve does not fall steadily"));
        }
    }
    let low = a.first().max(b.first());
    let high = a.last().min(b.last());
    if low >= high {
        return Err("the two curves share no line qb = q + c, so they cannot form a butterfly".to_string());
    }

    // Breakpoints from the upper left to the lower right
    let mut offsets: Vec<f64> = a
        .offset
        .iter()
        .chain(&b.offset)
        .copied()
        .filter(|&c| c > low && c < high)
        .chain([low, high])
        .collect();
    offsets.sort_by(|x, y| y.total_cmp(x));
    offsets.dedup();
    let gaps: Vec<f64> = offsets.iter().map(|&c| a.q_at(c) - b.q_at(c)).collect();

    // Signed runs between crossings
    // A is right of B in the upper-left lobe (positive gap) and left of it in the lower-right.
    let mut runs: Vec<(bool, f64)> = Vec::new();
    for &gap in &gaps {
        if gap.abs() <= TOUCH {
            continue;
        }
        let positive = gap > 0.0;
        match runs.last_mut() {
            Some((sign, peak)) if *sign == positive => *peak = peak.max(gap.abs()),
            _ => runs.push((positive, gap.abs())),
        }
    }

    // A read curve whose gain is near one around the trip point (sf_cold) can cross the other
    // curve five times, with a third stable point in the middle. Each stored state is then
    // guarded only by the eye next to it, so the outermost eyes are taken.
    let eyes: Vec<usize> = (1..runs.len()).filter(|&i| runs[i - 1].0 && !runs[i].0).collect();
    match (eyes.first(), eyes.last()) {
        (Some(&first), Some(&last)) => Ok(Lobes { upper_left: runs[first - 1].1, lower_right: runs[last].1 }),
        _ => {
            let meets = runs.len() > 1 || gaps[0].abs() <= TOUCH || gaps[gaps.len() - 1].abs() <= TOUCH;
            if meets {
                // A single crossing is a monostable cell, so both lobes are reported as 0.
                Ok(Lobes { upper_left: 0.0, lower_right: 0.0 })
            } else {
                Err("the curves never cross, so the butterfly has no lobes".to_string())
            }
        }
    }
}

// ----------------------------------------------------------------------------
// sirlay snm
// ----------------------------------------------------------------------------

/// Entry point of `sirlay snm`.
pub fn snm_main(args: &[String]) -> Result<(), String> {
    print_report(args, snm_report)
}

/// Runs a post's report on SIGNOFF_DIR and prints it whole, or nothing on failure.
pub fn print_report(
    args: &[String],
    report: fn(&[String], Option<OsString>) -> Result<String, String>,
) -> Result<(), String> {
    let text = report(args, std::env::var_os("SIGNOFF_DIR"))?;
    print!("{text}");
    Ok(())
}

/// Both figures as printed, or the first problem found; nothing is printed on failure.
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

/// Rounds down to 0.01 mV so a margin just under its limit never prints as the limit.
pub fn millivolts(volts: f64) -> String {
    format!("{:.2}", (volts * 1e5 + 1e-6).floor() / 100.0)
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 1.8;

    /// Ideal inverter: VDD below `a`, a straight ramp to 0 at `b`, 0 above. The knees are
    /// sampled exactly so that the polyline is the ideal curve.
    fn ramp(a: f64, b: f64, points: usize) -> Sweep {
        let mut swept: Vec<f64> = (0..points).map(|i| VDD * i as f64 / (points - 1) as f64).collect();
        swept.extend([a, b]);
        swept.sort_by(f64::total_cmp);
        swept.dedup_by(|x, y| (*x - *y).abs() < 1e-9);
        let recorded = swept.iter().map(|&v| (VDD * (b - v) / (b - a)).clamp(0.0, VDD)).collect();
        Sweep { swept, recorded }
    }

    /// Smooth inverter with its own threshold, gain and low level.
    fn smooth(threshold: f64, gain: f64, low: f64, points: usize) -> Sweep {
        let swept: Vec<f64> = (0..points).map(|i| VDD * i as f64 / (points - 1) as f64).collect();
        let recorded = swept
            .iter()
            .map(|&v| low + (VDD - low) * 0.5 * (1.0 - (gain * (v - threshold)).tanh()))
            .collect();
        Sweep { swept, recorded }
    }

    /// Lobes of two ramp inverters from the closed forms worked out in
    /// `hand_calculated_ramp_inverters`. Valid while a1 + b2 < VDD and a2 + b1 < VDD.
    fn ramp_lobes(a1: f64, b1: f64, a2: f64, b2: f64) -> (f64, f64) {
        assert!(a1 + b2 < VDD && a2 + b1 < VDD);
        let (w1, w2) = (b1 - a1, b2 - a2);
        ((VDD * b1 - b2 * w1) / (VDD + w1), (VDD * b2 - b1 * w2) / (VDD + w2))
    }

    fn assert_mv(volts: f64, millivolts: f64, tolerance: f64) {
        assert!((volts * 1e3 - millivolts).abs() < tolerance, "{} mV, expected {millivolts} mV", volts * 1e3);
    }

    // ------------------------------------------------------------------------
    // Square sizes
    // ------------------------------------------------------------------------

    // VDD = 1.8 V. Curve A ramps from (0.5, 1.8) to (1.1, 0), width w1 = 0.6. Curve B, drawn
    // as q = g(qb), ramps from q = 1.8 at qb = 0.5 to q = 0 at qb = 0.8, width w2 = 0.3.
    //
    // Upper-left lobe. Along qb = q + c, for c above 0.8 the lower corner sits on B's
    // vertical leg q = 0 and the side (q on A) shrinks as c rises. Below 0.8 both corners
    // are on the ramps and the side q_A - q_B = (1.98 - 0.6c)/2.4 - (0.8 - c)(1.8/2.1)
    // grows with c. The peak is at B's knee (0, 0.8) with the far corner (s, 0.8 + s) on A:
    //   0.8 + s = 1.8 (1.1 - s) / 0.6   ->   2.4 s = 1.98 - 0.48   ->   s = 0.625 V
    // Check: A(0.625) = 3 (1.1 - 0.625) = 1.425 = 0.8 + 0.625.
    //
    // Lower-right lobe, the same with the roles swapped. The corner is A's knee (1.1, 0)
    // and the far corner (1.1 + s, s) is on B:
    //   1.1 + s = 1.8 (0.8 - s) / 0.3   ->   2.1 s = 1.44 - 0.33   ->   s = 0.528571 V
    // Check: g(0.528571) = 6 (0.8 - 0.528571) = 1.628571 = 1.1 + 0.528571.
    //
    // SNM = min(625.00, 528.57) = 528.57 mV. In general the sides are
    // (VDD b1 - b2 w1)/(VDD + w1) and (VDD b2 - b1 w2)/(VDD + w2).
    #[test]
    fn hand_calculated_ramp_inverters() {
        let lobes = lobes(&ramp(0.5, 1.1, 200), &ramp(0.5, 0.8, 200)).unwrap();
        assert_mv(lobes.upper_left, 625.0, 0.5);
        assert_mv(lobes.lower_right, 528.571, 0.5);
        assert_mv(lobes.snm(), 528.571, 0.5);
        assert_eq!(millivolts(lobes.snm()), "528.57");
    }

    #[test]
    fn smaller_lobe_sets_the_margin_in_both_orders() {
        let (upper, lower) = ramp_lobes(0.3, 0.9, 0.6, 1.0);
        assert!(upper < lower);

        let small_upper = lobes(&ramp(0.3, 0.9, 500), &ramp(0.6, 1.0, 500)).unwrap();
        assert_mv(small_upper.upper_left, upper * 1e3, 0.01);
        assert_mv(small_upper.lower_right, lower * 1e3, 0.01);
        assert_mv(small_upper.snm(), upper * 1e3, 0.01);

        let small_lower = lobes(&ramp(0.6, 1.0, 500), &ramp(0.3, 0.9, 500)).unwrap();
        assert_mv(small_lower.upper_left, lower * 1e3, 0.01);
        assert_mv(small_lower.lower_right, upper * 1e3, 0.01);
        assert_mv(small_lower.snm(), upper * 1e3, 0.01);
    }

    #[test]
    fn margins_just_past_the_limits() {
        // Read limit 90 mV with a weak A, hold limit 400 mV with a centred one
        let cases = [(0.05, 0.25, 89.5, 90.0), (0.05, 0.25, 90.5, 90.0), (0.3, 0.9, 399.5, 400.0), (0.3, 0.9, 400.5, 400.0)];
        for (a1, b1, target, limit) in cases {
            // B's knee is placed so that the upper-left square has side `target`
            let w1 = b1 - a1;
            let b2 = (VDD * b1 - target * 1e-3 * (VDD + w1)) / w1;
            let a2 = b2 - 0.4;
            let (upper, lower) = ramp_lobes(a1, b1, a2, b2);
            assert!(upper < lower);
            assert_mv(upper, target, 1e-6);

            let snm = lobes(&ramp(a1, b1, 1000), &ramp(a2, b2, 1000)).unwrap().snm();
            let printed: f64 = millivolts(snm).parse().unwrap();
            assert_eq!(snm * 1e3 >= limit, target >= limit, "{target} mV computed as {} mV", snm * 1e3);
            assert_eq!(printed >= limit, target >= limit, "{target} mV printed as {printed}");
        }
    }

    #[test]
    fn symmetric_cell_has_equal_lobes() {
        // Ramp 0.4 to 1.0 V: side 1.0 (1.8 - 0.6) / (1.8 + 0.6) = 0.5 V in each lobe
        let pwl = ramp(0.4, 1.0, 300);
        let lobes_pwl = lobes(&pwl, &pwl).unwrap();
        assert_mv(lobes_pwl.upper_left, 500.0, 0.01);
        assert_mv(lobes_pwl.lower_right, 500.0, 0.01);

        let curve = smooth(0.9, 10.0, 0.0, 2001);
        let lobes_smooth = lobes(&curve, &curve).unwrap();
        assert!(lobes_smooth.upper_left > 0.5);
        assert!((lobes_smooth.upper_left - lobes_smooth.lower_right).abs() < 1e-9);
    }

    // Independent check on smooth, unequal curves. Every corner on the near curve is tried
    // and the square is grown by bisection until its far corner leaves the lobe.
    #[test]
    fn agrees_with_a_corner_search() {
        let forward = smooth(0.8, 8.0, 0.0, 1500);
        let reverse = smooth(1.0, 5.0, 0.15, 700);
        let found = lobes(&forward, &reverse).unwrap();

        let interpolate = |sweep: &Sweep, v: f64| {
            let upper = sweep.swept.partition_point(|&s| s < v).clamp(1, sweep.swept.len() - 1);
            let (s0, s1) = (sweep.swept[upper - 1], sweep.swept[upper]);
            let (r0, r1) = (sweep.recorded[upper - 1], sweep.recorded[upper]);
            r0 + (r1 - r0) * (v - s0) / (s1 - s0)
        };
        let f = |q: f64| interpolate(&forward, q.min(VDD));
        let g = |qb: f64| interpolate(&reverse, qb.min(VDD));
        let largest = |fits: &dyn Fn(f64) -> bool| {
            if !fits(0.0) {
                return 0.0;
            }
            let (mut inside, mut outside) = (0.0, VDD);
            for _ in 0..60 {
                let side = 0.5 * (inside + outside);
                if fits(side) { inside = side } else { outside = side }
            }
            inside
        };

        let (mut upper_left, mut lower_right) = (0.0f64, 0.0f64);
        for step in 0..=18000 {
            let v = VDD * step as f64 / 18000.0;
            // Lower-left corner on B, upper-right corner under A
            let (q, qb) = (g(v), v);
            upper_left = upper_left.max(largest(&|side| qb + side <= f(q + side)));
            // Lower-left corner on A, upper-right corner left of B
            let (q, qb) = (v, f(v));
            lower_right = lower_right.max(largest(&|side| q + side <= g(qb + side)));
        }
        assert!((found.upper_left - upper_left).abs() < 1e-4, "{found:?} against {upper_left}");
        assert!((found.lower_right - lower_right).abs() < 1e-4, "{found:?} against {lower_right}");
        assert!((found.upper_left - found.lower_right).abs() > 0.01, "{found:?}");
    }

    #[test]
    fn five_crossings_take_the_outer_eyes() {
        // Read curves of the extracted tile at sf_cold, whose gain near the trip point is about
        // one, so the butterfly crosses five times. 317.4 mV is the largest square on each side
        // of the diagonal from an independent sampled search of the same files.
        let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/snm/sf_cold_read");
        let forward = read_sweep(&dir.join("read_fwd.dat")).unwrap();
        let reverse = read_sweep(&dir.join("read_rev.dat")).unwrap();
        let found = lobes(&forward, &reverse).unwrap();
        assert_mv(found.upper_left, 317.4, 0.3);
        assert_mv(found.lower_right, 317.4, 0.3);
    }

    #[test]
    fn monostable_cell_has_zero_margin() {
        // A low level of 1.0 V is above the other side's threshold, so one state is lost
        let strong = smooth(0.9, 10.0, 0.3, 300);
        let disturbed = smooth(0.9, 10.0, 1.0, 300);
        for (forward, reverse) in [(&strong, &disturbed), (&disturbed, &strong)] {
            let found = lobes(forward, reverse).unwrap();
            assert_eq!(found, Lobes { upper_left: 0.0, lower_right: 0.0 });
            assert_eq!(millivolts(found.snm()), "0.00");
        }
    }

    #[test]
    fn curves_that_never_cross_are_an_error() {
        let mut forward = ramp(0.4, 1.0, 100);
        forward.recorded.iter_mut().for_each(|v| *v = 0.5 * *v + 2.0);
        let error = lobes(&forward, &ramp(0.4, 1.0, 100)).unwrap_err();
        assert!(error.contains("never cross"), "{error}");
    }

    #[test]
    fn rounds_down_near_a_limit() {
        assert_eq!(millivolts(0.0899999), "89.99");
        assert_eq!(millivolts(0.09), "90.00");
        assert_eq!(millivolts(0.61234), "612.34");
    }

    // ------------------------------------------------------------------------
    // Files and command line
    // ------------------------------------------------------------------------

    fn table(lines: usize) -> String {
        (0..lines).map(|i| format!("{} {}\n", 0.1 * i as f64, 1.8 - 0.1 * i as f64)).collect()
    }

    #[test]
    fn parses_ngspice_wrdata() {
        let mut text = String::from(" v-sweep                  v(xdut.qb)               \n");
        for (q, qb) in [
            ("0.000000000000000e+00", "1.799999999999999e+00"),
            ("2.000000000000000e-01", "1.799999990123456e+00"),
            ("4.000000000000000e-01", "1.798765432109876e+00"),
            ("6.000000000000000e-01", "1.754321098765432e+00"),
            ("8.000000000000000e-01", "1.234567890123457e+00"),
            ("1.000000000000000e+00", "4.567890123456789e-01"),
            ("1.200000000000000e+00", "8.765432109876543e-02"),
            ("1.400000000000000e+00", "1.234567890123457e-02"),
            ("1.600000000000000e+00", "2.345678901234568e-03"),
            ("1.800000000000000e+00", "3.456789012345679e-04"),
        ] {
            text.push_str(&format!(" {q}  {qb}  \n"));
        }
        let sweep = parse_sweep("hold_fwd.dat", &text).unwrap();
        assert_eq!(sweep.swept.len(), 10);
        assert_eq!(sweep.swept[9], 1.8);
        assert_eq!(sweep.recorded[0], 1.799999999999999);
        assert_eq!(sweep.recorded[4], 1.234567890123457);

        // Plain notation, no header, extra columns ignored
        let plain: String = (0..10).map(|i| format!("{}  {}  7 x\n", 0.2 * i as f64, 1.8 - 0.2 * i as f64)).collect();
        let sweep = parse_sweep("read_rev.dat", &plain).unwrap();
        assert_eq!(sweep.recorded[3], 1.8 - 0.6000000000000001);
    }

    #[test]
    fn bad_tables_are_rejected() {
        let mut garbled = table(12);
        garbled.insert_str(0, "v-sweep v(q)\n0.05 abc\n");
        let mut falling = table(12);
        falling.push_str("0.5 0.7\n");
        let mut rising = table(12);
        rising.push_str("1.3 1.5\n");
        let mut infinite = table(12);
        infinite.push_str("1.3 inf\n");
        let mut one_column = table(12);
        one_column.push_str("1.3\n");
        let cases = [
            ("", "hold_fwd.dat: file is empty"),
            ("  \n\n", "hold_fwd.dat: file is empty"),
            (" v-sweep  v(xdut.qb)\n", "hold_fwd.dat: header line only"),
            (&garbled, "hold_fwd.dat:2: `abc` is not a number"),
            (&falling, "hold_fwd.dat:13: swept voltage 0.5 V does not rise above"),
            (&rising, "hold_fwd.dat:13: recorded voltage rises"),
            (&infinite, "hold_fwd.dat:13: `inf` is not a finite number"),
            (&one_column, "hold_fwd.dat:13: expected at least 2 columns, found 1"),
            (&table(9), "hold_fwd.dat: 9 points, at least 10 are needed"),
        ];
        for (text, expected) in cases {
            let error = parse_sweep("hold_fwd.dat", text).unwrap_err();
            assert!(error.starts_with(expected), "`{error}` should start with `{expected}`");
        }
    }

    // ------------------------------------------------------------------------
    // Shared table reader
    // ------------------------------------------------------------------------

    const PLAIN: Columns = Columns {
        width:      Width::Exactly(3),
        names:      Names::Optional,
        rising:     Some(Scale { quantity: "time", unit: "s" }),
        min_points: 3,
    };

    fn plain(text: &str) -> Result<Table, String> {
        parse_table("run.dat", text, &PLAIN, |_| Ok(()), |_, _| Ok(()))
    }

    #[test]
    fn reads_a_good_table() {
        let text = "\n time  v(a)  v(b)\n 0 1.8 0\n\n 1e-9 1.7e0 0.1\n 2e-9 -1.6 2E-1\n";
        let table = plain(text).unwrap();
        assert_eq!(table.header, Some(Header { line: 2, names: vec!["time".into(), "v(a)".into(), "v(b)".into()] }));
        assert_eq!(table.rows.iter().map(|row| row.line).collect::<Vec<_>>(), [3, 5, 6]);
        assert_eq!(table.rows[2].values, [2e-9, -1.6, 0.2]);
        assert_eq!(table.column(1), [1.8, 1.7, -1.6]);

        let bare = plain("0 1 2\n1 1 2\n2 1 2\n").unwrap();
        assert_eq!(bare.header, None);
        assert_eq!(bare.rows[0].line, 1);
    }

    #[test]
    fn table_faults_are_rejected() {
        let cases = [
            ("", "run.dat: file is empty"),
            (" \n\t\n", "run.dat: file is empty"),
            ("time v(a) v(b)\n", "run.dat: header line only, no data"),
            ("time v(a) v(b)\n0 1 2\n1 1,5 2\n", "run.dat:3: `1,5` is not a number"),
            ("0 1 2\n1 NaN 2\n", "run.dat:2: `NaN` is not a finite number"),
            ("0 1 2\n1 1 2\n-inf 1 2\n", "run.dat:3: `-inf` is not a finite number"),
            ("0 1 2\n2 1 2\n1 1 2\n", "run.dat:3: time 1 s does not rise above 2 s of line 2"),
            ("0 1 2\n0 1 2\n", "run.dat:2: time 0 s does not rise above 0 s of line 1"),
            ("0 1 2\n1 1\n", "run.dat:2: expected 3 columns, found 2"),
            ("0 1 2\n1 1 2 3\n", "run.dat:2: expected 3 columns, found 4"),
            ("t a b\n0 1 2\n1 1 2\n", "run.dat: 2 points, at least 3 are needed"),
        ];
        for (text, expected) in cases {
            let error = plain(text).unwrap_err();
            assert_eq!(error, expected);
        }
    }

    #[test]
    fn layout_options() {
        // Extra fields past a minimum width are not read, and a falling first column is allowed
        let loose = Columns { width: Width::AtLeast(2), names: Names::Optional, rising: None, min_points: 2 };
        let table = parse_table("run.dat", "3 1 x\n2 1 x y\n", &loose, |_| Ok(()), |_, _| Ok(())).unwrap();
        assert_eq!(table.column(0), [3.0, 2.0]);
        let error = parse_table("run.dat", "3 1\n2\n", &loose, |_| Ok(()), |_, _| Ok(())).unwrap_err();
        assert_eq!(error, "run.dat:2: expected at least 2 columns, found 1");

        // A required header is the first line, numbers or not
        let named = Columns { names: Names::Required, ..loose };
        let table = parse_table("run.dat", "1 2\n3 4\n5 6\n", &named, |_| Ok(()), |_, _| Ok(())).unwrap();
        assert_eq!(table.header.unwrap().names, ["1", "2"]);
        assert_eq!(table.rows.len(), 2);
    }

    #[test]
    fn caller_checks_run_in_file_order() {
        let refuse_header = |header: &Header| Err(format!("header on line {}", header.line));
        let error = parse_table("run.dat", "a b c\n", &PLAIN, refuse_header, |_, _| Ok(())).unwrap_err();
        assert_eq!(error, "header on line 1");

        // The second data line fails its own check before the garbled third is read
        let text = "0 1 2\n1 5 2\n2 x 2\n";
        let mut seen = Vec::new();
        let error = parse_table("run.dat", text, &PLAIN, |_| Ok(()), |row, previous| {
            seen.push((row.line, previous.map(|row| row.line)));
            match previous {
                Some(previous) if row.values[1] > previous.values[1] => Err(format!("line {} rises", row.line)),
                _ => Ok(()),
            }
        })
        .unwrap_err();
        assert_eq!(error, "line 2 rises");
        assert_eq!(seen, [(1, None), (2, Some(1))]);
    }

    #[test]
    fn missing_inputs_are_rejected() {
        let error = read_sweep(Path::new("/nonexistent/sirlay/hold_fwd.dat")).unwrap_err();
        assert!(error.starts_with("/nonexistent/sirlay/hold_fwd.dat: "), "{error}");

        let error = snm_report(&[], None).unwrap_err();
        assert!(error.contains("SIGNOFF_DIR") && error.contains("--dir"), "{error}");
    }

    #[test]
    fn header_names_in_order() {
        let header = Header { line: 1, names: vec!["time".to_string(), "V(WL)".to_string()] };
        expect_names("f.dat", &header, &["time", "v(wl)"]).unwrap();
        let error = expect_names("f.dat", &header, &["v(wl)", "time"]).unwrap_err();
        assert_eq!(error, "f.dat:1: expected the header `v(wl) time`, found `time V(WL)`");
        assert!(expect_names("f.dat", &header, &["time"]).is_err());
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
