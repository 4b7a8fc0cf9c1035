#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/flaro_logic/base
reports=$work/reports/sky130hd/flaro_logic/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# stock flow
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FLARO_ROOT="$root" WORK_HOME="$work" \
        FLOW_VARIANT=base NUM_CORES=2 finish >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the stock flow failed, log in $work/flow.log" >&2
    exit 1
fi

# timing with one corner loaded at a time, then power at tt
report() {
    FLOW_RESULTS=$results REPORT_LIBERTY=$liberty/$2 REPORT=$3 \
        openroad -exit -no_init "$root/flow/report.tcl" >"$work/$1.log" 2>&1 || {
        tail -n 20 "$work/$1.log" >&2
        echo "flow: report $1 failed" >&2
        exit 1
    }
}
report slow sky130_fd_sc_hd__ss_n40C_1v60.lib timing
report fast sky130_fd_sc_hd__ff_n40C_1v95.lib timing
report power sky130_fd_sc_hd__tt_025C_1v80.lib power

python3 "$root/benches/flow.py" "$work" "$reports/5_route_drc.rpt"
