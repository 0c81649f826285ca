#!/bin/sh
set -eu

if [ $# -ne 4 ] && [ $# -ne 5 ]; then
    echo "usage: block/sim.sh NETLIST MODEL MODELS WORK [TESTBENCH]" >&2
    exit 2
fi
netlist=$1
model=$2
models=$3
work=$4
bench=${5:-}

for file in "$netlist" "$model" ${bench:+"$bench"}; do
    test -f "$file" || { echo "sim: no file $file" >&2; exit 1; }
done
test -d "$models" || { echo "sim: no model folder $models" >&2; exit 1; }
mkdir -p "$work"
rm -f "$work/tb.v" "$work/tb.vvp"

# a design without a testbench of its own is held to its model on every input
if [ -z "$bench" ]; then
    bench=$work/tb.v
    "${PYTHON:-python3}" "$(dirname "$0")/testbench.py" "$netlist" "$model" "$bench"
fi

iverilog -g2012 -o "$work/tb.vvp" -y "$models" -Y .v "$bench" "$model" "$netlist"
vvp -n "$work/tb.vvp"
