#!/usr/bin/env bash
# run_decoder_gl.sh: the routed decoder (kit cell models, OpenROAD's SDF at typ) against its RTL in Icarus.
set -euo pipefail
ROOT="$(cd "$(dirname "$0")/.." && pwd)"
cd "$ROOT"
: "${PDK_ROOT:?PDK_ROOT is not set}"
RES="$ROOT/build/flow/results/ihp-sg13g2/phaser_ctrl/base"
CELLS="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
TYP_LIB="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
dir=${SIGNOFF_DIR:-build/decoder_gl}
mkdir -p "$dir"
dir="$(cd "$dir" && pwd)"
rm -f "$dir"/decoder_gl.* "$dir"/phaser_ctrl_gl.* "$dir"/phaser_ctrl_typ.sdf "$dir"/sdf.* "$dir"/iverilog.log
# the routed block of `make build` (flow/run.sh); nothing here builds it
for f in "$RES/6_final.v" "$RES/6_final.odb" "$RES/6_final.spef" "$CELLS/sg13g2_stdcell.v" \
         "$CELLS/sg13g2_udp.v" "$TYP_LIB"; do
  test -s "$f" || { echo "decoder_gl: $f is missing (run make build)" >&2; exit 1; }
done

# the routed module under another name, so that it sits beside the RTL's phaser_ctrl
sed 's/^module phaser_ctrl\b/module phaser_ctrl_gl/' "$RES/6_final.v" > "$dir/phaser_ctrl_gl.v"
[ "$(grep -c '^module ' "$dir/phaser_ctrl_gl.v")" = 1 ] && grep -q '^module phaser_ctrl_gl\b' "$dir/phaser_ctrl_gl.v" \
  || { echo "decoder_gl: $RES/6_final.v is not one flat module phaser_ctrl" >&2; exit 1; }

# cell and wire delays of the routed block at typ (1.20 V, 25 C) with its extracted parasitics;
# the flow closes setup and hold at slow and fast, so typ lies inside what it timed; the SDC's
# 5% derate is taken off again, so that min, typ and max are the timer's own figures
cat > "$dir/sdf.tcl" <<TCL
read_liberty $TYP_LIB
read_db $RES/6_final.odb
read_spef $RES/6_final.spef
set ::clock_tree_built 1
source $ROOT/flow/phaser_ctrl.sdc
unset_timing_derate
write_sdf -divider . -digits 4 -include_typ -no_timestamp $dir/phaser_ctrl_typ.sdf
TCL
openroad -exit -no_init -no_splash "$dir/sdf.tcl" > "$dir/sdf.log" 2>&1 \
  || { tail -20 "$dir/sdf.log"; echo "decoder_gl: openroad failed writing the SDF" >&2; exit 1; }
test -s "$dir/phaser_ctrl_typ.sdf" || { echo "decoder_gl: openroad wrote no SDF" >&2; exit 1; }

# The annotated copy: the SDF names the module phaser_ctrl_gl, gives the header's voltage and
# temperature a typical value as well, and loses the wire delays into cells that the netlist does not
# hold (the flow's antenna diodes, which Icarus cannot find)
python3 - "$dir/phaser_ctrl_typ.sdf" "$dir/phaser_ctrl_gl.v" "$dir/phaser_ctrl_gl.sdf" <<'PY'
import re, sys
sdf, net, out = sys.argv[1:]
insts = set(m.group(1).lstrip("\\") for m in
            re.finditer(r"^\s*sg13g2_\w+\s+(\S+)\s*\(", open(net).read(), re.M))
dropped = set()
with open(out, "w") as f:
    for line in open(sdf):
        if line.strip() == '(CELLTYPE "phaser_ctrl")':
            line = line.replace('"phaser_ctrl"', '"phaser_ctrl_gl"')
        line = re.sub(r"^( \((?:VOLTAGE|TEMPERATURE) )([-0-9.]+)::([-0-9.]+)\)$", r"\g<1>\2:\2:\3)", line)
        m = re.match(r"^\s*\(INTERCONNECT \S+ (\S+)\.\w+ ", line)
        if m and m.group(1).replace("\\", "") not in insts:
            dropped.add(m.group(1))
            continue
        f.write(line)
if not insts:
    sys.exit("decoder_gl: no cell instances read from the netlist")
print("decoder_gl: %d cells in the netlist; wire delays dropped into %d cells it does not hold: %s"
      % (len(insts), len(dropped), " ".join(sorted(dropped)) or "none"))
PY

# -gspecify: the cells' specify paths, which the SDF fills in (Icarus drops the kit's ifnone
# edge-sensitive paths and keeps the conditional ones); -ginterconnect: the SDF's wire delays
iverilog -g2012 -gspecify -ginterconnect -I rtl -s decoder_gl -o "$dir/decoder_gl.vvp" rtl/phaser_ctrl.sv \
  "$dir/phaser_ctrl_gl.v" "$CELLS/sg13g2_stdcell.v" "$CELLS/sg13g2_udp.v" tb/decoder_gl.sv \
  > "$dir/iverilog.log" 2>&1 || { grep -v "sorry: ifnone\|Timing checks are not supported" "$dir/iverilog.log" | tail -20
                                  echo "decoder_gl: iverilog failed" >&2; exit 1; }
vvp -n "$dir/decoder_gl.vvp" +sdf="$dir/phaser_ctrl_gl.sdf" > "$dir/decoder_gl.log" 2>&1 \
  || { tail -20 "$dir/decoder_gl.log"; echo "decoder_gl: vvp failed" >&2; exit 1; }
# the SDF's timing checks are left to the flow's timer (Icarus has none); any other word of the
# annotation is an error: a cell or wire left at zero delay may race
grep -v "TIMINGCHECK not supported" "$dir/decoder_gl.log"
if grep -v "TIMINGCHECK not supported" "$dir/decoder_gl.log" | grep -qi "^SDF\|error\|warning"; then
  echo "decoder_gl: the SDF annotation was not clean" >&2; exit 1
fi
# a bench that could not run, or compared nothing, is never a pass
grep -Eq "^cycles_compared = [1-9][0-9]*\$" "$dir/decoder_gl.log" && grep -Eq "^mismatches = [0-9]+\$" "$dir/decoder_gl.log" \
  || { echo "decoder_gl: no 'cycles_compared' or 'mismatches' figure" >&2; exit 1; }
