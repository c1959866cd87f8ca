#!/usr/bin/env bash
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$here")
out=${1:-.}

fail() {
    echo "logic.sh: $*" >&2
    exit 1
}

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done

mkdir -p "$out" || fail "cannot create $out"
out=$(cd "$out" && pwd)
log=$out/logic.log
: > "$log"
cd "$root"

# compile and run one bench, its output to its own log
run() {
    local bench=$1
    shift
    local status=0

    echo "iverilog -g2012 -o $out/$bench.vvp $*" >> "$log"
    iverilog -g2012 -o "$out/$bench.vvp" "$@" >> "$log" 2>&1 || fail "$bench does not compile, see $log"

    vvp -n "$out/$bench.vvp" "+params=$here/nominal.params" > "$out/$bench.log" 2>&1 || status=$?
    if [ "$status" -ne 0 ]; then
        fail "$bench ended with status $status, see $out/$bench.log"
    fi
}

# the one line of a figure, or an error
figure() {
    local bench=$1 name=$2
    local lines

    lines=$(grep -E "^$name = " "$out/$bench.log" || true)
    if [ -z "$lines" ]; then
        fail "$bench prints no $name line, see $out/$bench.log"
    elif [ "$(printf '%s\n' "$lines" | wc -l)" -ne 1 ]; then
        fail "$bench prints more than one $name line, see $out/$bench.log"
    elif ! printf '%s\n' "$lines" | grep -qE "^$name = [0-9]+$"; then
        fail "$bench prints an unreadable $name line: $lines"
    fi
    printf '%s\n' "$lines"
}

run encoder_tb tb/encoder_tb.sv model/stage_model.sv rtl/encoder.sv
run reset_tb tb/reset_tb.sv rtl/encoder.sv

failures=$(figure encoder_tb failures)
unknowns=$(figure reset_tb reset_unknowns)
echo "$failures"
echo "$unknowns"
