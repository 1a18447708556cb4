#!/bin/sh
# Runs the kit's stock OpenROAD flow on mekra_seq in build/flow, then its slack and DRC reports.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
: "${FLOW_HOME:?FLOW_HOME is not set}"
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

# FLOW: synthesis to the routed and filled layout, then the platform's KLayout deck with its
# density rules
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" MEKRA_ROOT="$root" \
  WORK_HOME="$work" NUM_CORES="$NUM_CORES" finish drc >flow.log 2>&1 \
  || fail flow.log "the flow failed"

# DRC: the kit's full deck on the final layout. The global density rules hold for a whole
# chip after its fill, so this run leaves them out; the run above counts them apart.
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$work/drc/6_final.lyrdb" \
  -rd densityRules=false -r "$platform/drc/sg13g2_maximal.lydrc" >drc.log 2>&1 \
  || fail drc.log "the DRC run failed"

# SLACK: OpenSTA on the routed layout, one report for each corner and check
RESULTS="$results" STA_OUT="$work/sta" SDC="$root/flow/constraint.sdc" PLATFORM_LIB="$platform/lib" \
  openroad -exit -no_init -threads "$NUM_CORES" "$root/flow/sta.tcl" >sta.log 2>&1 \
  || fail sta.log "the slack reports failed"

echo "flow_seconds = $(( $(date +%s) - start ))"
