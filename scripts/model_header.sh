#!/bin/sh
# Writes the kit's model cards for one corner, for block decks run outside signoff.
# usage: model_header.sh CORNER [mm]
# ff_hot_low, ss_cold_rc_low and ff_hot_rc_high are the crossings of the specification's ranges, for the crossed-corner runs.
# The four *_count_* corners are the count condition (27 C, 1.8 V) on the other processes and passives.
set -eu
corner=$1
mismatch=0
[ "${2:-}" = mm ] && mismatch=1
kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined
case $corner in
  tt) process=tt rescap=typical vdd=1.8 temp=27 parfile=nom ;;
  ss_cold) process=ss rescap=high vdd=1.62 temp=-40 parfile=high ;;
  ff_hot) process=ff rescap=low vdd=1.98 temp=125 parfile=low ;;
  ff_hot_low) process=ff rescap=low vdd=1.62 temp=125 parfile=low ;;
  ss_cold_rc_low) process=ss rescap=low vdd=1.62 temp=-40 parfile=low ;;
  ff_hot_rc_high) process=ff rescap=high vdd=1.98 temp=125 parfile=high ;;
  ss_count_rc_low) process=ss rescap=low vdd=1.8 temp=27 parfile=low ;;
  ss_count_rc_high) process=ss rescap=high vdd=1.8 temp=27 parfile=high ;;
  ff_count_rc_low) process=ff rescap=low vdd=1.8 temp=27 parfile=low ;;
  ff_count_rc_high) process=ff rescap=high vdd=1.8 temp=27 parfile=high ;;
  *) echo "model_header.sh: unknown corner '$corner' (tt, ss_cold, ff_hot, ff_hot_low, ss_cold_rc_low, ff_hot_rc_high, ss_count_rc_low, ss_count_rc_high, ff_count_rc_low or ff_count_rc_high)" >&2; exit 2 ;;
esac
echo "* kit models at $corner, mismatch $mismatch"
echo ".param MC_MM_SWITCH=$mismatch MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
echo ".include $kit/continuous/parameters_fet_$process.spice"
echo ".include $kit/continuous/parameters_res_$parfile.spice"
echo ".include $kit/continuous/parameters_cap_$parfile.spice"
for part in global fet bjt diodes resistors capacitors; do
  echo ".include $kit/continuous/models_$part.spice"
done
echo ".include $kit/corners/$process.spice"
echo ".include $kit/corners/$process/specialized_cells.spice"
echo ".include $kit/rescap/res_${rescap}__cap_${rescap}.spice"
echo ".include $kit/rescap/res_${rescap}__cap_${rescap}__lin.spice"
echo ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
echo ".temp $temp"
echo ".param vdd=$vdd dvdd=$vdd"
