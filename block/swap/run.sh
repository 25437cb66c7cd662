#!/bin/sh
# Usage: SWAP_LEFS="LEF..." sh block/swap/run.sh RESULTS OBJECTS OUT FROM TO PINS GDS...
# Swaps the masters in RESULTS/6_final.odb into OUT and streams OUT/6_final.gds
# from its DEF and the cells' GDS, as the flow's last step does.
set -e

[ $# -ge 7 ] || { echo "usage: sh block/swap/run.sh RESULTS OBJECTS OUT FROM TO PINS GDS..." >&2; exit 2; }
[ -n "${SWAP_LEFS:-}" ] || { echo "SWAP_LEFS is not set" >&2; exit 2; }
here=$(cd "$(dirname "$0")" && pwd)
results=$1 objects=$2 out=$3
export SWAP_ODB=$results/6_final.odb SWAP_OUT=$out SWAP_FROM=$4 SWAP_TO=$5 SWAP_PINS=$6
shift 6
mkdir -p "$out"

openroad -no_init -exit "$here/masters.tcl" > "$out/swap.log" 2>&1 \
    || { tail -20 "$out/swap.log" >&2; exit 1; }
grep -q "^swap done" "$out/swap.log" || { tail -20 "$out/swap.log" >&2; exit 1; }

# The flow's tech file names its LEF files relative to the results folder,
# and KLayout looks for them beside the DEF, which is elsewhere here and
# which a copy of the project moves, so the tech file takes SWAP_LEFS instead.
lefs=""
for lef in $SWAP_LEFS; do
    [ -f "$lef" ] || { echo "no LEF $lef" >&2; exit 1; }
    lefs="$lefs<lef-files>$(cd "$(dirname "$lef")" && pwd)/$(basename "$lef")</lef-files>"
done
sed -e 's#<lef-files>[^<]*</lef-files>##g' -e "s#</lefdef>#$lefs</lefdef>#" \
    "$objects/klayout.lyt" > "$out/klayout.lyt"

klayout -zz -rd design_name=clkctrl -rd in_def="$out/6_final.def" -rd in_files="$*" \
    -rd seal_file="" -rd out_file="$out/6_final.gds" -rd tech_file="$out/klayout.lyt" \
    -rd layer_map="" -r "${FLOW_HOME:-/opt/orfs/flow}/util/def2stream.py" > "$out/stream.log" 2>&1 \
    || { tail -20 "$out/stream.log" >&2; exit 1; }
[ -s "$out/6_final.gds" ] || { echo "no GDS streamed to $out" >&2; exit 1; }
