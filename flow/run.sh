#!/bin/sh
set -eu

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
flow="$(pwd)/flow"

# WORK FOLDER
# Under signoff the run stays in its own folder. Elsewhere it goes outside the
# repository, to $FLOW_WORK or /tmp, and starts afresh each time.
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work="$SIGNOFF_DIR/orfs"
else
    work="${FLOW_WORK:-${TMPDIR:-/tmp}/sustain_sink_flow}/orfs"
fi
rm -rf "$work"
mkdir -p "$work"

orfs() {
    make -C "$work" -f "$FLOW_HOME/Makefile" --no-print-directory \
        DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}

# STOCK FLOW
# Make runs in the work folder, so nothing is written into the flow scripts' tree.
if ! orfs finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi

# SIGN-OFF TIMING
# Each corner alone, from the routed database and its extracted parasitics.
results="$work/results/ihp-sg13g2/sink_logic/base"
for corner in slow fast; do
    variable=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    libs=$(orfs -s "print-$variable" | sed -n "s/^$variable: //p")
    if [ -z "$libs" ]; then
        echo "flow: the flow names no $variable" >&2
        exit 1
    fi
    if ! (cd "$work" && SINK_LOGIC_CORNER=$corner SINK_LOGIC_LIBS="$libs" \
            SINK_LOGIC_RESULTS="$results" SINK_LOGIC_SDC="$flow/sink_logic.sdc" \
            openroad -no_init -exit -threads 2 "$flow/timing.tcl") > "$work/timing_$corner.log" 2>&1; then
        tail -n 20 "$work/timing_$corner.log" >&2
        echo "flow: timing at the $corner corner failed, see $work/timing_$corner.log" >&2
        exit 1
    fi
done

# FIGURES
python3 "$flow/figures.py" \
    --route-log "$work/logs/ihp-sg13g2/sink_logic/base/5_2_route.log" \
    --timing "$work/timing_slow.log" "$work/timing_fast.log"
