#!/usr/bin/env bash
# usage: flow/trim_reg.sh [WORK_DIR]   (default build/flow)
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

for tool in make yosys openroad; do
  command -v "$tool" > /dev/null || { echo "trim_reg.sh: $tool not found" >&2; exit 1; }
done

# yosys-abc writes its scratch files under TMPDIR
export TMPDIR=/tmp

rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work/sta"
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
"${flow[@]}" route > "$work/route.log" 2>&1 || { tail -n 30 "$work/route.log" >&2; exit 1; }
"${flow[@]}" finish > "$work/finish.log" 2>&1 || { tail -n 30 "$work/finish.log" >&2; exit 1; }

results=$work/results/sky130hd/trim_reg/base
for file in $results/6_final.odb $results/6_final.spef \
            $work/reports/sky130hd/trim_reg/base/5_route_drc.rpt $work/logs/sky130hd/trim_reg/base/5_2_route.log; do
  [[ -e $file ]] || { echo "trim_reg.sh: the flow wrote no $file" >&2; exit 1; }
done

# the detailed router's own report and log
cp "$work/reports/sky130hd/trim_reg/base/5_route_drc.rpt" "$work/route_drc.rpt"
cp "$work/logs/sky130hd/trim_reg/base/5_2_route.log" "$work/detail_route.log"

# sign-off timing, one corner a session, with the Liberty that the flow repaired against
mkdir -p "$work/sta"
for corner in slow fast; do
  liberty=$(make -s -f "$root/flow/config.mk" --eval "show: ; @echo \$(${corner^^}_LIB_FILES)" show)
  [[ -n $liberty ]] || { echo "trim_reg.sh: flow/config.mk names no ${corner^^}_LIB_FILES" >&2; exit 1; }
  cat > "$work/sta/$corner.tcl" <<TCL
read_db $results/6_final.odb
foreach file {$liberty} { read_liberty \$file }
read_sdc $root/flow/trim_reg.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
report_checks -path_delay max -group_path_count 1 -digits 3
report_checks -path_delay min -group_path_count 1 -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
exit
TCL
  openroad -no_init -exit "$work/sta/$corner.tcl" > "$work/sta_$corner.rpt" 2>&1 \
    || { tail -n 20 "$work/sta_$corner.rpt" >&2; exit 1; }
done
