# correctedphaser: datasheet

Six-bit vector-sum phase shifter for the receive path of an S-band phased-array beamformer,
2.8 to 3.2 GHz, IHP SG13G2 (sg13_lv devices), 1.08 to 1.32 V, -40 to 85 C. A two-stage RC
polyphase filter driven single-ended from 50 ohm (no balun) makes I and Q; two binary-weighted
VGAs (63 unit slices each) scale them by sign and magnitude and add their currents on a summing
load with common-mode feedback; an active differential-to-single-ended converter and a source
follower drive 50 ohm through an on-chip coupling capacitor. A SystemVerilog decoder maps the
phase code to the VGA weights and applies two five-bit trims, set once in production.

Every figure below names its basis: **model** (the real-number model, model/phaser_model.sv, whose
parameters the `model` bench takes from block simulations at the same corner and mismatch sample:
the extracted core, and sumload, d2s, sf and bias at schematic level), **extracted core** (the
whole chain on transistors, with Magic's capacitance extraction of the drawn core and the other
blocks at schematic level), **schematic** (schematic cells only), **RTL** (Icarus) or **routed
netlist** (OpenROAD). No figure on this page was measured on silicon. The chain benches simulate
the extraction with the dummy ring's inert devices left out and each set of parallel fingers as one
device (the same node equations; Design failures, "Parallel fingers simulated one by one"); the
kit then draws a merged device's w and l mismatch once, a slightly wider spread than separate
fingers. **Which extraction each figure stands on:** every "extracted core" figure on this page is on
Magic's capacitance extraction of the drawn core, which cannot see the wiring's series resistance;
the core's own rows (signoff/core.toml: core_quadrature and the core_res rows) are on its
resistance extraction. There the filter outputs reach their gates through 41.9 to 46.4 ohm
(trunks 3.39 to 3.87 ohm, 0.47 ohm apart), the vss rise from the pin to any unit's tail source is
1.07 mV at most (0.20 mV across the array) and the vdd drop 2.50 mV (`core_res`, the CI run named
above the table; 2.49 mV in that of commit a6e1c07, before the vdd strap moved 2 um); the chain's least nominal tail margin, 19.4
mV (slow_hot), exceeds that rise, so the capacitance extraction's tail figures stand with the rail
counted. The core's quadrature on the resistance extraction is 0.70 to 1.09 deg over the five
corners in that run, over its 1 deg row at slow_cold (signoff/pending). The resistance
extraction of one layout differs from run to run: the same drawing gave 1.07 to 1.58 deg in the
CI run of commit f235e3e, and before its supply straps moved apart 1.10 to 1.79 deg in the CI run of commit a6e1c07, 0.69 to 1.52 deg in that of 5bc2024 and
0.78 to 1.36 deg in that of e72704e (Design failures, "Two runs of one
layout give two resistance extractions"), so the verdict is not repeatable. Once, outside CI, the chain's `ac` at typ on the resistance extraction gave 0.82
deg rms phase error, 0.13 dB rms gain error and mean S21 -2.39 dB, against 0.42 deg, 0.09 dB and
-1.48 dB on the capacitance extraction (commit 95455f4; Design failures, "The chain's `ac` at typ
on the resistance extraction"). The headroom rows read all 126 units of both VGAs, each tail
against its own tail source (design review W4).

## Pins

| pin | dir | what |
|---|---|---|
| rfin | in | RF input, 50 ohm source, AC-coupled on chip (Cin, a 51.6 um square cmim, about 4 pF; a resistor to VCM behind it) |
| rfout | out | RF output into 50 ohm, through the on-chip cmim coupling capacitor |
| ibias | in | bias current from the host, 50 uA into the pin; off (0) in power-down |
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | in | decoder clock, 100 MHz; may stop while en is low |
| rst_n | in | asynchronous reset, low active; released through a two-flop synchroniser |
| en | in | enable: high to run, low for power-down |
| phase[5:0] | in | phase state, 5.625 deg a step (0 to 354.375 deg) |
| gain_trim[4:0] | in | I/Q gain-ratio trim, two's complement -15..+15, 0.12 dB a step; -16 reads as -15 |
| skew_trim[4:0] | in | quadrature-skew trim, two's complement -15..+15, 0.7 deg a step; -16 reads as -15 |
| mode[1:0] | in | 00 normal, 01 I-only, 10 Q-only, 11 mute |

Internally the decoder's registered outputs (i_sign, i_mag[5:0], q_sign, q_mag[5:0], en_a) drive
the analog chain; sign = 1 means negative.

**Timing (rtl/phaser_ctrl.sv).** Every output is a register and all change on one clk edge.
The decoder's own reset is rst_n & pgood & en, made on the always-on side (deciso): it is held
while the decoder's rail is off or ramping and in every sleep, so each wake-up leaves reset
X-free. After it rises the outputs leave their reset values (all 0) together on the fourth clk
rising edge: two for the reset synchroniser, then en_a and the weights, showing the inputs as they
stood on the edge before. While awake the decoder takes phase, the trims and mode into an input
register on a clk rising edge and the weights follow on the next: the outputs change on the
second clk rising edge after an input change (10 to 20 ns later at 100 MHz), all weights of the
new state on one edge. A trim code takes the same two edges as a phase code (its coefficients are
formed combinationally from the held code and registered beside the phase); the host writes the
codes once and holds them on the pins, and they are formed again at every wake-up (design review
X3). en low clears en_a at once, without a clock, closes the isolation and turns the decoder's
rail off. The routed decoder's timing at the slow and fast corners with a 5 % derate is in the
table below (decoder_flow).

**The routed decoder.** 3,787 cells (decoder_flow's routed_cells in the CI run named above the
table; 37,268 um2 of cells at 39 % utilisation), against the architecture's about one thousand (signoff/pending, decoder-size). Its
power at 100 MHz at typ (OpenROAD's estimate on the routed parasitics, decoder_flow): 0.456 mW
with the clock running and the inputs held, the state through a wake-up and between phase writes;
with a new random phase every period (activity 0.5 a period on each phase bit) OpenROAD gives
30.2 mW, an upper bound: it carries input activity through the multipliers by probability, and a
gate-level simulation of the earlier decoder (a scratch run, its activity read back into OpenROAD)
read nine times less than its figure. The analog chain takes 25.8 mW at typ (row power, the core
on its capacitance extraction). Each weight is within 0.03 LSB of real arithmetic before
its final rounding (scripts/gen_decoder_tables.py checks every state and trim pair); 526 of the
131,072 weights (the generator's check, `make decoder-tables`) differ by one from real arithmetic's rounding, none by more, and at trims 0 every
weight is the nearest integer. The gate-level bench runs the routed netlist with its delays at
typ against the RTL over 6,707 clk periods with 0 mismatches (decoder_gl, row decoder_gate_level;
the CI run named above the table).

## Operating conditions

| | min | typ | max |
|---|---|---|---|
| supply vdd | 1.08 V | 1.20 V | 1.32 V |
| temperature | -40 C | 27 C | 85 C |
| frequency | 2.8 GHz | | 3.2 GHz |
| ibias | | 50 uA | |
| clk | | 100 MHz | |

Corners of the sign-off: typ (tt, 1.20 V, 27 C), slow_cold (ss, wcs RC, 1.08 V, -40 C), slow_hot
(ss, wcs RC, 1.08 V, 85 C), slow_hot_lowr (ss MOS, bcs resistors, wcs capacitors, 1.08 V, 85 C:
the corner where the resistive loads lose their gain, design review W9), fast_hot (ff, bcs RC,
1.32 V, 85 C); mismatch rows use 8 fixed-seed samples at the corners they name. A sample number
names a seed, not a draw of devices: the model's sample k and the chain's sample k each draw their
mismatch from their own netlist with seed k, so the two are not the same silicon (design review W8).

## Rows and figures

Rms phase and gain errors are over the 64 states with the mean over the states removed at each
frequency, the worst over 2.8 to 3.2 GHz; mean S21 is the mean magnitude over the 64 states at
3.0 GHz. "After trim" is with the codes of the production trim below, taken at 1.20 V and 27 C and
then frozen at the corner (design review R4).

On the resistance extraction of the core, mean S21 at 3.0 GHz also fails at slow_hot, which the
table (capacitance extraction) shows as met.

<!-- rows begin -->
Generated by scripts/datasheet_table.py from the figures of the CI run of commit acea967 (.ci/run, make test: signoff run signoff/core.toml, then signoff/correctedphaser.toml, on a clean clone with an empty HOME; exit 0, 30 min 30 s of wall time on eight cores, 150.0 CPU-minutes).

| row | limit | typ | slow_cold | slow_hot | slow_hot_lowr | fast_hot | basis | found |
|---|---|---|---|---|---|---|---|---|
| phase_err_rms_before_trim | <= 6 deg | 0.419 | 0.5784 | 0.6414 | 0.4857 | 0.6899 | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| s21_mean_3g0 | >= -6 dB | -1.028 | -1.139 | -5.586 | -7.674 | -2.767 | transistors: extracted core, schematic sumload, d2s, sf, bias | missed at slow_hot_lowr |
| power_typ | <= 30 mW | 25.84 | - | - | - | - | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| phase_err_rms_after_trim | <= 2 deg | (8 samples 0.3972 to 0.5034) | (8 samples 0.4833 to 0.7475) | (8 samples 0.4534 to 0.7582) | (8 samples 0.4282 to 0.5356) | (8 samples 0.5124 to 0.6444) | model (parameters from block simulations of the extracted core and the schematic output path at the corner and sample) | met |
| gain_err_rms_after_trim | <= 0.8 dB | (8 samples 0.0639 to 0.08221) | (8 samples 0.06947 to 0.1163) | (8 samples 0.07656 to 0.1217) | (8 samples 0.088 to 0.1016) | (8 samples 0.09534 to 0.1185) | model (parameters from block simulations of the extracted core and the schematic output path at the corner and sample) | met |
| wakeup | <= 200 ns | 65.96 | 86.68 | 85.35 | 88.32 | 63.18 | transistors: extracted core, schematic sumload, d2s, sf, bias, decsw, decclk, deciso; decoder RTL in d_cosim on a rail loaded as the routed block | met |
| powerdown_current | <= 5 uA | - | - | - | - | 3.824 | transistors: extracted core, schematic sumload, d2s, sf, bias, decsw, decclk, deciso; the decoder's rail off (its header's off-current counted) | met |
| model_agreement_typ | <= 1.5 deg | 0.1214 | - | - | - | - | model and transistors (extracted core) at typ | met |
| ppf_quadrature | <= 1 deg | 0.2579 | 0.3089 | 0.3108 | 0.2253 | 0.2101 | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| cmfb_stability | >= 45 deg | 91.07 | 83.69 | 95.05 | 102 | 94.67 | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| decoder_bench | <= 0 | 0 | - | - | - | - | decoder RTL and the model with ideal parameters (Icarus) | met |
| decoder_reset | <= 0 | 0 | - | - | - | - | decoder RTL (Icarus) | met |
| decoder_setup_slack | >= 0 ns | 0.2588 | - | - | - | - | routed decoder (OpenROAD, slow and fast Liberty) | met |
| decoder_hold_slack | >= 0 ns | 0.1221 | - | - | - | - | routed decoder (OpenROAD, slow and fast Liberty) | met |
| decoder_derate | >= 5 % | 5 | - | - | - | - | routed decoder (OpenROAD, slow and fast Liberty) | met |
| decoder_route_violations | <= 0 | 0 | - | - | - | - | routed decoder (OpenROAD, slow and fast Liberty) | met |
| phase_err_rms_after_trim_stretch (stretch) | <= 1.5 deg | (8 samples 0.3972 to 0.5034) | (8 samples 0.4833 to 0.7475) | (8 samples 0.4534 to 0.7582) | (8 samples 0.4282 to 0.5356) | (8 samples 0.5124 to 0.6444) | model (parameters from block simulations of the extracted core and the schematic output path at the corner and sample) | met |
| q_leakage_i_only (stretch) | >= 30 dB | 67.73 | 71.69 | 68.6 | 66.53 | 64.39 | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| decoder_gate_level | <= 0 | 0 | - | - | - | - | routed decoder on the kit's cell models with its delays at typ, against the RTL (Icarus) | met |
| chain_typ_phase | <= 6 deg | 0.419 | - | - | - | - | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| chain_typ_s21 | >= -6 dB | -1.028 | - | - | - | - | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| d2s_cmrr | >= 35 dB | 53.63 | 57.12 | 52.93 | 51.93 | 52.25 | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| d2s_cmrr_mismatch | >= 35 dB | (8 samples 48.81 to 62.32) | - | (8 samples 48.33 to 62.53) | - | - | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| d2s_op_spread | <= 10 mV | 1.722e-06 | 9.248e-09 | 1.115e-06 | 1.256e-06 | 6.485e-06 | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| d2s_op_spread_mismatch | <= 10 mV | (8 samples 3.098e-07 to 3.256e-06) | - | (8 samples 4.296e-07 to 2.624e-06) | - | - | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| mute_below | >= 40 dB | 72.85 | 71.98 | 69.86 | 71.44 | 74.12 | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| headroom_tail | >= 0 V | 0.04939 | 0.02203 | 0.01944 | 0.02065 | 0.07654 | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| headroom_pair | >= 0 V | 0.2008 | 0.05161 | 0.09793 | 0.09959 | 0.3492 | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| headroom_casc | >= 0 V | 0.2731 | 0.3261 | 0.2742 | 0.3134 | 0.223 | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| headroom_tail_mismatch | >= 0 V | (8 samples 0.02843 to 0.04872) | (8 samples 0.00275 to 0.02136) | - | - | - | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| headroom_pair_mismatch | >= 0 V | (8 samples 0.1615 to 0.1777) | (8 samples 0.01748 to 0.0299) | - | - | - | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| headroom_casc_mismatch | >= 0 V | (8 samples 0.2414 to 0.2578) | (8 samples 0.2958 to 0.3125) | - | - | - | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| chain_phase_mismatch | <= 6 deg | (8 samples 0.4206 to 0.982) | (8 samples 0.5588 to 1.194) | - | - | - | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| chain_gain_mismatch | <= 0.4 dB | (8 samples 0.09156 to 0.1539) | (8 samples 0.09472 to 0.1809) | - | - | - | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| ppf_quadrature_mismatch | <= 0.3 deg | (8 samples 0.1383 to 0.4457) | (8 samples 0.1831 to 0.4857) | (8 samples 0.1842 to 0.4953) | (8 samples 0.1034 to 0.4182) | (8 samples 0.07892 to 0.4171) | transistors: extracted core, schematic sumload, d2s, sf, bias | missed at fast_hot sample 1, fast_hot sample 7, slow_cold sample 1, slow_cold sample 3, slow_cold sample 5, slow_cold sample 7, slow_hot sample 1, slow_hot sample 3, slow_hot sample 5, slow_hot sample 7, slow_hot_lowr sample 1, slow_hot_lowr sample 7, typ sample 1, typ sample 7 |
| ppf_ratio_mismatch | <= 0.5 dB | (8 samples 0.06326 to 0.1664) | (8 samples 0.1293 to 0.2158) | (8 samples 0.1444 to 0.2316) | (8 samples 0.06517 to 0.1644) | (8 samples 0.1189 to 0.2285) | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| trim_ok | <= 0 | (8 samples 0 to 0) | (8 samples 0 to 0) | (8 samples 0 to 0) | (8 samples 0 to 0) | (8 samples 0 to 0) | model (parameters from block simulations of the extracted core and the schematic output path at the corner and sample) | met |
| trim_phase_typ | <= 2 deg | 0.4057 | - | - | - | - | model (parameters from block simulations of the extracted core and the schematic output path at the corner and sample) | met |
<!-- rows end -->

The model's own figures beside the rows (each `model` run prints them): the untrimmed rms phase
error (untrimmed_phase_err_rms_deg), the two codes, S21_I and S21_Q at the trim condition, the
model's mean S21 and its wake-up delay t_wake_ns (from the output path's wake-up transient with the
core's VCM decoupling; the decoder's power-up and the four clk edges to en_a come before it). The `agree`
bench compares the model's phase with the transistors' over the 64 states at 3.0 GHz, typ.

## Production trim

Done once per part, at 1.20 V and 27 C, with the part enabled and a 50 ohm network analyser on
rfin and rfout at 3.0 GHz. The codes are then written to gain_trim and skew_trim and kept at every
supply and temperature.

1. Set gain_trim = 0, skew_trim = 0 (I-only and Q-only ignore the trims anyway).
2. mode = 01 (I-only: I weight +55, Q weight 0). Wait three clk periods (the weights follow on the second clk edge). Measure S21_I (complex).
3. mode = 10 (Q-only: I weight 0, Q weight +55). Wait three clk periods. Measure S21_Q.
4. Compute r = S21_Q / S21_I and
   - gain_trim = round(20 log10 |r| / 0.12)
   - skew_trim = round(wrap180(arg r - 90 deg) / 0.7), with wrap180 taking the angle into
     (-180, 180] deg. The difference must be wrapped: with arg S21_I near +170 deg, arg S21_Q sits
     near -100 deg, and the unwrapped difference would give a code near -514 (design review R1).
   - rounding is half away from zero.
5. If either code lies outside -15..+15, the trim has **failed**: the part's I/Q error exceeds the
   trim range (+-1.8 dB, +-10.5 deg). Reject the part; never clamp the code.
6. Otherwise write the two codes (five-bit two's complement), set mode = 00, and keep them.

The decoder then weights each state as wI = 55 * 10^(+g/40) * (cos theta + sin theta * tan delta),
wQ = 55 * 10^(-g/40) * sin theta / cos delta, with theta = 5.625 deg x phase, g = 0.12 dB x
gain_trim, delta = 0.7 deg x skew_trim, each rounded and clamped at 63: the Q axis is taken at
90 deg + delta and the Q/I gain at 10^(g/20), which is what the measurement found.

The `model` bench runs this procedure on the model at the trim condition of each corner and sample
(the corner's process, RC and mismatch at 1.20 V, 27 C) and sweeps the 64 states at the corner
with the codes frozen. The trim cases of design review R1 (arg S21_I near +170 and -175 deg, and
a skew and a gain ratio beyond the range) run in `make test` (make trim-cases, tests/cases).

## Power-down and wake-up

- **Power-down:** take en low and ibias to 0. The isolation closes at once (no clock needed), every
  analog block and the bias turn off, the decoder's header cuts its rail off and the decoder is
  held in reset; decclk holds the decoder's clock at 0, so clk may run on or stop: running, it
  reaches one always-on gate's input. The power-down row counts the whole IP at fast_hot (ff, 1.32
  V, 85 C): the analog chain once every floating node has settled (a 2 ms transient, design review
  V6), the header's off-current with the rail held at 0 V (its worst case), the isolation gates
  with the dead decoder's outputs at 0, VDD/2 and VDD (the worst taken), and the clk pin at 100 MHz
  (the charge into decclk's input and a 10 fF allowance for the pin's wire, which the top's layout
  does not draw yet: 1.32 uA of the figure, so the row rests on the allowance and holds for up to
  18.9 fF of wire, worked by C V f from the figure; README, Known issues). At fast_hot in the CI run named above the table: 3.82 uA, of which the chain
  1.76 uA, the header 0.145 uA, the isolation 0.135, 0.143 and 0.151 uA with the dead outputs at 0,
  VDD/2 and VDD (VDD the worst), and the clk pin 1.76 uA (decclk's coupling into vdd 0.016 uA).
- **Wake-up:** raise en and ibias together (clk running). The header ramps the decoder's rail with a
  soft start (inrush peak 1.61 mA at slow_cold to 3.56 mA at fast_hot, 2.45 mA at typ, on the
  routed decoder's 25.01 to 26.92 pF; the rail 4.6 to 5.9 mV below vdd once up), pgood releases the
  decoder's reset 17.6 ns (fast_hot) to 29.4 ns (slow_hot) after en, and en_a and the weights follow on the fourth
  clk edge: the isolation opens 52.4 to 63.0 ns after en. The chain's bias starts on en itself, so
  it settles meanwhile. The wakeup row is the time from en until the output is within 0.5 dB and 3
  deg of settled, 3.0 GHz carrier, 45-degree state, trims set (gain +5, skew -3): 63.2 ns at
  fast_hot to 88.3 ns at slow_hot_lowr in the CI run named above the table. The bench takes the rail's capacitance and active current at its
  corner from the routed block (scripts/decoder_rail.py: each placed cell's charge on the kit's
  cell netlists at the corner's models, temperature and vdd, half the routed wiring from the flow's
  one extraction, OpenROAD's switching and internal power with the clock running on the Liberty of
  the corner's process and supply, and the cells' leakage at the corner; README, Known issues) and runs the decoder's RTL in
  d_cosim, every flop unknown and its outputs at mid-rail until the rail is up. Keep clk running
  while waking: en_a waits for four clk edges after pgood. (The bench drives clk as a 100 MHz sine
  through the decoder's threshold, the same edges without a simulator breakpoint at each; Design
  failures, "The wake-up transient's step".)
- The bias comes only from ibias; there is no self-biased block and so no start-up hazard.

## Plots

Each plot's title names its run. Generated by scripts/plot_datasheet.py from that run's folders
(and the layout by scripts/plot_layout.py).

![S21 of the 64 states](s21_states.png)

![rms phase error before and after trim](trim_corners.png)

![wake-up envelope](wakeup.png)

![core layout](core_layout.png)
