#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# kit_header.sh : sky130A model header for one named corner
# -----------------------------------------------------------------------------
# Writes the same model set that `signoff` gives a bench, for decks run by make.
set -euo pipefail
corner=${1:?usage: kit_header.sh CORNER [SEED]}
seed=${2:-}
: "${PDK_ROOT:?PDK_ROOT is not set}"
kit=$PDK_ROOT/sky130A/libs.tech/combined

# corner table: process vdd temp res/cap
case $corner in
  tt)      process=tt; vdd=1.8;  temp=27;  rc=typical ;;
  ss_hot)  process=ss; vdd=1.71; temp=125; rc=high ;;
  ff_cold) process=ff; vdd=1.89; temp=-40; rc=low ;;
  ss_cold) process=ss; vdd=1.71; temp=-40; rc=high ;;
  ff_hot)  process=ff; vdd=1.71; temp=125; rc=low ;;
  sf_hot)  process=sf; vdd=1.71; temp=125; rc=typical ;;
  sf_cold) process=sf; vdd=1.89; temp=-40; rc=typical ;;
  fs_hot)  process=fs; vdd=1.71; temp=125; rc=typical ;;
  fs_cold) process=fs; vdd=1.89; temp=-40; rc=typical ;;
  ss_rclow)  process=ss; vdd=1.71; temp=125; rc=low ;;
  ff_rchigh) process=ff; vdd=1.89; temp=-40; rc=high ;;
  *) echo "kit_header.sh: unknown corner '$corner'" >&2; exit 2 ;;
esac
case $rc in
  typical) res=nom;  cap=nom;  rescap=res_typical__cap_typical ;;
  high)    res=high; cap=high; rescap=res_high__cap_high ;;
  low)     res=low;  cap=low;  rescap=res_low__cap_low ;;
esac
[ -d "$kit/continuous" ] || { echo "kit_header.sh: no sky130A models under $kit" >&2; exit 2; }

if [ -n "$seed" ]; then mc=1; else mc=0; fi
cat <<HDR
* $corner
.param MC_MM_SWITCH=$mc
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $kit/continuous/parameters_fet_$process.spice
.include $kit/continuous/parameters_res_$res.spice
.include $kit/continuous/parameters_cap_$cap.spice
.include $kit/continuous/models_global.spice
.include $kit/continuous/models_fet.spice
.include $kit/continuous/models_bjt.spice
.include $kit/continuous/models_diodes.spice
.include $kit/continuous/models_resistors.spice
.include $kit/continuous/models_capacitors.spice
.include $kit/corners/$process.spice
.include $kit/corners/$process/specialized_cells.spice
.include $kit/rescap/$rescap.spice
.include $kit/rescap/${rescap}__lin.spice
.option seed=${seed:-1}
.temp $temp
.param vdd=$vdd
HDR
