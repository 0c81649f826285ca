#!/bin/sh
set -eu

if [ $# -ne 3 ]; then
    echo "usage: block/sim.sh NETLIST MODELS WORK" >&2
    exit 2
fi
netlist=$1
models=$2
work=$3
bench=$(dirname "$0")/tb_ilde_block.v

for file in "$netlist" "$bench"; do
    test -f "$file" || { echo "sim: no file $file" >&2; exit 1; }
done
test -d "$models" || { echo "sim: no model folder $models" >&2; exit 1; }
mkdir -p "$work"
rm -f "$work/tb_ilde_block.vvp"

iverilog -g2012 -o "$work/tb_ilde_block.vvp" -y "$models" -Y .v "$bench" "$netlist"
vvp -n "$work/tb_ilde_block.vvp"
