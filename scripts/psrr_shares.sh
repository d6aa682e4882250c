#!/usr/bin/env bash
# usage: psrr_shares.sh CORNER
# Supply rejection on 12 mismatch samples at one corner, once with every block as its schematic and
# once with the drawn blocks extracted, through signoff sim in the project's root.
set -euo pipefail
corner=$1
cd "$(dirname "$0")/.."
mkdir -p build
echo "# Written by scripts/psrr_shares.sh $corner in a checkout of commit $(git rev-parse --short HEAD): psrr at $corner, 12 fixed-seed samples, schematic then drawn blocks extracted"
for netlist in schematic extracted; do
  flag=""
  [ "$netlist" = schematic ] && flag="--schematic"
  out=build/psrr_shares_${corner}_$netlist
  signoff sim signoff/field_doubler.toml psrr --corner "$corner" $flag -j 3 --out "$out" > "$out.log" 2>&1 \
    || { echo "psrr_shares: the $netlist run failed, see $out.log" >&2; exit 1; }
  echo "# $netlist"
  grep '^row supply_rejection' "$out.log"
  tail -n +2 "$out/spec/values.csv"
done
