#!/bin/sh
# Runs the kit's stock OpenROAD flow on mekra_seq in build/flow, fills it, then its slack and DRC reports.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
: "${NUM_CORES:=2}"
platform="$FLOW_HOME/platforms/ihp-sg13g2"
results="$work/results/ihp-sg13g2/mekra_seq/base"

rm -rf "$work"
mkdir -p "$work/sta" "$work/drc"
cd "$work"
start=$(date +%s)

fail() {
  tail -n 20 "$1" >&2
  echo "flow/run.sh: $2, see build/flow/$1" >&2
  exit 1
}

# FLOW: synthesis to the routed layout with its filler cells
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" MEKRA_ROOT="$root" \
  WORK_HOME="$work" NUM_CORES="$NUM_CORES" finish >flow.log 2>&1 \
  || fail flow.log "the flow failed"

# FILL: Activ, GatPoly, Metal1 to Metal5 and TopMetal fill on the final layout, after routing
# and apart from every signal wire, into drc/6_filled.gds
klayout -zz -r "$root/flow/density_fill.py" -rd out_gds="$work/drc/6_filled.gds" \
  "$results/6_final.gds" >fill.log 2>&1 \
  || fail fill.log "the density fill failed"
test -s "$work/drc/6_filled.gds" || fail fill.log "the density fill wrote no layout"

# DRC: the kit's full deck, every rule on, density rules too, on the filled layout
klayout -zz -rd in_gds="$work/drc/6_filled.gds" -rd report_file="$work/drc/6_filled.lyrdb" \
  -r "$platform/drc/sg13g2_maximal.lydrc" >drc.log 2>&1 \
  || fail drc.log "the DRC run failed"

# SLACK: OpenSTA on the routed layout, one report for each corner and check. The density fill
# is floating metal outside the routed database, so the flow's extraction leaves it out.
RESULTS="$results" STA_OUT="$work/sta" SDC="$root/flow/constraint.sdc" PLATFORM_LIB="$platform/lib" \
  openroad -exit -no_init -threads "$NUM_CORES" "$root/flow/sta.tcl" >sta.log 2>&1 \
  || fail sta.log "the slack reports failed"

echo "flow_seconds = $(( $(date +%s) - start ))"
