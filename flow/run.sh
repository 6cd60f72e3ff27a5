#!/bin/bash
# flow: pwm_gen through the stock OpenROAD flow
#   flow/run.sh WORK    (or WORK_HOME=WORK flow/run.sh): synthesis to the finished, routed design,
#   all output under WORK, two threads. Exit non-zero on any failure.
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
work=${1:-${WORK_HOME:-}}
if [ -z "$work" ]; then
  echo "usage: flow/run.sh WORK (or WORK_HOME set)" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set (the ORFS flow folder)}"

# the work folder: outside the sources (build/ and elsewhere)
work=$(realpath -m "$work")
case "$work/" in
  "$root/build/"*) ;;
  "$root/"*) echo "flow/run.sh: $work is inside the source tree; give a folder under build/ or outside" >&2; exit 2 ;;
esac
mkdir -p "$work"

# run from the work folder, so that nothing lands in the sources or in FLOW_HOME
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES=2 finish
