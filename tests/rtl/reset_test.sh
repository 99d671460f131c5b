#!/usr/bin/env bash
# Reset test of rxpll_logic in Icarus: prints reset_unknowns = N and fails unless N is 0.
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
build=${RTL_BUILD:-$root/build/rtl}/reset
rtl=$root/rtl
mkdir -p "$build"

sources=""
for module in clock_gate frac_accum dtc_code dtc_cal stop_counter tdc_decode loop_filter lock_detect serial_multiply regs sequencer rxpll_logic; do
    sources="$sources $rtl/$module.sv"
done

rm -f "$build/reset.vvp"
if ! iverilog -g2012 -Wall -Wno-timescale -o "$build/reset.vvp" "$here/rxpll_logic_reset_tb.sv" $sources \
        > "$build/compile.log" 2>&1 || [ -s "$build/compile.log" ]; then
    cat "$build/compile.log"
    echo "reset test: compile failed"
    exit 1
fi

vvp -n "$build/reset.vvp" > "$build/reset.log" 2>&1
status=$?
line=$(grep -E '^reset_unknowns = [0-9]+$' "$build/reset.log" | tail -n 1)
if [ $status -ne 0 ] || [ -z "$line" ]; then
    cat "$build/reset.log"
    echo "reset test: no result"
    exit 1
fi
echo "$line"
[ "$line" = "reset_unknowns = 0" ]
