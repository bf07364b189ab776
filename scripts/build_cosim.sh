#!/bin/sh
# Build the sequencer's Verilator library for d_cosim: build_cosim.sh OUTDIR
set -eu

if [ $# -ne 1 ]; then
    echo "usage: $0 OUTDIR" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
library="$out/canvell_seq_cosim.so"

# fresh work folder
rm -rf "$out/work"
rm -f "$library"
mkdir "$out/work"
cd "$out/work"

# vlnggen names its library after the first argument ending in .v, so with
# SystemVerilog sources it writes ".so". It also exits 0 when Verilator fails,
# so success is judged by the library alone.
ngspice vlnggen -- --top-module canvell_seq_cosim \
    "$root/rtl/canvell_seq_cosim.sv" "$root/rtl/canvell_seq.sv" > build.log 2>&1 || true

if [ ! -s .so ]; then
    tail -n 40 build.log >&2
    echo "$0: vlnggen wrote no library, see $out/work/build.log" >&2
    exit 1
fi
mv .so "$library"
echo "$library"
