#!/usr/bin/env bash
# run_decoder_tb.sh BENCH: compile and run the decoder_tb or decoder_reset bench in Icarus.
set -euo pipefail
bench=${1:?usage: tb/run_decoder_tb.sh decoder_tb|decoder_reset}
# each bench with its sources and the figure that it must print as "FIGURE = N"
case $bench in
  decoder_tb)    srcs=(rtl/phaser_ctrl.sv model/phaser_model.sv tb/decoder_tb.sv); figure=failures ;;
  decoder_reset) srcs=(rtl/phaser_ctrl.sv tb/decoder_reset.sv); figure=unknown_outputs ;;
  *) echo "run_decoder_tb.sh: unknown bench $bench" >&2; exit 2 ;;
esac
# run from the project's root, in the signoff run folder (build/BENCH when run by hand)
dir=${SIGNOFF_DIR:-build/$bench}
mkdir -p "$dir"
rm -f "$dir/$bench.vvp" "$dir/$bench.log"
iverilog -g2012 -Wall -I rtl -I tb -s "$bench" -o "$dir/$bench.vvp" "${srcs[@]}"
vvp -n "$dir/$bench.vvp" | tee "$dir/$bench.log"
# a bench that could not run, or printed no judged figure, is never a pass
grep -Eq "^$figure = [0-9]+\$" "$dir/$bench.log" || {
  echo "run_decoder_tb.sh: $bench printed no '$figure = N' line" >&2; exit 1; }
