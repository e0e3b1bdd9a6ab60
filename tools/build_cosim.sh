#!/bin/sh
# Builds build/cosim/cal_sar_cosim.so, the d_cosim library of cal_sar, with ngspice's vlnggen script.
# Usage: tools/build_cosim.sh [OUTDIR]
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/cosim}
mkdir -p "$out"
out=$(cd "$out" && pwd)

# vlnggen names its library after the first source ending in .v, so the wrapper is linked in as cal_sar_cosim.v
cd "$out"
rm -rf cal_sar_cosim_obj_dir cal_sar_cosim.so cal_sar_cosim.v
ln -s "$root/rtl/cal_sar_cosim.sv" cal_sar_cosim.v
ngspice vlnggen -- --build-jobs 1 --top-module cal_sar_cosim cal_sar_cosim.v "$root/rtl/cal_sar.sv" \
    >build.log 2>&1 || true

if [ ! -f cal_sar_cosim.so ]; then
    cat build.log >&2
    echo "build_cosim: no library built" >&2
    exit 1
fi
echo "$out/cal_sar_cosim.so"
