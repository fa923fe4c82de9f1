#!/usr/bin/env bash
# Build the calibration logic for d_cosim
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="$root/build/cosim"
work="$out/work"
library="$out/nephold_cal_cosim.so"

# Start from an empty work folder
echo "build_cosim: verilating rtl/nephold_cal_cosim.sv into $work"
rm -rf "$work" "$library"
mkdir -p "$work"
cd "$work"

# Link the wrapper under a .v name
# vlnggen names its output after the first .v source and gives a .sv source
# the empty name, so the library would be a hidden file called .so.
ln -s "$root/rtl/nephold_cal_cosim.sv" nephold_cal_cosim.v

# Compile with vlnggen
ngspice vlnggen -- --top-module nephold_cal_cosim \
    "$root/rtl/nephold_cal.sv" nephold_cal_cosim.v > vlnggen.log 2>&1 || {
    cat vlnggen.log
    echo "build_cosim: ngspice vlnggen failed" >&2
    exit 1
}

# Check the result, because vlnggen quits with status 0 on errors
if [[ ! -s nephold_cal_cosim.so ]]; then
    cat vlnggen.log
    echo "build_cosim: no shared library was built" >&2
    exit 1
fi
mv nephold_cal_cosim.so "$library"
symbols="$(nm -D --defined-only "$library")"
if ! grep -q ' Cosim_setup$' <<< "$symbols"; then
    echo "build_cosim: $library has no Cosim_setup entry" >&2
    exit 1
fi
echo "build_cosim: wrote $library"
