#!/bin/sh
# Usage: sh block/tb/run.sh ux|hd|known|none|BINDING.v [OUT]   (none compiles without a binding file)
set -e

here=$(cd "$(dirname "$0")" && pwd)
root=$here/../..
out=${2:-$root/build/block_rtl}
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$out"

models="$kit/primitives.v $kit/sky130_fd_sc_hd.v $(ls $root/cells/*/ux_*.v)"
rtl=$root/block/rtl/clkctrl.v
defines="-DFUNCTIONAL -DUNIT_DELAY=#1"
case $1 in
    ux) sources="$models $root/block/bind_ux.v $rtl" ;;
    hd) sources="$models $root/block/bind_hd.v $rtl" ;;
    none) sources="$models $rtl" ;;
    known) sources=""; defines="-DKNOWN" ;;
    *.v) sources="$models $1 $rtl" ;;
    *) echo "unknown binding: $1" >&2; exit 2 ;;
esac
name=$(basename "$1" .v)

rm -f "$out/$name.vvp" "$out/$name.log"
iverilog -g2012 -I "$here" $defines -o "$out/$name.vvp" $sources "$here/clkctrl_tb.v" > "$out/$name.compile.log" 2>&1 \
    || { cat "$out/$name.compile.log" >&2; exit 1; }
vvp -n "$out/$name.vvp" > "$out/$name.log"
