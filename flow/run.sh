#!/usr/bin/env bash
# Talrin counter flow

set -euo pipefail

if [[ $# -lt 1 ]]; then
  echo "usage: flow/run.sh WORK_FOLDER [ORFS_TARGET ...]" >&2
  exit 2
fi
if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
  echo "flow: FLOW_HOME must name the OpenROAD-flow-scripts flow folder (found '${FLOW_HOME:-}')" >&2
  exit 2
fi
if [[ -z "${PDK_ROOT:-}" || ! -d "$PDK_ROOT/ihp-sg13g2" ]]; then
  echo "flow: PDK_ROOT must hold ihp-sg13g2 (found '${PDK_ROOT:-}')" >&2
  exit 2
fi

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
shift

# run the stock flow on two cores, results under the work folder
echo "flow: talrin_freqcount in $work" >&2
make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
