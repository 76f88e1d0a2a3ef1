#!/usr/bin/env bash
# tune as a command bench: benches/tune.sp run as one ngspice process a
# band, TUNE_PROCS bands at a time (4 unless set), then meas.tune over
# the four bands' records and meas.model's fit to them
set -uo pipefail
deck=benches/tune.sp
tau_ns=${1:?usage: benches/tune.sh TAU_NS}
dir=$SIGNOFF_DIR
procs=${TUNE_PROCS:-4}
[ "$procs" -ge 1 ] 2>/dev/null || { echo "tune.sh: TUNE_PROCS must be a whole number of at least 1, not '$procs'" >&2; exit 1; }
grep -qx 'foreach band 0 1 2 3' "$deck" || { echo "tune.sh: no band loop in $deck" >&2; exit 1; }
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
  {
    sed -n 1p "$deck"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    sed 1d "$deck" | sed -e "s/^foreach band 0 1 2 3\$/foreach band $b/" \
      -e "s|^\.include \.\./spice/|.include $PWD/spice/|"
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
done
[ $status -eq 0 ] || exit $status
for b in 0 1 2 3; do
  grep -E '^bank_vmax_v *=' "$dir/band$b/run.log" | sed 's/ *from=.*//'
  mv "$dir/band$b"/tune_b*.dat "$dir/"
done
python3 -m meas.tune "$dir" --tau-ns "$tau_ns" --table "$dir/sweep.csv" || exit 1
exec python3 -m meas.model "$dir" --corner "$SIGNOFF_CORNER" --vdd "$SIGNOFF_VDD"
