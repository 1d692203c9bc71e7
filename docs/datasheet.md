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
1.07 mV at most (0.20 mV across the array) and the vdd drop 2.49 mV (`core_res`, CI_RUN_CORE); the
chain's least nominal tail margin, TAIL_MIN mV, exceeds that rise, so the capacitance extraction's
tail figures stand with the rail counted. The core's quadrature on the resistance extraction is
CORE_QUAD_RANGE against its 1 deg row (signoff/pending). X5_SENTENCE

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
After rst_n rises with en high, the outputs leave their reset values (all 0) together on the sixth
clk rising edge. With rst_n high and the decoder asleep, en_a and the weights rise on the fourth
clk edge counted from the first that sees en high: 30 to 40 ns at 100 MHz, showing the inputs
as they stood on the edge before (the third), which comes at least two clk periods after en
rises. While en is high the decoder takes phase, the trims and mode into an input register on a
clk rising edge and the weights follow on the next: the outputs change on the second clk rising
edge after an input change (10 to 20 ns later at 100 MHz), all weights of the new state on one
edge. en low clears en_a at once, without a clock; the weights hold their last values and the
decoder's clock is gated off after two more clk edges. The routed decoder's timing at the slow
and fast corners with a 5 % derate is in the table below (decoder_flow).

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
1.32 V, 85 C); mismatch rows use 8 fixed-seed samples at the corners they name.

## Rows and figures

Rms phase and gain errors are over the 64 states with the mean over the states removed at each
frequency, the worst over 2.8 to 3.2 GHz; mean S21 is the mean magnitude over the 64 states at
3.0 GHz. "After trim" is with the codes of the production trim below, taken at 1.20 V and 27 C and
then frozen at the corner (design review R4).

<!-- rows begin -->
Generated by scripts/datasheet_table.py from the figures of .ci/run on a clean clone of commit 417df6d with an empty HOME, 2026-12-23.

| row | limit | typ | slow_cold | slow_hot | slow_hot_lowr | fast_hot | basis | found |
|---|---|---|---|---|---|---|---|---|
| phase_err_rms_before_trim | <= 6 deg | 0.354 | 0.5641 | 0.6129 | 0.3802 | 0.6253 | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| s21_mean_3g0 | >= -6 dB | 0.6387 | -0.05939 | -4.18 | -6.08 | -1.367 | transistors: extracted core, schematic sumload, d2s, sf, bias | missed at slow_hot_lowr |
| power_typ | <= 30 mW | 25.86 | - | - | - | - | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| phase_err_rms_after_trim | <= 2 deg | (8 samples 0.3314 to 0.4865) | (8 samples 0.4739 to 0.6827) | (8 samples 0.4512 to 0.6729) | (8 samples 0.3374 to 0.49) | (8 samples 0.4129 to 0.6421) | model (parameters from block simulations of the extracted core and the schematic output path at the corner and sample) | met |
| gain_err_rms_after_trim | <= 0.8 dB | (8 samples 0.06945 to 0.089) | (8 samples 0.08047 to 0.1006) | (8 samples 0.08021 to 0.1154) | (8 samples 0.08691 to 0.1073) | (8 samples 0.08501 to 0.158) | model (parameters from block simulations of the extracted core and the schematic output path at the corner and sample) | met |
| wakeup | <= 200 ns | 120.4 | 142.5 | 134.1 | 116.3 | 92.6 | transistors: extracted core, schematic sumload, d2s, sf, bias; decoder RTL in d_cosim | met |
| powerdown_current | <= 5 uA | - | - | - | - | 1.723 | transistors: extracted core, schematic sumload, d2s, sf, bias; the decoder not counted (design review V8 and W3, open) | met |
| model_agreement_typ | <= 1.5 deg | 0.1199 | - | - | - | - | model and transistors (extracted core) at typ | met |
| ppf_quadrature | <= 1 deg | 0.2716 | 0.3166 | 0.3169 | 0.255 | 0.23 | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| cmfb_stability | >= 45 deg | 92.36 | 85.58 | 95.84 | 102.9 | 96.27 | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| decoder_bench | <= 0 | 0 | - | - | - | - | decoder RTL and the model with ideal parameters (Icarus) | met |
| decoder_reset | <= 0 | 0 | - | - | - | - | decoder RTL (Icarus) | met |
| decoder_setup_slack | >= 0 ns | 0.7953 | - | - | - | - | routed decoder (OpenROAD, slow and fast Liberty) | met |
| decoder_hold_slack | >= 0 ns | 0.0778 | - | - | - | - | routed decoder (OpenROAD, slow and fast Liberty) | met |
| decoder_derate | >= 5 % | 5 | - | - | - | - | routed decoder (OpenROAD, slow and fast Liberty) | met |
| decoder_route_violations | <= 0 | 0 | - | - | - | - | routed decoder (OpenROAD, slow and fast Liberty) | met |
| phase_err_rms_after_trim_stretch (stretch) | <= 1.5 deg | (8 samples 0.3314 to 0.4865) | (8 samples 0.4739 to 0.6827) | (8 samples 0.4512 to 0.6729) | (8 samples 0.3374 to 0.49) | (8 samples 0.4129 to 0.6421) | model (parameters from block simulations of the extracted core and the schematic output path at the corner and sample) | met |
| q_leakage_i_only (stretch) | >= 30 dB | 70.45 | 77.7 | 72.51 | 68.81 | 65.85 | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| chain_typ_phase | <= 6 deg | 0.354 | - | - | - | - | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| chain_typ_s21 | >= -6 dB | 0.6387 | - | - | - | - | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| d2s_cmrr | >= 35 dB | 53.52 | 57.02 | 52.83 | 51.79 | 52.11 | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| d2s_cmrr_mismatch | >= 35 dB | (8 samples 48.97 to 61.44) | - | (8 samples 48.32 to 62.25) | - | - | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| d2s_op_spread | <= 10 mV | 2.239e-06 | 1.386e-08 | 9.465e-07 | 3.679e-06 | 1.402e-06 | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| d2s_op_spread_mismatch | <= 10 mV | (8 samples 5.721e-07 to 3.806e-06) | - | (8 samples 1.887e-07 to 6.99e-06) | - | - | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| mute_below | >= 40 dB | 81.35 | 79.16 | 76.64 | 79.08 | 83.56 | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| headroom_tail | >= 0 V | 0.03336 | 0.01906 | 0.01899 | -0.01939 | 0.02117 | transistors: extracted core, schematic sumload, d2s, sf, bias | missed at slow_hot_lowr |
| headroom_pair | >= 0 V | 0.1959 | 0.02855 | 0.07009 | 0.1199 | 0.3877 | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| headroom_casc | >= 0 V | 0.2874 | 0.3396 | 0.2895 | 0.3291 | 0.2378 | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| headroom_tail_mismatch | >= 0 V | (8 samples 0.02631 to 0.03757) | (8 samples 0.01261 to 0.02422) | - | - | - | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| headroom_pair_mismatch | >= 0 V | (8 samples 0.1782 to 0.1922) | (8 samples 0.01333 to 0.02628) | - | - | - | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| headroom_casc_mismatch | >= 0 V | (8 samples 0.2636 to 0.2863) | (8 samples 0.3159 to 0.3422) | - | - | - | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| chain_phase_mismatch | <= 6 deg | (8 samples 0.4024 to 0.9878) | (8 samples 0.5772 to 1.292) | - | - | - | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| chain_gain_mismatch | <= 0.4 dB | (8 samples 0.1062 to 0.1543) | (8 samples 0.1009 to 0.2011) | - | - | - | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| ppf_quadrature_mismatch | <= 0.3 deg | (8 samples 0.05685 to 0.517) | (8 samples 0.1142 to 0.5359) | (8 samples 0.1121 to 0.5436) | (8 samples 0.07129 to 0.5113) | (8 samples 0.09535 to 0.5008) | transistors: extracted core, schematic sumload, d2s, sf, bias | missed at fast_hot sample 4, fast_hot sample 8, slow_cold sample 3, slow_cold sample 4, slow_cold sample 7, slow_cold sample 8, slow_hot sample 3, slow_hot sample 4, slow_hot sample 7, slow_hot sample 8, slow_hot_lowr sample 3, slow_hot_lowr sample 4, slow_hot_lowr sample 7, slow_hot_lowr sample 8, typ sample 3, typ sample 4, typ sample 7, typ sample 8 |
| ppf_ratio_mismatch | <= 0.5 dB | (8 samples 0.09733 to 0.158) | (8 samples 0.137 to 0.2002) | (8 samples 0.153 to 0.2173) | (8 samples 0.09882 to 0.157) | (8 samples 0.1373 to 0.199) | transistors: extracted core, schematic sumload, d2s, sf, bias | met |
| trim_ok | <= 0 | (8 samples 0 to 0) | (8 samples 0 to 0) | (8 samples 0 to 0) | (8 samples 0 to 0) | (8 samples 0 to 0) | model (parameters from block simulations of the extracted core and the schematic output path at the corner and sample) | met |
| trim_phase_typ | <= 2 deg | 0.3795 | - | - | - | - | model (parameters from block simulations of the extracted core and the schematic output path at the corner and sample) | met |
<!-- rows end -->

The model's own figures beside the rows (each `model` run prints them): the untrimmed rms phase
error (untrimmed_phase_err_rms_deg), the two codes, S21_I and S21_Q at the trim condition, the
model's mean S21 and its wake-up delay t_wake_ns (from the output path's wake-up transient with the
core's VCM decoupling; the decoder's 30 to 40 ns from en to en_a comes before it). The `agree`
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

- **Power-down:** take en low and ibias to 0. en_a falls at once (no clock needed), every analog
  block and the bias turn off, and the decoder's clock is gated: clk may run on or stop. With clk
  running at 100 MHz only the four free-clock synchroniser flops see it. The power-down row is the
  supply current at fast_hot (ff, 1.32 V, 85 C) from a long transient once every floating node has
  settled (design review V6), of the analog chain and its bias. **The decoder's own sleep current
  is not in that figure and does not meet the row (design review V8, open):** scratch decks of the
  first routed decoder on the kit's standard-cell transistors at fast_hot gave about 25 uA for its
  free-running clock loads with clk at 100 MHz and about 70 uA of leakage for its 12,135 cells
  (Design failures, "Sleep current with clk running far over the power-down row (V8)" and "The decoder's leakage alone is about 70 uA at fast_hot"), against the 5 uA row. Until the decoder's supply is switched off
  in power-down, or the decoder is made far smaller, the part does not meet 5 uA at fast_hot; at
  typ the decoder's leakage was about 1.2 uA in the same scratch decks.
- **Wake-up:** raise en and ibias together (clk running). en_a rises about 42 ns later (42.16 to
  42.17 ns at the five corners in the CI run named above the table) with the weights already valid;
  the wakeup row is the time from en until the output is within 0.5 dB and 3 deg of settled, 3.0 GHz
  carrier, 45-degree state: 92.6 ns at fast_hot to 142.5 ns at slow_cold in that run. Keep clk
  running while waking: en_a waits for four clk edges. (The bench drives clk as a 100 MHz sine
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
