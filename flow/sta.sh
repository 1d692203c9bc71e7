#!/usr/bin/env bash
# decoder_flow bench: timing of the routed decoder at the slow and fast corners, 5% derate; its power at typ and its cells.
set -euo pipefail
ROOT="$(cd "$(dirname "$0")/.." && pwd)"
RES="$ROOT/build/flow/results/ihp-sg13g2/phaser_ctrl/base"
LOGS="$ROOT/build/flow/logs/ihp-sg13g2/phaser_ctrl/base"
REPS="$ROOT/build/flow/reports/ihp-sg13g2/phaser_ctrl/base"
LIB="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
OUT="${SIGNOFF_DIR:-$ROOT/build/flow/sta}"
mkdir -p "$OUT"
for f in "$RES/6_final.odb" "$RES/6_final.spef" "$LOGS/5_2_route.log" "$LOGS/6_report.log" "$REPS/5_route_drc.rpt"; do
  test -f "$f" || { echo "decoder_flow: $f is missing (run make build)"; exit 1; }
done

# flow/sta.tcl at each corner, slow (1.08 V, 125 C) then fast (1.32 V, -40 C), each in its own
# openroad session
for c in slow fast; do
  case $c in slow) lib="$LIB/sg13g2_stdcell_slow_1p08V_125C.lib";; fast) lib="$LIB/sg13g2_stdcell_fast_1p32V_m40C.lib";; esac
  STA_CORNER=$c STA_LIB="$lib" FLOW_RESULTS="$RES" STA_OUT="$OUT" \
    openroad -exit -no_init -no_splash "$ROOT/flow/sta.tcl" > "$OUT/sta_$c.log" 2>&1 \
    || { tail -20 "$OUT/sta_$c.log"; echo "decoder_flow: openroad failed at $c"; exit 1; }
  grep "^$c\|^sta.tcl" "$OUT/sta_$c.log"
done

# power at typ (1.20 V, 25 C) at 100 MHz, inputs held and busy (flow/sta.tcl says which
# activities), for the datasheet; no row holds it
STA_CORNER=typ STA_POWER=1 STA_LIB="$LIB/sg13g2_stdcell_typ_1p20V_25C.lib" FLOW_RESULTS="$RES" STA_OUT="$OUT" \
  openroad -exit -no_init -no_splash "$ROOT/flow/sta.tcl" > "$OUT/sta_typ_power.log" 2>&1 \
  || { tail -20 "$OUT/sta_typ_power.log"; echo "decoder_flow: openroad failed on the power at typ"; exit 1; }
for f in "" _internal _switching _leakage _busy _busy_internal _busy_switching _busy_leakage; do
  grep -Eq "^power_typ${f}_uw = [0-9.]+\$" "$OUT/sta_typ_power.log" \
    || { tail -20 "$OUT/sta_typ_power.log"; echo "decoder_flow: no power_typ${f}_uw figure"; exit 1; }
done
grep "^power_typ" "$OUT/sta_typ_power.log"

# setup_slack_ns and hold_slack_ns: the worst over both corners; derate_pct: the smaller of the
# late and early derates read back from the timer, over both corners
python3 - "$OUT/sta_slow.log" "$OUT/sta_fast.log" <<'PY' > "$OUT/figures.txt"
import sys, re
figs = {}
for path in sys.argv[1:]:
    for line in open(path):
        m = re.match(r"^(slow|fast)_(\w+) = ([-+0-9.eE]+)$", line.strip())
        if m:
            figs[(m.group(1), m.group(2))] = float(m.group(3))
need = ["setup_slack_ns", "hold_slack_ns", "derate_late_pct", "derate_early_pct"]
miss = [(c, n) for c in ("slow", "fast") for n in need if (c, n) not in figs]
if miss:
    sys.exit("decoder_flow: missing figures %s" % miss)
print("setup_slack_ns = %.4f" % min(figs[(c, "setup_slack_ns")] for c in ("slow", "fast")))
print("hold_slack_ns = %.4f" % min(figs[(c, "hold_slack_ns")] for c in ("slow", "fast")))
print("derate_pct = %.3f" % min(figs[(c, n)] for c in ("slow", "fast") for n in need[2:]))
PY
cat "$OUT/figures.txt"

# route_violations: the detailed router's own count on the final routing, its last "Number of
# violations" and the entries of its DRC report, which must agree
n_log=$(sed -n 's/.*Number of violations = \([0-9]*\)\..*/\1/p' "$LOGS/5_2_route.log" | tail -1)
[ -n "$n_log" ] || { echo "decoder_flow: no violation count in $LOGS/5_2_route.log"; exit 1; }
n_rpt=$(grep -c "^ *violation type" "$REPS/5_route_drc.rpt" || true)
[ "$n_log" = "$n_rpt" ] || { echo "decoder_flow: router log says $n_log violations, its report lists $n_rpt"; exit 1; }
echo "route_violations = $n_log"

# routed_cells: the finished block's cells less its fill, from the flow's own cell type report
total=$(sed -n 's/^ *Total  *\([0-9][0-9]*\)  *[0-9.]*$/\1/p' "$LOGS/6_report.log" | tail -1)
fill=$(sed -n 's/^ *Fill cell  *\([0-9][0-9]*\)  *[0-9.]*$/\1/p' "$LOGS/6_report.log" | tail -1)
[ -n "$total" ] && [ -n "$fill" ] || { echo "decoder_flow: no cell type report in $LOGS/6_report.log"; exit 1; }
echo "routed_cells = $((total - fill))"
