#!/bin/sh
# Loop logic: lint, testbench, reset test, harness build and synthesis
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# lint
verilator --lint-only -Wall "$root/rtl/lenvern_logic.sv"
verilator --lint-only -Wall -GPRESET_COARSE=12 -GPRESET_FINE=9 --top-module loop_harness \
    "$root/rtl/loop_harness.sv" "$root/rtl/lenvern_logic.sv"

# testbench
iverilog -g2012 -o "$work/tb.vvp" "$root/rtl/lenvern_logic.sv" "$root/tb/lenvern_logic_tb.sv"
status=0
(cd "$work" && vvp -n tb.vvp) > "$work/tb.log" || status=$?
cat "$work/tb.log"
if [ "$status" -ne 0 ] || ! tail -n 1 "$work/tb.log" | grep -q '^[0-9]* passed, 0 failed$'; then
    echo "test_rtl: testbench failed" >&2
    exit 1
fi

# reset test
iverilog -g2012 -o "$work/reset.vvp" "$root/rtl/lenvern_logic.sv" "$root/tb/reset_tb.sv"
status=0
(cd "$work" && vvp -n reset.vvp) > "$work/reset.log" || status=$?
cat "$work/reset.log"
if [ "$status" -ne 0 ] || ! tail -n 1 "$work/reset.log" | grep -q '^unknown_outputs = 0$'; then
    echo "test_rtl: reset test failed" >&2
    exit 1
fi

# harness for the transistor loop bench
iverilog -g2012 -Ploop_harness.PRESET_COARSE=12 -Ploop_harness.PRESET_FINE=9 -o "$work/harness" \
    "$root/rtl/loop_harness.sv" "$root/rtl/lenvern_logic.sv"

# synthesis
(cd "$work" && yosys -q -p "read_slang $root/rtl/lenvern_logic.sv --top lenvern_logic; synth -top lenvern_logic; check -assert")

echo "test_rtl: all steps passed"
