# Review table

Each finding of the design review of the plan (R1 to R9), and each case of the second review of
the plan (C1, from the person's issue "Cases from a second review of the plan"), with the test or
run that covers it and its state. "Shown" means the named run printed the figure at the corners
named; a row that is not built yet says so.

| id | finding, in short | test or run that covers it | state |
|---|---|---|---|
| R1 | trim and benches took phase differences without wrapping; a trim code beyond +-15 was silently clamped | every bench wraps each phase difference to (-180, 180] before use (benches/ac_post.py `wrap`, benches/ppf.sp); trim cases in tests/cases with arg S21_I near +170 and -175 deg belong to the model and trim | wrapping built in the `ac` and `ppf` benches (shown in the CI run of commit dbbc622); trim cases not built yet (model and trim come in a later issue; on signoff/pending) |
| R2 | the polyphase filter's common mode reaches the output through the VGA tails and the parked slices | `d2s` bench prints cmrr_db (own row d2s_cmrr, every corner); `ac` prints mute_below_db (own row mute_below, every corner); the model's Hmute term | shown at typ, slow_cold, slow_hot, fast_hot (CI run of commit dbbc622): cmrr_db 38.8 to 47.3 dB, mute_below_db 79.0 to 90.7 dB; mismatch not run yet; Hmute not built yet (model; on signoff/pending) |
| R3 | the model applied the sign twice | `agree` at typ; decoder_tb checks one state in each quadrant on the model | not built yet (model); the decoder's sign = 1 means negative, checked by tb/tb_phaser_ctrl.sv |
| R4 | the model bench trimmed at the corner it judged | `model` bench trims at 1.20 V, 27 C and sweeps with frozen codes | not built yet (model) |
| R5 | sign registers had no reset value; unsynchronised reset release | rtl/phaser_ctrl.sv: every output a register with a reset value, rst_n through a two-flop synchroniser; tb/tb_phaser_ctrl.sv checks the reset values; `decoder_reset` | RTL built and its Icarus test runs in `make test`; `decoder_reset` not built yet (on signoff/pending) |
| R6 | VCM too low at slow_cold puts the unit tails in triode | bias's VCM replica; `ac` prints vcm_v, tail_v, vocm_v and headroom_tail_v, headroom_pair_v, headroom_casc_v (own rows, every corner) | shown at the four corners (CI run of commit dbbc622): every margin at or above 0; the tail's is thin, 3 mV at slow_cold (VCM 0.965 V there, above the planned 0.80 to 0.95 V: docs/failures.md, 5) |
| R7 | the S21 budget used the unloaded filter | `ppf` bench loaded by the real `vga` inputs prints loss_db, ratio_db, quad_err_deg at every corner | shown at the four corners (CI run of commit dbbc622): quad_err_deg at most 0.005; loss -5.25 to -5.40 dB (the `ac` bench's gain_ppf_db) |
| R8 | the summing node's capacitance halves the VGA gain at 3 GHz | `ac` prints the gain of each block at 3.0 GHz (gain_ppf_db, gain_vga_sum_db, gain_d2s_db, gain_sf_db) and s21_mean_db at every corner | shown at the four corners (CI run of commit dbbc622): VGA and summing node -0.65 to +1.08 dB, d2s +8.2 to +10.6 dB, s21_mean_db -3.3 to +1.3 dB |
| R9 | dummy current on the summing nodes made the load follow the state | dummy drains go to vdd in `vga`; `ac` prints phase_err_rms_deg and the spread of the summing node's impedance over the 64 states (zsum_spread_db, zsum_spread_deg) | shown at the four corners (CI run of commit dbbc622): spread at most 0.56 dB and 0.57 deg, rms phase error 0.53 to 0.63 deg; a residue remains (parked slices' cascodes and the PMOS loads follow the state: docs/failures.md, 8 and 21), for the model to carry |
| C1 | sleep needed a running decoder clock, whose current the power-down row never counted | rtl/phaser_ctrl.sv: en low clears en_a asynchronously and gates the decoder's clock; tb/tb_phaser_ctrl.sv checks both; the routed decoder's sleep current with clk running added to powerdown.idd_ua | RTL fix built and tested in Icarus; the routed decoder's sleep current is not counted yet (no flow yet; on signoff/pending as decoder-sleep-current) |
