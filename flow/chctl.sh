#!/bin/sh
# chctl through the stock flow, then timing at each corner and the router's count
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/flow
# Every run starts afresh: the stock Makefile does not see changes to the Tcl hooks.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
export TMPDIR=/tmp

for tool in make openroad yosys; do
    command -v "$tool" >/dev/null || { echo "chctl.sh: $tool is not on PATH" >&2; exit 1; }
done
[ -n "$FLOW_HOME" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "chctl.sh: FLOW_HOME has no flow" >&2; exit 1; }

# place and route
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/chctl.mk" \
    WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    echo "chctl.sh: the flow failed, see $work/flow.log" >&2
    exit 1
}

results=$work/results/sky130hd/chctl/base
logs=$work/logs/sky130hd/chctl/base

# timing at each corner, with the flow's own Liberty for it, one a session
for corner in slow fast; do
    name=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    lib=$(make -s -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/chctl.mk" WORK_HOME="$work" \
        "print-$name" | sed -n "s/^$name: //p")
    [ -n "$lib" ] && [ -f "$lib" ] || { echo "chctl.sh: the flow has no $name" >&2; exit 1; }
    CHCTL_CORNER=$corner CHCTL_LIB=$lib CHCTL_RESULTS=$results CHCTL_SDC=$root/flow/chctl.sdc \
        openroad -exit -no_init -no_splash "$root/flow/chctl_sta.tcl" > "$work/sta_$corner.log" 2>&1 || {
        cat "$work/sta_$corner.log" >&2
        exit 1
    }
    grep "^slack_${corner}_ns = " "$work/sta_$corner.log" || { cat "$work/sta_$corner.log" >&2; exit 1; }
done

# violations left by the detailed router
CHCTL_METRICS=$logs/5_2_route.json openroad -exit -no_init -no_splash "$root/flow/chctl_drc.tcl" > "$work/drc.log" 2>&1 || {
    cat "$work/drc.log" >&2
    exit 1
}
grep "^route_violations = " "$work/drc.log" || { cat "$work/drc.log" >&2; exit 1; }
