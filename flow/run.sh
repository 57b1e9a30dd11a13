#!/usr/bin/env bash
# siatra_trim through the kit's stock OpenROAD flow: flow/run.sh BUILD_FOLDER
# Everything the flow writes goes under BUILD_FOLDER: its results, logs and reports,
# and a HOME of its own (KLayout writes ~/.klayout). Nothing goes into $FLOW_HOME or
# the source tree.
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh BUILD_FOLDER" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set (the stock OpenROAD flow)}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null || { echo "flow/run.sh: $tool is not on PATH" >&2; exit 1; }
done

flow_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1/home"
work=$(cd "$1" && pwd)

# Two threads for OpenROAD's steps; the machine is shared
HOME="$work/home" TMPDIR=/tmp NUM_CORES="${NUM_CORES:-2}" \
    make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" FLOW_VARIANT=base
