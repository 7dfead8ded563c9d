#!/usr/bin/env bash
# The control logic's Icarus benches (architecture section 8), signoff's command bench "logic"
# (`make -s logic` runs tb/run.sh all, both parts; figures print as NAME = N, which signoff reads
# as logic.NAME):
#   tb/run.sh bench   the model's own check bench (tb/dactyl_checks_tb.sv, both supply ranges,
#                     the control's RTL), then the random traffic and its retention sequence
#                     (tb/dactyl_tb.sv) at both supply ranges, on the control's RTL and on its
#                     synthesised netlist (build/ctrl/dactyl_ctrl.v, from `make ctrl`); prints
#                     failures, the failed check cases plus the traffic's failures over the four
#                     runs (row logic_bench); both benches drive the supplies (USE_POWER_PINS)
#   tb/run.sh reset   the reset test (tb/dactyl_reset_tb.sv), the same four runs, the supplies
#                     taken as on (no USE_POWER_PINS); prints reset_unknown, the sum (row logic_reset)
# The kit's cell models (sg13g2_lgcp_1, sg13g2_buf_4 and, in the netlist, the rest) are read from
# $PDK_ROOT at run time. Work folder: $SIGNOFF_DIR/logic under signoff, else build/logic. Exits
# non-zero, with no figure, when a compile or a run fails or a run's output lacks a figure.
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
MODE=${1:-}
case $MODE in bench|reset|all) ;; *) echo "usage: tb/run.sh bench|reset|all" >&2; exit 2 ;; esac
: "${PDK_ROOT:?tb/run.sh: PDK_ROOT is not set}"
CELLS=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
NETLIST=$ROOT/build/ctrl/dactyl_ctrl.v
OUT=${SIGNOFF_DIR:-$ROOT/build}/logic
mkdir -p "$OUT"
for f in "$CELLS/sg13g2_stdcell.v" "$CELLS/sg13g2_udp.v"; do
    [ -r "$f" ] || { echo "tb/run.sh: no kit cell models at $f" >&2; exit 1; }
done
[ -r "$NETLIST" ] || { echo "tb/run.sh: no control netlist $NETLIST (run make ctrl)" >&2; exit 1; }

fail() { echo "tb/run.sh: $*" >&2; exit 1; }

# compile and run TOP with CTRL (the control's view) at LOW_VDD, with the Icarus options that
# follow (defines); output in $OUT/NAME.log
run() {
    local name=$1 top=$2 ctrl=$3 low=$4 src=$5
    shift 5
    rm -f "$OUT/$name.vvp" "$OUT/$name.log"
    # the kit's models carry specify blocks that Icarus reports as unsupported: they are ignored
    # (-gno-specify, zero delay) and their notices are kept out of the log
    if ! iverilog -g2012 -gno-specify "$@" -s "$top" -P "$top.LOW_VDD=$low" -o "$OUT/$name.vvp" \
            "$ROOT/$src" "$ROOT/rtl/dactyl.sv" "$ctrl" \
            -l "$CELLS/sg13g2_stdcell.v" -l "$CELLS/sg13g2_udp.v" > "$OUT/$name.compile.log" 2>&1; then
        grep -v 'ifnone with an edge-sensitive path' "$OUT/$name.compile.log" >&2 || true
        fail "$name: iverilog failed"
    fi
    if ! vvp -n "$OUT/$name.vvp" > "$OUT/$name.log" 2>&1; then
        tail -n 20 "$OUT/$name.log" >&2
        fail "$name: vvp failed"
    fi
    if grep -q 'ERROR\|error:' "$OUT/$name.log"; then
        grep 'ERROR\|error:' "$OUT/$name.log" | head -n 5 >&2
        fail "$name: the simulator reported an error"
    fi
    grep -q '\$finish called' "$OUT/$name.log" || fail "$name: the simulation did not finish"
}

# the one integer that a run printed under NAME
figure() {
    local name=$1 file=$2 lines
    lines=$(grep -E "^$name = " "$file" || true)
    [ "$(printf '%s\n' "$lines" | grep -c .)" = 1 ] || fail "$file: not exactly one line $name"
    [[ $lines =~ ^$name\ =\ ([0-9]+)$ ]] || fail "$file: $lines is not a count"
    echo "${BASH_REMATCH[1]}"
}

VIEWS="rtl netlist"
POWER=-DUSE_POWER_PINS
RANGES="1 0"
view_file() { [ "$1" = rtl ] && echo "$ROOT/rtl/dactyl_ctrl.sv" || echo "$NETLIST"; }
range_name() { [ "$1" = 1 ] && echo 0v9 || echo 1v08; }

if [ "$MODE" = bench ] || [ "$MODE" = all ]; then
    checks_failed=0
    for low in $RANGES; do
        n=checks_$(range_name $low)
        run "$n" dactyl_checks_tb "$(view_file rtl)" "$low" tb/dactyl_checks_tb.sv $POWER
        c=$(figure logic.model_check_cases "$OUT/$n.log")
        f=$(figure logic.model_check_failed "$OUT/$n.log")
        [ "$c" -gt 0 ] || fail "$n: no model check ran"
        echo "logic: model checks at $(range_name $low): $f of $c failed"
        checks_failed=$((checks_failed + f))
    done
    # a failed case there is a failure of the bench too: either the model's checks do not work,
    # or the control is wrong (each case is also a directed write and read through it)
    total=$checks_failed; cycles=0; checks=0; ret=0; pins=0; inner=0
    for view in $VIEWS; do
        for low in $RANGES; do
            n=bench_${view}_$(range_name $low)
            run "$n" dactyl_tb "$(view_file $view)" "$low" tb/dactyl_tb.sv $POWER
            f=$(figure logic.failures "$OUT/$n.log")
            cy=$(figure logic.cycles "$OUT/$n.log")
            ch=$(figure logic.checks "$OUT/$n.log")
            rch=$(figure logic.retention_checks "$OUT/$n.log")
            pv=$(figure logic.pin_violations "$OUT/$n.log")
            iv=$(figure logic.internal_violations "$OUT/$n.log")
            [ "$ch" -gt 0 ] || fail "$n: no check of Q ran"
            [ "$rch" -gt 0 ] || fail "$n: no check of Q after retention ran"
            echo "logic: $view at $(range_name $low): $cy cycles ($(figure logic.reads "$OUT/$n.log") reads, $(figure logic.writes "$OUT/$n.log") writes, $(figure logic.idles "$OUT/$n.log") idle, $(figure logic.resets "$OUT/$n.log") reset), $ch checks of Q ($rch after retention), $pv pin and $iv internal violations, $f failures"
            total=$((total + f)); cycles=$((cycles + cy)); checks=$((checks + ch)); ret=$((ret + rch))
            pins=$((pins + pv)); inner=$((inner + iv))
        done
    done
    echo "model_check_failed = $checks_failed"
    echo "cycles = $cycles"
    echo "checks = $checks"
    echo "retention_checks = $ret"
    echo "pin_violations = $pins"
    echo "internal_violations = $inner"
    echo "failures = $total"
fi
if [ "$MODE" = reset ] || [ "$MODE" = all ]; then
    total=0; checks=0; wrong=0
    for view in $VIEWS; do
        for low in $RANGES; do
            n=reset_${view}_$(range_name $low)
            run "$n" dactyl_reset_tb "$(view_file $view)" "$low" tb/dactyl_reset_tb.sv
            u=$(figure logic.reset_unknown "$OUT/$n.log")
            w=$(figure logic.reset_wrong "$OUT/$n.log")
            ch=$(figure logic.reset_checks "$OUT/$n.log")
            [ "$ch" -gt 0 ] || fail "$n: no check ran"
            echo "logic: reset, $view at $(range_name $low): $ch checks, $u unknown, $w wrong"
            total=$((total + u)); checks=$((checks + ch)); wrong=$((wrong + w))
        done
    done
    echo "reset_checks = $checks"
    echo "reset_wrong = $wrong"
    echo "reset_unknown = $total"
fi
