#!/usr/bin/env bash
set -u

work=${SIGNOFF_DIR:-build/ctrl_tb}
mkdir -p "$work"
log=$work/ctrl_tb.log

if ! iverilog -g2012 -s ctrl_tb -o "$work/ctrl_tb.vvp" \
    rtl/fd_test_ctrl.sv model/field_doubler.sv tests/ctrl/ctrl_tb.sv; then
  echo "ctrl_tb: compile failed"
  exit 1
fi

vvp -n "$work/ctrl_tb.vvp" > "$log" 2>&1
status=$?
cat "$log"
if [ "$status" -ne 0 ]; then
  echo "ctrl_tb: vvp exited with status $status"
  exit 1
fi

# SUMMARY
# Every summary line must be present, because a run that was cut short prints none.
for figure in failures reset_unknown_outputs checks; do
  if ! grep -Eq "^$figure = [0-9]+$" "$log"; then
    echo "ctrl_tb: no '$figure =' line in the output"
    exit 1
  fi
done
