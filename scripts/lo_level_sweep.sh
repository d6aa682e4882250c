#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
echo "# prodtest through signoff sim on the schematic at tt; the DC test assumes 0 dBm"
for level in -0.5 0 0.5; do
  line=$(signoff sim signoff/field_doubler.toml prodtest --corner tt --at "plo=$level" --out "build/lo_level_sweep/$level" 2>&1 | grep "^prodtest tt" | head -1)
  [ -n "$line" ] || { echo "prodtest gave no figures at $level dBm" >&2; exit 1; }
  echo "lo $level dBm: $(echo "$line" | tr ',' '\n' | grep -E ' (cg_pred_db|cg_tran_db|cg_error_db)=' | tr -d ' ' | tr '\n' ' ')"
done
