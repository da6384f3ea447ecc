#!/usr/bin/env bash
# ============================================================================
# run.sh -- cases of the N-curve operating-point check, with stand-in tools
# ============================================================================
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# ---- a copy of the files the check reads, a bench run folder and stand-in tools
tree=$work/tree
run=$tree/build/signoff/sram.sim.ncurve/spec/ncurve/tt
mkdir -p "$tree/benches" "$tree/target/release" "$run" "$run/../../../spice" "$work/bin"
cp "$root/benches/lib.sh" "$root/benches/ncurve_op.sh" "$root/benches/ncurve_op.sp" "$tree/benches/"
printf '* ncurve\n.include cells.spice\n.control\nrun\n.endc\n.end\n' > "$run/run.sp"
touch "$run/cells.spice" "$run/ncurve_q.dat" "$run/ncurve_qb.dat" "$run/../../../spice/.spiceinit"

cat > "$tree/target/release/sirlay" <<'STUB'
#!/usr/bin/env bash
printf '%s\n' "$POINTS_TEXT"
exit "${POINTS_STATUS:-0}"
STUB
cat > "$work/bin/ngspice" <<'STUB'
#!/usr/bin/env bash
printf '%s\n' "$OP_TEXT"
exit "${OP_STATUS:-0}"
STUB
chmod +x "$tree/target/release/sirlay" "$work/bin/ngspice"

points=$(cat "$root/tests/cases/ncurve_op/points.txt") || exit 1

# value NAME -- the figure NAME of the stored points
value() {
    awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' <<<"$points"
}

# op_text [NAME OFFSET]... -- the operating points that agree with the stored
# points, each peak 5 nA above its neighbours 1 mV away, with OFFSET added to
# the figure NAME (a crossing in V, a current in uA); a neighbour's OFFSET
# is taken from its peak, so that 0 levels it with the peak
op_text() {
    local -A offset=()
    while [[ $# -gt 0 ]]; do
        offset[$1]=$2
        shift 2
    done
    local node name
    for node in q qb; do
        for name in a_${node}_v b_${node}_v c_${node}_v sinm_${node}_ua wti_${node}_ua; do
            awk -v v="$(value "$name")" -v d="${offset[$name]:-0}" -v name="$name" \
                'BEGIN { printf "%s = %.10f\n", name, v + d }'
        done
        for name in sinm_${node} wti_${node}; do
            for side in below above; do
                awk -v v="$(value "${name}_ua")" -v p="${offset[${name}_ua]:-0}" \
                    -v d="${offset[${name}_${side}_ua]:--0.005}" -v name="${name}_${side}_ua" \
                    'BEGIN { printf "%s = %.10f\n", name, v + p + d }'
            done
        done
    done
}

passed=0
failed=0
check() {
    local name=$1 expect=$2 op=$3 points_text=${4-$points} op_status=${5:-0}
    local got=pass
    PATH="$work/bin:$PATH" POINTS_TEXT="$points_text" OP_TEXT="$op" OP_STATUS="$op_status" \
        bash "$tree/benches/ncurve_op.sh" "$run" > "$work/out" 2>&1 || got=fail
    if [[ $got == "$expect" ]]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "ncurve_op case $name: expected $expect, got $got" >&2
        tail -n 5 "$work/out" >&2
    fi
}

# ---- crossings agree within 10 uV, either way
check equal             pass "$(op_text)"
check crossing_in_up    pass "$(op_text b_q_v 9e-6)"
check crossing_past_up  fail "$(op_text b_q_v 11e-6)"
check crossing_in_down  pass "$(op_text a_qb_v -9e-6)"
check crossing_past_dn  fail "$(op_text a_qb_v -11e-6)"
check crossing_c_past   fail "$(op_text c_q_v 11e-6)"

# ---- peaks agree within 0.01 uA, either way
check peak_in_up        pass "$(op_text sinm_q_ua 0.009)"
check peak_past_up      fail "$(op_text sinm_q_ua 0.011)"
check peak_in_down      pass "$(op_text wti_qb_ua -0.009)"
check peak_past_down    fail "$(op_text wti_qb_ua -0.011)"

# ---- a peak must exceed the current 1 mV to either side
check level_below       fail "$(op_text sinm_q_below_ua 0)"
check above_higher      fail "$(op_text wti_qb_above_ua 0.001)"
check below_higher      fail "$(op_text wti_q_below_ua 0.001)"

# ---- missing, repeated, garbled or failed inputs
check op_missing        fail "$(op_text | grep -v '^b_qb_v ')"
check op_twice          fail "$(op_text; echo 'a_q_v = 0.2142086907')"
check op_garbled        fail "$(op_text | sed 's/^wti_q_ua = .*/wti_q_ua = nan/')"
check op_failed         fail "$(op_text)" "$points" 1
check op_error_line     fail "$(op_text; echo 'Error: no such vector')"
check points_missing    fail "$(op_text)" "$(grep -v '^sinm_at_q_v ' <<<"$points")"
check points_garbled    fail "$(op_text)" "${points/c_qb_v = /c_qb_v = x}"
check points_empty      fail "$(op_text)" ""
rm "$run/ncurve_qb.dat"
check run_file_missing  fail "$(op_text)"

echo "ncurve_op: $passed passed, $failed failed"
[[ $failed -eq 0 ]]
