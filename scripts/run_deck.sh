#!/usr/bin/env bash
# usage: run_deck.sh DECK PROCESS TEMP VDD
set -euo pipefail
deck=$1 process=$2 temp=$3 vdd=$4
case $process in
  tt) res=typ; cap=typ ;;
  ss) res=wcs; cap=wcs ;;
  ff) res=bcs; cap=bcs ;;
  *) echo "unknown process $process" >&2; exit 2 ;;
esac
root=$(cd "$(dirname "$0")/.." && pwd)
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
sed -i "s|\$PDK_ROOT/\$PDK|$PDK_ROOT/ihp-sg13g2|g" "$work/.spiceinit"
{
  head -1 "$root/$deck"
  echo ".lib $models/cornerMOSlv.lib mos_$process"
  echo ".lib $models/cornerRES.lib res_$res"
  echo ".lib $models/cornerCAP.lib cap_$cap"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  tail -n +2 "$root/$deck" | sed "s|\$ROOT|$root|g"
} > "$work/run.sp"
echo "# $deck at $process, $temp C, $vdd V"
(cd "$work" && ngspice -b run.sp 2>&1) | grep -E '^[a-z_0-9]+ = ' || { echo "deck printed no figure" >&2; exit 1; }
