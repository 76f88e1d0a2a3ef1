#!/usr/bin/env bash
# alyon_ctrl through the kit's stock openroad flow (sky130hd), then
# opensta one corner at a time on the final layout and its spef; prints
# routing violations, and at each corner the worst slack and the slew,
# capacitance and fanout violations, and the core area.
# usage: flow/flow.sh (from the project's root; works in $SIGNOFF_DIR)
set -uo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:-build/flow}
mkdir -p "$run" || exit 1
cd "$run" || exit 1
run=$(pwd)

die() { echo "flow: $*" >&2; exit 1; }

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || die "FLOW_HOME does not hold the flow"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || die "PDK_ROOT does not hold sky130A"
for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || die "$tool not found"
done
for f in rtl/alyon_ctrl.sv flow/config.mk flow/constraint.sdc flow/check_types.py; do
  [ -f "$root/$f" ] || die "$f missing"
done

# a fresh run: the flow's folders and this script's files go first, and
# every result read must be newer than this run's start
rm -rf results logs reports objects make.log post_cts.tcl sta.tcl sta_*.log start.stamp \
  || die "could not empty $run"
touch start.stamp || die "no start stamp"
fresh() {
  [ -s "$1" ] || die "$1 missing"
  [ "$1" -nt start.stamp ] || die "$1 is older than this run (stale)"
}

export ALYON_ROOT=$root
export ALYON_SDC=$root/flow/constraint.sdc
export FLOW_RUN=$run
# yosys-abc hangs with a long TMPDIR or no terminal type
export TMPDIR=/tmp
export TERM=${TERM:-xterm}
[ "$TERM" = dumb ] && export TERM=xterm

# timing repair once the tree is built: SDC_FILE is unset by then
cat >post_cts.tcl <<'EOF'
set ::clock_tree_built 1
source $::env(ALYON_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
EOF

start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" >make.log 2>&1 \
  || { tail -n 40 make.log >&2; die "the flow failed (make.log)"; }
echo "flow: make took $(( $(date +%s) - start )) s"

res=results/sky130hd/alyon_ctrl/base
logs=logs/sky130hd/alyon_ctrl/base
for f in "$res/6_final.odb" "$res/6_final.spef" "$logs/5_2_route.json" "$logs/6_report.log"; do
  fresh "$f"
done

# one extraction, openrcx with the platform's single rule set
rules=$(sed -n 's/^\[INFO RCX-0435\] Reading extraction model file \(.*\) \.\.\.$/\1/p' "$logs/6_report.log")
[ -n "$rules" ] && [ "$(wc -l <<<"$rules")" -eq 1 ] || die "no single openrcx extraction in 6_report.log"
grep -q '^\[INFO RCX-0431\] Defined process_corner X with ext_model_index 0$' "$logs/6_report.log" \
  || die "no openrcx model 0 in 6_report.log"
parasitics="6_final.spef, openrcx with $(basename "$rules") model 0 (the platform's one rule set), one extraction for both corners"

# detailed router's violations at the end of routing
viol=$(python3 -c '
import json, sys
m = json.load(open(sys.argv[1]))
print(int(m["detailedroute__route__drc_errors"]))
' "$logs/5_2_route.json") || die "no violation count in 5_2_route.json"

# one corner loaded at a time, the committed sdc with its 5% derate
cat >sta.tcl <<'EOF'
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(STA_LIB)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set ::clock_tree_built 1
source $::env(ALYON_SDC)
set sta_recovery_removal_checks_enabled 1
puts "sta: check_setup"
check_setup -verbose
puts "sta: check_setup done"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "sta: check_types"
report_check_types -max_slew -max_capacitance -max_fanout
puts "sta: check_types done"
puts "sta: violators"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "sta: violators done"
puts [format "sta: counts slew %d cap %d fanout %d" [sta::max_slew_violation_count] \
  [sta::max_capacitance_violation_count] [sta::max_fanout_violation_count]]
puts "sta: annotation"
report_parasitic_annotation
puts "sta: annotation done"
puts [format "sta: setup %.4f hold %.4f" [sta::worst_slack -max] [sta::worst_slack -min]]
set block [ord::get_db_block]
set dbu [[$block getDb] getTech]
set um [$dbu getDbUnitsPerMicron]
set core [$block getCoreArea]
puts [format "sta: core %.1f" [expr {double([$core dx]) * [$core dy] / $um / $um}]]
report_design_area
EOF
export FLOW_RESULTS=$run/$res
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
declare -A corner_lib=([slow]=sky130_fd_sc_hd__ss_100C_1v60.lib [fast]=sky130_fd_sc_hd__ff_n40C_1v95.lib)
declare -A slack checks
core=""
for c in slow fast; do
  STA_LIB=$lib/${corner_lib[$c]} openroad -no_init -no_splash -threads 1 -exit sta.tcl >"sta_$c.log" 2>&1 \
    || { tail -n 20 "sta_$c.log" >&2; die "sta failed at $c"; }
  grep -q '^\[ERROR' "sta_$c.log" && { grep '^\[ERROR' "sta_$c.log" >&2; die "sta errors at $c"; }
  setup_msgs=$(sed -n '/^sta: check_setup$/,/^sta: check_setup done$/p' "sta_$c.log")
  [ "$(wc -l <<<"$setup_msgs")" -eq 2 ] || { echo "$setup_msgs" >&2; die "check_setup not clean at $c"; }
  read -r s h < <(sed -n 's/^sta: setup \([-0-9.e+]*\) hold \([-0-9.e+]*\)$/\1 \2/p' "sta_$c.log")
  [ -n "${s:-}" ] && [ -n "${h:-}" ] || die "no slack in sta_$c.log"
  slack[$c]=$(python3 -c '
import sys
s, h = float(sys.argv[1]), float(sys.argv[2])
if not (abs(s) < 1e3 and abs(h) < 1e3):
    sys.exit("no constrained path")
print(f"{min(s, h):.4f}")
' "$s" "$h") || die "slack at $c unread ($s, $h)"
  echo "flow: $c setup $s ns, hold $h ns"
  checks[$c]=$(python3 "$root/flow/check_types.py" "sta_$c.log") || die "slew, capacitance or fanout report at $c unread"
  read -r vs vc vf <<<"${checks[$c]}"
  echo "flow: $c violations: slew $vs, capacitance $vc, fanout $vf"
  ann=$(sed -n '/^sta: annotation$/,/^sta: annotation done$/p' "sta_$c.log" \
    | grep -E '^Found [0-9]+ (partially )?unannotated drivers\.$')
  [ "$(wc -l <<<"$ann")" -eq 2 ] || die "no parasitic annotation report at $c"
  read -r un part <<<"$(grep -o '[0-9]*' <<<"$ann" | tr '\n' ' ')"
  echo "flow: $c parasitics: $parasitics; drivers unannotated $un, partly $part"
  core=$(sed -n 's/^sta: core \([0-9.]*\)$/\1/p' "sta_$c.log")
  grep '^Design area' "sta_$c.log" | sed 's/^/flow: /'
done
[ -n "$core" ] || die "no core area"

echo "route_violations = $viol"
echo "worst_slack_slow_ns = ${slack[slow]}"
echo "worst_slack_fast_ns = ${slack[fast]}"
for c in slow fast; do
  read -r vs vc vf <<<"${checks[$c]}"
  echo "slew_violations_$c = $vs"
  echo "cap_violations_$c = $vc"
  echo "fanout_violations_$c = $vf"
done
echo "core_area_um2 = $core"
