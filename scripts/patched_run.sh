#!/bin/sh
# Run a bench on a patched copy of the committed tree (HEAD): patched_run.sh PATCH BENCH CORNER...
set -eu

if [ $# -lt 3 ]; then
    echo "usage: $0 PATCH BENCH CORNER..." >&2
    exit 2
fi
patch_file=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
bench=$2
shift 2

root=$(cd "$(dirname "$0")/.." && pwd)
copy="$root/build/patched/$(basename "$patch_file" .patch)"
rm -rf "$copy"
mkdir -p "$copy"
git -C "$root" archive HEAD | tar -x -C "$copy"

cd "$copy"
patch -p1 --quiet < "$patch_file"
make netlists cosim > build.log 2>&1 || { tail -n 20 build.log >&2; exit 1; }
# A corner whose run fails still prints its line; one that prints none fails the script
status=0
for corner in "$@"; do
    signoff sim signoff/canvell.toml "$bench" --corner "$corner" > "sim_$corner.log" 2>&1 || true
    grep "^$bench $corner" "sim_$corner.log" || { echo "$bench $corner: no result, see $copy/sim_$corner.log" >&2; status=1; }
done
exit $status
