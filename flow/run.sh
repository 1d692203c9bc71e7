#!/usr/bin/env bash
# Runs the decoder phaser_ctrl through the kit's stock OpenROAD flow, to a routed, filled GDS.
set -euo pipefail
ROOT="$(cd "$(dirname "$0")/.." && pwd)"
: "${FLOW_HOME:?FLOW_HOME is not set (the ORFS flow folder)}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
export PDK_ROOT
# the ORFS work folder, never committed
WORK="$ROOT/build/flow"
RES="$WORK/results/ihp-sg13g2/phaser_ctrl/base"
rm -rf "$WORK"
mkdir -p "$WORK"
# `make lvs` of the flow fails as installed and is left out
make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" FLOW_VARIANT=base finish
# fails if a final file is missing
for f in 1_2_yosys.v 6_final.odb 6_final.v 6_final.spef 6_final.gds 6_final.sdc; do
  test -s "$RES/$f" || { echo "flow/run.sh: final file $RES/$f is missing or empty"; exit 1; }
done
echo "flow/run.sh: routed decoder in $RES"
