#!/usr/bin/env bash
# ----------------------------------------------------------------------------------------------
# run.sh  kaus2d_seq through the stock OpenROAD flow
# ----------------------------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=$root/build/flow

# A fresh run every time, because the flow's own make does not track the SDC or the hooks
rm -rf "$work"
mkdir -p "$work"

# Settings of a calling make must not reach the flow's own make
unset MAKEFLAGS MFLAGS MAKELEVEL

# Run from build/flow, because some steps write to the working folder
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$FLOW_HOME" \
  WORK_HOME="$work" NUM_CORES="${NUM_CORES:-$(nproc)}"
