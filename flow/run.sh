#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."
root=$PWD
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
  exit 1
fi

work="${SIGNOFF_DIR:-$root/build/flow}/orfs"
rm -rf "$work"
mkdir -p "$work"

# Yosys's abc fails on a long temporary path.
scratch=$(mktemp -d /tmp/tar.XXXXXX)
trap 'rm -rf "$scratch"' EXIT

# FLOW
if ! TMPDIR="$scratch" make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES="${NUM_CORES:-$(nproc)}" finish > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log" >&2
  echo "flow: the stock flow failed; its log is $work/flow.log" >&2
  exit 1
fi

# FIGURES
python3 flow/report.py "$work" "$@"
