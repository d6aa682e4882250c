#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
run() {
  local corner=$1 t0=$2 t1=$3
  local line
  line=$(signoff sim signoff/field_doubler.toml conv --corner "$corner" --at "trim0_level=$t0" --at "trim1_level=$t1" --out "build/trim_sweep/$corner$t1$t0" 2>&1 | grep "^conv $corner" | head -1)
  [ -n "$line" ] || { echo "conv gave no figures at $corner, code $t1$t0" >&2; exit 1; }
  echo "$corner code $t1$t0: $(echo "$line" | tr ',' '\n' | grep -E ' (cg_db|if_cm_v|pmos_vsd_v|stack_ma|com_min_v)=' | tr -d ' ' | tr '\n' ' ')"
}
echo "# conv through signoff sim on the schematic; code is TRIM1 TRIM0"
for code in "0 0" "1 0" "0 1" "1 1"; do run tt $code; done
run slow_cold 0 0
run slow_cold 1 1
run fast_hot 0 0
run fast_hot 1 1
