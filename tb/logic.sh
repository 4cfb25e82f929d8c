#!/usr/bin/env bash
# Logic bench

set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
    build=$(realpath -m "$SIGNOFF_DIR")
else
    build=$root/build/logic
fi
cd "$root" || exit 1

iverilog_flags=(-g2012 -Wall)
sequencer=rtl/selftest.sv
models=(model/livfold_model.sv model/load_legs.sv model/window.sv)

# Remove the last run's results, so nothing old is read
mkdir -p "$build" || exit 1
rm -f "$build"/logic_tb.vvp "$build"/logic_tb.log "$build"/reset_tb.vvp "$build"/reset_tb.log

# Compile and run one bench, then keep its figure
# The bench's own figure line is held back and printed at the end, only if vvp exited cleanly.
run_bench() {
    local bench=$1 figure=$2
    shift 2
    local log=$build/$bench.log

    echo "logic: compiling $bench"
    if ! iverilog "${iverilog_flags[@]}" -s "$bench" -o "$build/$bench.vvp" "tb/$bench.sv" "$@"; then
        echo "logic: $bench did not compile"
        return 1
    fi

    echo "logic: running $bench"
    vvp -n "$build/$bench.vvp" 2>&1 | tee "$log" | sed -u "/^$figure = /d"
    local code=${PIPESTATUS[0]}
    if [ "$code" -ne 0 ]; then
        echo "logic: $bench exited with $code"
        return 1
    fi

    local lines
    lines=$(grep -cE "^$figure = [0-9]+$" "$log")
    if [ "$lines" -ne 1 ]; then
        echo "logic: $bench printed $lines lines of $figure, not one"
        return 1
    fi
    figures+=("$(grep -E "^$figure = [0-9]+$" "$log")")
}

figures=()
status=0
run_bench logic_tb failures "$sequencer" "${models[@]}" || status=1
run_bench reset_tb reset_unknowns "$sequencer" || status=1

# Print the figures of the benches that ran
for line in "${figures[@]}"; do
    echo "$line"
done
exit $status
