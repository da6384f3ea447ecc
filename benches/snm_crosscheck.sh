#!/usr/bin/env bash
# ============================================================================
# snm_crosscheck.sh -- butterfly SNM against the noise-source method
# ============================================================================
set -euo pipefail

cd "$(dirname "$0")/.."

tile=views/spice/cell6t_tile.spice
noise_deck=benches/snm_noise.sp
abs_tol_mv=5
rel_tol=0.02

# fail, is_number and one_value
source benches/lib.sh

# ============================================================================
# Device sizes
# ============================================================================
# Instance, model, w and l of XN1..XP6, one device a line in a fixed order.
# With a cell name only that subcircuit is read, otherwise only the top level,
# because the view also holds other cells with the same instance names.
devices() {
    awk -v cell="${2:-}" '
        tolower($1) == ".subckt" { inside = $2; next }
        tolower($1) == ".ends"   { inside = ""; next }
        inside != cell           { next }
        toupper($1) ~ /^X(N[1-4]|P[56])$/ {
            w = ""; l = ""
            for (i = 2; i <= NF; i++) {
                if (tolower($i) ~ /^w=/) w = tolower($i)
                if (tolower($i) ~ /^l=/) l = tolower($i)
            }
            print toupper($1), tolower($6), w, l
        }' "$1" | sort
}

tile_devices=$(devices "$tile" cell6t_tile)
noise_devices=$(devices "$noise_deck")

complete() {
    [[ $(cut -d' ' -f1 <<<"$1") == $'XN1\nXN2\nXN3\nXN4\nXP5\nXP6' ]] \
        && ! grep -qvE '^X[NP][1-6] [^ ]+ w=[^ ]+ l=[^ ]+$' <<<"$1"
}

complete "$tile_devices" \
    || fail "cell6t_tile in $tile does not hold XN1..XP6 once each with w and l"
complete "$noise_devices" \
    || fail "the top level of $noise_deck does not hold XN1..XP6 once each with w and l"
if [[ $tile_devices != "$noise_devices" ]]; then
    diff <(echo "$tile_devices") <(echo "$noise_devices") >&2 || true
    fail "device sizes in $noise_deck differ from cell6t_tile in $tile"
fi
echo "device sizes of $noise_deck match cell6t_tile in $tile"

# ============================================================================
# Butterfly bench
# ============================================================================
sim_status=0
sim_out=$(signoff sim signoff/sram.toml butterfly --corner tt --schematic --samples 0 2>&1) \
    || sim_status=$?
echo "$sim_out"
[[ $sim_status -eq 0 ]] || fail "signoff sim exited with $sim_status"

butterfly_line=$(grep -E '^butterfly tt:' <<<"$sim_out" || true)
[[ $(wc -l <<<"$butterfly_line") -eq 1 && -n $butterfly_line ]] \
    || fail "no single 'butterfly tt:' line in the signoff sim output"

declare -A butterfly
for figure in hold_snm_mv read_snm_mv; do
    butterfly[$figure]=$(grep -oE "(^|[ ,:])$figure=[^, ]+" <<<"$butterfly_line" \
        | sed 's/.*=//' || true)
    is_number "${butterfly[$figure]}" \
        || fail "butterfly $figure missing or unreadable: '${butterfly[$figure]}'"
done

# ============================================================================
# Noise-source deck
# ============================================================================
# The deck names the kit at /opt/pdk; a copy points it at this PDK_ROOT.
pdk_root=${PDK_ROOT:-/opt/pdk}
[[ -f $pdk_root/sky130A/libs.tech/combined/sky130.lib.spice ]] \
    || fail "no sky130A combined model library under $pdk_root"
run_dir=$(mktemp -d)
trap 'rm -rf "$run_dir"' EXIT
sed "s|/opt/pdk/|$pdk_root/|" "$noise_deck" > "$run_dir/snm_noise.sp"
noise_status=0
noise_out=$(cd "$run_dir" && ngspice -b snm_noise.sp 2>&1) || noise_status=$?
if [[ $noise_status -ne 0 ]]; then
    tail -n 30 <<<"$noise_out" >&2
    fail "ngspice exited with $noise_status on $noise_deck"
fi

declare -A noise
for figure in hold_snm_q_high_mv hold_snm_q_low_mv read_snm_q_high_mv read_snm_q_low_mv \
              hold_snm_mv read_snm_mv; do
    noise[$figure]=$(one_value "$noise_out" "$figure" "the noise-source deck") || {
        grep -iE 'error|warning' <<<"$noise_out" >&2 || true
        exit 1
    }
done

echo
echo "noise-source lobes at tt (mV)"
printf '  %-6s  %10s  %10s\n' "" "q high" "q low"
for mode in hold read; do
    printf '  %-6s  %10.2f  %10.2f\n' "$mode" \
        "${noise[${mode}_snm_q_high_mv]}" "${noise[${mode}_snm_q_low_mv]}"
done

# ============================================================================
# Comparison
# ============================================================================
# The tolerance is the larger of 5 mV and 2 % of the butterfly figure.
echo
echo "SNM at tt, schematic (mV)"
printf '  %-12s  %10s  %12s  %10s  %10s  %s\n' \
    figure butterfly noise-source difference tolerance result
failures=0
for figure in hold_snm_mv read_snm_mv; do
    read -r difference tolerance verdict < <(awk \
        -v a="${butterfly[$figure]}" -v b="${noise[$figure]}" \
        -v abs_tol="$abs_tol_mv" -v rel_tol="$rel_tol" 'BEGIN {
            d = b - a
            t = rel_tol * (a < 0 ? -a : a)
            if (t < abs_tol) t = abs_tol
            printf "%.2f %.2f %s\n", d, t, ((d < 0 ? -d : d) <= t ? "pass" : "FAIL")
        }')
    printf '  %-12s  %10.2f  %12.2f  %10s  %10s  %s\n' "$figure" \
        "${butterfly[$figure]}" "${noise[$figure]}" "$difference" "$tolerance" "$verdict"
    [[ $verdict == pass ]] || failures=$((failures + 1))
done

echo
if [[ $failures -ne 0 ]]; then
    fail "$failures figure(s) differ beyond tolerance"
fi
echo "snm_crosscheck: PASS"
