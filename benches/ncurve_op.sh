#!/usr/bin/env bash
# ============================================================================
# ncurve_op.sh -- N-curve crossings and peaks against operating points
# ============================================================================
set -euo pipefail

cd "$(dirname "$0")/.."

run=${1:-build/signoff/sram.sim.ncurve/spec/ncurve/tt}
op_deck=benches/ncurve_op.sp
sirlay=target/release/sirlay
crossing_tol_v=1e-5
peak_tol_ua=0.01

# fail, is_number and one_value
source benches/lib.sh

# ============================================================================
# Bench run
# ============================================================================
# signoff keeps the ngspice init of a run two levels above the bench folder.
spiceinit=$run/../../../spice/.spiceinit
for file in "$run/run.sp" "$run/cells.spice" "$run/ncurve_q.dat" "$run/ncurve_qb.dat" "$spiceinit"; do
    [[ -f $file ]] || fail "$file is missing; run 'signoff sim signoff/sram.toml ncurve --corner tt' first"
done
[[ -x $sirlay ]] || fail "$sirlay is missing; run 'make views' first"

points=$("$sirlay" ncurve --dir "$run" --points) || fail "sirlay ncurve --points failed on $run"

declare -A curve
for node in q qb; do
    for name in a_${node}_v b_${node}_v c_${node}_v sinm_${node}_ua sinm_at_${node}_v \
                wti_${node}_ua wti_at_${node}_v; do
        curve[$name]=$(one_value "$points" "$name" "sirlay ncurve --points")
    done
done

# ============================================================================
# Operating-point deck
# ============================================================================
# The bench's run.sp gives the header up to its cells and the lines after its
# control block; the deck's own circuit and control block go between them.
include_line=$(grep -nx '\.include cells\.spice' "$run/run.sp" | cut -d: -f1)
endc_line=$(grep -nix '\.endc' "$run/run.sp" | cut -d: -f1)
[[ $(wc -w <<<"$include_line") -eq 1 && $(wc -w <<<"$endc_line") -eq 1 ]] \
    || fail "$run/run.sp does not hold one '.include cells.spice' and one '.endc'"
grep -qix '\.end' "$op_deck" || fail "$op_deck has no .end line"

run_dir=$(mktemp -d)
trap 'rm -rf "$run_dir"' EXIT
cp "$run/cells.spice" "$run_dir/cells.spice"
cp "$spiceinit" "$run_dir/.spiceinit"
{
    head -n 1 "$op_deck"
    sed -n "2,${include_line}p" "$run/run.sp"
    for node in q qb; do
        echo ".csparam sinm_${node}_v=${curve[sinm_at_${node}_v]} wti_${node}_v=${curve[wti_at_${node}_v]}"
    done
    tail -n +2 "$op_deck" | grep -vix '\.end'
    tail -n +$((endc_line + 1)) "$run/run.sp"
} > "$run_dir/ncurve_op.sp"

op_status=0
op_out=$(cd "$run_dir" && ngspice -b ncurve_op.sp 2>&1) || op_status=$?
if [[ $op_status -ne 0 ]] || grep -qiE '^error|error:' <<<"$op_out"; then
    tail -n 30 <<<"$op_out" >&2
    fail "ngspice failed on $op_deck (exit $op_status)"
fi

declare -A op
for node in q qb; do
    for name in a_${node}_v b_${node}_v c_${node}_v \
                sinm_${node}_ua sinm_${node}_below_ua sinm_${node}_above_ua \
                wti_${node}_ua wti_${node}_below_ua wti_${node}_above_ua; do
        op[$name]=$(one_value "$op_out" "$name" "operating point")
    done
done

# ============================================================================
# Comparison
# ============================================================================
# Crossings must agree within 10 uV and peak currents within 0.01 uA, and the
# current 1 mV to either side of a peak must be smaller than at the peak.
failures=0
for node in q qb; do
    echo
    echo "$node curve of $run"
    printf '  %-9s  %15s  %15s  %12s  %s\n' figure N-curve "operating point" difference result
    for figure in a b c sinm wti; do
        if [[ $figure == sinm || $figure == wti ]]; then
            name=${figure}_${node}_ua label="${figure^^} (uA)" tolerance=$peak_tol_ua scale=1e3 unit=nA
        else
            name=${figure}_${node}_v label="${figure^^} (V)" tolerance=$crossing_tol_v scale=1e6 unit=uV
        fi
        read -r difference verdict < <(awk -v a="${curve[$name]}" -v b="${op[$name]}" \
            -v t="$tolerance" -v scale="$scale" 'BEGIN {
            d = b - a
            printf "%.4f %s\n", d * scale, ((d < 0 ? -d : d) <= t ? "pass" : "FAIL")
        }')
        printf '  %-9s  %15.9f  %15.9f  %9s %s  %s\n' "$label" \
            "${curve[$name]}" "${op[$name]}" "$difference" "$unit" "$verdict"
        [[ $verdict == pass ]] || failures=$((failures + 1))
    done
    for peak in sinm wti; do
        read -r below above verdict < <(awk -v p="${op[${peak}_${node}_ua]}" \
            -v b="${op[${peak}_${node}_below_ua]}" -v a="${op[${peak}_${node}_above_ua]}" 'BEGIN {
            printf "%.4f %.4f %s\n", (p - b) * 1e3, (p - a) * 1e3, (b < p && a < p ? "pass" : "FAIL")
        }')
        printf '  %-9s  held at %.6f V, exceeds the current 1 mV below by %s nA and 1 mV above by %s nA  %s\n' \
            "${peak^^}" "${curve[${peak}_at_${node}_v]}" "$below" "$above" "$verdict"
        [[ $verdict == pass ]] || failures=$((failures + 1))
    done
done

echo
if [[ $failures -ne 0 ]]; then
    fail "$failures figure(s) differ beyond tolerance or are not peaks"
fi
echo "ncurve_op: PASS"
