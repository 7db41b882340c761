#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."

work="${SIGNOFF_DIR:-build/tar}"
mkdir -p "$work"
rm -f "$work/tavref_tar_tb.vvp" "$work/tar.log"

# COMPILE AND RUN
if ! iverilog -g2012 -Wall -o "$work/tavref_tar_tb.vvp" rtl/tavref_tar.sv rtl/tavref_tar_tb.sv \
  > "$work/compile.log" 2>&1; then
  cat "$work/compile.log" >&2
  echo "tar: Icarus failed to compile the register or its testbench" >&2
  exit 1
fi
if ! vvp -n "$work/tavref_tar_tb.vvp" > "$work/tar.log" 2>&1; then
  cat "$work/tar.log" >&2
  echo "tar: the testbench failed to run" >&2
  exit 1
fi

# FIGURES
# Only the two figures go to stdout; the testbench's messages go to stderr.
grep -Ev '^(failures|unknown_outputs) = ' "$work/tar.log" >&2
status=0
for figure in failures unknown_outputs; do
  line=$(grep -E "^$figure = [0-9]+$" "$work/tar.log")
  if [ "$(printf '%s\n' "$line" | grep -c .)" -ne 1 ]; then
    echo "tar: no single '$figure = N' line in the testbench's output" >&2
    status=1
  else
    echo "$line"
  fi
done
grep -q '\$finish called' "$work/tar.log" || { echo "tar: the testbench did not reach its end" >&2; status=1; }
exit $status
