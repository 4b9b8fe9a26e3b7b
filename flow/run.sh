#!/bin/sh
# weavosc_ctrl through the kit's stock OpenROAD flow, all outputs under WORKDIR
#   flow/run.sh WORKDIR     (NUM_CORES, default 2)
set -eu
[ $# -eq 1 ] || { echo "usage: flow/run.sh WORKDIR" >&2; exit 2; }
: "${FLOW_HOME:?FLOW_HOME is not set}"
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
cd "$1"
exec make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" \
  WORK_HOME="$(pwd)" NUM_CORES="${NUM_CORES:-2}" finish
