#!/usr/bin/env bash
# ============================================================================
# run.sh -- cases of the SNM cross-check, with stand-in simulators
# ============================================================================
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# ---- a copy of the files the cross-check reads, and stand-in tools
mkdir -p "$work/tree/benches" "$work/tree/views/spice" "$work/bin" "$work/pdk/sky130A/libs.tech/combined"
cp "$root/benches/lib.sh" "$root/benches/snm_crosscheck.sh" "$root/benches/snm_noise.sp" "$work/tree/benches/"
cp "$root/views/spice/cell6t_tile.spice" "$work/tree/views/spice/"
touch "$work/pdk/sky130A/libs.tech/combined/sky130.lib.spice"

cat > "$work/bin/signoff" <<'STUB'
#!/usr/bin/env bash
[[ -n ${SIM_LINE:-} ]] && echo "$SIM_LINE"
exit "${SIM_STATUS:-0}"
STUB
cat > "$work/bin/ngspice" <<'STUB'
#!/usr/bin/env bash
printf '%s\n' "$NOISE_TEXT"
STUB
chmod +x "$work/bin/signoff" "$work/bin/ngspice"

noise_text() {
    local hold=$1 read=$2
    printf 'hold_snm_q_high_mv = %s\nhold_snm_q_low_mv = %s\nread_snm_q_high_mv = %s\nread_snm_q_low_mv = %s\nhold_snm_mv = %s\nread_snm_mv = %s\n' \
        "$hold" "$hold" "$read" "$read" "$hold" "$read"
}

passed=0
failed=0
check() {
    local name=$1 expect=$2 sim_line=$3 noise=$4 status=${5:-0}
    local got=pass
    PATH="$work/bin:$PATH" PDK_ROOT="$work/pdk" SIM_LINE="$sim_line" SIM_STATUS="$status" NOISE_TEXT="$noise" \
        bash "$work/tree/benches/snm_crosscheck.sh" > "$work/out" 2>&1 || got=fail
    if [[ $got == "$expect" ]]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "crosscheck case $name: expected $expect, got $got" >&2
        tail -n 5 "$work/out" >&2
    fi
}

line='butterfly tt: hold_snm_mv=682.84, read_snm_mv=338.6'

# ---- tolerance: 2 % of 338.60 is 6.772 mV, 2 % of 682.84 is 13.657 mV
check equal            pass "$line" "$(noise_text 682.84 338.60)"
check read_inside_up   pass "$line" "$(noise_text 682.84 345.37)"
check read_past_up     fail "$line" "$(noise_text 682.84 345.38)"
check read_inside_down pass "$line" "$(noise_text 682.84 331.83)"
check read_past_down   fail "$line" "$(noise_text 682.84 331.82)"
check hold_inside      pass "$line" "$(noise_text 696.49 338.60)"
check hold_past        fail "$line" "$(noise_text 696.51 338.60)"

# ---- the 5 mV floor on a small figure
small='butterfly tt: hold_snm_mv=682.84, read_snm_mv=100'
check floor_inside pass "$small" "$(noise_text 682.84 104.99)"
check floor_past   fail "$small" "$(noise_text 682.84 105.01)"

# ---- missing, garbled or failed inputs
check no_butterfly     fail ""                                      "$(noise_text 682.84 338.60)"
check garbled_read     fail 'butterfly tt: hold_snm_mv=682.84, read_snm_mv=abc' "$(noise_text 682.84 338.60)"
check signoff_failed   fail "$line" "$(noise_text 682.84 338.60)" 1
check no_noise_read    fail "$line" "$(noise_text 682.84 338.60 | grep -v '^read_snm_mv')"
check garbled_noise    fail "$line" "$(noise_text 682.84 nan)"

# ---- sizes of the noise deck drifting from the view
sed -i '0,/w=1.62/s//w=1.5/' "$work/tree/benches/snm_noise.sp"
check size_drift fail "$line" "$(noise_text 682.84 338.60)"

echo "crosscheck: $passed passed, $failed failed"
[[ $failed -eq 0 ]]
