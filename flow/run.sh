#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=$root/build/flow/work
results=$work/results/sky130hd/howvane_logic/base
reports=$work/reports/sky130hd/howvane_logic/base
library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rcx=$PDK_ROOT/sky130A/libs.tech/openlane

fail() { echo "flow: $*" >&2; exit 1; }

# FLOW
rm -rf "$work"
mkdir -p "$work"
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" WORK_HOME="$work" \
  NUM_CORES=2 finish drc >"$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; fail "the flow stopped"; }

# VIOLATIONS
[ -f "$reports/5_route_drc.rpt" ] || fail "no routing report"
grep -q "</report-database>" "$reports/6_drc.lyrdb" || fail "no DRC report"
routing=$(grep -c "^violation type:" "$reports/5_route_drc.rpt" || true)
rules=$(grep -c "<item>" "$reports/6_drc.lyrdb" || true)

cat >"$work/antennas.tcl" <<EOF
read_db $results/6_final.odb
puts "antenna_nets = [check_antennas -report_file $reports/final_antennas.log]"
EOF
antennas=$(openroad -no_init -no_splash -exit "$work/antennas.tcl" 2>&1 | tee "$work/antennas.log" |
  sed -n 's/^antenna_nets = \([0-9][0-9]*\)$/\1/p')
[ -n "$antennas" ] || fail "no antenna count (see $work/antennas.log)"

# TIMING AT EACH CORNER
# Slow Liberty with the largest extraction, fast Liberty with the smallest.
declare -A setup hold
for corner in slow fast; do
  case $corner in
    slow) liberty=$library/sky130_fd_sc_hd__ss_100C_1v60.lib extraction=$rcx/rules.openrcx.sky130A.max.calibre ;;
    fast) liberty=$library/sky130_fd_sc_hd__ff_n40C_1v95.lib extraction=$rcx/rules.openrcx.sky130A.min.calibre ;;
  esac
  log=$work/timing_$corner.log
  HOWVANE_CORNER=$corner HOWVANE_RESULTS=$results HOWVANE_LIBERTY=$liberty HOWVANE_RCX_RULES=$extraction \
    HOWVANE_SDC=$root/flow/howvane_logic.sdc PLATFORM_DIR=$flow_home/platforms/sky130hd \
    openroad -no_init -no_splash -threads 2 -exit "$root/flow/corner_timing.tcl" >"$log" 2>&1 ||
    { tail -20 "$log" >&2; fail "timing at $corner failed"; }
  number='-\?[0-9][0-9]*\.[0-9]*'
  setup[$corner]=$(sed -n "s/^setup_slack_${corner}_ns = \($number\)$/\1/p" "$log")
  hold[$corner]=$(sed -n "s/^hold_slack_${corner}_ns = \($number\)$/\1/p" "$log")
  [ -n "${setup[$corner]}" ] && [ -n "${hold[$corner]}" ] || fail "no slack in $log"
done

# FIGURES
worst() { python3 -c 'import sys; print(f"{min(map(float, sys.argv[1:])):.4f}")' "$@"; }
echo "setup_slack_slow_ns = ${setup[slow]}"
echo "setup_slack_fast_ns = ${setup[fast]}"
echo "hold_slack_slow_ns = ${hold[slow]}"
echo "hold_slack_fast_ns = ${hold[fast]}"
echo "setup_slack_ns = $(worst "${setup[slow]}" "${setup[fast]}")"
echo "hold_slack_ns = $(worst "${hold[slow]}" "${hold[fast]}")"
echo "routing_violations = $routing"
echo "drc_violations = $rules"
echo "antenna_violations = $antennas"
echo "violations = $((routing + rules + antennas))"
