#!/bin/sh
# Logic bench at each corner's tables and the reset test, in Icarus; prints failures, cases and unknown_outputs
set -u

if [ ! -f rtl/lenvern_logic.sv ] || [ ! -f tb/logic_bench.sv ]; then
    echo "logic.sh: run from the project's root" >&2
    exit 1
fi
root=$(pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

stop() {
    echo "logic.sh: $*" >&2
    exit 1
}

# figure NAME LINE: N when LINE is exactly "NAME = N", else nothing
figure() {
    printf '%s\n' "$2" | sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p"
}

compile() {
    name=$1
    shift
    iverilog -g2012 -s "$name" -o "$work/$name.vvp" "$@" > "$work/$name.compile" 2>&1 ||
        { cat "$work/$name.compile" >&2; stop "$name does not compile"; }
}

# simulate NAME LOG PLUSARGS...: the log without vvp's finish notice
simulate() {
    name=$1
    log=$2
    shift 2
    status=0
    (cd "$work" && vvp -n "$name.vvp" "$@") > "$work/vvp.out" 2>&1 || status=$?
    grep -v ': \$finish called at ' "$work/vvp.out" > "$log"
    if [ "$status" -ne 0 ]; then
        cat "$log" >&2
        stop "$name $* ended with status $status"
    fi
}

compile logic_bench tb/logic_bench.sv rtl/lenvern_logic.sv model/*.sv
compile reset_tb tb/reset_tb.sv rtl/lenvern_logic.sv

# The model loads one table file a run, so the bench runs once for each corner.
failures=0
cases=0
for corner in tt ss ff; do
    log="$work/bench_$corner.log"
    simulate logic_bench "$log" "+corner=$corner" "+cases=$root/tests/cases"
    grep -v '^\(failures\|cases\) = ' "$log"
    corner_failures=$(figure failures "$(tail -n 2 "$log" | head -n 1)")
    corner_cases=$(figure cases "$(tail -n 1 "$log")")
    [ -n "$corner_failures" ] && [ -n "$corner_cases" ] ||
        stop "the logic bench's last lines at $corner are not 'failures = N' and 'cases = N'"
    failures=$((failures + corner_failures))
    cases=$((cases + corner_cases))
done

# The reset test's own lines go to stderr, so that only the figures below are read.
simulate reset_tb "$work/reset.log"
grep -v '^unknown_outputs = ' "$work/reset.log" >&2
unknown=$(figure unknown_outputs "$(tail -n 1 "$work/reset.log")")
[ -n "$unknown" ] || stop "the reset test's last line is not 'unknown_outputs = N'"

echo "failures = $failures"
echo "cases = $cases"
echo "unknown_outputs = $unknown"
