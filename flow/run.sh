#!/bin/sh
# Usage: flow/run.sh [ORFS target ...], default finish
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
: "${NUM_CORES:=$(nproc)}"
export PDK_ROOT

# Yosys's abc hangs with a long TMPDIR.
export TMPDIR=/tmp

[ $# -gt 0 ] || set -- finish
exec make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$root/build/flow" \
    NUM_CORES="$NUM_CORES" \
    "$@"
