# ============================================================================
# lib.sh -- failure, number and printed-value helpers of the bench scripts
# ============================================================================
# Sourced by the bench scripts and their tests. A failure names the script
# that sourced this file.

script=$(basename "$0" .sh)

fail() {
    echo "$script: FAIL: $*" >&2
    exit 1
}

# A plain decimal number, as ngspice and the posts print it: no nan or inf.
is_number() {
    [[ $1 =~ ^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$ ]]
}

# one_value TEXT NAME SOURCE -- the one value printed as "NAME = value" in
# TEXT, or a failure when it is printed no time, more than once or garbled.
one_value() {
    local text=$1 name=$2 source=$3 value
    value=$(awk -v name="$name" '$1 == name && $2 == "=" { print $3 }' <<<"$text")
    [[ $(wc -w <<<"$value") -eq 1 ]] && is_number "$value" \
        || fail "$source gave no single number for $name: '$value'"
    printf '%s\n' "$value"
}
