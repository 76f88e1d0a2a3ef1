#!/usr/bin/env bash
# times the reference run: one tune point of the frozen netlists in
# tests/cases/refrun at tt, models loaded as signoff loads them; prints
# its cpu seconds on the last line
set -euo pipefail
out=${1:?usage: tests/refrun.sh RUN_FOLDER}
src=$(cd "$(dirname "$0")/cases/refrun" && pwd)
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.tech/combined" ] || { echo "refrun: no sky130A kit under PDK_ROOT" >&2; exit 1; }
kit=$PDK_ROOT/sky130A/libs.tech/combined
rm -rf "$out"
mkdir -p "$out"
cp "$src/ref.sp" "$src/alyon_3db226c.spice" "$out/"
cp "$(dirname "$0")/../benches/spiceinit" "$out/.spiceinit"
sed -n '/^\.subckt sky130_fd_sc_hd__inv_1 /,/^\.ends/p' \
  "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" > "$out/inv_1.spice"
grep -q '^\.ends' "$out/inv_1.spice" || { echo "refrun: sky130_fd_sc_hd__inv_1 not found in the kit" >&2; exit 1; }

# the models at tt, as signoff's runs include them
{
  sed -n 1p "$src/ref.sp"
  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
  for f in continuous/parameters_fet_tt continuous/parameters_res_nom continuous/parameters_cap_nom \
           continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
           continuous/models_resistors continuous/models_capacitors corners/tt corners/tt/specialized_cells \
           rescap/res_typical__cap_typical rescap/res_typical__cap_typical__lin; do
    [ -f "$kit/$f.spice" ] || { echo "refrun: $kit/$f.spice missing" >&2; exit 1; }
    echo ".include $kit/$f.spice"
  done
  echo ".temp 27"
  sed 1d "$src/ref.sp"
} > "$out/run.sp"

cd "$out"
TIMEFORMAT=%3U+%3S
{ time ngspice -b run.sp > run.log 2>&1; } 2> time.txt || { echo "refrun: ngspice failed (see $out/run.log)" >&2; exit 1; }
f=$(sed -n 's/^ref_f_ghz = \([0-9.e+-]*\)$/\1/p' run.log)
[ -n "$f" ] || { echo "refrun: no frequency in $out/run.log" >&2; exit 1; }
cpu=$(awk -F+ '{ printf "%.2f", $1 + $2 }' time.txt)
echo "refrun: band 00, vctrl 0.5 V, tt, 90 ns: $f GHz"
echo "reference_run_cpu_s = $cpu"
