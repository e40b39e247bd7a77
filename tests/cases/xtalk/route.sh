#!/usr/bin/env bash
# Place and route a design with OpenROAD-flow-scripts for ihp-sg13g2, then extract it with
# OpenRCX (coupling kept); copies the netlist, SPEF and SDC to DEST. As measured here
# (../shared/FLOW_NOTES.md): flow/ copied to a work folder, `platforms` linked, the tools on PATH.
#   route.sh CONFIG DEST [WORK [VAR=VALUE...]]   (VAR=VALUE: overrides given to every make)
#   e.g. route.sh tests/cases/xtalk/config.mk tests/cases/xtalk/routed
#        route.sh $FLOW_HOME/designs/ihp-sg13g2/gcd/config.mk out/xtalk/gcd out/orfs OPENROAD_HIERARCHICAL=0 SWAP_ARITH_OPERATORS=
# The check reads a flat netlist: gcd asks for a hierarchical one (and arithmetic swapping, which needs it).
set -euo pipefail
config=$(realpath "$1"); dest=$(realpath -m "$2"); work=$(realpath -m "${3:-out/orfs}")
shift $(( $# < 3 ? $# : 3 ))
src=${ORFS_FLOW:-/opt/orfs/flow}
here=$(cd "$(dirname "$0")/../../.." && pwd)
mkdir -p "$work" "$dest"
for d in Makefile designs scripts util; do [ -e "$work/$d" ] || cp -r "$src/$d" "$work/"; done
[ -e "$work/platforms" ] || ln -s "$src/platforms" "$work/platforms"
export FLOW_HOME=$work PDK=ihp-sg13g2
export OPENROAD_EXE=$(command -v openroad) YOSYS_EXE=$(command -v yosys) OPENSTA_EXE=$(command -v sta)
export KLAYOUT_CMD=$(command -v klayout)
cd "$work"
for stage in synth floorplan place cts route finish; do
  make DESIGN_CONFIG="$config" NUM_CORES=2 "$@" "$stage"
done
name=$(make -s DESIGN_CONFIG="$config" "$@" print-DESIGN_NAME | sed -n "s/^DESIGN_NAME: //p")
results=$(make -s DESIGN_CONFIG="$config" "$@" print-RESULTS_DIR | sed -n "s/^RESULTS_DIR: //p")
WUNOISE_ODB=$results/6_final.odb WUNOISE_RULES=$work/platforms/ihp-sg13g2/rcx_patterns.rules \
  WUNOISE_SPEF=$dest/$name.spef openroad -exit "$here/wunoise/tools/tcl/openrcx.tcl"
cp "$results/6_final.v" "$dest/$name.v"
cp "$results/6_final.sdc" "$dest/$name.sdc"
echo "route.sh: wrote $dest/$name.v $dest/$name.spef $dest/$name.sdc"
