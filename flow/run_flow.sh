#!/bin/sh
set -eu

ROOT=$(cd "$(dirname "$0")/.." && pwd)
cd "$ROOT"

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "error: FLOW_HOME does not point at OpenROAD-flow-scripts" >&2
    exit 1
fi

WORK=build/flow
RESULTS=$WORK/results/ihp-sg13g2/period_counter/base
REPORTS=$WORK/reports/ihp-sg13g2/period_counter/base
LIBS=$FLOW_HOME/platforms/ihp-sg13g2/lib
CORES=$(nproc)

# STOCK FLOW
# Every run starts empty, because the flow's make rules do not see a changed configuration.
rm -rf "$WORK"
mkdir -p "$WORK/timing"
start=$(date +%s)
if ! (cd "$WORK" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" \
        WORK_HOME=. NUM_CORES="$CORES" > flow.log 2>&1); then
    tail -n 40 "$WORK/flow.log" >&2
    echo "error: the flow stopped, see $WORK/flow.log" >&2
    exit 1
fi
echo "flow took $(($(date +%s) - start)) s on $CORES cores"

for file in 6_final.odb 6_final.spef 6_final.gds 6_final.v; do
    if [ ! -s "$RESULTS/$file" ]; then
        echo "error: the flow left no $RESULTS/$file" >&2
        exit 1
    fi
done

# TIMING AT EACH CORNER
for corner in slow fast; do
    case $corner in
        slow) liberty=$LIBS/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$LIBS/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    if ! TIMING_RESULTS=$RESULTS TIMING_LIBERTY=$liberty TIMING_SDC=flow/constraint.sdc \
            TIMING_REPORT=$WORK/timing/$corner.rpt \
            openroad -no_init -no_splash -exit -threads "$CORES" flow/sign_timing.tcl \
            > "$WORK/timing/$corner.log" 2>&1; then
        tail -n 20 "$WORK/timing/$corner.log" >&2
        echo "error: timing at the $corner corner failed" >&2
        exit 1
    fi
done

# FINAL LAYOUT CHECKS
if ! LAYOUT_RESULTS=$RESULTS LAYOUT_REPORTS=$WORK/timing \
        openroad -no_init -no_splash -exit -threads "$CORES" flow/sign_layout.tcl \
        > "$WORK/timing/layout.log" 2>&1; then
    tail -n 20 "$WORK/timing/layout.log" >&2
    echo "error: the final layout checks failed" >&2
    exit 1
fi

# FIGURES
python3 flow/flow_figures.py --timing "$WORK/timing/slow.rpt" "$WORK/timing/fast.rpt" \
    --drc "$WORK/timing/final_drc.rpt" --layout "$WORK/timing/layout.rpt"

# NETLIST FOR THE ANALOG BENCHES
# The current bench simulates circuit/period_counter.spice, so the run fails when that file is not what the
# fresh netlist gives. `make counter-netlist` copies the fresh one after a run.
CELLS=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell
python3 flow/netlist_spice.py "$RESULTS/6_final.v" --cells "$CELLS/spice/sg13g2_stdcell.spice" \
    --liberty "$CELLS/lib/sg13g2_stdcell_typ_1p20V_25C.lib" --out "$WORK/period_counter.spice"
if ! cmp -s "$WORK/period_counter.spice" circuit/period_counter.spice; then
    diff circuit/period_counter.spice "$WORK/period_counter.spice" | head -n 20 >&2
    echo "error: circuit/period_counter.spice differs from $WORK/period_counter.spice" >&2
    exit 1
fi
