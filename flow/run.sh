#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

work=${SIGNOFF_DIR:-$root/build/flow}/orfs
rm -rf "$work"
mkdir -p "$work"
results=$work/results/sky130hd/wake_seq/base
logs=$work/logs/sky130hd/wake_seq/base
reports=$work/reports/sky130hd/wake_seq/base

fail() {
    echo "flow: $*" >&2
    exit 1
}

# stock flow to the final database and its extraction. It stops short of the GDS and of make
# lvs, which fails as installed, so the routed sequencer gets no LVS.
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
"${orfs[@]}" "$logs/6_report.log" > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; fail "the ORFS flow failed"; }
for file in "$results/6_final.odb" "$results/6_final.spef"; do
    [ -s "$file" ] || fail "missing $file"
done

# the detailed router leaves its report empty when it ends clean, so a clean end is read from its
# log and metrics, and the report must agree with them
for file in "$logs/5_2_route.log" "$logs/5_2_route.json" "$reports/5_route_drc.rpt"; do
    [ -f "$file" ] || fail "missing $file"
done

# one figure from a log: exactly one line 'name = number'
figure() {
    awk -v name="$1" '$1 == name && $2 == "=" && $3 ~ /^-?[0-9]+(\.[0-9]+)?$/ && NF == 3 {print $3; count++}
        END {exit count != 1}' "$2" || fail "no single figure $1 in $2"
}

# one setting of the flow's configuration, which must name a file
setting() {
    local value
    value=$("${orfs[@]}" -s "print-$1" | awk -v key="$1:" '$1 == key && NF == 2 {print $2}')
    [ -f "$value" ] || fail "no single $1 in the flow's configuration"
    echo "$value"
}

# each corner on its own with the flow's own view of it, as sign-off times it. Economy has its
# own clock and input windows.
for corner in slow fast economy; do
    liberty=$(setting "${corner^^}_LIB_FILES")
    sdc=$root/flow/constraint.sdc
    if [ "$corner" = economy ]; then
        sdc=$(setting ECONOMY_SDC_FILE)
    fi
    FLOW_CORNER=$corner FLOW_LIBERTY=$liberty FLOW_RESULTS=$results FLOW_SDC=$sdc \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/report.tcl" > "$work/sta_$corner.log" 2>&1 \
        || { tail -20 "$work/sta_$corner.log" >&2; fail "timing at $corner failed"; }
done

# router drc from the detailed router's last iteration, antennas on the final database
drc=$(python3 "$root/flow/route_drc.py" "$logs/5_2_route.log" "$logs/5_2_route.json" "$reports/5_route_drc.rpt") \
    || fail "no router DRC count"
antenna=$(figure antenna_nets "$work/sta_slow.log")
echo "router_drc = $drc"
echo "antenna_nets = $antenna"
echo "route_violations = $((drc + antenna))"

worst_setup=
worst_hold=
for corner in slow fast; do
    setup=$(figure "${corner}_setup_slack_ns" "$work/sta_$corner.log")
    hold=$(figure "${corner}_hold_slack_ns" "$work/sta_$corner.log")
    echo "${corner}_setup_slack_ns = $setup"
    echo "${corner}_hold_slack_ns = $hold"
    worst_setup=$(printf '%s\n' $worst_setup $setup | sort -g | head -n 1)
    worst_hold=$(printf '%s\n' $worst_hold $hold | sort -g | head -n 1)
done
echo "setup_slack_ns = $worst_setup"
echo "hold_slack_ns = $worst_hold"

# economy is reported on its own, since the full-rate rows bound slow and fast only
economy_setup=$(figure economy_setup_slack_ns "$work/sta_economy.log")
economy_hold=$(figure economy_hold_slack_ns "$work/sta_economy.log")
echo "economy_setup_slack_ns = $economy_setup"
echo "economy_hold_slack_ns = $economy_hold"
