#!/usr/bin/env bash
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)

fail() {
    echo "run.sh: $*" >&2
    exit 1
}

[ $# -eq 1 ] || fail "usage: run.sh OUT"
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile in FLOW_HOME ($FLOW_HOME)"
for tool in make openroad yosys klayout; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done

mkdir -p "$1" || fail "cannot create $1"
out=$(cd "$1" && pwd)
# every run starts from scratch: ORFS would otherwise take up older results
rm -rf "$out/results" "$out/logs" "$out/reports" "$out/objects" "$out/figures" "$out/flow.log"
mkdir -p "$out/figures"
log=$out/flow.log

export TMPDIR=/tmp
orfs=(make -f "$FLOW_HOME/Makefile" "DESIGN_CONFIG=$here/config.mk" "WORK_HOME=$out" FLOW_VARIANT=base
      "RESULTS_DIR=$out/results" "LOG_DIR=$out/logs" "REPORTS_DIR=$out/reports" "OBJECTS_DIR=$out/objects")

# the flow's steps write some files into the folder they run in
cd "$out"
status=0
"${orfs[@]}" > "$log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    fail "the flow ended with status $status, see $log"
fi

results=$out/results
for file in "$results/6_final.odb" "$results/6_final.gds" "$out/reports/5_route_drc.rpt" "$out/logs/5_2_route.log"; do
    [ -f "$file" ] || fail "the flow left no $file, see $log"
done

status=0
FIGURES_DIR=$out/figures "${orfs[@]}" run RUN_SCRIPT="$here/figures.tcl" \
    RUN_LOG_NAME_STEM=figures >> "$log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    fail "the final reports ended with status $status, see $log"
fi

number='-?[0-9]+(\.[0-9]+)?'

# the one line of FILE that matches PATTERN; its field FIELD (awk's numbering) must match WANT
field() {
    local file=$1 pattern=$2 index=$3 want=$4
    local lines value

    [ -f "$file" ] || fail "no $file"
    lines=$(grep -E -- "$pattern" "$file" || true)
    [ -n "$lines" ] || fail "$file has no line like '$pattern'"
    [ "$(printf '%s\n' "$lines" | wc -l)" -eq 1 ] || fail "$file has more than one line like '$pattern'"
    value=$(printf '%s\n' "$lines" | awk -v i="$index" '{ print $i }')
    [[ "$value" =~ ^($want)$ ]] || fail "cannot read '$lines' in $file"
    printf '%s\n' "$value"
}

timing=$out/figures/timing.rpt
setup=$(field "$timing" '^worst slack max ' 4 "$number")
hold=$(field "$timing" '^worst slack min ' 4 "$number")

# the router's report: three lines for each violation (type, sources, box)
drc_report=$out/reports/5_route_drc.rpt
drc=$(awk '
    NR % 3 == 1 && /^[[:space:]]*violation type: / { next }
    NR % 3 == 2 && /^[[:space:]]*srcs: / { next }
    NR % 3 == 0 && /^[[:space:]]*bbox = / { count++; next }
    { bad = NR; exit }
    END { if (bad || NR % 3) print "bad " (bad ? bad : NR); else print count + 0 }
' "$drc_report")
[[ "$drc" =~ ^[0-9]+$ ]] || fail "cannot read line ${drc#bad } of $drc_report"
last=$(grep -E '^\[INFO DRT-0199\] +Number of violations = [0-9]+\.$' "$out/logs/5_2_route.log" | tail -1 || true)
[ -n "$last" ] || fail "$out/logs/5_2_route.log has no count of violations"
last=${last##* = }
[ "${last%.}" -eq "$drc" ] || fail "$drc_report lists $drc violations, the router's log ends with ${last%.}"

antennas=$(field "$out/logs/figures.log" '^\[INFO ANT-0002\] Found [0-9]+ net violations\.$' 4 '[0-9]+')
unrouted=$(field "$out/figures/unrouted.rpt" '^unrouted nets: ' 3 '[0-9]+')

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((drc + antennas + unrouted))"
