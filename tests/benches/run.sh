#!/usr/bin/env bash
# ============================================================================
# run.sh -- cases of the primitive testbenches and the bench drivers
# ============================================================================
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

for tool in signoff ngspice awk python3; do
    if ! command -v "$tool" > /dev/null; then
        echo "benches: $tool not found" >&2
        exit 1
    fi
done

misses=$(awk '!/^#/ && NF {print $1}' "$root/tests/cases/benches/misses.txt") || exit 1

# ---- the files that signoff sim reads, with the committed views as cells
mkdir -p "$work/tree/signoff" "$work/tree/benches" "$work/tree/build/spice"
cp "$root/signoff/primitives.limits.toml" "$work/tree/signoff/" || exit 1

# A missed row makes signoff sim exit 1 although the bench ran, so the rows
# and the faults that name them are left out of the copy, as are the rebuilt
# views, which sim does not read.
awk '/^\[\[(spec|fault|rebuilt)\]\]/ { skip = 1; next } /^\[/ { skip = 0 } !skip' \
    "$root/signoff/primitives.toml" > "$work/tree/signoff/primitives.toml" || exit 1
if ! grep -q '^\[\[bench\]\]' "$work/tree/signoff/primitives.toml"; then
    echo "benches: no [[bench]] left in the copy of signoff/primitives.toml" >&2
    exit 1
fi
cp "$root/benches/pair_offset.sp" "$root/benches/mirror_ratio.sp" "$work/tree/benches/" || exit 1
cp "$root/views/spice/demo_pair.spice" "$root/views/spice/demo_mirror.spice" "$work/tree/build/spice/" || exit 1

# ============================================================================
# Netlist edits
# ============================================================================

# The series source sits between the port ga and every gate of device A, so
# device A sees ga - mv and the pair balances at ga - gb = +mv.
plant_offset() {
    local mv=$1
    awk -v mv="$mv" '
        $1 == ".subckt" && $2 == "demo_pair" && $5 == "ga" { $5 = "ga_port"; inside = 1 }
        $1 == ".ends" && $2 == "demo_pair" && inside { print "Vplant ga_port ga " mv "m"; inside = 0 }
        { print }'
}

drop_cell() {
    local cell=$1
    awk -v cell="$cell" '
        $1 == ".subckt" && $2 == cell { skip = 1 }
        !skip { print }
        $1 == ".ends" && $2 == cell { skip = 0 }'
}

# A finger is "NAME d g s b MODEL ..." and the role decides which one is edited
# (gate_a: a finger of device A, output: a mirror output finger).
is_finger='$6 ~ /^sky130_fd_pr__nfet_01v8$/'
is_role() {
    case $1 in
        gate_a) echo '$3 == "ga"' ;;
        output) echo '$3 == "ref" && ($2 == "out" || $4 == "out")' ;;
    esac
}

count_fingers() {
    awk "$is_finger && $(is_role "$1") { count++ } END { print count + 0 }"
}

bad_model() {
    awk "!done && $is_finger && $(is_role "$1") { \$6 = \"sky130_fd_pr__nfet_01v9\"; done = 1 } { print }"
}

add_output_finger() {
    awk "{ print } !done && $is_finger && $(is_role output) { \$1 = \$1 \"_added\"; print; done = 1 }"
}

drop_output_finger() {
    awk "!done && $is_finger && $(is_role output) { done = 1; next } { print }"
}

# ============================================================================
# Runs and verdicts
# ============================================================================

# new_case NAME CELL -- a fresh tree, with the cell netlist on stdin
new_case() {
    local name=$1 cell=$2
    cp -r "$work/tree" "$work/$name"
    cat > "$work/$name/build/spice/$cell.spice"
}

# simulate NAME BENCH -- leaves the output in NAME/out and the status in NAME/status
simulate() {
    local name=$1 bench=$2
    (cd "$work/$name" && signoff sim signoff/primitives.toml "$bench" --schematic --corner tt --samples 0) \
        > "$work/$name/out" 2>&1
    echo $? > "$work/$name/status"
}

# figure NAME BENCH FIGURE -- the value in ngspice's own log, at full precision
figure() {
    local name=$1 bench=$2 figure=$3
    cat "$work/$name"/build/signoff/*/spec/"$bench"/tt/run.log 2> /dev/null |
        awk -v figure="$figure" '$1 == figure && $2 == "=" { print $3 }'
}

# is_number, as the bench scripts read figures
source "$root/benches/lib.sh"

# within VALUE WANT TOLERANCE
within() {
    is_number "$1" && awk -v value="$1" -v want="$2" -v tolerance="$3" \
        'BEGIN { difference = value - want; exit !(difference <= tolerance && -difference <= tolerance) }'
}

passed=0
missed=0
failed=0
verdict() {
    local name=$1 ok=$2 detail=$3 listed=no
    grep -qxF "$name" <<<"$misses" && listed=yes
    if [[ $ok == yes && $listed == no ]]; then
        passed=$((passed + 1))
    elif [[ $ok == no && $listed == yes ]]; then
        missed=$((missed + 1))
        echo "benches case $name: listed miss, $detail" >&2
    else
        failed=$((failed + 1))
        [[ $listed == yes ]] && detail="passes but is listed as a miss, $detail"
        echo "benches case $name: $detail" >&2
        tail -n 5 "$work/$name/out" >&2
    fi
}

# ============================================================================
# Pair offset planted inside and past the +-200 mV sweep
# ============================================================================

for mv in 195 -195 10; do
    name=pair_offset_at_$mv
    plant_offset "$mv" < "$work/tree/build/spice/demo_pair.spice" | new_case "$name" demo_pair
    simulate "$name" pair_offset
    value=$(figure "$name" pair_offset offset_mv)
    ok=no
    if grep -q '^Vplant ga_port ga ' "$work/$name/build/spice/demo_pair.spice" &&
        [[ $(cat "$work/$name/status") == 0 ]] && within "$value" "$mv" 0.01; then
        ok=yes
    fi
    verdict "$name" "$ok" "planted $mv mV, offset_mv = ${value:-none}, status $(cat "$work/$name/status")"
done

for mv in 205 -205; do
    name=pair_offset_at_$mv
    plant_offset "$mv" < "$work/tree/build/spice/demo_pair.spice" | new_case "$name" demo_pair
    simulate "$name" pair_offset
    value=$(figure "$name" pair_offset offset_mv)
    log=$(cat "$work/$name"/build/signoff/*/spec/pair_offset/tt/run.log 2> /dev/null)
    ok=no
    if grep -q '^Vplant ga_port ga ' "$work/$name/build/spice/demo_pair.spice" &&
        [[ -z $value ]] && grep -q 'offset_mv when .* failed' <<<"$log" &&
        ! grep -q 'offset_mv=[-+0-9]' "$work/$name/out"; then
        ok=yes
    fi
    verdict "$name" "$ok" "planted $mv mV, expected a failed measure, offset_mv = ${value:-none}"
done

# ============================================================================
# Cell missing, and a finger naming a model that does not exist
# ============================================================================

for bench in pair_offset mirror_ratio; do
    case $bench in
        pair_offset)  cell=demo_pair;   role=gate_a; figure_name=offset_mv ;;
        mirror_ratio) cell=demo_mirror; role=output; figure_name=ratio ;;
    esac

    name=${bench}_without_cell
    drop_cell "$cell" < "$work/tree/build/spice/$cell.spice" | new_case "$name" "$cell"
    simulate "$name" "$bench"
    value=$(figure "$name" "$bench" "$figure_name")
    ok=no
    if [[ $(cat "$work/$name/status") != 0 && -z $value ]] && grep -q "subckt $cell" "$work/$name/out"; then
        ok=yes
    fi
    verdict "$name" "$ok" "expected a failed run, status $(cat "$work/$name/status"), $figure_name = ${value:-none}"

    name=${bench}_with_unknown_model
    bad_model "$role" < "$work/tree/build/spice/$cell.spice" | new_case "$name" "$cell"
    simulate "$name" "$bench"
    value=$(figure "$name" "$bench" "$figure_name")
    ok=no
    if grep -q nfet_01v9 "$work/$name/build/spice/$cell.spice" &&
        [[ $(cat "$work/$name/status") != 0 && -z $value ]] && grep -q nfet_01v9 "$work/$name/out"; then
        ok=yes
    fi
    verdict "$name" "$ok" "expected a failed run, status $(cat "$work/$name/status"), $figure_name = ${value:-none}"
done

# ============================================================================
# Mirror ratio against the output finger count
# ============================================================================

fingers=$(count_fingers output < "$work/tree/build/spice/demo_mirror.spice")
new_case mirror_ratio_drawn demo_mirror < "$work/tree/build/spice/demo_mirror.spice"
simulate mirror_ratio_drawn mirror_ratio
drawn=$(figure mirror_ratio_drawn mirror_ratio ratio)
ok=no
[[ $(cat "$work/mirror_ratio_drawn/status") == 0 && $fingers -gt 1 ]] && is_number "$drawn" && ok=yes
verdict mirror_ratio_drawn "$ok" "$fingers output fingers, ratio = ${drawn:-none}"

for edit in add drop; do
    case $edit in
        add)  count=$((fingers + 1)) ;;
        drop) count=$((fingers - 1)) ;;
    esac
    name=mirror_ratio_with_$count
    "${edit}_output_finger" < "$work/tree/build/spice/demo_mirror.spice" | new_case "$name" demo_mirror
    simulate "$name" mirror_ratio
    value=$(figure "$name" mirror_ratio ratio)
    want=$(awk -v drawn="$drawn" -v count="$count" -v fingers="$fingers" \
        'BEGIN { if (fingers > 0) printf "%.6f", drawn * count / fingers }')
    tolerance=$(awk -v want="$want" 'BEGIN { printf "%.6f", 0.005 * want }')
    ok=no
    if [[ $(count_fingers output < "$work/$name/build/spice/demo_mirror.spice") == "$count" &&
        $(cat "$work/$name/status") == 0 ]] && is_number "$drawn" && within "$value" "$want" "$tolerance"; then
        ok=yes
    fi
    verdict "$name" "$ok" "$count of $fingers output fingers, ratio = ${value:-none}, expected ${want:-none}"
done

# ============================================================================
# Bench drivers and the netlist tools
# ============================================================================

# Each script's unit tests: the array driver's node finder, netlist checks,
# figure parsing and latch finder; the flip-flop searches at and past their
# bracket ends; the row path's crossing order; the column path's figures
# just past their rows; the netlist comparison past 2% either way; the
# parasitic reduction on small hand networks.
for script in benches/array.py benches/dff.py benches/row_path.py benches/column_path.py benches/netlist_compare.py \
    pex/reduce.py; do
    name=$(basename "$script" .py)_driver
    mkdir -p "$work/$name"
    python3 "$root/$script" test > "$work/$name/out" 2>&1
    status=$?
    ok=no
    [[ $status == 0 ]] && grep -q '^OK' "$work/$name/out" && ok=yes
    verdict "$name" "$ok" "$script test exited with $status"
done

echo "benches: $passed passed, $missed listed misses, $failed failed in ${SECONDS} s"
[[ $failed -eq 0 ]]
