#!/usr/bin/env bash
# ==============================================================================
# run.sh : one block bench at one corner, outside signoff
# ==============================================================================
# usage: [CORE=schematic|extracted] benches/blocks/run.sh DECK [CORNER | PROCESS:VDD:TEMP[:IBIAS]]
set -euo pipefail

deck=$(realpath "$1")
corner=${2:-tt}
root=$(cd "$(dirname "$0")/../.." && pwd)
combined=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined

# corner table, as in signoff/blep.limits.toml
case $corner in
  tt)        process=tt rescap=res_typical__cap_typical fetpar=tt respar=nom  cappar=nom  vdd=1.8 temp=27 ibias=10.0 ;;
  slow_hot)  process=ss rescap=res_high__cap_high       fetpar=ss respar=high cappar=high vdd=1.7 temp=70 ibias=9.5 ;;
  slow_cold) process=ss rescap=res_high__cap_high       fetpar=ss respar=high cappar=high vdd=1.7 temp=0  ibias=9.5 ;;
  fast_cold) process=ff rescap=res_low__cap_low         fetpar=ff respar=low  cappar=low  vdd=1.9 temp=0  ibias=10.5 ;;
  fast_hot)  process=ff rescap=res_low__cap_low         fetpar=ff respar=low  cappar=low  vdd=1.9 temp=70 ibias=10.5 ;;
  # crossings of the specification's ranges, outside sign-off
  ff_1v7_hot)  process=ff rescap=res_high__cap_high     fetpar=ff respar=high cappar=high vdd=1.7 temp=70 ibias=9.5 ;;
  ss_1v9_cold) process=ss rescap=res_low__cap_low       fetpar=ss respar=low  cappar=low  vdd=1.9 temp=0  ibias=10.5 ;;
  ss_1v7_cold) process=ss rescap=res_low__cap_low       fetpar=ss respar=low  cappar=low  vdd=1.7 temp=0  ibias=9.5 ;;
  ff_1v9_cold) process=ff rescap=res_high__cap_high     fetpar=ff respar=high cappar=high vdd=1.9 temp=0  ibias=10.5 ;;
  ff_1v9_hot)  process=ff rescap=res_high__cap_high     fetpar=ff respar=high cappar=high vdd=1.9 temp=70 ibias=10.5 ;;
  # any point as process:vdd:temp[:ibias], R and C following the process
  ss:*|tt:*|ff:*)
    IFS=: read -r process vdd temp ibias <<< "$corner"
    ibias=${ibias:-10.0}
    case $process in
      ss) rescap=res_high__cap_high       fetpar=ss respar=high cappar=high ;;
      tt) rescap=res_typical__cap_typical fetpar=tt respar=nom  cappar=nom  ;;
      ff) rescap=res_low__cap_low         fetpar=ff respar=low  cappar=low  ;;
    esac ;;
  *) echo "run.sh: unknown corner $corner" >&2; exit 2 ;;
esac

out=$root/build/blocks/$(basename "$deck" .sp).${corner//:/_}${CORE:+.$CORE}
mkdir -p "$out"

# header
{
  echo "* $(basename "$deck") at $corner"
  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
  for f in parameters_fet_$fetpar parameters_res_$respar parameters_cap_$cappar \
           models_global models_fet models_bjt models_diodes models_resistors models_capacitors; do
    echo ".include $combined/continuous/$f.spice"
  done
  echo ".include $combined/corners/$process.spice"
  echo ".include $combined/corners/$process/specialized_cells.spice"
  echo ".include $combined/rescap/$rescap.spice"
  echo ".include $combined/rescap/${rescap}__lin.spice"
  echo ".temp $temp"
  echo ".param vdd=$vdd ibias_ua=$ibias"
  for c in "$root"/build/cells/*.spice; do [ -f "$c" ] && echo ".include $c"; done
  # a deck written for the drawn core runs on its schematic or its extraction
  case ${CORE:-} in
    schematic) echo ".include $root/spice/core.spice" ;;
    extracted) echo ".include $root/build/extracted/core.spice" ;;
  esac
  sed '1d' "$deck"
} > "$out/run.sp"

cat > "$out/.spiceinit" <<INIT
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
setcs sourcepath = ( \$sourcepath '$root' )
INIT
[ "${CORE:-}" = extracted ] && echo "set core_extracted" >> "$out/.spiceinit"

cd "$out"
ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+' run.log || true
