#!/bin/bash
# Runs one Icarus testbench of rtl/sar_search.sv: bash benches/rtl_bench.sh BENCH
set -u

bench=${1:?usage: rtl_bench.sh BENCH}
cd "$(dirname "$0")/.."
folder=${SIGNOFF_DIR:-build/logic}/$bench
figure='^[a-z_]+ = [0-9]+$'
mkdir -p "$folder" || exit 1

# compile and run
if ! iverilog -g2012 -Wall -Wno-timescale -o "$folder/$bench.vvp" \
        "benches/$bench.sv" rtl/sar_search.sv; then
    echo "$bench: compilation failed" >&2
    exit 1
fi
vvp -n "$folder/$bench.vvp" > "$folder/$bench.log" 2>&1
status=$?
grep -Ev "$figure" "$folder/$bench.log"

# The figures are passed on only from a bench that reached its end, so a crash
# can never leave a clean count behind.
if [ $status -ne 0 ]; then
    echo "$bench: simulation failed with status $status" >&2
    exit 1
fi
if ! grep -qx "$bench complete" "$folder/$bench.log"; then
    echo "$bench: the bench did not reach its end" >&2
    exit 1
fi
if ! grep -Eq "$figure" "$folder/$bench.log"; then
    echo "$bench: no figure printed" >&2
    exit 1
fi
grep -E "$figure" "$folder/$bench.log"
