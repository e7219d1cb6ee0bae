#!/usr/bin/env bash
# ============================================================================
# run.sh  -  sequencer through the OpenROAD flow, with figures
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# The flow writes into its working folder, so it starts there afresh and
# never in FLOW_HOME.
rm -rf "${work:?}"/{logs,objects,reports,results}
rm -f "$work"/{flow.log,report.log,figures.txt,flow_seconds.txt}
cd "$work"
start=$(date +%s)

orfs() {
    TMPDIR=/tmp make --no-print-directory --file="$FLOW_HOME/Makefile" \
        FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
        DESIGN_CONFIG="$root/flow/config.mk" "$@"
}

# Flow
if ! orfs > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "flow failed, see $work/flow.log" >&2
    exit 1
fi

# Report
# make run pipes openroad into tee, which hides its exit status, so the
# figures file is the proof that the report ran through.
FIGURES_FILE="$work/figures.txt" orfs run RUN_SCRIPT="$root/flow/report.tcl" \
    > report.log 2>&1 || true
if [ "$(grep -c ' = ' figures.txt 2> /dev/null)" != 3 ]; then
    tail -n 40 report.log >&2
    echo "report failed, see $work/report.log" >&2
    exit 1
fi
# Elapsed time for the CI log's 2-core projection
echo $(( $(date +%s) - start )) > flow_seconds.txt
cat figures.txt
