#!/bin/sh
# ---------------------------------------------------------------------------
# run_bench.sh  -  runs a logic testbench and checks its figure line
# ---------------------------------------------------------------------------

# usage: run_bench.sh FIGURE COMMAND [ARGUMENTS]
figure=$1
shift
log=build/logic/$figure.log

mkdir -p build/logic
"$@" > "$log" 2>&1
status=$?
cat "$log"

if [ $status -ne 0 ]; then
    echo "error: $1 exited with status $status" >&2
    exit 1
fi
if [ "$(grep -E -c "^$figure = [0-9]+$" "$log")" -ne 1 ]; then
    echo "error: no single '$figure = N' line in $log" >&2
    exit 1
fi
