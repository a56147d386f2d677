#!/bin/sh
# Usage: flow/run_flow.sh WORK_FOLDER
set -eu

here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

# abc stalls under a long TMPDIR
export TMPDIR=/tmp
export WORK_HOME="$work"
# every core of the machine unless FLOW_CORES says how many; the sign-off sets OMP_NUM_THREADS=1 for
# its benches, which nproc would otherwise report as the core count
NUM_CORES="${FLOW_CORES:-$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)}"
case "$NUM_CORES" in
    ''|*[!0-9]*|0) echo "FLOW_CORES must be a positive whole number, not '$NUM_CORES'" >&2; exit 2 ;;
esac
export NUM_CORES
echo "flow cores: $NUM_CORES"
flow="make --no-print-directory -f $FLOW_HOME/Makefile DESIGN_CONFIG=$here/config.mk"

# SYNTHESIS TO GDS
cd "$work"
$flow finish

# TYPICAL POWER
export RESULTS_DIR="$work/results/asap7/pll_top/base"
export REPORTS_DIR="$work/reports/asap7/pll_top/base"
export SDC_FILE="$here/constraint.sdc"
TYPICAL_LIB_FILES=$($flow print-TC_NLDM_LIB_FILES | sed -n 's/^TC_NLDM_LIB_FILES: *//p')
export TYPICAL_LIB_FILES
test -n "$TYPICAL_LIB_FILES"
openroad -exit -no_init -threads "$NUM_CORES" "$here/typical_power.tcl" \
    > "$work/logs/asap7/pll_top/base/7_typical_power.log" 2>&1
