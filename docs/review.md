# Review table

Each finding of the design review of the plan (R1 to R9), and each case of the second review of the
plan (C1), each finding of the review of the first cut (V1 to V8), each finding of the review of the
drawn core, the model and the decoder (W1 to W9), each finding of the review of the CI-cost landing
(X1 to X5), E1, a finding in the documents themselves, and F1 to F3, findings of a review of a clean
checkout that the sign-off's verdict does not show, with the test or run that covers it and
its state. "Shown" means the named run printed the figure at the corners named; a row that is not
built yet says so.

| id | finding, in short | test or run that covers it | state |
|---|---|---|---|
| R1 | trim and benches took phase differences without wrapping; a trim code beyond +-15 was silently clamped | every bench wraps each phase difference to (-180, 180] before use (benches/ac_post.py `wrap`, benches/ppf.sp, model/model_tb.sv `wrap180`); the production trim in model/model_tb.sv reports a code beyond +-15 as trim_failed = 1 and prints no trimmed figure (row trim_ok); the trim cases in tests/cases (scripts/gen_trim_cases.py: arg S21_I at +170 and -175 deg, a skew code of 17 and a gain code of -18) run in `make test` (make trim-cases) | shown (CI run of commit 84ae966): the four trim cases gave the expected codes and failed-trim flags (trim_cases_missed = 0); trim_failed = 0 in all 32 model runs (8 samples at each corner); decoder_tb's trim_fix check also trims models turned to +170 and -175 deg |
| R2 | the polyphase filter's common mode reaches the output through the VGA tails and the parked slices | `d2s` bench prints cmrr_db (own row d2s_cmrr, every corner); `ac` prints mute_below_db (own row mute_below, every corner); the model's Hmute term (model/phaser_model.sv, from the parked core's summing currents through the output path) | extracted core (CI run of commit 84ae966): d2s CMRR 52.1 to 57.0 dB at the four corners and at least 47.8 dB over 16 mismatch samples; mute_below_db 76.6 to 83.6 dB; the model's mute 86.7 dB below its mean S21 at typ (model_mute_below_db) |
| R3 | the model applied the sign twice | `agree` at typ; decoder_tb checks one state in each quadrant on the model | shown (CI run of commit 84ae966): `agree` 0.12 deg rms (0.30 deg worst state) between the model and the transistors over the 64 states at 3.0 GHz, each slice's dg taken with its sign bit as set; decoder_tb failures = 0, its quadrant check (phases 4, 20, 36, 52 at the five points, arg S21 within 0.8 deg and \|S21\| within 0.12 dB on a model with ideal parameters) failures_quadrant = 0; a scratch copy of the model that takes every slice with sign 0 failed 15 of the 20 quadrant checks (not committed) |
| R4 | the model bench trimmed at the corner it judged | `model` bench trims at 1.20 V, 27 C (the corner's process, RC and mismatch draw, in the same ngspice run) and sweeps the 64 states at the corner with the codes frozen; prints the codes and both figures | shown (CI run of commit 84ae966): at every corner and in 8 samples each, rms phase error 0.34 to 0.70 deg and rms gain error 0.06 to 0.14 dB after trim (rows phase_err_rms_after_trim and gain_err_rms_after_trim, limits 2 deg and 0.8 dB; stretch 1.5 deg met); gain codes -4 to +3, skew codes -3 to +2 |
| R5 | sign registers had no reset value; unsynchronised reset release | rtl/phaser_ctrl.sv: every output a register with a reset value, rst_n through a two-flop synchroniser; tb/tb_phaser_ctrl.sv checks the reset values and the one-edge release; `decoder_reset` (tb/decoder_reset.sv) samples every output at every clk edge, every 1 ns and at every output change from reset on, with inputs x until driven, reset released with en low and high, mode changes, en toggling, the clock stopped, and 2,000 random cycles | shown: unknown_outputs = 0 over 31,208 samples, en_a rising 101 times (`signoff sim signoff/correctedphaser.toml decoder_reset --corner typ --samples 0 -j 1` on commit 87e7650); a scratch copy of the RTL with i_sign left out of reset gave 343 (that copy is not committed); `make decoder-test` passes |
| R6 | VCM too low at slow_cold puts the unit tails in triode | bias's VCM replica; `ac` prints vcm_v, tail_v, vocm_v and headroom_tail_v, headroom_pair_v, headroom_casc_v (own rows, every corner) | extracted core (CI run of commit a3024d1): every margin at or above 0 at the four corners (tail 19.0 to 33.4 mV, pair 28.6 to 388 mV, cascode 238 to 340 mV); VCM 0.80 to 0.99 V; see V7 for mismatch |
| R7 | the S21 budget used the unloaded filter | `ppf` bench loaded by the real `vga` inputs prints loss_db, ratio_db, quad_err_deg at every corner | extracted core (CI run of commit a3024d1): filter loss -7.41 to -7.57 dB (schematic -6.0 to -6.2 dB): the drawn gate lines add about 160 fF an output beyond the budget's 0.2 pF (Design failures, "Filter loss -14.6 dB and summing node 1.0 to 1.3 pF of wiring on the first drawn core"); quadrature 0.23 to 0.32 deg |
| R8 | the summing node's capacitance halves the VGA gain at 3 GHz | `ac` prints the gain of each block at 3.0 GHz (gain_ppf_db, gain_vga_sum_db, gain_d2s_db, gain_sf_db) and s21_mean_db at every corner | extracted core (CI run of commit a3024d1): VGA and summing node -2.03 dB at typ and -4.02 dB at slow_hot, d2s +12.8 to +16.2 dB (stage 1b), s21_mean_db -4.18 to +0.64 dB (locked -6 dB row met; the -4 dB design target missed by 0.18 dB at slow_hot); summing node 433 to 438 fF a side (core_quad bench) |
| R9 | dummy current on the summing nodes made the load follow the state | dummy drains go to vdd in `vga`; `ac` prints phase_err_rms_deg and the spread of the summing node's impedance over the 64 states (zsum_spread_db, zsum_spread_deg) | extracted core (CI run of commit a3024d1): summing-node impedance spread over states 0 to 16 at most 0.47 dB and 0.72 deg; rms phase error before trim 0.35 to 0.63 deg |
| C1 | sleep needed a running decoder clock, whose current the power-down row never counted | rtl/phaser_ctrl.sv: en low clears en_a asynchronously; the decoder's rail is switched off with en and its clock gated by en on the always-on side (xschem/decclk.sch), so sleep needs no clock and clk may run or stop; tb/tb_phaser_ctrl.sv checks the clear with clk stopped; `powerdown` counts the clk pin at 100 MHz in idd_ua | met, shown (the CI run of commit acea967): powerdown counts the clk pin at 100 MHz (1.76 uA of the 3.82 uA at fast_hot, 1.32 uA of it a 10 fF allowance for the pin's undrawn wire: see F2); decoder_tb and tb_phaser_ctrl pass |
| V1 | the filter's load followed the state (bare dummy drains): 1.31 deg at phase 0 where the bench did not look | each unit's dummy drains reach vdd through a copy of the sign-quad cascodes (xschem/vga_unit.sch; drawn as shared-drain strips paired like the signal ones); `ppf` worst over phase 0, 8, 16, I-only and Q-only at every corner; own rows ppf_quadrature_mismatch and ppf_ratio_mismatch with 8 samples | schematic: 0.017 to 0.041 deg over the five states at the four corners (`signoff sim ... ppf` at commit 7fc5815); extracted core (CI run of commit a3024d1): 0.23 to 0.32 deg (locked 1 deg row met), ratio 0.12 to 0.19 dB; under mismatch the ratio is met (at most 0.23 dB) and the quadrature misses the 0.3 deg budget line in 16 of 32 samples (at most 0.52 deg; on signoff/pending) |
| V2 | bit k's units shared their RF nodes, so a common-centroid array would wire them across it | each VGA is 63 instances of `vga_unit` (2^k on bit k, never m) and `vga_ctrl` in the hand-written spice/vga.sp; layout/core.tcl draws one array with no wire between two units' inner nodes | LVS of the drawn core against the unit netlist: 1,964 devices matched (`signoff run signoff/core.toml` in the CI run of commit a3024d1); every chain bench simulates that extraction |
| V3 | the VCM decoupling cmim was over the kit's largest MIM (MIM.g) | four 40.8 um cmim in xschem/ppf.sch | DRC of the drawn core: zero errors (CI run of commit a3024d1) |
| V4 | the DC-coupled d2s turned sign-flipped VGA offsets into untrimmable phase error (up to 8.3 deg rms) | the d2s AC-coupled with its own input bias, stage 2's DC gain bounded (4 kohm across its mirror) and stage 1b degenerated at DC; `d2s` prints the output's DC over five states (rows d2s_op_spread, d2s_op_spread_mismatch with 8 samples at typ and slow_hot); `ac` with 8 samples at typ and slow_cold (rows chain_phase_mismatch, chain_gain_mismatch) | shown (CI run of commit a3024d1): d2s output spread below 1e-7 mV at every corner and sample (first cut 57 to 201 mV at typ); untrimmed phase error 0.42 to 0.87 deg rms and gain error 0.10 to 0.16 dB rms over 16 samples |
| V5 | cmfb_loop and d2s stood in for the VGAs with DC sinks | both benches break and drive the loop inside the whole chain (real core) at phase 0, 8, 16 (and 24, 40 for the d2s) | shown (CI run of commit a3024d1): phase margin 85.6 to 96.3 deg; CMRR 52.1 to 57.0 dB, 47.8 dB worst over 16 samples |
| V6 | `powerdown` averaged before the floating nodes settled | a 2 ms transient (20 us largest step) averaged over its last quarter, printing the slowest node's last voltage and drift | shown at fast_hot (CI run of commit a3024d1): 1.72 uA, the sf source node at 0.057 V with no drift over the window; the planted sf bias fault (48.6 uA in a scratch run) is caught by `signoff run` |
| V7 | the unit tail had 3 mV of headroom at slow_cold against about 7 mV of mismatch sigma | VCM replica at 600 uA with an rppd plus rhigh drop placed at slow_cold (xschem/bias.sch); headroom rows with 8 samples at typ and slow_cold | schematic, every unit: tail 19.1 mV (3.5 sigma) and pair 28.5 mV (3.6 sigma, 2.9 sigma on the samples' mean) at slow_cold (`signoff sim ... ac --samples 8` at commit 95df3d4); extracted core, bit-0 units only (CI run of commit a3024d1): tail at least 13.6 mV and pair at least 10.4 mV in every sample; the margin on the extraction is not shown for the higher bits' units, whose inner nets the extraction does not name (Design failures, "Headroom of the higher bits' units cannot be probed on the extracted core") |
| V8 | the decoder's sleep current with clk running was not counted, and might alone approach the 5 uA row at fast_hot | `powerdown` (benches/powerdown.sp) on the IP's top (spice/correctedphaser.sp): the chain, the decoder's header with its rail at 0 V, the isolation at each dead level and the clk pin at 100 MHz, summed into idd_ua (row powerdown_current, fast_hot); the decoder's cells are off their rail in sleep and decclk holds its clock at 0, so no powered flop, latch or buffer sees clk | met on an allowance (the CI run of commit acea967): idd_ua 3.82 uA at fast_hot against 5: chain 1.76 uA, header with the rail at 0 V 0.145 uA, isolation 0.135 / 0.143 / 0.151 uA with the dead outputs at 0 / VDD/2 / VDD, clk pin at 100 MHz 1.76 uA (decclk's input and a 10 fF allowance for the pin's wire, which the top's layout does not draw yet: see F2); the planted faults sf_bias_on and iso_en_a caught |
| W1 | the filter outputs reach the gate buses through 28 to 141 ohm of unequal wiring, which a capacitance-only extraction cannot see (about 6 deg of quadrature error on an ideal filter) | layout/core.tcl: each output from its R2-C2 node on a TopMetal2 trunk to the middle of its 3 um TopMetal1 gate bus, a 2.1 um TopMetal2 spine over each gate band tapped every column; signoff/core.toml extracts with resistance (`parasitics = "rc"`), and its `core_res` bench prints each trunk, nearest and farthest gate and their spreads (rows trunk_resistance 5 ohm, trunk_match 1 ohm, bus_spread 5 ohm); fault trunk_m3 (qp on thin Metal3, single vias) | met for the wiring (`signoff sim signoff/core.toml core_res --corner typ` on commit 704ed7b): trunks 3.39 to 3.87 ohm, 0.47 ohm apart; gates 41.9 to 46.4 ohm, 3.5 to 3.8 ohm along a bus; trunk_m3 caught at 76.5 ohm (CI run of commit 5bc2024). The quadrature row on that extraction is open: see X5 |
| W2 | capacitive asymmetry in the same wiring (qp to the driven input 0.87 fF, unbalanced I-Q couplings), most of the drawn core's 0.23 to 0.32 deg | the four outputs drawn alike from the ring's centre, away from in0, Cin and Rb, as one bundle with vss shields; the gate buses ip, in, qp, qn with a vss strip on each side; `ppf` and ppf_quadrature_mismatch | open: ppf quad_err_deg 0.258 deg at typ without mismatch (capacitance extraction, `signoff sim ... ppf --corner typ` on commit 704ed7b), not the schematic's 0.02 to 0.04; ppf_quadrature_mismatch stays on signoff/pending |
| W3 | the decoder leaks about 70 uA at fast_hot and its free-running clock loads take about 25 uA, against 3.3 uA left by the 5 uA row | the decoder on its own rail vdd_dec (xschem/decsw.sch: header 360/0.3 um with a soft start, pgood from vdd_dec), its clock gated by en (xschem/decclk.sch), its outputs through always-on isolation (xschem/deciso.sch) in spice/correctedphaser.sp; `powerdown` counting the header, the isolation and the clk pin; `wakeup` with the header, the rail's capacitance and load from the routed block at each corner (scripts/decoder_rail.py; see F3) and the decoder in d_cosim held in reset until pgood; decoder_reset's power-up cases; the isolation fault iso_en_a (the chain enabled from the dead decoder's en_a) | met but for the size, shown (the CI run of commit acea967): powerdown 3.82 uA at fast_hot (on the clk wire's allowance, F2); wakeup 63.2 to 88.3 ns over the five corners with the decoder's power-up (pgood 17.6 to 29.4 ns after en, inrush peak 1.61 to 3.56 mA on the routed block's 25.01 to 26.92 pF, each corner's own); decoder_reset 0 unknown outputs over 25 power-ups; iso_en_a caught. The routed decoder has 3,787 cells against about a thousand (signoff/pending, decoder-size; Design failures, "The small decoder is about 3.8 thousand cells, not one thousand") |
| W4 | the headroom rows read the bit-0 unit of each VGA only (2 of 126), and the VCM feed PMOS has 88 mV of Vsd at slow_cold | benches/ac_post.py finds all 126 units in the extracted core by their devices and reads the worst, each tail against its own tail source (headroom_units = 126); the VCM feed is a switch in series with one poly segment (xschem/bias.sch) | met: 126 units read at every corner and sample |
| W5 | `core_quad` biases the core from an ideal VCM and an ideal 50 uA at every corner | the bias cell in the core_quad deck, 50 uA into its ibias, its vcm and ibn legs to the core, the chain decks' operating-point order | built: core_quad runs on the bias cell at the five corners on the resistance extraction (its row open, see X5) |
| W6 | nothing checks the routed decoder against its RTL | `decoder_gl` (tb/decoder_gl.sv, tb/run_decoder_gl.sh): the routed netlist on the kit's cell models with OpenROAD's SDF at typ beside the RTL in Icarus, a directed set and 6,000 fixed-seed random periods of phase, trim, mode and en changes; row decoder_gate_level holds mismatches at 0 | met, shown (the CI run of commit a6e1c07): 0 mismatches over 6,707 clk periods, every output compared each period |
| W7 | CI took 391 CPU-minutes; on two cores it would not finish in 120 minutes | .ci/run prints its CPU time (bash `times`, children included) and ci_cpu_minutes; the benches' costs cut without dropping a row, corner, sample or state (Design failures, section "CI time and the fifth corner"), each with its figures at typ before and after | met: 124.7 CPU-minutes and 27 min 51 s of wall time in the CI run of commit 417df6d, every row, corner, sample and state at five corners (239.3 CPU-minutes in the run of commit c1592ec and 186.3 in that of 8dc0266 before the parallel fingers were merged and gmin stepped by 30 at -40 C; 391 at four corners on commit 84ae966); operating points started from the previous state's solution, as the review planned, do not work in ngspice 45 (Design failures, "An operating point cannot start from the previous state's solution") |
| W8 | the vga_unit tail comment says 1:1 and 50 uA; the model's mismatch sample k is not the chain's sample k | read: the vga_unit tail comment gives the measured unit currents (48.7 uA at typ, 42.1 uA at slow_cold, an op of the power bench's state on the schematic; Design failures, "The unit's tail current is not the diode's"); the datasheet's operating conditions say that a sample number names a seed, not a draw of devices | corrected (read in full) |
| W9 | at slow MOS with low-resistance poly (slow_hot_lowr) the chain gave mean S21 about -6.08 dB and unit tails in triode | the locked fifth corner on every row that runs at every corner; the VCM loop (X1) and the loads of Design failures, "VCM split the stack by a poly drop" | tails met at slow_hot_lowr (20.7 mV nominal); S21 open: -7.67 dB at slow_hot_lowr on the low-resistance wiring (Design failures, "The resistance fix cost the filter 1.5 dB"), on signoff/pending |
| X1 | VCM is set by a poly drop that moves about +-34 mV with the resistor corner while the tail's floor does not; at ss, 1.08 V the tail and pair margins share one 47.6 mV budget | a loop in the bias cell holds a replica tail node at 5/24 of vdd (one material's ratio); switches 5 um and cascodes 1.75 um widen the stack at slow_cold from 47.1 to 73.6 mV; the crossings run (Design failures, "Crossings of the specification's ranges") | built: tail 19.4 to 76.5 mV nominal at the five corners; the 30 mV widening is 26.5 mV (Design failures, "The stack at 1.08 V"); mismatch rows in CI |
| X2 | on the resistance extraction the unit tails sat 35 to 36 mV above the vss pin (one feed) and vdd dropped 50 to 63 mV to the parked cascodes | TopMetal1 vss and vdd straps over every unit row, tapped every column, into TopMetal2 straps with the ports at mid-height; `core_res` prints the worst vss rise and vdd drop and their spreads (rows vss_rise, vdd_drop 5 mV, vss_spread, vdd_spread 1 mV); the headroom rows read each tail against its own tail source | met (`signoff sim signoff/core.toml core_res --corner typ` on commit 704ed7b): vss rise 1.07 mV, 0.20 mV across the array; vdd drop 2.49 mV, 0.69 mV across; the chain's tail margin (19.4 mV least nominal) exceeds the 1.07 mV rise; with the vdd TopMetal2 strap 2 um further out (F1) the vdd drop is 2.50 mV, 0.69 mV across (the CI runs of commits f235e3e and acea967) |
| X3 | trim coefficients formed only when a code changes stay at reset after the first sleep of a switched decoder | the coefficients formed combinationally from the held codes and registered beside the phase (rtl/phaser_ctrl.sv); decoder_tb's sleep case (four states and code pairs: trims set, a sleep with the rail off and every flop unknown, a wake-up with no trim write; S21 after equals S21 before, bit for bit, at every point); `wakeup` with trims set (gain +5, skew -3) | met, shown (the CI run of commit a6e1c07): decoder_tb failures_sleep = 0 (failures = 0); wakeup with trims set within 63.2 to 88.3 ns at every corner |
| X4 | isolation keyed on en alone opens while the decoder's rail ramps and its flops hold random levels | deciso opens only on en & pgood & the decoder's en_a, made on the always-on side, and holds the decoder's reset (rst_n & pgood & en); decoder_reset starts from a rail that is off (every flop unknown) and has 24 more sleeps and power-ups from a ramping rail with pgood at random times (tb/phaser_ctrl_power.svh), any unknown output after the rail's rise counted; `wakeup` starts with the rail off, the decoder's outputs at mid-rail through the bridges; the fault iso_en_a | met, shown (the CI run of commit a6e1c07): decoder_reset unknown_outputs = 0 over 25 power-ups; wakeup at every corner (the isolation opens 52.4 to 63.0 ns after en, after pgood and the decoder's en_a); iso_en_a caught at fast_hot. A scratch copy of decoder_reset with the reset released before the rail's rise counted 410 unknown outputs (Design failures, "A reset held low did not clear the flops when the rail came up with en low" describes the power model) |
| X5 | the drawn core on the resistance extraction: 19.8 deg of core quadrature at typ, 100 to 273 ohm from each filter output to its gates | R2 and C2 on one node, via arrays at the ring's corners, the wiring of W1; core_quad on the resistance extraction at the five corners; the chain's ac at typ on the resistance extraction once, outside CI (Design failures) | open: core_quad_err_deg 0.78 to 1.36 deg over the five corners (CI run of commit e72704e; 0.69 to 1.52 on the same layout in that of 5bc2024: not repeatable within about 0.8 deg), on signoff/pending; the chain's ac at typ on the resistance extraction (scratch, commit 95455f4): 0.82 deg rms phase error, 0.13 dB rms gain error, mean S21 -2.39 dB against 0.42 deg, 0.09 dB and -1.48 dB with capacitance only (Design failures, "The chain's `ac` at typ on the resistance extraction") |
| E1 | the documents showed mean S21 at 3.0 GHz met at slow_hot; on the resistance extraction it fails there | signoff/pending, README Results and the datasheet's "Rows and figures" say so | mended in the documents; the row stays on signoff/pending |
| F1 | the drawn core broke the kit's recommended TM2.bR: the vss and vdd TopMetal2 straps, 10 um wide over 188 um, stood 3 um apart where 5 um is asked; signoff's drc does not show it | layout/core.tcl: the straps 5 um apart (SUPR); signoff's drc and lvs of the core; outside CI, a KLayout space check of the merged TopMetal2 kept where one edge lies on a line wider than 5 um | mended, shown outside CI: that check finds no pair on the layouts of commits f235e3e and acea967 (one, at (273.5, 106.5), before); drc and lvs pass (the CI run of commit acea967). No run in CI checks the rule (README, Known issues) |
| F2 | the powerdown figure rests on a 10 fF allowance for the clk pin's undrawn wire | `powerdown` counts decclk's input and the allowance at 100 MHz; the top's layout, which would give the wire, is not drawn | open (README, Known issues): 3.82 uA at fast_hot with the allowance's 1.32 uA (the CI run of commit acea967), so 2.50 uA without wire and room for 18.9 fF (both by C V f from that figure) |
| F3 | the rail's capacitance and load were typ figures, used at every corner | scripts/decoder_rail.py writes build/decoder/rail_CORNER.inc for each corner of the locked limits (the cells charged on the corner's models, temperature and vdd; switching and internal power on the Liberty of its process and supply; the cells' leakage from an operating point at the corner); benches/wakeup.sp includes its run's file through benches/run_deck.py | mended in part (the CI run of commit acea967): c_rail 25.01 to 26.92 pF, active current 0.338 to 0.448 mA, wakeup 63.2 to 88.3 ns; still typical: the wiring's 5.28 pF (the kit's one interconnect corner), and the Liberty's temperatures (125 C slow, -40 C fast) stand for the corners' (README, Known issues) |
