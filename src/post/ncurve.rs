// ============================================================================
// post/ncurve.rs -- N-curve noise and write margins
// ============================================================================

use crate::post::report::{bench_dir, millivolts, print_report};
use crate::post::table::{parse_table, read_table, Columns, Header, Names, Scale, Width};
use std::ffi::OsString;
use std::path::Path;

const USAGE: &str = "usage: sirlay ncurve [--dir DIR] [--points]   (default DIR: $SIGNOFF_DIR)";

const MIN_POINTS: usize = 10;

/// Largest gap allowed between the end points of the q and qb sweeps.
const RANGE_MATCH: f64 = 1e-3;

/// Name of the current column that the deck writes after the sweep.
const CURRENT_COLUMN: &str = "i_in";

const CURVE: Columns = Columns {
    width:      Width::AtLeast(2),
    names:      Names::Optional,
    rising:     Some(Scale { quantity: "voltage", unit: "V" }),
    min_points: MIN_POINTS,
};

// ----------------------------------------------------------------------------
// Curve files
// ----------------------------------------------------------------------------

/// One N-curve: the held node voltage in volts and the current that the source drives
/// into that node in amperes (positive into the node).
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Curve {
    pub voltage: Vec<f64>,
    pub current: Vec<f64>,
}

pub fn read_curve(path: &Path) -> Result<Curve, String> {
    read_table(path, parse_curve)
}

/// Parses a table whose current rises and falls, which butterfly::parse_sweep would reject.
pub fn parse_curve(name: &str, text: &str) -> Result<Curve, String> {
    let check_header = |header: &Header| match header.names.get(1) {
        Some(column) if column == CURRENT_COLUMN => Ok(()),
        Some(column) => Err(format!(
            "{name}:{}: second column is `{column}`, expected `{CURRENT_COLUMN}`",
            header.line
        )),
        None => Err(format!(
            "{name}:{}: header names one column, expected `{CURRENT_COLUMN}` second",
            header.line
        )),
    };
    let table = parse_table(name, text, &CURVE, check_header, |_, _| Ok(()))?;
    Ok(Curve { voltage: table.column(0), current: table.column(1) })
}

// ----------------------------------------------------------------------------
// Margins of one curve
// ----------------------------------------------------------------------------

/// Zero crossings and peaks of one N-curve, in volts and amperes.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Margins {
    /// Stable point, held node low
    pub a: f64,
    /// Trip point next to A, and trip point next to C (the same point on a three-crossing curve)
    pub b: f64,
    pub b_write: f64,
    /// Stable point, held node high
    pub c: f64,
    /// Largest current into the node between A and B, and where it flows
    pub sinm: f64,
    pub sinm_at: f64,
    /// Largest current out of the node between B and C (as a magnitude), and where it flows
    pub wti: f64,
    pub wti_at: f64,
}

impl Margins {
    pub fn figures(&self) -> Figures {
        Figures { svnm: self.b - self.a, sinm: self.sinm, wtv: self.c - self.b_write, wti: self.wti }
    }
}

/// The four N-curve figures in volts and amperes.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Figures {
    pub svnm: f64,
    pub sinm: f64,
    pub wtv: f64,
    pub wti: f64,
}

impl Figures {
    /// Worse value of each figure from two curves. The noise margins take the smaller value.
    /// A larger write-trip voltage or current means the node must be pulled further or
    /// harder to write, so the write figures take the larger value.
    pub fn worse(&self, other: &Figures) -> Figures {
        Figures {
            svnm: self.svnm.min(other.svnm),
            sinm: self.sinm.min(other.sinm),
            wtv: self.wtv.max(other.wtv),
            wti: self.wti.max(other.wti),
        }
    }
}

/// Currents within this many amperes of zero count as zero. Near VDD only leakage flows into
/// the held node, a few pA at the cold corners and resolved by ngspice in steps of 2^-38 A
/// (3.6 pA), while the curve rises about 0.1 uA per mV there, so C moves by under 1 uV.
pub const FLOOR: f64 = 1e-10;

/// A change of sign of the current between samples `below` and `above`.
struct Crossing {
    voltage: f64,
    below: usize,
    above: usize,
    rising: bool,
}

/// Sign changes between neighbouring samples outside the floor. Samples inside it between
/// them place the crossing in their middle, and with the same sign on both sides are a touch.
/// A positive run that starts inside the floor at the bottom of the sweep, or a negative run
/// that ends inside it at the top, has its stable point on that rail and counts as a crossing.
fn crossings(curve: &Curve) -> Vec<Crossing> {
    let (v, i) = (&curve.voltage, &curve.current);
    let count = i.len();
    let outside: Vec<usize> = (0..count).filter(|&k| i[k].abs() > FLOOR).collect();
    let (Some(&first), Some(&last)) = (outside.first(), outside.last()) else {
        return Vec::new();
    };

    let mut found = Vec::new();
    if first > 0 && i[first] > 0.0 {
        found.push(Crossing { voltage: 0.5 * (v[0] + v[first - 1]), below: 0, above: first, rising: true });
    }
    for pair in outside.windows(2) {
        let (below, above) = (pair[0], pair[1]);
        let rising = i[above] > 0.0;
        if (i[below] > 0.0) == rising {
            continue;
        }
        let voltage = if above == below + 1 {
            v[below] - i[below] * (v[above] - v[below]) / (i[above] - i[below])
        } else {
            0.5 * (v[below + 1] + v[above - 1])
        };
        found.push(Crossing { voltage, below, above, rising });
    }
    if last + 1 < count && i[last] < 0.0 {
        found.push(Crossing { voltage: 0.5 * (v[last + 1] + v[count - 1]), below: last, above: count - 1, rising: true });
    }
    found
}

/// Extreme sample of the current over `range` (largest when `highest`, else smallest),
/// moved to the vertex of the parabola through it and its two neighbours.
fn peak(curve: &Curve, range: std::ops::RangeInclusive<usize>, highest: bool) -> (f64, f64) {
    let (v, i) = (&curve.voltage, &curve.current);
    let sense = if highest { 1.0 } else { -1.0 };
    let k = range.max_by(|&x, &y| (sense * i[x]).total_cmp(&(sense * i[y]))).unwrap();
    if k == 0 || k + 1 == v.len() {
        return (v[k], i[k]);
    }

    let (d0, d2) = (v[k - 1] - v[k], v[k + 1] - v[k]);
    let (e0, e2) = (i[k - 1] - i[k], i[k + 1] - i[k]);
    let curvature = (e0 / d0 - e2 / d2) / (d0 - d2);
    let slope = e0 / d0 - curvature * d0;
    if sense * curvature >= 0.0 {
        return (v[k], i[k]);
    }
    let offset = (-slope / (2.0 * curvature)).clamp(d0, d2);
    (v[k] + offset, i[k] + slope * offset + curvature * offset * offset)
}

fn voltages<'a>(crossings: impl Iterator<Item = &'a Crossing>) -> String {
    crossings.map(|c| format!("{:.4}", c.voltage)).collect::<Vec<_>>().join(", ")
}

/// Crossings A, B, C and the two current peaks of an N-curve.
///
/// The current is negative below A, positive from A to B, negative from B to C and positive
/// above C. A read curve whose gain is about one near its trip point (sf_cold) crosses five
/// times, with a third stable point in the middle. Each stored state is then guarded by the
/// trip point next to it, so the outer crossings give the margins, as for the butterfly.
/// An even count of crossings and a monostable read are errors.
pub fn margins(curve: &Curve, node: &str) -> Result<Margins, String> {
    let found = crossings(curve);
    let Some(first) = found.first() else {
        return Err(format!("the current never changes sign, so {node} has no stable point"));
    };
    if !first.rising {
        return Err(format!(
            "the current falls through zero at {:.4} V, where A should rise, so its sense is reversed",
            first.voltage
        ));
    }

    match found.len() {
        3 => {}
        1 => {
            let middle = 0.5 * (curve.voltage[0] + curve.voltage[curve.voltage.len() - 1]);
            let (kept, lost) = if first.voltage < middle { ("low", "high") } else { ("high", "low") };
            return Err(format!(
                "one zero crossing, at {:.4} V, so the cell is monostable in read: {node} {kept} is its \
                 only stable state and a stored {node} {lost} is lost, with no noise margin",
                first.voltage
            ));
        }
        count if count % 2 == 1 => {}
        count => {
            return Err(format!(
                "{count} zero crossings (at {} V), and an N-curve has an odd number of them",
                voltages(found.iter())
            ))
        }
    }

    let count = found.len();
    let (a, b, b_write, c) = (&found[0], &found[1], &found[count - 2], &found[count - 1]);
    let (sinm_at, sinm) = peak(curve, a.above..=b.below, true);
    let (wti_at, wti) = peak(curve, b_write.above..=c.below, false);
    Ok(Margins { a: a.voltage, b: b.voltage, b_write: b_write.voltage, c: c.voltage, sinm, sinm_at, wti: -wti, wti_at })
}

// ----------------------------------------------------------------------------
// sirlay ncurve
// ----------------------------------------------------------------------------

/// Entry point of `sirlay ncurve`.
pub fn main(args: &[String]) -> Result<(), String> {
    match args.split_last() {
        Some((last, rest)) if last == "--points" => print_report(rest, points),
        _ => print_report(args, report),
    }
}

/// Both curves of a run, q first, after checking that they span the same sweep.
fn curves(args: &[String], signoff_dir: Option<OsString>) -> Result<[(&'static str, Margins); 2], String> {
    let dir = bench_dir(args, signoff_dir, USAGE)?;

    let q_path = dir.join("ncurve_q.dat");
    let qb_path = dir.join("ncurve_qb.dat");
    let q_curve = read_curve(&q_path)?;
    let qb_curve = read_curve(&qb_path)?;

    let ends = |curve: &Curve| (curve.voltage[0], curve.voltage[curve.voltage.len() - 1]);
    let (q_start, q_stop) = ends(&q_curve);
    let (qb_start, qb_stop) = ends(&qb_curve);
    if (q_start - qb_start).abs() > RANGE_MATCH || (q_stop - qb_stop).abs() > RANGE_MATCH {
        return Err(format!(
            "{} sweeps {q_start} V to {q_stop} V but {} sweeps {qb_start} V to {qb_stop} V",
            q_path.display(),
            qb_path.display()
        ));
    }

    let q = margins(&q_curve, "q").map_err(|e| format!("{}: {e}", q_path.display()))?;
    let qb = margins(&qb_curve, "qb").map_err(|e| format!("{}: {e}", qb_path.display()))?;
    Ok([("q", q), ("qb", qb)])
}

/// Every figure as printed, or the first problem found; nothing is printed on failure.
pub fn report(args: &[String], signoff_dir: Option<OsString>) -> Result<String, String> {
    let [(_, q), (_, qb)] = curves(args, signoff_dir)?;
    let (q, qb) = (q.figures(), qb.figures());
    let worse = q.worse(&qb);

    let mut text = String::new();
    for (suffix, figures) in [("", worse), ("_q", q), ("_qb", qb)] {
        text.push_str(&format!("svnm{suffix}_mv = {}\n", millivolts(figures.svnm)));
        text.push_str(&format!("sinm{suffix}_ua = {}\n", microamps(figures.sinm)));
        text.push_str(&format!("wtv{suffix}_mv = {}\n", millivolts(figures.wtv)));
        text.push_str(&format!("wti{suffix}_ua = {}\n", microamps(figures.wti)));
    }
    Ok(text)
}

/// Crossings and peaks of both curves, unrounded, for a check against operating points.
pub fn points(args: &[String], signoff_dir: Option<OsString>) -> Result<String, String> {
    let mut text = String::new();
    for (node, m) in curves(args, signoff_dir)? {
        for (name, volts) in [("a", m.a), ("b", m.b), ("b_write", m.b_write), ("c", m.c)] {
            text.push_str(&format!("{name}_{node}_v = {volts:.10}\n"));
        }
        text.push_str(&format!("sinm_{node}_ua = {:.7}\n", m.sinm * 1e6));
        text.push_str(&format!("sinm_at_{node}_v = {:.10}\n", m.sinm_at));
        text.push_str(&format!("wti_{node}_ua = {:.7}\n", m.wti * 1e6));
        text.push_str(&format!("wti_at_{node}_v = {:.10}\n", m.wti_at));
    }
    Ok(text)
}

/// Rounds down to 0.01 uA, as the voltage margins are rounded down to 0.01 mV.
pub fn microamps(amperes: f64) -> String {
    millivolts(amperes * 1e3)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::fs;
    use std::path::PathBuf;

    const VDD: f64 = 1.8;
    const MICRO: f64 = 1e-6;

    /// i(v) = amplitude u (u - 5) (u - 8) with u = (v - offset) / scale, sampled from `start`
    /// to VDD in steps of `step`.
    fn cubic(offset: f64, scale: f64, amplitude: f64, start: f64, step: f64) -> Curve {
        let count = ((VDD - start) / step + 1e-9).floor() as usize + 1;
        let voltage: Vec<f64> = (0..count).map(|k| start + step * k as f64).collect();
        let current = voltage
            .iter()
            .map(|&v| {
                let u = (v - offset) / scale;
                amplitude * u * (u - 5.0) * (u - 8.0)
            })
            .collect();
        Curve { voltage, current }
    }

    fn sampled(voltages: impl Iterator<Item = f64>, current: impl Fn(f64) -> f64) -> Curve {
        let voltage: Vec<f64> = voltages.collect();
        let current = voltage.iter().map(|&v| current(v)).collect();
        Curve { voltage, current }
    }

    fn grid() -> impl Iterator<Item = f64> {
        (0..=1800).map(|k| 0.001 * k as f64)
    }

    fn assert_near(found: f64, expected: f64, tolerance: f64, what: &str) {
        assert!((found - expected).abs() < tolerance, "{what}: {found}, expected {expected}");
    }

    fn assert_error(result: Result<Margins, String>, parts: &[&str]) {
        let error = result.unwrap_err();
        for part in parts {
            assert!(error.contains(part), "`{error}` should contain `{part}`");
        }
    }

    // ------------------------------------------------------------------------
    // Crossings and peaks
    // ------------------------------------------------------------------------

    // i(v) = I0 u (u - 5) (u - 8) with u = (v - 0.2) / 0.15 and I0 = 1 uA.
    // The zeros u = 0, 5, 8 give A = 0.2 V, B = 0.95 V, C = 1.4 V. The current is negative
    // below A and positive above C, as on the bench.
    //   di/du = I0 (3u^2 - 26u + 40) = I0 (3u - 20) (u - 2)
    //   u = 2      v = 0.5 V   i = 2 (-3) (-6) I0            = +36 uA
    //   u = 20/3   v = 1.2 V   i = (20/3) (5/3) (-4/3) I0    = -400/27 uA = -14.8148 uA
    // SVNM = 750 mV, SINM = 36 uA, WTV = 450 mV, WTI = 14.8148 uA.
    #[test]
    fn hand_built_cubic() {
        for (start, step) in [(0.0, 0.001), (0.0004, 0.0013), (0.0, 0.005)] {
            let found = margins(&cubic(0.2, 0.15, MICRO, start, step), "q").unwrap();
            let what = format!("step {step} V");
            assert_near(found.a, 0.2, 1e-4, &what);
            assert_near(found.b, 0.95, 1e-4, &what);
            assert_near(found.c, 1.4, 1e-4, &what);
            assert_near(found.sinm / MICRO, 36.0, 0.01, &what);
            assert_near(found.sinm_at, 0.5, 1e-3, &what);
            assert_near(found.wti / MICRO, 400.0 / 27.0, 0.01, &what);
            assert_near(found.wti_at, 1.2, 1e-3, &what);

            let figures = found.figures();
            assert_near(figures.svnm, 0.75, 1e-4, &what);
            assert_near(figures.wtv, 0.45, 1e-4, &what);
        }
    }

    #[test]
    fn peak_refinement_beats_the_samples() {
        // On a 20 mV grid the samples 10 mV either side of the peak miss it by 0.03 uA
        let curve = cubic(0.2, 0.15, MICRO, 0.01, 0.02);
        let sampled_peak = (0..curve.voltage.len())
            .filter(|&k| curve.voltage[k] < 0.95)
            .map(|k| curve.current[k])
            .fold(f64::MIN, f64::max);
        assert!(36.0 - sampled_peak / MICRO > 0.02, "{sampled_peak}");
        assert_near(margins(&curve, "q").unwrap().sinm / MICRO, 36.0, 0.01, "sinm");
    }

    #[test]
    fn worse_side_in_both_orders() {
        // Second cubic: u = (v - 0.25) / 0.14, I0 = 1.2 uA, so A = 0.25 V, B = 0.95 V,
        // C = 1.37 V, SVNM = 700 mV, WTV = 420 mV, SINM = 43.2 uA, WTI = 17.7778 uA.
        let first = margins(&cubic(0.2, 0.15, MICRO, 0.0, 0.001), "q").unwrap().figures();
        let second = margins(&cubic(0.25, 0.14, 1.2 * MICRO, 0.0, 0.001), "qb").unwrap().figures();
        assert_near(second.svnm, 0.70, 1e-4, "svnm");
        assert_near(second.wtv, 0.42, 1e-4, "wtv");
        assert_near(second.sinm / MICRO, 43.2, 0.01, "sinm");
        assert_near(second.wti / MICRO, 160.0 / 9.0, 0.01, "wti");

        for worse in [first.worse(&second), second.worse(&first)] {
            assert_eq!(worse.svnm, second.svnm);
            assert_eq!(worse.wtv, first.wtv);
            assert_eq!(worse.sinm, first.sinm);
            assert_eq!(worse.wti, second.wti);
        }
    }

    #[test]
    fn stable_point_on_the_top_rail() {
        // u = (v - 0.2) / 0.2 puts C on the last sample, 1.8 V. The solver leaves a few pA
        // of either sign there, so the end sample is set just inside and just outside the floor.
        for (end, three) in [(0.0, true), (3.6e-12, true), (-3.6e-12, true), (-0.9e-10, true), (-1.1e-10, false)] {
            let mut curve = cubic(0.2, 0.2, MICRO, 0.0, 0.001);
            *curve.current.last_mut().unwrap() = end;
            let result = margins(&curve, "q");
            if three {
                let found = result.unwrap();
                assert_near(found.c, VDD, 1e-9, &format!("end current {end} A"));
                assert_near(found.figures().wtv, 0.6, 1e-4, &format!("end current {end} A"));
            } else {
                assert_error(result, &["2 zero crossings", "odd number"]);
            }
        }

        // Just outside the floor on the positive side the crossing is interpolated
        let mut curve = cubic(0.2, 0.2, MICRO, 0.0, 0.001);
        *curve.current.last_mut().unwrap() = 1.1e-10;
        let c = margins(&curve, "q").unwrap().c;
        assert!(c < VDD && c > VDD - 1e-5, "{c}");
    }

    #[test]
    fn stable_point_on_the_bottom_rail() {
        // u = v / 0.2: A sits on the first sample, at 0 V, with B = 1.0 V and C = 1.6 V
        let found = margins(&cubic(0.0, 0.2, MICRO, 0.0, 0.001), "q").unwrap();
        assert_eq!(found.a, 0.0);
        assert_near(found.b, 1.0, 1e-4, "b");
        assert_near(found.c, 1.6, 1e-4, "c");
    }

    #[test]
    fn zeros_between_samples_of_opposite_sign() {
        // Exact zeros from 0.299 V to 0.301 V place A at 0.3 V, and a zero at 0.7 V between
        // two positive samples is a touch, not a crossing
        let curve = sampled(grid(), |v| {
            if (0.2985..0.3015).contains(&v) || (0.6995..0.7005).contains(&v) {
                0.0
            } else {
                MICRO * (v - 0.3) * (v - 1.0) * (v - 1.5)
            }
        });
        let found = margins(&curve, "q").unwrap();
        assert_near(found.a, 0.3, 1e-9, "a");
        assert_near(found.b, 1.0, 1e-4, "b");
        assert_near(found.c, 1.5, 1e-4, "c");
    }

    #[test]
    fn monostable_read_is_an_error() {
        // One rising crossing: the only stable state, on one side of mid-rail
        let high = sampled(grid(), |v| 100.0 * MICRO * (v - 1.5));
        assert_error(
            margins(&high, "q"),
            &["one zero crossing, at 1.5000 V", "monostable", "q high is its only stable state", "q low is lost"],
        );
        let low = sampled(grid(), |v| 100.0 * MICRO * (v - 0.3));
        assert_error(
            margins(&low, "qb"),
            &["at 0.3000 V", "qb low is its only stable state", "qb high is lost"],
        );
    }

    #[test]
    fn reversed_sense_is_an_error() {
        let mut curve = cubic(0.2, 0.15, MICRO, 0.0, 0.001);
        curve.current.iter_mut().for_each(|i| *i = -*i);
        assert_error(margins(&curve, "q"), &["falls through zero at 0.2000 V", "sense is reversed"]);
    }

    #[test]
    fn other_crossing_counts_are_errors() {
        let never = sampled(grid(), |v| -MICRO * (1.0 + v));
        assert_error(margins(&never, "q"), &["never changes sign"]);

        let mut two = cubic(0.2, 0.15, MICRO, 0.0, 0.001);
        two.voltage.truncate(1300);
        two.current.truncate(1300);
        assert_error(margins(&two, "q"), &["2 zero crossings (at 0.2000, 0.9500 V)", "odd number"]);

        let quintic = sampled(grid(), |v| 1e3 * MICRO * (v - 0.2) * (v - 0.7) * (v - 0.9) * (v - 1.1) * (v - 1.6));
        let outer = margins(&quintic, "q").unwrap();
        assert_near(outer.figures().svnm, 0.5, 1e-4, "svnm from A to the first trip point");
        assert_near(outer.figures().wtv, 0.5, 1e-4, "wtv from the last trip point to C");

        let mut four = quintic.clone();
        four.voltage.truncate(1500);
        four.current.truncate(1500);
        assert_error(margins(&four, "q"), &["4 zero crossings", "odd number"]);
    }

    // ------------------------------------------------------------------------
    // Bench runs of the extracted tile
    // ------------------------------------------------------------------------

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/ncurve").join(name)
    }

    // The crossings and peak currents are the operating points of benches/ncurve_op.sh on the
    // same run (intact extracted tile in read at tt, node sets on the low, middle and high
    // states, the node held through 1 mOhm at the peak voltages below). The current 1 mV to
    // either side of each of those voltages is smaller, by 9.1 nA and 0.19 nA.
    #[test]
    fn tt_run_against_operating_points() {
        for node in ["q", "qb"] {
            let curve = read_curve(&case("tt").join(format!("ncurve_{node}.dat"))).unwrap();
            let found = margins(&curve, node).unwrap();
            assert_near(found.a, 0.2142085688, 1e-5, "a");
            assert_near(found.b, 0.8342982106, 1e-5, "b");
            assert_near(found.c, 1.7999984517, 1e-5, "c");
            assert_near(found.sinm_at, 0.6235403721, 1e-4, "sinm_at");
            assert_near(found.sinm / MICRO, 513.1355683, 0.01, "sinm");
            assert_near(found.wti_at, 1.3239028181, 1e-4, "wti_at");
            assert_near(found.wti / MICRO, 27.4418533, 0.01, "wti");
        }

        let printed = report(&["--dir".to_string(), case("tt").display().to_string()], None).unwrap();
        assert!(
            printed.starts_with("svnm_mv = 620.09\nsinm_ua = 513.13\nwtv_mv = 965.69\nwti_ua = 27.44\n"),
            "{printed}"
        );
    }

    #[test]
    fn sf_cold_run_takes_the_outer_crossings() {
        // Crossings of this run: 0.2013, 0.7698, 0.8299, 0.8895 and 1.8000 V.
        let curve = read_curve(&case("sf_cold").join("ncurve_q.dat")).unwrap();
        let found = margins(&curve, "q").unwrap();
        assert_near(found.a, 0.2013, 1e-4, "A");
        assert_near(found.b, 0.7698, 1e-4, "B next to A");
        assert_near(found.b_write, 0.8895, 1e-4, "B next to C");
        assert_near(found.c, 1.8, 1e-4, "C");
        assert!(report(&["--dir".to_string(), case("sf_cold").display().to_string()], None).is_ok());
    }

    // ------------------------------------------------------------------------
    // Files and command line
    // ------------------------------------------------------------------------

    fn table(curve: &Curve) -> String {
        let mut text = String::from(" v-sweep           i_in              v(xdut.qb)\n");
        for (v, i) in curve.voltage.iter().zip(&curve.current) {
            text.push_str(&format!(" {v:.10e} {i:.10e}  9.0000000000e-01\n"));
        }
        text
    }

    fn bench(name: &str, q: &Curve, qb: &Curve) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("sirlay-ncurve-{}-{name}", std::process::id()));
        fs::create_dir_all(&dir).unwrap();
        fs::write(dir.join("ncurve_q.dat"), table(q)).unwrap();
        fs::write(dir.join("ncurve_qb.dat"), table(qb)).unwrap();
        dir
    }

    fn report_in(dir: &Path) -> Result<String, String> {
        report(&["--dir".to_string(), dir.display().to_string()], None)
    }

    fn line<'a>(text: &'a str, name: &str) -> &'a str {
        text.lines().find(|line| line.starts_with(&format!("{name} = "))).unwrap().split(" = ").nth(1).unwrap()
    }

    #[test]
    fn report_takes_the_worse_side_in_both_orders() {
        let wide = cubic(0.2, 0.15, MICRO, 0.0, 0.001);
        let narrow = cubic(0.25, 0.14, 1.2 * MICRO, 0.0, 0.001);
        for (name, q, qb, svnm_side, sinm_side) in
            [("wide_q", &wide, &narrow, "qb", "q"), ("narrow_q", &narrow, &wide, "q", "qb")]
        {
            let printed = report_in(&bench(name, q, qb)).unwrap();
            assert_eq!(printed.lines().count(), 12, "{printed}");
            assert_eq!(line(&printed, "svnm_mv"), line(&printed, &format!("svnm_{svnm_side}_mv")));
            assert_eq!(line(&printed, "wtv_mv"), line(&printed, &format!("wtv_{sinm_side}_mv")));
            assert_eq!(line(&printed, "sinm_ua"), line(&printed, &format!("sinm_{sinm_side}_ua")));
            assert_eq!(line(&printed, "wti_ua"), line(&printed, &format!("wti_{svnm_side}_ua")));
            assert_eq!(line(&printed, "svnm_mv"), "700.00");
            assert_eq!(line(&printed, "sinm_ua"), "36.00");
            assert_eq!(line(&printed, "wtv_mv"), "450.00");
            assert_eq!(line(&printed, "wti_ua"), "17.77");
        }
    }

    #[test]
    fn points_are_unrounded_for_both_curves() {
        let wide = cubic(0.2, 0.15, MICRO, 0.0, 0.001);
        let narrow = cubic(0.25, 0.14, 1.2 * MICRO, 0.0, 0.001);
        let dir = bench("points", &wide, &narrow);
        let printed = points(&["--dir".to_string(), dir.display().to_string()], None).unwrap();
        assert_eq!(printed.lines().count(), 16, "{printed}");

        let value = |name: &str| line(&printed, name).parse::<f64>().unwrap();
        // the files hold ten digits, so the figures are those of the curves as read back
        let q = margins(&read_curve(&dir.join("ncurve_q.dat")).unwrap(), "q").unwrap();
        let qb = margins(&read_curve(&dir.join("ncurve_qb.dat")).unwrap(), "qb").unwrap();
        assert_near(value("a_q_v"), q.a, 1e-10, "a_q_v");
        assert_near(value("sinm_q_ua"), q.sinm / MICRO, 1e-7, "sinm_q_ua");
        assert_near(value("wti_at_q_v"), q.wti_at, 1e-10, "wti_at_q_v");
        assert_near(value("c_qb_v"), qb.c, 1e-10, "c_qb_v");
        assert_eq!(line(&printed, "b_q_v"), line(&printed, "b_write_q_v"));

        assert!(report_in(&dir).unwrap().starts_with("svnm_mv = 700.00\n"));
    }

    #[test]
    fn parses_ngspice_wrdata() {
        let text = " v-sweep           i_in              v(xdut.qb)       \n".to_string()
            + &(0..12)
                .map(|k| format!(" {:.10e} {:.10e}  1.7999999454e+00 \n", 0.1 * k as f64, -4.75e-4 + 1e-4 * k as f64))
                .collect::<String>();
        let curve = parse_curve("ncurve_q.dat", &text).unwrap();
        assert_eq!(curve.voltage.len(), 12);
        assert_eq!(curve.current[0], -4.75e-4);
        assert_eq!(curve.voltage[11], 1.1);

        let plain: String = (0..10).map(|k| format!("{} {}\n", 0.2 * k as f64, 1e-6 * k as f64)).collect();
        assert_eq!(parse_curve("ncurve_q.dat", &plain).unwrap().current[3], 3e-6);
    }

    #[test]
    fn bad_tables_are_rejected() {
        let rows = |count: usize| -> String { (0..count).map(|k| format!("{} 1e-6\n", 0.1 * k as f64)).collect() };
        let garbled = format!("v-sweep i_in\n0.0 abc\n{}", rows(12));
        let falling = format!("{}0.5 1e-6\n", rows(12));
        let infinite = format!("{}1.3 nan\n", rows(12));
        let one_column = format!("{}1.3\n", rows(12));
        let wrong_header = format!(" v-sweep  v(xdut.qb)  i_in\n{}", rows(12));
        let short_header = format!(" v-sweep\n{}", rows(12));
        let cases = [
            ("", "ncurve_q.dat: file is empty"),
            (" \n\n", "ncurve_q.dat: file is empty"),
            (" v-sweep  i_in  v(xdut.qb)\n", "ncurve_q.dat: header line only"),
            (&garbled, "ncurve_q.dat:2: `abc` is not a number"),
            (&falling, "ncurve_q.dat:13: voltage 0.5 V does not rise above"),
            (&infinite, "ncurve_q.dat:13: `nan` is not a finite number"),
            (&one_column, "ncurve_q.dat:13: expected at least 2 columns, found 1"),
            (&wrong_header, "ncurve_q.dat:1: second column is `v(xdut.qb)`, expected `i_in`"),
            (&short_header, "ncurve_q.dat:1: header names one column"),
            (&rows(9), "ncurve_q.dat: 9 points, at least 10 are needed"),
        ];
        for (text, expected) in cases {
            let error = parse_curve("ncurve_q.dat", text).unwrap_err();
            assert!(error.starts_with(expected), "`{error}` should start with `{expected}`");
        }
    }

    #[test]
    fn missing_and_garbled_inputs_are_rejected() {
        let curve = cubic(0.2, 0.15, MICRO, 0.0, 0.001);

        let error = report(&[], None).unwrap_err();
        assert!(error.contains("SIGNOFF_DIR") && error.contains("--dir"), "{error}");
        let error = report(&[], Some(OsString::new())).unwrap_err();
        assert!(error.contains("SIGNOFF_DIR"), "{error}");
        let error = report(&["--out".to_string()], None).unwrap_err();
        assert!(error.starts_with("usage:"), "{error}");
        let error = report_in(Path::new("/nonexistent/sirlay")).unwrap_err();
        assert!(error.contains("/nonexistent/sirlay: no such directory"), "{error}");

        let dir = bench("missing", &curve, &curve);
        fs::remove_file(dir.join("ncurve_qb.dat")).unwrap();
        let error = report_in(&dir).unwrap_err();
        assert!(error.starts_with(&format!("{}: ", dir.join("ncurve_qb.dat").display())), "{error}");

        let dir = bench("garbled", &curve, &curve);
        let mut text = fs::read_to_string(dir.join("ncurve_q.dat")).unwrap();
        text.replace_range(text.find("\n 5.0").unwrap() + 1.., " 5.0000000000e-3 -4.7e-");
        fs::write(dir.join("ncurve_q.dat"), text).unwrap();
        let error = report_in(&dir).unwrap_err();
        assert!(error.contains("ncurve_q.dat:7: `-4.7e-` is not a number"), "{error}");

        // The SIGNOFF_DIR route reads the same files
        let dir = bench("env", &curve, &curve);
        let printed = report(&[], Some(dir.clone().into_os_string())).unwrap();
        assert_eq!(printed, report_in(&dir).unwrap());
    }

    #[test]
    fn sweeps_of_unequal_range_are_rejected() {
        // The q sweep ends at 1.8 V and the qb sweep 0.9 mV or 1.1 mV short of it
        let full = cubic(0.2, 0.15, MICRO, 0.0, 0.001);
        let mut near = full.clone();
        *near.voltage.last_mut().unwrap() = 1.7991;
        let mut short = full.clone();
        short.voltage.truncate(1800);
        short.current.truncate(1800);
        *short.voltage.last_mut().unwrap() = 1.7989;

        assert!(report_in(&bench("near", &full, &near)).is_ok());
        for (name, q, qb) in [("short_qb", &full, &short), ("short_q", &short, &full)] {
            let error = report_in(&bench(name, q, qb)).unwrap_err();
            assert!(error.contains("sweeps 0 V to 1.8 V") && error.contains("sweeps 0 V to 1.7989 V"), "{error}");
        }
    }

    #[test]
    fn rounds_currents_down() {
        assert_eq!(microamps(27.501416e-6), "27.50");
        assert_eq!(microamps(9.99999e-6), "9.99");
        assert_eq!(microamps(478.79e-6), "478.79");
    }
}
