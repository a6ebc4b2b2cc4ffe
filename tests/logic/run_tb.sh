#!/usr/bin/env bash
# Build and run the trim_sar testbench in Icarus
set -euo pipefail
cd "$(dirname "$0")/../.."

mkdir -p build/logic
iverilog -g2012 -Wall -s tb_trim_sar -o build/logic/tb_trim_sar.vvp rtl/trim_sar.sv tests/logic/tb_trim_sar.sv

# vvp exits non-zero on $fatal, and the closing line must still read "N passed, 0 failed".
vvp -n build/logic/tb_trim_sar.vvp | tee build/logic/tb_trim_sar.log
closing=$(tail -n 1 build/logic/tb_trim_sar.log)
if ! [[ $closing =~ ^[1-9][0-9]*\ passed,\ 0\ failed$ ]]; then
    echo "error: no passing closing line in build/logic/tb_trim_sar.log" >&2
    exit 1
fi
