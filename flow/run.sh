#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh   Trim search through the stock OpenROAD flow
# ---------------------------------------------------------------------------
set -euo pipefail
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/logic_flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Make follows file dates only, so a changed setting would keep old results
rm -rf "$work"/{logs,objects,reports,results}

cd "$work"

# A make above this one, as in make test, must not pass its -j and -k down
unset MAKEFLAGS MFLAGS MAKELEVEL
make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
