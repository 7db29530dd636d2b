#!/bin/bash
# Runs the control logic through the stock OpenROAD flow to a routed database: run.sh [FOLDER] [TARGET]
set -euo pipefail

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "run.sh: FLOW_HOME must name the OpenROAD-flow-scripts flow folder (with its Makefile)" >&2
  exit 2
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ]; then
  echo "run.sh: PDK_ROOT must hold sky130A with the sky130_fd_sc_hd libraries" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
target=${2:-route}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# The flow's make is incremental, so an earlier run's stages go first.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Yosys's abc hangs where TMPDIR is long and there is no terminal.
export TMPDIR=/tmp

cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" "$target"
