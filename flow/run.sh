#!/usr/bin/env bash
# cal_sar from SystemVerilog to a routed layout with the stock ORFS flow, then the kit's DRC, in build/flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
: "${FLOW_HOME:?set FLOW_HOME to the flow folder of ORFS}"
: "${PDK_ROOT:?set PDK_ROOT to the folder of the process kits}"

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Yosys's abc hangs where TMPDIR is long
export TMPDIR=/tmp
export FLOW_ROOT="$root"
export NUM_CORES="${NUM_CORES:-2}"

# synthesis to the routed layout
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
    > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; exit 1; }

# The kit's rule deck runs without its density rules, because the lone block has no fill and density is
# judged on the filled chip. run_drc.py also exits 1 on violations, which benches/flow.py counts.
drc=0
"${PYTHON_EXE:-python3}" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" \
    --path="$work/results/ihp-sg13g2/cal_sar/base/6_final.gds" --topcell=cal_sar \
    --run_dir="$work/drc" --mp="$NUM_CORES" --no_density > "$work/drc.log" 2>&1 || drc=$?
if [ "$drc" -ne 0 ] && ! grep -q "Violations were detected" "$work/drc.log"; then
    tail -n 40 "$work/drc.log" >&2
    exit 1
fi
