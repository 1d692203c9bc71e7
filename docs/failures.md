# Design failures

Each design failure met while building correctedphaser: what went wrong, its cause, and its fix
(or that it stays open, and where it is listed). Newest last.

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
