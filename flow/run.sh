#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh  -  march_ctrl through ORFS, with final timing and violations
# ---------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
out=$root/build/flow
work=$out/work
config=$root/flow/march_ctrl/config.mk
results=$work/results/ihp-sg13g2/march_ctrl/base
reports=$work/reports/ihp-sg13g2/march_ctrl/base
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib

fail() {
  echo "run.sh: $*" >&2
  exit 1
}

openroad=$FLOW_HOME/../tools/install/OpenROAD/bin/openroad
[ -x "$openroad" ] || openroad=$(command -v openroad) || fail "no openroad"

# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

# Make runs from the build folder and Python writes no caches, so nothing is
# written below FLOW_HOME.
rm -rf "$work"
mkdir -p "$work"
export PYTHONDONTWRITEBYTECODE=1
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" \
        WORK_HOME="$work" NUM_CORES=2 finish) >"$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log" >&2
  fail "flow failed, see build/flow/flow.log"
fi
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "no $file"
done

# ---------------------------------------------------------------------------
# Routing violations
# ---------------------------------------------------------------------------

drc_report=$reports/5_route_drc.rpt
route_log=$work/logs/ihp-sg13g2/march_ctrl/base/5_2_route.log
[ -f "$drc_report" ] || fail "no $drc_report"
grep -q "Complete detail routing" "$route_log" || fail "detailed routing did not complete"
drc=$(grep -c "^violation type" "$drc_report" || true)

# The report's count must agree with the router's last count, so that a
# changed report format can't read as clean.
last=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\).*/\1/p' "$route_log" | tail -n 1)
[[ $last =~ ^[0-9]+$ ]] || fail "no violation count in $route_log"
[ "$last" -eq "$drc" ] || fail "route log gives $last violations, $drc_report gives $drc"

# ---------------------------------------------------------------------------
# Timing, one corner at a time
# ---------------------------------------------------------------------------

declare -A setup hold
antenna=""
for corner in slow fast; do
  case $corner in
    slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  log=$out/sta_$corner.log
  if ! MARCH_LIB=$lib MARCH_ODB=$results/6_final.odb MARCH_SPEF=$results/6_final.spef \
       MARCH_SDC=$root/flow/march_ctrl/constraint.sdc \
       MARCH_ANTENNA=$([ $corner = slow ] && echo 1 || echo 0) \
       "$openroad" -no_init -exit -threads 2 "$root/flow/sta.tcl" >"$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "timing failed at $corner, see $log"
  fi
  grep -q "^march_sta end$" "$log" || fail "timing at $corner did not finish"
  setup[$corner]=$(awk '$1 == "march_sta" && $2 == "setup" {print $3}' "$log")
  hold[$corner]=$(awk '$1 == "march_sta" && $2 == "hold" {print $3}' "$log")
  if [ $corner = slow ]; then
    antenna=$(awk '$1 == "march_sta" && $2 == "antenna" {print $3}' "$log")
  fi
done

# Each slack must be a finite number, since an unconstrained design gives INF.
number='^-?[0-9]+\.[0-9]+$'
for corner in slow fast; do
  [[ ${setup[$corner]} =~ $number ]] || fail "setup slack at $corner unread: '${setup[$corner]}'"
  [[ ${hold[$corner]} =~ $number ]] || fail "hold slack at $corner unread: '${hold[$corner]}'"
  awk -v s="${setup[$corner]}" -v h="${hold[$corner]}" \
    'BEGIN { exit !(s < 1e6 && h < 1e6) }' || fail "no constrained path at $corner"
done
[[ $antenna =~ ^[0-9]+$ ]] || fail "antenna count unread: '$antenna'"
[[ $drc =~ ^[0-9]+$ ]] || fail "DRC count unread: '$drc'"

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

worst() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f\n", (a < b) ? a : b }'; }
echo "violations = $((drc + antenna))"
echo "setup_slack_ns = $(worst "${setup[slow]}" "${setup[fast]}")"
echo "hold_slack_ns = $(worst "${hold[slow]}" "${hold[fast]}")"
