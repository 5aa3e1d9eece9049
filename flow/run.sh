#!/bin/sh
set -eu

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK" >&2
    exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
stage=ihp-sg13g2/amrix_seq/base
export TMPDIR=/tmp

# a stale stage would be taken as done
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
        > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow/run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

if ! ODB="$work/results/$stage/6_final.odb" openroad -no_init -exit "$root/flow/routed.tcl" \
        > "$work/routed.log" 2>&1; then
    cat "$work/routed.log" >&2
    exit 1
fi

python3 "$root/flow/report.py" "$work"
