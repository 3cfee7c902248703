#!/bin/bash
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh WORK_FOLDER" >&2
  exit 2
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
  exit 2
fi

flow_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

# stale stages would survive a changed SDC or config, so every run starts empty
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# yosys-abc hangs when TMPDIR is long and TERM is unset or dumb
export TMPDIR=/tmp

cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES=2 finish
