#!/usr/bin/env bash
# Runs the control logic, dactyl_ctrl, through the kit's stock OpenROAD flow (flow/config.mk,
# flow/constraints.sdc), times the routed design at the slow and fast Liberty one corner at a time
# (flow/sta.tcl), and prints route_violations, setup_slack_ns and hold_slack_ns (meas/flow.py),
# which signoff reads as flow.NAME from its command bench "flow".
# The work folder is $SIGNOFF_DIR/flow when signoff runs it, else build/flow; it is
# emptied first. Exits non-zero, with no figure, when any step fails.
#   flow/run.sh            (from the project's root or anywhere)
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?flow/run.sh: FLOW_HOME is not set (the OpenROAD flow scripts)}"
WORK=${SIGNOFF_DIR:-$ROOT/build}/flow
PLATFORM_LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib
start=$(date +%s)

rm -rf "$WORK"
mkdir -p "$WORK"
cd "$WORK"

# the whole flow up to the final report (6_final.odb and its extracted 6_final.spef)
# the stock flow is not safe under a parallel job server: run it without a calling make's flags
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" DACTYL_ROOT="$ROOT" \
        WORK_HOME="$WORK" finish > "$WORK/flow.log" 2>&1; then
    tail -n 30 "$WORK/flow.log" >&2
    echo "flow/run.sh: the OpenROAD flow failed (log: $WORK/flow.log)" >&2
    exit 1
fi
RESULTS=$WORK/results/ihp-sg13g2/dactyl_ctrl/base
for f in 6_final.odb 6_final.spef; do
    [ -s "$RESULTS/$f" ] || { echo "flow/run.sh: the flow left no $f" >&2; exit 1; }
done

# final timing, one Liberty corner loaded at a time (the flow's own slow and fast files)
for corner in slow fast; do
    case $corner in
        slow) lib=$PLATFORM_LIB/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$PLATFORM_LIB/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    if ! STA_RESULTS="$RESULTS" STA_LIB="$lib" STA_SDC="$ROOT/flow/constraints.sdc" \
            STA_CORNER=$corner openroad -no_init -exit "$ROOT/flow/sta.tcl" \
            > "$WORK/sta_$corner.log" 2>&1; then
        tail -n 30 "$WORK/sta_$corner.log" >&2
        echo "flow/run.sh: timing at the $corner corner failed (log: $WORK/sta_$corner.log)" >&2
        exit 1
    fi
done

cd "$ROOT"
python3 -m meas.flow "$WORK/logs/ihp-sg13g2/dactyl_ctrl/base/5_2_route.log" \
    "$WORK/reports/ihp-sg13g2/dactyl_ctrl/base/5_route_drc.rpt" \
    "$WORK/sta_slow.log" "$WORK/sta_fast.log"
echo "flow: run time $(( $(date +%s) - start )) s"
