#!/bin/bash
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK_FOLDER" >&2
    exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

export TMPDIR=/tmp
export PYTHONDONTWRITEBYTECODE=1
orfs=(make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# HOOKS
# The flow takes these as files, so they are written beside its results.
rm -rf "$work"/{hooks,logs,objects,reports,results} "$work"/slack_*.rpt
mkdir -p "$work/hooks"
for layer in Metal1 Metal2 Metal3 Metal4 Metal5; do
    echo "make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42"
done > "$work/hooks/make_tracks.tcl"
cat > "$work/hooks/post_cts.tcl" <<'TCL'
set ::clock_tree_built 1
source $::env(ZAMTHERM_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
TCL

# STOCK FLOW
start=$(date +%s)
"${orfs[@]}" finish
echo "flow: $(( $(date +%s) - start )) s"

results="$work/results/ihp-sg13g2/zamtherm_control/base"
reports="$work/reports/ihp-sg13g2/zamtherm_control/base"
for file in "$results/6_final.odb" "$results/6_final.gds" "$results/6_final.spef" "$reports/5_route_drc.rpt"; do
    [ -f "$file" ] || { echo "flow/run.sh: $file is missing" >&2; exit 1; }
done

# SLACK PER CORNER
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    read -r liberty others <<< "$("${orfs[@]}" "print-$variable" | sed -n "s/^$variable://p")"
    if [ ! -f "$liberty" ] || [ -n "$others" ]; then
        echo "flow/run.sh: $variable must name one Liberty file" >&2
        exit 1
    fi
    SLACK_LIBERTY=$liberty SLACK_ODB="$results/6_final.odb" SLACK_SPEF="$results/6_final.spef" \
    SLACK_SDC="$root/flow/constraint.sdc" SLACK_REPORT="$work/slack_$corner.rpt" \
        openroad -no_init -no_splash -threads 2 -exit "$root/flow/slack.tcl" > "$work/slack_$corner.log" 2>&1 \
        || { tail -n 20 "$work/slack_$corner.log" >&2; exit 1; }
    cat "$work/slack_$corner.rpt"
done
