#!/usr/bin/env bash
# ============================================================================
# sense_offset_crosscheck.sh -- offset search against a fixed-step sweep
# ============================================================================
set -euo pipefail

cd "$(dirname "$0")/.."

out=${1:-build/signoff/sense_offset_crosscheck}
samples=2
seed=11

# fail, is_number and one_value
source benches/lib.sh

# ============================================================================
# Runs
# ============================================================================
# signoff sim takes no single sample, so two are run. Seed 11 draws two at
# -6.4 and -8.0 mV, six or more sweep steps from zero and more than one from
# each other, so a swapped sign, a factor of 2 or swapped samples would show.
sim_status=0
sim_out=$(signoff sim signoff/sram.toml sense_offset sense_offset_sweep --corner tt \
    --samples "$samples" --seed "$seed" -j 2 --out "$out" 2>&1) || sim_status=$?
echo "$sim_out"
[[ $sim_status -eq 0 ]] || fail "signoff sim exited with $sim_status"

runs=$(cd "$out/spec/sense_offset" 2>/dev/null && ls -d tt_sample_* 2>/dev/null || true)
[[ $(wc -w <<<"$runs") -eq $samples ]] \
    || fail "$out/spec/sense_offset holds $(wc -w <<<"$runs") sample runs, not $samples"

# circuit DIR -- the lines of a run's deck from the seed up to .control
circuit() {
    awk 'tolower($1) == ".control" { exit } /^\.option seed=/ { keep = 1 } keep' "$1/run.sp"
}

# netlist DIR -- the run's cells without comments, which name the bench
netlist() {
    grep -v '^\*' "$1/cells.spice"
}

# ============================================================================
# Comparison
# ============================================================================
echo
echo "sense amplifier offset at tt, extracted (mV)"
printf '  %-7s  %10s  %10s  %10s  %6s  %10s  %s\n' \
    sample search sweep difference flips step result
failures=0
for run in $runs; do
    sample=${run#tt_sample_}
    search=$out/spec/sense_offset/$run
    sweep=$out/spec/sense_offset_sweep/$run
    for file in "$search/run.sp" "$search/cells.spice" "$search/post.log" \
                "$sweep/run.sp" "$sweep/cells.spice" "$sweep/run.log"; do
        [[ -f $file ]] || fail "$file is missing"
    done

    # Both runs must draw the same mismatch: one seed, one circuit, one netlist.
    seed_line=$(circuit "$search" | head -n 1)
    [[ $seed_line == ".option seed="* ]] || fail "$search/run.sp sets no seed"
    [[ $(circuit "$search") == "$(circuit "$sweep")" ]] \
        || fail "sample $sample: the seed or the circuit differs between the two runs"
    [[ $(netlist "$search") == "$(netlist "$sweep")" ]] \
        || fail "sample $sample: the two runs simulate different netlists"

    offset=$(one_value "$(cat "$search/post.log")" offset_mv "sample $sample search")
    swept=$(one_value "$(cat "$sweep/run.log")" sweep_offset_mv "sample $sample sweep")
    step=$(one_value "$(cat "$sweep/run.log")" sweep_step_mv "sample $sample sweep")
    flips=$(one_value "$(cat "$sweep/run.log")" sweep_flips "sample $sample sweep")

    # The figures must agree within one sweep step, and the sweep must
    # change its decision exactly once.
    read -r difference verdict < <(awk -v a="$offset" -v b="$swept" -v step="$step" \
        -v flips="$flips" 'BEGIN {
        d = b - a
        printf "%.4f %s\n", d, ((d < 0 ? -d : d) <= step && step > 0 && flips == 1 ? "pass" : "FAIL")
    }')
    printf '  %-7s  %10.4f  %10.4f  %10s  %6.0f  %10.3f  %s\n' \
        "$sample" "$offset" "$swept" "$difference" "$flips" "$step" "$verdict"
    [[ $verdict == pass ]] || failures=$((failures + 1))
done

echo
if [[ $failures -ne 0 ]]; then
    fail "$failures sample(s) differ by more than one sweep step or flip more than once"
fi
echo "sense_offset_crosscheck: PASS"
