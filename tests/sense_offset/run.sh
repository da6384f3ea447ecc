#!/usr/bin/env bash
# ============================================================================
# run.sh -- cases of the sense-offset cross-check, with a stand-in signoff
# ============================================================================
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
cases=$root/tests/cases/sense_offset/crosscheck
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# ---- a copy of the files the check reads and a stand-in signoff
tree=$work/tree
mkdir -p "$tree/benches" "$work/bin"
cp "$root/benches/lib.sh" "$root/benches/sense_offset_crosscheck.sh" "$tree/benches/" || exit 1

# The stand-in writes both benches' run folders for samples 1 and 2 under
# --out. SEARCH_k and SWEEP_k are what the post and the sweep deck printed;
# SWEEP_SEED, SWEEP_LINE and SWEEP_CELLS alter the sweep runs of sample 2.
cat > "$work/bin/signoff" <<'STUB'
#!/usr/bin/env bash
out=
while [[ $# -gt 0 ]]; do
    [[ $1 == --out ]] && out=$2
    shift
done
[[ -n $out ]] || exit 2
for sample in 1 2; do
    for bench in sense_offset sense_offset_sweep; do
        dir=$out/spec/$bench/tt_sample_$sample
        mkdir -p "$dir"
        seed=$sample line="Vbl bl 0 {vcm}" cells="XM0 q qb tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.35"
        if [[ $bench == sense_offset_sweep && $sample == 2 ]]; then
            seed=${SWEEP_SEED:-$seed} line=${SWEEP_LINE:-$line} cells=${SWEEP_CELLS:-$cells}
        fi
        printf '* run at tt, 1.8 v, 27 c\n.option seed=%s \n.temp 27\n.include cells.spice\n%s\n.control\nrun\n.endc\n.end\n' \
            "$seed" "$line" > "$dir/run.sp"
        printf '* The cells of bench %s\n.subckt sense_amp\n%s\n.ends\n' "$bench" "$cells" > "$dir/cells.spice"
    done
    search=SEARCH_$sample sweep=SWEEP_$sample
    printf '%s\n' "${!search}" > "$out/spec/sense_offset/tt_sample_$sample/post.log"
    printf '%s\n' "${!sweep}" > "$out/spec/sense_offset_sweep/tt_sample_$sample/run.log"
done
[[ -z ${DROP:-} ]] || rm -r "$out/$DROP"
exit "${SIM_STATUS:-0}"
STUB
chmod +x "$work/bin/signoff"

for file in SOURCE search_1.txt search_2.txt sweep_1.txt sweep_2.txt; do
    [[ -s $cases/$file ]] || { echo "sense_offset: case file $cases/$file is missing or empty" >&2; exit 1; }
done
search_1=$(cat "$cases/search_1.txt")
search_2=$(cat "$cases/search_2.txt")
sweep_1=$(cat "$cases/sweep_1.txt")
sweep_2=$(cat "$cases/sweep_2.txt")

# figure TEXT NAME -- the value printed under NAME
figure() {
    awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' <<<"$1"
}

# sweep_at TEXT OFFSET_MV -- TEXT with sweep_offset_mv set to OFFSET_MV
sweep_at() {
    awk -v value="$2" '$1 == "sweep_offset_mv" { $3 = value } { print }' <<<"$1"
}

# shifted SEARCH_TEXT SWEEP_TEXT DELTA -- the sweep with its offset at the
# search's plus DELTA mV
shifted() {
    sweep_at "$2" "$(awk -v a="$(figure "$1" offset_mv)" -v d="$3" 'BEGIN { printf "%.4f", a + d }')"
}

passed=0
failed=0
check() {
    local name=$1 expect=$2
    shift 2
    local got=pass
    env PATH="$work/bin:$PATH" SEARCH_1="$search_1" SEARCH_2="$search_2" \
        SWEEP_1="$sweep_1" SWEEP_2="$sweep_2" "$@" \
        bash "$tree/benches/sense_offset_crosscheck.sh" "$work/out" > "$work/log" 2>&1 || got=fail
    if [[ $got == "$expect" ]]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "sense_offset case $name: expected $expect, got $got" >&2
        tail -n 5 "$work/log" >&2
    fi
}

# ---- the two runs agree within one sweep step, either way
check agree             pass
check step_in_up        pass SWEEP_1="$(shifted "$search_1" "$sweep_1" 0.99)"
check step_past_up      fail SWEEP_1="$(shifted "$search_1" "$sweep_1" 1.01)"
check step_in_down      pass SWEEP_1="$(shifted "$search_1" "$sweep_1" -0.99)"
check step_past_down    fail SWEEP_1="$(shifted "$search_1" "$sweep_1" -1.01)"
check past_second_only  fail SWEEP_2="$(shifted "$search_2" "$sweep_2" 1.01)"

# ---- a swapped sign or swapped samples
check sign_swapped      fail SWEEP_1="$(sweep_at "$sweep_1" \
    "$(awk -v v="$(figure "$sweep_1" sweep_offset_mv)" 'BEGIN { printf "%.4f", -v }')")"
check samples_swapped   fail SWEEP_1="$sweep_2" SWEEP_2="$sweep_1"

# ---- the sweep must change its decision once
check two_flips         fail SWEEP_2="$(sed 's/^sweep_flips = .*/sweep_flips = 2/' <<<"$sweep_2")"

# ---- missing, repeated or garbled figures
check search_missing    fail SEARCH_1="$(grep -v '^offset_mv ' <<<"$search_1")"
check sweep_missing     fail SWEEP_2="$(grep -v '^sweep_offset_mv ' <<<"$sweep_2")"
check step_missing      fail SWEEP_1="$(grep -v '^sweep_step_mv ' <<<"$sweep_1")"
check flips_missing     fail SWEEP_1="$(grep -v '^sweep_flips ' <<<"$sweep_1")"
check sweep_twice       fail SWEEP_1="$(printf '%s\n%s\n' "$sweep_1" "$(grep '^sweep_offset_mv ' <<<"$sweep_1")")"
check search_garbled    fail SEARCH_2="$(sed 's/^offset_mv = .*/offset_mv = nan/' <<<"$search_2")"
check search_empty      fail SEARCH_1=""

# ---- a different draw, circuit or netlist in the sweep
check seed_differs      fail SWEEP_SEED=3
check circuit_differs   fail SWEEP_LINE="Vbl bl 0 {vcm + 0.001}"
check cells_differ      fail SWEEP_CELLS="XM0 q qb tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15"

# ---- a failed run or a missing file
check signoff_failed    fail SIM_STATUS=1
check post_log_missing  fail DROP=spec/sense_offset/tt_sample_2/post.log
check run_log_missing   fail DROP=spec/sense_offset_sweep/tt_sample_1/run.log
check sample_missing    fail DROP=spec/sense_offset/tt_sample_2
check sweep_run_missing fail DROP=spec/sense_offset_sweep/tt_sample_1

echo "sense_offset: $passed passed, $failed failed"
[[ $failed -eq 0 ]]
