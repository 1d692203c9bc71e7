# Design failures

Each design failure met while building correctedphaser: what went wrong, its cause, and its fix
(or that it stays open, and where it is listed). Newest last. A figure here that names no run
comes from a scratch deck run while designing, which is not committed; it is not a sign-off
figure. Those that name `signoff sim` or the CI run are that run's.

## Input side (ppf, vga, bias) - first cut

1. **PPF output sense.** The first output naming gave Q lagging I (the `ppf` bench printed
   quad_err_deg = 180). Cause: the outputs of the second stage were named one position round the
   ring. Fix: qp and qn exchanged, so that dQ leads dI by +90 deg.
2. **Bias leg currents 30 to 55% high** (ibn 67 to 77 uA for 50 uA). Cause: the NMOS mirror at
   32/0.5 um sat in weak inversion, where drain-induced barrier lowering made the copy follow the
   drain voltage (0.32 V on the diode against 0.75 V on the leg). Fix: 4/2 um in strong inversion
   (copies within 2%) and PMOS mirror L = 0.5 um. About 7% remains at typical from the PMOS
   mirror's channel-length modulation (legs 53.5 uA).
3. **VCM replica 25 to 45 mV below what the tails need.** Cause: the real signal device works at
   0.2 to 0.3 V Vds and needs more Vgs than the diode-connected replica. Fix: the replica's tail
   drop raised to about 0.24 V.
4. **Summing-node capacitance 218 fF a side from one VGA.** Cause: sign-quad cascodes 3 um wide.
   Fix: 1.5 um (128 fF a side at full scale), at the cost of signal-pair drain headroom at
   slow_cold (0.42 to 0.38 V).
5. **Gate-load budget against the planned signal Vgs (open).** Holding the load on each PPF
   output to 0.2 pF forces about 21 uA/um in the signal devices, so their Vgs at slow_cold is
   about 0.73 V, not the planned 0.56 to 0.61 V; the tail's 0.20 V floor then needs VCM about
   0.965 V at slow_cold, just above the planned 0.80 to 0.95 V. Not fixed in the first cut: the
   choice is more gate load (PPF loss) or more VCM (the VCM feed has about 0.1 V left). The `ac`
   bench's headroom rows show where it stands at each corner.
6. **VCM output impedance about 0.9 kohm against the 500 ohm target (open).** Cause: the
   replica's resistive tail drop adds about 1.2 R to 1/gm; scaling the replica to 500 ohm would
   cost about 0.75 mA alone. With the 10 pF decoupling, tau is about 9 ns, inside the 10 ns
   wake-up budget. A PMOS source-follower buffer with a matched level shift (about 350 uA) is the
   planned fix.
7. **Unit tails about 4% below 50 uA (open).** Cause: the VGA's ibn diode sits at Vds = Vgs,
   about 0.37 V, while the tails sit at 0.2 to 0.23 V. The binary ratios hold, since every slice
   sits at the same Vds; the gain budget carries the 4%.
8. **Summing-node capacitance and conductance follow the state (open; R9's residue).** A parked
   slice's cascodes carry no current, so each VGA puts 128 fF and 0.41 mS a side on the summing
   node at full scale but 92 fF and 0.15 mS at magnitude 0. Dummy drains on vdd do not remove
   this. The `ac` bench prints the spread of the summing node's impedance over the 64 states
   (zsum_spread_db, zsum_spread_deg); the model needs a term for it.

## Decoder (phaser_ctrl) - first cut

9. **False unknown-output failures in the Icarus test.** Cause: Icarus 13's `$isunknown` on a
   concatenation returned 1 with every bit known. Fix: the test checks `(^v) === 1'bx`.
10. **en_a stuck at x when en was low from time zero.** Cause: with a plain `assign`, the
    asynchronous clear went low at time zero before the flops waited on it, so they never saw
    it. Fix: the two asynchronous clear nets are driven from `always_comb`, which runs once after
    the flops start; each still synthesises to a wire.
11. **Sign extension lost in a trim product.** Cause: an unsigned `{x, zeros}` concatenation made
    the whole sum unsigned, so the signed product was zero-extended. Fix: `$signed(...)` round
    the concatenation. Found by reading, before simulation.
12. **Stray files from a test deck.** Cause: ngspice's control language reads `>` as an output
    redirect, so `let a = b > 0.6` wrote files and left the vector undefined. Fix: `gt`, `lt`,
    `ne`, and every result starts at -1 so that a failed `let` or `meas` counts as a failure.
13. **A state table that could not be sourced.** Cause: ngspice 45 reads a `source`d file as a
    circuit, which replaces the one loaded. Fix: the table is a `.control` block of `compose`
    lines that the decks `.include`.

## Output side (sumload, d2s, sf) - first cut

14. **CMFB amplifier's mirror too weak** (4u/0.5u, then 16u/1u). Cause: the mirror needed 0.73 V,
    which put the input device in triode at a common mode near 1.0 V; the loop settled at 1.12 V,
    then 75 mV high. Fix: mirror 24u/0.5u.
15. **sf current source in triode** (Vds 0.21 V, output conductance 14 mS; sf gain -7.9 dB).
    Fix: a replica sets the follower's source near 0.34 V; the current source wider, L = 0.3u.
16. **sf current source's gate left floating at AC.** Its gate-drain capacitance fed the output
    back into its gate, costing 0.9 dB. Fix: 1 pF cmim on ibn.
17. **d2s first cut: -7 dB and 27 dB CMRR.** Cause: stage-2 devices in triode and short-channel
    tails. Fix: resized, tails at L = 0.5u (CMRR over 40 dB at typ).
18. **Power-down leakage at fast_hot.** The d2s tail was the only off device with full Vds
    (1.5 uA) and the sf leaked 577 nA. A first fix (unmatched 20u feet on the d2s, a PMOS header on
    the sf drain) cost 3 dB of d2s gain and 0.45 dB of sf gain. Fix: foot switches matched under
    each mirror's diode, wider feet, a foot switch in place of the header (whole IP 1.52 uA at
    fast_hot, `signoff sim ... powerdown --corner fast_hot`).
19. **sf bias slow to wake** (86 ns to within 5 mV with a 2 kohm bias resistor and a 4.3 kohm
    replica resistor). Fix: 200 uA replica, 2.1 kohm replica resistor, 1 kohm bias resistor;
    the gate node's time constant is 4.9 to 6.8 ns over the corners (a scratch AC run, not
    committed).

## Chain gain (first attempt at closing S21 over the corners)

20. **Mean S21 -8.64 dB at slow_hot, below the -6 dB limit** (`signoff sim ... ac --corner
    slow_hot` on the first integrated chain; typ -4.14 dB). Cause: the VGA's real differential
    gm is 13.9 mS at full scale, not the 20 to 30 mS that the summing load was sized for, so the
    summing node (about 66 ohm a side) gave -2.5 dB where the budget has +3 dB; at slow_hot the
    d2s and sf lose 2.9 dB more. Fix: summing-node impedance raised (resistors to vdd 205 to
    300 ohm, differential sense 2 x 102 to 2 x 300 ohm, PMOS loads 160u/0.35u) and the d2s given
    its spare current (4.25 mA of 5). Mean S21 now +1.27 dB at typ and -3.29 dB at slow_hot
    (`signoff sim ... ac`, each corner).
21. **A higher summing-node impedance raised the phase error.** Cause: the PMOS loads carry each
    state's extra current (up to 0.575 mA a side), so their output conductance follows the state;
    with 0.13u loads and 500 ohm resistors the node impedance's spread over the states reached
    2.7 deg and the rms phase error 1.11 deg at slow_hot. Fix: L = 0.35u and 300 ohm (spread
    0.52 deg, rms 0.628 deg at slow_hot).
22. **d2s CMRR below 35 dB after the gain change.** Cause: at 2.8 mA the 40u stage-2 pair's Vgs
    pushed tail 2 into triode (0.19 V at slow_hot), giving 34.7 dB. Fix: a 60u pair (38.8 dB at
    slow_hot).
23. **Wake-up slower with the higher node impedance (open against the 120 ns target; the
    200 ns limit holds).** settle_ns went from 95.7 to 123.6 ns at typ (`signoff sim ... wakeup
    --corner typ`). Cause: VCM from the bias cell settles with a time constant of about 25 to
    30 ns (budget 10 ns) and, while it settles, leaves a decaying offset between the summing
    nodes (57 mV at 130 ns) that the doubled node resistance carries to the d2s output. The fix
    belongs to VCM (failure 6): a buffered, faster VCM.

## Benches

24. **The `ac` bench kept only the last state.** Cause: `set appendwrite = false` and then
    `set appendwrite = true` in ngspice's control language; the variable is a flag, so every
    `wrdata` overwrote the file, and an output name built as `ac_mode$&n.txt` did not expand.
    Found by the post script's check that the file holds 64 states x 5 frequencies, which
    stopped the run. Fix: `unset appendwrite` before the loop and `set appendwrite` after the
    first state; the mute state written to its own file, ac_mute.txt.

## Unit slices (V1, V2, V3)

25. **Filter quadrature followed the state (V1).** The first cut's dummy pairs had bare drains on
    vdd, so a parked unit loaded the filter without the signal pair's Miller term: 1.31 deg at
    phase 0 against 0.003 deg at phase 8. Fix: each unit's dummy drains reach vdd through a copy
    of the sign quad's cascodes (on qs and qx), so the pair sees the same drain impedance steered
    either way. The `ppf` bench, now worst over phase 0, 8, 16, I-only and Q-only, gave 0.017 to
    0.041 deg over the four corners on the schematic (`signoff sim ... ppf --corner C` for each
    corner at commit 7fc5815).
26. **Filter loss 0.75 dB higher after the V1 fix.** loss_db at phase 8 went from -5.40 dB (first
    cut) to -6.15 dB at typ (same run as 25). The reading, not isolated by a separate run: every
    dummy pair's gate-drain capacitance now sees a swinging cascode source, as the signal pair's
    does, so the parked units' Miller load is added to the filter. It is the price of a
    state-independent load; the gain budget carries it.
27. **The chain benches slowed by about 20 times on 2 x 63 units.** Cause: 1,890 PSP devices in
    place of about 100 multi-finger ones. The `ac` bench took 10 min 46 s at typ (`signoff sim
    ... ac --corner typ`, before KLU). Fix: the KLU sparse solver for every run (the `ppf` deck
    14.6 s against 33 s in one scratch ngspice run of the same deck); the `ac` bench cut to one
    operating point a state.
28. **The wakeup transient over its 10-minute budget.** On the 2 x 63-unit core the first cut's
    deck (gear, reltol 1e-4, 5 ps largest step) had used 22 min of CPU at typ without finishing
    (stopped). Attempts, each a scratch ngspice run of the same deck at typ on the schematic core:
    a 16.67 ps step (20 points a carrier period), 17.2 min, settle_ns 123.5; then reltol 1e-3,
    9.2 min but settle_ns 127.7 and the settled gain 0.5 dB low (gear's numerical damping at 20
    points a period), not taken; then trapezoidal integration at reltol 1e-3, 9.1 min, settle_ns
    123.9 and the gain within 0.07 dB of the reltol 1e-4 run. Fix: the last, in benches/wakeup.sp.
