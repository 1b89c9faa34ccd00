#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:?usage: flow/run.sh WORK_DIR}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# yosys's abc hangs on a long TMPDIR
export TMPDIR=/tmp
export QPLL_ROOT=$root
export QPLL_SDC=$root/flow/qpll_ctrl.sdc

orfs() {
    make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="${NUM_CORES:-2}" "$@"
}

variable() {
    orfs -s "print-$1" | sed -n "s/^$1: //p"
}

# RTL TO ROUTED LAYOUT
# The flow's lvs target fails as installed, and LVS is not part of this run.
orfs finish

# TIMING AT EACH CORNER ALONE
results=$(variable RESULTS_DIR)
reports=$(variable REPORTS_DIR)
for corner in slow fast; do
    QPLL_CORNER=$corner QPLL_RESULTS=$results QPLL_LIBERTY=$(variable "${corner^^}_LIB_FILES") \
        openroad -exit -no_init -threads 1 "$root/flow/report.tcl" > "$reports/qpll_$corner.rpt"
done
