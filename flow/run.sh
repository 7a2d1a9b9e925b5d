#!/bin/sh
# Logic through the stock OpenROAD flow, out of tree, into build/flow
set -e
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must be set}"

out=build/flow
work=$PWD/$out/orfs
results=$work/results/sky130hd/tailtimer_logic/base
logs=$work/logs/sky130hd/tailtimer_logic/base
reports=$work/reports/sky130hd/tailtimer_logic/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ORFS does not track its hooks, so every run starts from scratch.
rm -rf "$work"
mkdir -p "$out"
make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work"

# Outputs for the benches
cp "$results/6_final.v" "$out/tailtimer_logic.v"
cp "$results/6_final.spef" "$out/tailtimer_logic.spef"
cp "$logs/5_2_route.log" "$out/route.log"
cp "$reports/5_route_drc.rpt" "$out/route_drc.rpt"

# One corner per session, because generated and propagated latencies mix
# corners in a session that holds several.
for corner in slow:ss_n40C_1v60 fast:ff_n40C_1v95 typical:tt_025C_1v80; do
    name=${corner%%:*}
    LIBERTY=$liberty/sky130_fd_sc_hd__${corner#*:}.lib SDF=$out/tailtimer_logic_$name.sdf \
        sta -no_init -no_splash -exit flow/sdf.tcl
    test -s "$out/tailtimer_logic_$name.sdf"
done
