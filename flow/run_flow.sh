#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_flow.sh  routes kaptrim_trim and prints its timing figures
# ----------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
libs=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/kaptrim_trim/base
reports=$work/reports/sky130hd/kaptrim_trim/base

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

# Each run starts clean, so that a stale database never stands in for a
# failed stage.
rm -rf "$work"
mkdir -p "$work"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="${NUM_CORES:-2}" finish >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "run_flow.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Each corner is timed in a session of its own, as sign-off does.
corner_report() {
    KAPTRIM_RESULTS=$results KAPTRIM_SDC=$root/flow/constraint.sdc \
    KAPTRIM_LIB=$libs/$1 KAPTRIM_CHECK=$2 \
        openroad -exit -no_init "$root/flow/report.tcl" >"$work/report_$2.log" 2>&1
}

corner_report sky130_fd_sc_hd__ss_100C_1v60.lib setup
corner_report sky130_fd_sc_hd__ff_n40C_1v95.lib hold

setup=$(awk '$1 == "slack_ns" {print $2}' "$work/report_setup.log")
hold=$(awk '$1 == "slack_ns" {print $2}' "$work/report_hold.log")
antenna=$(awk '$1 == "antenna_nets" {print $2}' "$work/report_setup.log")
drc=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)

if [[ -z $setup || -z $hold || -z $antenna || ! -f $reports/5_route_drc.rpt ]]; then
    echo "run_flow.sh: a figure is missing, see $work/report_*.log" >&2
    exit 1
fi

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((drc + antenna))"
