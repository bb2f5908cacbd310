#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow
set -euo pipefail

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}/orfs")
rm -rf "$work"
mkdir -p "$work"

# Run every stage to the final report
echo "flow: ORFS on sky130hd, results in $work" >&2
if ! /usr/bin/time -f '%U %S %e' -o "$work/time.txt" \
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    >"$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "flow: ORFS failed, see $work/flow.log" >&2
  exit 1
fi
read -r user system wall <"$work/time.txt"
echo "flow: done in ${wall} s, CPU ${user} s user and ${system} s system" >&2

reports="$work/reports/sky130hd/vco_seq/base"
logs="$work/logs/sky130hd/vco_seq/base"
corners="$reports/6_corner_slack.rpt"
for file in "$logs/5_2_route.log" "$corners"; do
  [[ -s $file ]] || { echo "flow: $file is missing" >&2; exit 1; }
done

# Count the detailed router's DRC violations after its last iteration and the nets that break the antenna rule
drc=$(awk '/Number of violations =/ { n = $NF } END { sub(/\.$/, "", n); print n }' "$logs/5_2_route.log")
[[ $drc =~ ^[0-9]+$ ]] || { echo "flow: no violation count in the route log" >&2; exit 1; }
antenna=$(awk '$1 == "antenna_nets" { print $2 }' "$corners")
[[ $antenna =~ ^[0-9]+$ ]] || { echo "flow: no antenna count" >&2; exit 1; }

# Take the worst slack of the two corners, and refuse a corner with no timed path
worst() {
  awk -v check="$1" '
    $2 == check { if ($3 !~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/ || $3 > 1e6 || $3 < -1e6) bad = 1
                  seen++; if (seen == 1 || $3 < least) least = $3 }
    END { if (bad || seen != 2) exit 1; printf "%.3f\n", least }' "$corners"
}
setup=$(worst setup) || { echo "flow: setup slack unreadable in $corners" >&2; exit 1; }
hold=$(worst hold) || { echo "flow: hold slack unreadable in $corners" >&2; exit 1; }
sed 's/^/flow: /' "$corners" >&2

echo "route_violations = $((drc + antenna))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
