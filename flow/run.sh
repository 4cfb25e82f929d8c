#!/usr/bin/env bash
# Sequencer flow and timing
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Check the tools and the kit
for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done
[[ -f ${FLOW_HOME:-}/Makefile ]] || fail "no OpenROAD-flow-scripts Makefile in FLOW_HOME (${FLOW_HOME:-unset})"
library=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow_lib=$library/sky130_fd_sc_hd__ss_100C_1v40.lib
fast_lib=$library/sky130_fd_sc_hd__ff_n40C_1v95.lib
[[ -f $slow_lib && -f $fast_lib ]] || fail "slow or fast sky130_fd_sc_hd Liberty missing under PDK_ROOT (${PDK_ROOT:-unset})"

# Start from empty folders
mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs=$work/orfs
timing=$work/timing
rm -rf "$orfs" "$timing"
mkdir -p "$orfs" "$timing"

# Run the stock flow to a finished design
# make lvs is not run, because the flow's deck cannot read a resistor in the cells' CDL.
echo "flow: stock flow for rtl/selftest.sv on sky130hd, log in $orfs/make.log"
start=$SECONDS
if ! (cd "$orfs" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$orfs" FLOW_VARIANT=base NUM_CORES=2 finish) >"$orfs/make.log" 2>&1; then
    tail -n 20 "$orfs/make.log" >&2
    fail "stock flow failed, see $orfs/make.log"
fi
echo "flow: routed and finished in $((SECONDS - start)) s"

results=$orfs/results/sky130hd/selftest/base
for file in 6_final.odb 6_final.spef; do
    [[ -s $results/$file ]] || fail "the flow wrote no $file"
done

# Time one corner in its own session
# The SPEF is the final step's OpenRCX extraction with the platform's nominal rules.
time_corner() {
    local corner=$1 lib=$2 check=$3
    local script=$timing/$corner.tcl
    cat >"$script" <<EOF
read_liberty {$lib}
read_db {$results/6_final.odb}
read_sdc {$root/flow/constraint.sdc}
set_propagated_clock [all_clocks]
read_spef {$results/6_final.spef}
report_parasitic_annotation
sta::redirect_file_begin {$timing/$corner.rpt}
report_units
report_checks -path_delay $check -group_path_count 10 -digits 4
sta::redirect_file_end
EOF
    echo "flow: $check paths at the $corner corner"
    openroad -no_init -threads 2 -exit "$script" >"$timing/$corner.log" 2>&1 \
        || fail "timing at the $corner corner failed, see $timing/$corner.log"
}

time_corner slow "$slow_lib" max
time_corner fast "$fast_lib" min

# Print the figures
python3 "$root/flow/report.py" "$timing/slow.rpt" "$timing/fast.rpt" \
    "$orfs/logs/sky130hd/selftest/base/5_2_route.log"
