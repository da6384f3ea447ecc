// ============================================================================
// post/butterfly.rs -- sweep files and the largest squares of a butterfly
// ============================================================================

use crate::post::table::{parse_table, read_table, Columns, Names, Scale, Width};
use std::path::Path;

const MIN_POINTS: usize = 10;

/// Curve separations at or below this many volts count as touching.
const TOUCH: f64 = 1e-6;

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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::post::report::millivolts;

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
        // one, so the butterfly crosses five times. 315.4 mV is the largest square on each side
        // of the diagonal from an independent sampled search of the same files.
        let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/snm/sf_cold_read");
        let forward = read_sweep(&dir.join("read_fwd.dat")).unwrap();
        let reverse = read_sweep(&dir.join("read_rev.dat")).unwrap();
        let found = lobes(&forward, &reverse).unwrap();
        assert_mv(found.upper_left, 315.4, 0.3);
        assert_mv(found.lower_right, 315.4, 0.3);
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

}
