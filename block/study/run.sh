#!/bin/sh
set -e

here=$(cd "$(dirname "$0")" && pwd)
out=${1:-$here/../../build/study}
mkdir -p "$out"

compile() {
    iverilog -g2012 -I "$here/../tb" "$@"
}

compile -o "$out/plan.vvp" "$here/switch_plan.v" "$here/switch_tb.v"
compile -DFIXED -o "$out/fixed.vvp" "$here/switch_fixed.v" "$here/switch_tb.v"
compile -DKNOWN -o "$out/known.vvp" "$here/switch_tb.v"

for model in plan fixed known; do
    rm -f "$out/$model.log"
    vvp -n "$out/$model.vvp" > "$out/$model.log"
    echo "# $model"
    cat "$out/$model.log"
done
