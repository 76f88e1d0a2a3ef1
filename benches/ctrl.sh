#!/usr/bin/env bash
# controller bench around the model, and the model's own cases, once with
# each corner's committed parameter set; prints failures, reset_unknown and
# model_cases_failed summed over the corners, and the model's verilator lint
# warnings.
# usage: benches/ctrl.sh (from the project's root; works in $SIGNOFF_DIR)
set -uo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:-build/ctrl}
mkdir -p "$run" || exit 1
cd "$run" || exit 1
run=$(pwd)

corners="tt ss_cold ss_hot ff_cold ff_hot"

for tool in iverilog vvp verilator; do
  command -v "$tool" >/dev/null || { echo "ctrl: $tool not found" >&2; exit 1; }
done
for f in rtl/alyon_ctrl.sv rtl/tb_alyon_ctrl.sv model/alyon_vco.sv benches/model_cases.sv; do
  [ -f "$root/$f" ] || { echo "ctrl: $f missing" >&2; exit 1; }
done

# the model's lint: a count of warnings, or a failed run
(cd "$root" && verilator --lint-only -Wall --timing model/alyon_vco.sv) >lint.log 2>&1
rc=$?
warnings=$(grep -c '^%Warning' lint.log)
others=$(grep '^%Error' lint.log | grep -cv '^%Error: Exiting due to [0-9]* warning(s)$')
exiting=$(sed -n 's/^%Error: Exiting due to \([0-9]*\) warning(s)$/\1/p' lint.log)
if [ "$others" -ne 0 ] || { [ $rc -eq 0 ] && [ "$warnings" -ne 0 ]; } \
    || { [ $rc -ne 0 ] && [ "${exiting:-x}" != "$warnings" ]; }; then
  echo "ctrl: verilator lint of the model did not run cleanly (exit $rc)" >&2
  cat lint.log >&2
  exit 1
fi
grep '^%Warning' lint.log
echo "ctrl: model lint, $warnings warnings"

# compile and run one bench at corner $c; sets line to its summary line
# usage: sim TAG WHAT SUMMARY_REGEX SOURCE...
sim() {
  local tag=$1 what=$2 pattern=$3 rc
  shift 3
  line=
  if ! iverilog -g2012 -o "${tag}_$c.vvp" -I "$root/model" \
      -DVCO_PARAMS="\"$svh\"" -DCORNER="\"$c\"" "$@" >"compile_${tag}_$c.log" 2>&1; then
    echo "ctrl: $what compile failed at $c" >&2
    cat "compile_${tag}_$c.log" >&2
    return 1
  fi
  vvp -n "${tag}_$c.vvp" >"${tag}_$c.log" 2>&1
  rc=$?
  grep '^FAIL' "${tag}_$c.log"
  line=$(grep -E "$pattern" "${tag}_$c.log")
  if [ $rc -ne 0 ] || [ -z "$line" ]; then
    echo "ctrl: $what failed to run at $c (exit $rc, no summary)" >&2
    tail -n 20 "${tag}_$c.log" >&2
    return 1
  fi
}

failures=0
unknown=0
cases_failed=0
status=0
for c in $corners; do
  svh=alyon_vco_$c.svh
  if [ ! -f "$root/model/$svh" ]; then
    echo "ctrl: model/$svh missing" >&2
    status=1
    continue
  fi
  sim tb "controller bench" "^tb: corner $c, checks [0-9]+, failures [0-9]+, reset_unknown [0-9]+$" \
    "$root/rtl/tb_alyon_ctrl.sv" "$root/rtl/alyon_ctrl.sv" "$root/model/alyon_vco.sv" || { status=1; continue; }
  read -r n f u <<<"$(sed -E 's/.*checks ([0-9]+), failures ([0-9]+), reset_unknown ([0-9]+)/\1 \2 \3/' <<<"$line")"
  if [ "$n" -eq 0 ]; then
    echo "ctrl: no check ran at $c" >&2
    status=1
    continue
  fi
  echo "ctrl: $c: $n checks, $f failed, $u unknown after reset"
  failures=$((failures + f))
  unknown=$((unknown + u))

  sim cases "model cases" "^model cases: corner $c, run [0-9]+, failed [0-9]+$" \
    "$root/benches/model_cases.sv" "$root/model/alyon_vco.sv" || { status=1; continue; }
  read -r n f <<<"$(sed -E 's/.*run ([0-9]+), failed ([0-9]+)/\1 \2/' <<<"$line")"
  if [ "$n" -eq 0 ]; then
    echo "ctrl: no model case ran at $c" >&2
    status=1
    continue
  fi
  echo "ctrl: $c: $n model cases, $f failed"
  cases_failed=$((cases_failed + f))
done

[ $status -eq 0 ] || exit $status
echo "failures = $failures"
echo "reset_unknown = $unknown"
echo "model_cases_failed = $cases_failed"
echo "model_lint_warnings = $warnings"
