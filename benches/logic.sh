#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

make -s build/tb/sukmatch_ctrl_tb.vvp build/tb/reset_test.vvp >&2

vvp -n build/tb/sukmatch_ctrl_tb.vvp > build/tb/sukmatch_ctrl_tb.log
vvp -n build/tb/reset_test.vvp > build/tb/reset_test.log

failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' build/tb/sukmatch_ctrl_tb.log | tail -n 1)
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' build/tb/reset_test.log | tail -n 1)

# A bench that stops before its summary has no figure
if [[ -z $failures || -z $unknown ]]; then
  echo "logic: a bench ended without its figure, see build/tb/*.log" >&2
  exit 1
fi

echo "failures = $failures"
echo "unknown_outputs = $unknown"
