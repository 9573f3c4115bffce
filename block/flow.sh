#!/usr/bin/env bash
# capture16 place and route
set -euo pipefail
cd "$(dirname "$0")/.."

python=${PYTHON:-python3}
work=build/block
results=$work/results/ihp-sg13g2/capture16/base

# Refuse to start without each corner's Liberty, which block/config.mk reads from lib/
for corner in typ_1p20V_25C slow_1p08V_125C; do
    name=tc_sg13g2_$corner
    if [ ! -f "lib/$name.lib" ] || [ ! -s "lib/$name.lib" ]; then
        echo "flow: lib/$name.lib is missing or empty; the flow reads the tc_ cells from the library's committed Liberty" >&2
        exit 1
    fi
    if ! grep -q "^ *library *( *\"\?$name\"\? *)" "lib/$name.lib"; then
        echo "flow: lib/$name.lib holds no group library ($name), so it is not that corner's Liberty" >&2
        exit 1
    fi
    echo "flow: found lib/$name.lib"
done

flow_home=${FLOW_HOME:?set FLOW_HOME to the flow folder of OpenROAD-flow-scripts, as make block does}

# Start from a clean folder, because the flow's own make would keep stale stages
rm -rf "$work"
mkdir -p "$work"

# Run the flow, keeping its output in the log
echo "flow: running OpenROAD-flow-scripts into $work (log in $work/flow.log)"
if ! make --no-print-directory -f "$flow_home/Makefile" DESIGN_CONFIG="$PWD/block/config.mk" \
        WORK_HOME="$PWD/$work" > "$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log"
    echo "flow: failed"
    exit 1
fi

# Print the flow's table of step times, which it repeats after every step
awk '/^Log *Elapsed/ { table = "" } { table = table $0 "\n" } END { printf "%s", table }' "$work/flow.log"

# Write the final DEF for the placement report
BLOCK_ODB=$results/6_final.odb BLOCK_DEF=$work/capture16.def \
    openroad -exit -no_init -no_splash block/write_def.tcl > "$work/write_def.log" 2>&1
echo "flow: wrote $results/6_final.odb, $results/6_final.gds and $work/capture16.def"

# Check the noisy inputs, then report where the tc_ cells went
"$python" -m thresh.block.unbuffered "$results/6_final.v"
"$python" -m thresh.block.placement "$work/capture16.def" --rst "$work/placement.rst"
"$python" -m thresh.block.picture "$results/6_final.gds" "$work/capture16.png"
