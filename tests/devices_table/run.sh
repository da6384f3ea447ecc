#!/usr/bin/env bash
# ============================================================================
# run.sh -- cases of the device table script, with a stand-in signoff
# ============================================================================
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# ---- a copy of the files the script reads, and a stand-in signoff
mkdir -p "$work/tree/benches" "$work/tree/views/spice" "$work/tree/doc" "$work/bin"
cp "$root/benches/lib.sh" "$root/benches/devices_table.sh" "$root/benches/devices.sp" "$work/tree/benches/"
cp "$root/views/spice/cell6t_tile.spice" "$work/tree/views/spice/"
cat > "$work/bin/signoff" <<'STUB'
#!/usr/bin/env bash
printf '%s\n' "$SIM_TEXT"
exit "${SIM_STATUS:-0}"
STUB
chmod +x "$work/bin/signoff"

corners=(tt ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot)
figures='vtn_pd_mv=620.02, vtn_ax_mv=629.57, vtp_mv=615.43, kn_ua_per_v2=192.23, kp_ua_per_v2=46.808, mu_ratio=4.1067, vtn_pd_cc_mv=680.88, vtn_ax_cc_mv=692.79, vtp_cc_mv=740.34'
good=$(for corner in "${corners[@]}"; do echo "devices $corner: $figures"; done)

passed=0
failed=0
check() {
    local name=$1 expect=$2 text=$3 status=${4:-0}
    local got=pass
    echo "previous" > "$work/tree/doc/devices.csv"
    PATH="$work/bin:$PATH" SIM_TEXT="$text" SIM_STATUS="$status" \
        bash "$work/tree/benches/devices_table.sh" > "$work/out" 2>&1 || got=fail
    if [[ $got == fail && $(cat "$work/tree/doc/devices.csv") != previous ]]; then
        got="fail with the table overwritten"
    fi
    if [[ $got == pass && $(grep -c '^[a-z_]*,6' "$work/tree/doc/devices.csv") -ne 9 ]]; then
        got="pass without nine rows"
    fi
    if [[ $got == "$expect" ]]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "devices_table case $name: expected $expect, got $got" >&2
        tail -n 5 "$work/out" >&2
    fi
}

check all_corners        pass "$good"
check missing_corner     fail "$(grep -v '^devices sf_hot:' <<<"$good")"
check repeated_corner    fail "$good"$'\n'"devices tt: $figures"
check missing_figure     fail "$(sed '/^devices ff_hot:/s/mu_ratio=4.1067, //' <<<"$good")"
check garbled_figure     fail "$(sed '/^devices tt:/s/vtp_mv=615.43/vtp_mv=nan/' <<<"$good")"
check signoff_failed     fail "$good" 1

sed -i '0,/w=1.62/s//w=1.5/' "$work/tree/benches/devices.sp"
check size_drift fail "$good"

echo "devices_table: $passed passed, $failed failed"
[[ $failed -eq 0 ]]
