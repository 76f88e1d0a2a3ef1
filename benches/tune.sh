#!/usr/bin/env bash
# tune as a command bench: one transient a band with vctrl stepped through
# the grid, TUNE_PROCS bands at a time (4 unless set); each hold cut into a
# record of its own, then meas.tune over the four bands and meas.model's fit
set -uo pipefail
deck=benches/tune.sp
tau_ns=${1:?usage: benches/tune.sh TAU_NS HOLD_NS [HOLD_FF_NS]}
hold_ns=${2:?usage: benches/tune.sh TAU_NS HOLD_NS [HOLD_FF_NS]}
# ff, whose passives are low here: the ladder taps restore about a third faster
if [ -n "${3:-}" ] && [ "${SIGNOFF_PROCESS:-}" = ff ]; then hold_ns=$3; fi
dir=$SIGNOFF_DIR
procs=${TUNE_PROCS:-4}
grid=${TUNE_GRID:-ci}
[ "$procs" -ge 1 ] 2>/dev/null || { echo "tune.sh: TUNE_PROCS must be a whole number of at least 1, not '$procs'" >&2; exit 1; }
[[ "$hold_ns" =~ ^[0-9]+$ ]] && [ "$hold_ns" -ge 40 ] || { echo "tune.sh: HOLD_NS must be a whole number of ns, at least 40, not '$hold_ns'" >&2; exit 1; }

# ci: 50 mV over the kvco window, 100 mV outside it; full: the specification's
# 0.20 to 1.50 V sweep
case $grid in
  ci) volts="0.30 0.40 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.30 1.40" ;;
  full) volts="0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35 1.40 1.50" ;;
  *) echo "tune.sh: TUNE_GRID must be ci or full, not '$grid'" >&2; exit 1 ;;
esac

# holds: 90 ns from the operating point, then hold_ns; 8 ns more from
# 0.80 V (segment 3 kicks ltop), 10 ns more after a 100 mV step; 0.5 ns ramps
first_ns=90
ramp_ns=0.5
holds=$(awk -v vs="$volts" -v h0="$first_ns" -v h="$hold_ns" -v r="$ramp_ns" 'BEGIN {
  n = split(vs, v, " "); print v[1], 0, h0; t = h0
  for (i = 2; i <= n; i++) {
    d = h + (v[i] >= 0.795 ? 8 : 0) + (v[i] - v[i - 1] > 0.075 ? 10 : 0)
    print v[i], t + r, t + d; t += d } }')
pwl=$(awk '{ if (NR == 1) s = "0 " $1; else s = s " " $2 "n " $1; s = s " " $3 "n " $1 } END { print s }' <<< "$holds")
schedule=$(awk 'BEGIN { print "vctrl_v,t_start_s,t_end_s" } { print $1 "," $2 "e-9," $3 "e-9" }' <<< "$holds")
tstop_ns=$(printf '%s\n' "$schedule" | tail -n 1 | awk -F, '{ printf "%.1f", $3 * 1e9 }')

declare -A band_of rc_of
# wait for any band; 1 when none is left to wait for
reap() {
  local p rc
  wait -n -p p; rc=$?
  [ -n "${p:-}" ] || return 1
  rc_of[${band_of[$p]}]=$rc
}
for b in 0 1 2 3; do
  mkdir -p "$dir/band$b"
  printf '%s\n' "$schedule" > "$dir/band$b/schedule.csv"
  {
    sed -n 1p "$deck"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    sed 1d "$deck" | sed -e "s|^\.include \.\./spice/|.include $PWD/spice/|" \
      -e "s/@B0@/$((b & 1))/" -e "s/@B1@/$((b >> 1))/" -e "s/@PWL@/$pwl/" \
      -e "s/@TSTOP@/${tstop_ns}n/g" -e "s/@TMEAS@/$((first_ns - 20))n/"
  } > "$dir/band$b/run.sp"
  cp benches/spiceinit "$dir/band$b/.spiceinit"
  (cd "$dir/band$b" && exec ngspice -b run.sp > run.log 2>&1) &
  band_of[$!]=$b
  while [ "$(jobs -rp | wc -l)" -ge "$procs" ]; do reap; done
done
while [ "${#rc_of[@]}" -lt 4 ]; do reap || break; done
status=0
for b in 0 1 2 3; do
  [ "${rc_of[$b]:-missing}" = 0 ] || { echo "tune.sh: ngspice failed on band $b, status ${rc_of[$b]:-missing} (see band$b/run.log)" >&2; status=1; }
  if grep -qiE '^(error|.*simulation interrupted)' "$dir/band$b/run.log"; then
    grep -iE '^error' "$dir/band$b/run.log" | head -n 5 >&2
    status=1
  fi
  [ "$(grep -cE '^bank_vmax_v = [0-9.e+-]+$' "$dir/band$b/run.log")" = 1 ] || { echo "tune.sh: no bank stress line in band$b/run.log" >&2; status=1; }
done
[ $status -eq 0 ] || exit $status
for b in 0 1 2 3; do
  grep -E '^bank_vmax_v = ' "$dir/band$b/run.log"
  python3 -m meas.split "$dir/band$b/tune_band.dat" "$dir/band$b/schedule.csv" "$dir/tune_b$b" || exit 1
done
python3 -m meas.tune "$dir" --tau-ns "$tau_ns" --grid "$grid" --table "$dir/sweep.csv" || exit 1
exec python3 -m meas.model "$dir" --corner "$SIGNOFF_CORNER" --vdd "$SIGNOFF_VDD"
