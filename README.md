# correctedphaser

correctedphaser is a six-bit vector-sum phase shifter for the receive path of an S-band
phased-array beamformer, 2.8 to 3.2 GHz, on IHP SG13G2 with sg13_lv devices, for a supply of 1.08
to 1.32 V and -40 to 85 C. A two-stage RC polyphase filter, driven single-ended from 50 ohm with no
balun, splits the input into I and Q; two binary-weighted VGAs scale them by sign and magnitude and
sum their currents; a summing load with common-mode feedback, an active differential-to-single-ended
converter and a source follower drive the 50 ohm output. A SystemVerilog decoder maps each of the
64 phase codes to signed I and Q weights and applies two five-bit trims (I/Q gain ratio and
quadrature skew). The headline figure is the rms phase error over the 64 states after production
trim; wake-up time and power-down current matter as much. The technique follows "Design and
experimental study of a microwave phase-shifter IC with reduced phase-setting error in silicon CMOS
technology for transceiver paths of telecommunication systems" (Balashov, Korotkov, Rumyantsev;
title translated from Russian).

The core (the polyphase filter and both VGAs, each VGA 63 instances of one unit slice) is drawn
by layout/core.tcl in Magic, checked by signoff/core.toml (DRC, LVS, the resistance extraction,
the core's quadrature on the bias cell and the DC resistance of its RF wiring and supplies), and
every chain bench simulates its capacitance extraction; the other blocks are
transistors at schematic level. The real-number model (model/phaser_model.sv) takes its
parameters from block simulations of the extracted core and the output path, made by the `model`
bench at each corner and mismatch sample; that bench runs the production trim on the model at
1.20 V and 27 C and judges the 64 states at the corner with the codes frozen (the headline rows),
and `agree` compares the model with the transistors at typ. The decoder has a self-checking bench
around the model, a reset test from a ramping rail, the kit's stock OpenROAD flow (flow/) and a
gate-level bench of the routed netlist against the RTL. The decoder's cells sit on their own rail,
switched off with en by a header (decsw); its clock is gated by en (decclk) and its outputs enter
the always-on chain through isolation gates (deciso), so a sleeping IP draws only the chain's, the
header's and the gates' leakage. docs/datasheet.md is the datasheet. signoff/pending lists every
figure not met yet.

## Block diagram

```
        Cin   two-stage RC polyphase (ppf)     vga (I)                sumload          d2s        sf    Cout
RFIN --||--+-- in0 -[R1,C1]-[R2,C2]- ip, in --> 6 binary slices  --+--> RL, PMOS loads --> D2S --> SF --||-- RFOUT
 50 ohm    Rb  in1..in3 on VCM        qp, qn --> 6 binary slices  --+    CMFB amplifier    gain                50 ohm
           |                                     vga (Q)      summing nodes (currents added)
          VCM <---------------------------------- bias: IBIAS (bench) -> one mirror leg a block, VCM replica

decoder phaser_ctrl (rtl/phaser_ctrl.sv): clk rst_n en phase[5:0] gain_trim[4:0] skew_trim[4:0] mode[1:0]
    -> registered i_sign i_mag[5:0] q_sign q_mag[5:0] en_a (sign = 1 means negative)

the IP's top (spice/correctedphaser.sp), always-on side on vdd:
    decsw:  en -> header (vdd to vdd_dec, soft start), pgood from vdd_dec
    decclk: clk & en -> clk_dec (the decoder's clock, at 0 in sleep)
    deciso: rst_dec = rst_n & pgood & en; open = en & pgood & en_a; each weight = open & w
    the chain (phaser) enabled by en itself; the decoder on vdd_dec, clocked by clk_dec
```

| cell | kind | file |
|---|---|---|
| ppf, vga_unit, vga_ctrl, bias, sumload, d2s, sf, decsw, decclk, deciso | leaf cells, xschem, kept by hand | xschem/ |
| core layout (ppf ring, common-centroid array of vga_unit, two vga_ctrl) | one Magic script | layout/core.tcl |
| vga (vga_ctrl + 63 vga_unit, 2^k on bit k), core (ppf + two vga), phaser (the chain), correctedphaser (the IP's top: chain, decsw, decclk, deciso) | hand-written SPICE | spice/ |
| phaser_ctrl | synthesisable SystemVerilog, tables from scripts/gen_decoder_tables.py | rtl/ |
| phaser_model | real-number model (SystemVerilog), its bench and block decks | model/ |

There is no self-biased block: all bias comes from the IBIAS pin, so there is no start-up row.

## Results

Each figure below is a figure of the named run; the limits are the specification's (rows of
signoff/correctedphaser.limits.toml, locked) and the project's own rows (signoff/correctedphaser.toml).
"over the corners run" spans typ, slow_cold, slow_hot, slow_hot_lowr and fast_hot where the row holds
every corner; the slow_hot_lowr column is the fifth corner's (design review W9).
Every figure of a chain bench (ppf, ac, power, powerdown, cmfb_loop, d2s, leak, wakeup) is on the
extracted core (Magic's capacitance extraction of layout/core.tcl) with the other blocks at
schematic level; signoff prints "on the schematic" for those other blocks.

<!-- results begin -->
Generated by scripts/results_table.py from the figures of the CI run of commit acea967 (.ci/run, make test: signoff run signoff/core.toml, then signoff/correctedphaser.toml, on a clean clone with an empty HOME; exit 0, 30 min 30 s of wall time on eight cores, 150.0 CPU-minutes).

| row | figure | limit | typ | slow_hot_lowr | over the corners run | found |
|---|---|---|---|---|---|---|
| phase_err_rms_before_trim | ac.phase_err_rms_deg | <= 6 deg | 0.419 | 0.4857 | 0.419 to 0.6899 (5 runs) | met at every corner run |
| s21_mean_3g0 | ac.s21_mean_db | >= -6 dB | -1.028 | -7.674 | -7.674 to -1.028 (5 runs) | missed at slow_hot_lowr |
| power_typ | power.total_mw | <= 30 mW | 25.84 | - | 25.84 to 25.84 (1 runs) | met at every corner run |
| phase_err_rms_after_trim | model.trim_phase_err_rms_deg | <= 2 deg | - | 0.4282 to 0.5356 (8 runs) | 0.3972 to 0.7582 (40 runs) | met at every corner run |
| gain_err_rms_after_trim | model.trim_gain_err_rms_db | <= 0.8 dB | - | 0.088 to 0.1016 (8 runs) | 0.0639 to 0.1217 (40 runs) | met at every corner run |
| wakeup | wakeup.settle_ns | <= 200 ns | 65.96 | 88.32 | 63.18 to 88.32 (5 runs) | met at every corner run |
| powerdown_current | powerdown.idd_ua | <= 5 uA | - | - | 3.824 to 3.824 (1 runs) | met at every corner run |
| model_agreement_typ | agree.phase_rms_deg | <= 1.5 deg | 0.1214 | - | 0.1214 to 0.1214 (1 runs) | met at every corner run |
| ppf_quadrature | ppf.quad_err_deg | <= 1 deg | 0.2579 | 0.2253 | 0.2101 to 0.3108 (5 runs) | met at every corner run |
| cmfb_stability | cmfb_loop.pm_deg | >= 45 deg | 91.07 | 102 | 83.69 to 102 (5 runs) | met at every corner run |
| decoder_bench | decoder_tb.failures | <= 0 | 0 | - | 0 to 0 (1 runs) | met at every corner run |
| decoder_reset | decoder_reset.unknown_outputs | <= 0 | 0 | - | 0 to 0 (1 runs) | met at every corner run |
| decoder_setup_slack | decoder_flow.setup_slack_ns | >= 0 ns | 0.2588 | - | 0.2588 to 0.2588 (1 runs) | met at every corner run |
| decoder_hold_slack | decoder_flow.hold_slack_ns | >= 0 ns | 0.1221 | - | 0.1221 to 0.1221 (1 runs) | met at every corner run |
| decoder_derate | decoder_flow.derate_pct | >= 5 % | 5 | - | 5 to 5 (1 runs) | met at every corner run |
| decoder_route_violations | decoder_flow.route_violations | <= 0 | 0 | - | 0 to 0 (1 runs) | met at every corner run |
| phase_err_rms_after_trim_stretch (stretch) | model.trim_phase_err_rms_deg | <= 1.5 deg | - | 0.4282 to 0.5356 (8 runs) | 0.3972 to 0.7582 (40 runs) | met at every corner run |
| q_leakage_i_only (stretch) | leak.q_below_i_db | >= 30 dB | 67.73 | 66.53 | 64.39 to 71.69 (5 runs) | met at every corner run |
| decoder_gate_level | decoder_gl.mismatches | <= 0 | 0 | - | 0 to 0 (1 runs) | met at every corner run |
| chain_typ_phase | ac.phase_err_rms_deg | <= 6 deg | 0.419 | - | 0.419 to 0.419 (1 runs) | met at every corner run |
| chain_typ_s21 | ac.s21_mean_db | >= -6 dB | -1.028 | - | -1.028 to -1.028 (1 runs) | met at every corner run |
| d2s_cmrr | d2s.cmrr_db | >= 35 dB | 53.63 | 51.93 | 51.93 to 57.12 (5 runs) | met at every corner run |
| d2s_cmrr_mismatch | d2s.cmrr_db | >= 35 dB | - | - | 48.33 to 62.53 (16 runs) | met at every corner run |
| d2s_op_spread | d2s.d2s_op_spread_mv | <= 10 mV | 1.722e-06 | 1.256e-06 | 9.248e-09 to 6.485e-06 (5 runs) | met at every corner run |
| d2s_op_spread_mismatch | d2s.d2s_op_spread_mv | <= 10 mV | - | - | 3.098e-07 to 3.256e-06 (16 runs) | met at every corner run |
| mute_below | ac.mute_below_db | >= 40 dB | 72.85 | 71.44 | 69.86 to 74.12 (5 runs) | met at every corner run |
| headroom_tail | ac.headroom_tail_v | >= 0 V | 0.04939 | 0.02065 | 0.01944 to 0.07654 (5 runs) | met at every corner run |
| headroom_pair | ac.headroom_pair_v | >= 0 V | 0.2008 | 0.09959 | 0.05161 to 0.3492 (5 runs) | met at every corner run |
| headroom_casc | ac.headroom_casc_v | >= 0 V | 0.2731 | 0.3134 | 0.223 to 0.3261 (5 runs) | met at every corner run |
| headroom_tail_mismatch | ac.headroom_tail_v | >= 0 V | - | - | 0.00275 to 0.04872 (16 runs) | met at every corner run |
| headroom_pair_mismatch | ac.headroom_pair_v | >= 0 V | - | - | 0.01748 to 0.1777 (16 runs) | met at every corner run |
| headroom_casc_mismatch | ac.headroom_casc_v | >= 0 V | - | - | 0.2414 to 0.3125 (16 runs) | met at every corner run |
| chain_phase_mismatch | ac.phase_err_rms_deg | <= 6 deg | - | - | 0.4206 to 1.194 (16 runs) | met at every corner run |
| chain_gain_mismatch | ac.gain_err_rms_db | <= 0.4 dB | - | - | 0.09156 to 0.1809 (16 runs) | met at every corner run |
| ppf_quadrature_mismatch | ppf.quad_err_deg | <= 0.3 deg | - | 0.1034 to 0.4182 (8 runs) | 0.07892 to 0.4953 (40 runs) | missed at fast_hot sample 1, fast_hot sample 7, slow_cold sample 1, slow_cold sample 3, slow_cold sample 5, slow_cold sample 7, slow_hot sample 1, slow_hot sample 3, slow_hot sample 5, slow_hot sample 7, slow_hot_lowr sample 1, slow_hot_lowr sample 7, typ sample 1, typ sample 7 |
| ppf_ratio_mismatch | ppf.ratio_db | <= 0.5 dB | - | 0.06517 to 0.1644 (8 runs) | 0.06326 to 0.2316 (40 runs) | met at every corner run |
| trim_ok | model.trim_failed | <= 0 | - | 0 to 0 (8 runs) | 0 to 0 (40 runs) | met at every corner run |
| trim_phase_typ | model.trim_phase_err_rms_deg | <= 2 deg | 0.4057 | - | 0.4057 to 0.4057 (1 runs) | met at every corner run |
<!-- results end -->

The same run, figures printed beside the rows. Block gains at 3.0 GHz in state 0 (`ac`, extracted
core): the polyphase filter -8.96 to -9.16 dB over the five corners (dI over the incident wave),
VGA and summing node -2.41 dB at fast_hot to -4.41 dB at slow_hot_lowr, the d2s +11.0 dB at
slow_hot_lowr and up to +16.2 dB elsewhere, sf and Cout -4.35 to -5.09 dB; s11 -4.85 to -5.32 dB;
VCM 0.860 to 0.977 V; rms gain error before trim 0.09 to 0.15 dB. **At slow_hot_lowr mean S21 is
-7.67 dB against the -6 dB row** (signoff/pending). On the resistance extraction the row also
fails at slow_hot. The filter outputs' new low-resistance wiring carries 295 fF an output against
159 fF before, 1.5 dB of filter gain at every corner (Design
failures, "The resistance fix cost the filter 1.5 dB"); the first drawing met the row only on an
extraction that could not see its 100 to 273 ohm. The headroom rows read all 126 units of both
VGAs, each tail against its own source: least nominal tail margin 19.4 mV (slow_hot), pair 51.6
mV (slow_cold); in the 16 mismatch samples the worst unit's tail 2.8 mV and pair 17.5 mV, met but
short of the 3 sigma design target. The model (`model`, 8 samples at each corner): rms phase error
0.42 to 1.13 deg before trim and 0.40 to 0.76 deg after, rms gain error after trim 0.06 to 0.12 dB,
gain codes -3 to +3 and skew codes -2 to +1; at typ the model agrees with the transistors within
0.12 deg rms over the 64 states (`agree`; mean S21 -0.67 dB on the model against -1.03 dB on
transistors). The planted faults sf_bias_on, iso_en_a (the chain enabled from the dead decoder's
en_a), skew_sign and qmag_bits were caught, and in signoff/core.toml the missing tail via (LVS) and
the qp trunk drawn back on thin Metal3 with single vias (trunk_m3). ppf_quadrature_mismatch misses
the 0.3 deg budget line in 14 of its 40 samples (0.08 to 0.50 deg) and stays on signoff/pending;
every other sampled row is met.

**The decoder and sleep.** The routed decoder has **3,787 cells** (decoder_flow's routed_cells,
against about a thousand planned: signoff/pending, decoder-size), +0.259 ns of setup slack and
+0.122 ns of hold slack over the slow and fast corners with the 5 % derate, no routing violation,
and 0 mismatches against its RTL over 6,707 clk periods at typ delays (decoder_gl). Its power at
100 MHz at typ is 0.456 mW with the clock running and the inputs held (OpenROAD's estimate; 30.2
mW with a new random phase every period, an upper bound, datasheet). Its cells sit on a rail that
the header (decsw) cuts off in sleep, so the power-down row counts the whole IP at fast_hot:
**3.82 uA** against 5, of which the chain 1.76 uA, the header 0.145 uA, the isolation 0.151 uA
at its worst dead level (VDD) and the clk pin at 100 MHz 1.76 uA (decclk's input and a 10 fF
allowance for the pin's wire, which is not drawn: see Known issues). Wake-up with the decoder's
power-up and trims set: 63.2 to 88.3 ns over the five corners, the rail's power-good 17.6 to 29.4
ns after en (inrush peak 1.61 mA at slow_cold to 3.56 mA at fast_hot, on the routed block's 25.0
to 26.9 pF, each corner's own), the isolation open 52 to 63 ns after en.

**Which extraction:** every chain figure above stands on Magic's capacitance extraction of the
drawn core, which cannot see the wiring's series resistance; signoff/core.toml judges the core on
its resistance extraction. There (same run) the four filter outputs' trunks are 3.39 to 3.87 ohm,
0.47 ohm apart, their gates 41.9 to 46.4 ohm away (about 37 ohm of it each gate's own stub), the
vss rise from the pin to any unit's tail source 1.07 mV and the vdd drop 2.50 mV (rows met; the
chain's least tail margin, 19.4 mV, exceeds the rise); the core's quadrature is 0.70 to 1.09 deg
over the five corners, over its 1 deg row at slow_cold (signoff/pending). The resistance
extraction of one layout is not the same from run to run (Design failures, "Two runs of one layout
give two resistance extractions"): the same drawing gave 1.07 to 1.58 deg in the CI run of
commit f235e3e, and before its supply straps moved apart 1.10 to 1.79 deg in that of a6e1c07, 0.69 to 1.52 deg in that of 5bc2024 and 0.78 to 1.36
deg in that of e72704e, so the verdict is not repeatable. Once,
outside CI, the chain's `ac` at typ on the resistance extraction gave 0.82 deg rms phase error,
0.13 dB rms gain error and mean S21 -2.39 dB, against 0.42 deg, 0.09 dB and -1.48 dB with
capacitance only (commit 95455f4; Design failures, "The chain's `ac` at typ on the resistance
extraction").

**CI time:** the whole of .ci/run took 30 min 30 s of wall time on eight cores and **150.0
CPU-minutes** (bash `times`, children user and system), within the project's 200 CPU-minute budget
for a two-core machine (145.2 in the CI run of commit f235e3e, 157.7 in that of a6e1c07, 210.8 in that of e72704e, and 341.4
in that of commit 61eb9a6, on a slower machine). The cuts: gmin divided by 3 a step
below 0 C in the chain decks and core_quad, where the bias cell's VCM loop had tripled the ac
bench's Newton iterations at -40 C (Design failures, "The VCM loop tripled the ac bench's
iterations at -40 C"), and a smaller decoder through the flow.
The 64-state table at typ is what `make sweep` prints. docs/datasheet.md gives every row at each
corner with its basis, the production trim step by step and the plots.

## Known issues

Misses that signoff's verdict does not show, each under the name a review of the project gave it.
They are not on signoff/pending, which holds what a signoff run fails.

- **The powerdown figure rests on a 10 fF allowance for the clk pin's undrawn wire.** The IP's top
  is not drawn, so the wire from the clk pin to decclk has no extracted figure; benches/powerdown.sp
  hangs 10 fF on the pin (about 50 um of Metal2). Driven rail to rail at 100 MHz and 1.32 V it
  takes C V f, 1.32 uA of the 3.82 uA of the CI run of commit acea967, so the IP without any wire
  draws 2.50 uA and the 5 uA row holds for up to 18.9 fF of wire (both worked from that run's
  idd_ua by C V f, not simulated apart). Until the top is drawn with decclk beside the clk pin and
  its wire extracted, the row is met on the allowance, not shown on layout.
- **The rail's C and load are typ figures, used at every corner.** Mended in part (commits f235e3e and
  acea967; figures of the CI run of acea967): each corner now has its own rail
  (scripts/decoder_rail.py: c_rail 25.01 pF at slow_cold to 26.92 pF at fast_hot, active current
  0.338 to 0.448 mA). Still not the corner's: the routed wiring's
  half of c_rail, 5.28 pF at every corner, is the flow's one extraction (the kit's interconnect has
  a typical corner only), and the switching and internal power of slow_cold, slow_hot and
  slow_hot_lowr comes from the kit's slow Liberty at 125 C, that of fast_hot from its fast Liberty
  at -40 C (the kit has no Liberty at the corners' own temperatures).
- **core:drc:core/TM2.bR.** signoff's drc does not show this rule between two wide TopMetal2
  lines (Design failures, "The supply straps broke TM2.bR"). The one case found, the core's vss and
  vdd straps 3 um apart, is mended: they are 5 um apart since commit f235e3e, and a KLayout space
  check of the merged TopMetal2, run outside signoff on the layout of commit acea967, finds no pair under
  5 um beside a line wider than 5 um over more than 50 um. No run in CI checks the rule.

## Set-up

Tools it needs, as installed on this machine kind: `signoff` (the project's sign-off), ngspice 45
with the kit's OSDI models, xschem, Magic, Icarus Verilog 13, OpenROAD, Yosys and KLayout with
the OpenROAD flow scripts (ORFS, platform ihp-sg13g2) under $FLOW_HOME, Python 3 with NumPy and the klayout module, GNU make, and
the ihp-sg13g2 kit under $PDK_ROOT (Matplotlib only to redraw the datasheet's plots, which CI does
not do). `signoff run` prints a verdict as its last line; only
SIGNOFF PASS is signed off (SIGNOFF OPEN means that all that failed is on signoff/pending).

    make sweep    # the main job: the 64-state AC table at typical, with its rms errors
    make test     # what CI runs: build from source, signoff run on each configuration, the pending list

`make` alone builds the leaf-cell netlists (build/xschem), the core's layout (build/layout/core.gds)
and the schematic it is matched with (build/core/core.spice), the decoder's state table
(build/decoder/states.inc, made by running the RTL in Icarus), which the benches use, and the
decoder through the OpenROAD flow (flow/run.sh into build/flow: synthesis to a routed, filled GDS
on two threads, 6 minutes and 11 CPU-minutes in the CI run of commit a6e1c07, the sum of its steps' logs) with its routed netlist as SPICE on the
kit's standard cells (build/decoder/phaser_ctrl_gl.sp, by scripts/gl_to_spice.py). `make sweep`
builds only what the sweep reads (the leaf netlists, the core's layout and schematic, the state
table), not the decoder's flow, and prints each step as it goes: 1 min 37 s (1 min 38 s of CPU) on a fresh clone of
commit 8923d0b.

## Where things are

```
xschem/   leaf cells (.sch, .sym)       spice/    vga, core, phaser, the decoder's d_cosim wrapper
layout/   core.tcl (Magic)              mk/       make rules of the decoder, layout, flow, model
benches/  ngspice decks, post scripts   rtl/      phaser_ctrl.sv and its generated tables
model/    phaser_model.sv, the model and agree benches and their block decks
tb/       Icarus benches of the decoder flow/     ORFS config, SDC, run and STA scripts
scripts/  generators (tables, trim cases, README and datasheet tables, plots)
signoff/  configurations, limits, pending         docs/ datasheet, failures, review table, plots
tests/    cases/ (written here), fixtures/, faults/
```

docs/review.md maps each finding of the design review to its test or run; docs/failures.md keeps
each design failure met, with its cause and fix.
