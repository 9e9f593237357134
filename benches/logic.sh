#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
cd "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# the testbench goes first so that its timescale covers the other files
iverilog -g2012 -Wall -Wno-timescale -s chop_clock_tb -o chop_clock_tb.vvp \
    "$root/rtl/chop_clock_tb.sv" "$root/rtl/chop_clock_reference.sv" "$root/rtl/chop_clock.sv"
iverilog -g2012 -Wall -Wno-timescale -s chop_clock_reset_tb -o chop_clock_reset_tb.vvp \
    "$root/rtl/chop_clock_reset_tb.sv" "$root/rtl/chop_clock.sv"

vvp -n chop_clock_tb.vvp > chop_clock_tb.log
vvp -n chop_clock_reset_tb.vvp > chop_clock_reset_tb.log
cat chop_clock_tb.log chop_clock_reset_tb.log

# each figure exactly once
status=0
for figure in failures checked; do
    [ "$(grep -cE "^$figure = [0-9]+$" chop_clock_tb.log)" = 1 ] \
        || { echo "chop_clock_tb printed no single '$figure' line" >&2; status=1; }
done
[ "$(grep -cE "^unknowns = [0-9]+$" chop_clock_reset_tb.log)" = 1 ] \
    || { echo "chop_clock_reset_tb printed no single 'unknowns' line" >&2; status=1; }
exit $status
