#!/usr/bin/env bash
# usage: iq_lo_inductor.sh
# The pair's iq bench at tt with the two Q LO match inductors 1% above and 1% below the I ones, each in a
# copy of the project whose cells/fd_iq.spice is edited, drawn blocks extracted, no mismatch.
set -euo pipefail
cd "$(dirname "$0")/.."
mkdir -p build
echo "# Written by scripts/iq_lo_inductor.sh: iq at tt, no mismatch, Q LO inductors at 39.5 nH times 1.00, 1.01 and 0.99, drawn blocks extracted, through signoff sim"
for scale in 1.00 1.01 0.99; do
  copy=build/iq_lo_inductor_$scale
  rm -rf "$copy" && mkdir -p "$copy/build"
  git ls-files --cached --others --exclude-standard | tar -cf - -T - | tar -xf - -C "$copy"
  cp -r build/layout "$copy/build/"
  inductance=$(python3 -c "print(f'{39.5 * $scale:.4f}n')")
  sed -i -E "s/^(XMLOQ[PN] LOQ[PN] LOGQ[PN] VSS fd_match) L=39.5n/\1 L=$inductance/" "$copy/cells/fd_iq.spice"
  [ "$(grep -c "L=$inductance" "$copy/cells/fd_iq.spice")" = 2 ] \
    || { echo "iq_lo_inductor: the Q inductors were not found in cells/fd_iq.spice" >&2; exit 1; }
  (cd "$copy" && signoff sim signoff/field_doubler_iq.toml iq --corner tt --samples 0 --out build/run > run.log 2>&1) \
    || { echo "iq_lo_inductor: the run at $scale failed, see $copy/run.log" >&2; exit 1; }
  echo "# Q LO inductors $inductance"
  grep -E '^[a-z0-9_]+ = ' "$copy/build/run/spec/iq/tt/post.log" || { echo "iq_lo_inductor: no figures at $scale" >&2; exit 1; }
done
