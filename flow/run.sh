#!/usr/bin/env bash
# ldo_sequencer through the stock ORFS flow, timed afterwards at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/ldo_sequencer/base
logs=$work/logs/ihp-sg13g2/ldo_sequencer/base
export TMPDIR=/tmp

fail() {
    echo "flow: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
orfs=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2)

# fresh run, so that no stale result is read
rm -rf "$work"
mkdir -p "$work"
"${orfs[@]}" > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; fail "ORFS failed, see build/flow/flow.log"; }
for file in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef" "$logs/5_2_route.json"; do
    [ -s "$file" ] || fail "missing ${file#"$root"/}"
done

is_number() {
    [[ $1 =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]]
}

# routing: detailed-route DRC errors and antenna violations left after repair
read -r drc antenna < <(python3 - "$logs/5_2_route.json" <<'EOF'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["detailedroute__route__drc_errors"], metrics["detailedroute__antenna__violating__nets"])
EOF
) || fail "route metrics unreadable"
is_number "$drc" && is_number "$antenna" || fail "route metrics not numbers: '$drc' '$antenna'"
route_violations=$((drc + antenna))

# derate as the flow carried it into its final SDC
derate_pct=$(awk '
    /^set_timing_derate/ {
        value = $NF
        if (value !~ /^[0-9.]+$/) { bad = 1; next }
        if ($0 ~ / -early /) { pct = (1 - value) * 100; early = 1 }
        else if ($0 ~ / -late /) { pct = (value - 1) * 100; late = 1 }
        else { bad = 1; next }
        if (least == "" || pct < least) least = pct
    }
    END { if (bad || !early || !late) exit 1; printf "%.3g\n", least }
' "$results/6_final.sdc") || fail "no early and late set_timing_derate in 6_final.sdc"

# OpenSTA on the routed design, one corner a session
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    libraries=$("${orfs[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
    [ -n "$libraries" ] || fail "ORFS gave no $variable"
    CORNER=$corner LIBRARIES=$libraries RESULTS=$results \
        openroad -no_init -no_splash -exit /dev/stdin > "$work/sta_$corner.log" 2>&1 <<'EOF' || fail "OpenSTA failed at $corner, see build/flow/sta_$corner.log"
foreach library $::env(LIBRARIES) {
    read_liberty $library
}
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
puts [format "worst_setup_ns %.4f" [worst_slack -max]]
puts [format "worst_hold_ns %.4f" [worst_slack -min]]
EOF
    setup=$(sed -n 's/^worst_setup_ns //p' "$work/sta_$corner.log")
    hold=$(sed -n 's/^worst_hold_ns //p' "$work/sta_$corner.log")
    is_number "$setup" && is_number "$hold" || fail "no slack read at $corner: '$setup' '$hold'"
    # an unconstrained design reports an infinite slack
    awk -v s="$setup" -v h="$hold" 'BEGIN { exit !(s < 1e6 && h < 1e6) }' || fail "no timed path at $corner"
    worst=$(awk -v s="$setup" -v h="$hold" 'BEGIN { printf "%.4f\n", (s < h ? s : h) }')
    declare "slack_$corner=$worst"
done

echo "route_violations = $route_violations"
echo "derate_pct = $derate_pct"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
