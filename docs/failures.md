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
    Still open on the extracted core: 22.4 min of CPU at typ for 300 ns (`signoff sim ... wakeup
    --corner typ`, settle_ns 117.4); the run is now 250 ns with en at 20 ns, and the bench is
    given an hour's time-out.

## Output side on the whole chain (V4, V5, V6)

29. **The d2s output's DC followed the state (V4).** With the d2s DC-coupled to the summing
    nodes, its output's DC spread over seven states was 57 to 201 mV in 8 mismatch samples at
    typ (the new `d2s` bench on the first-cut d2s). Cause: VGA pair offsets flipped by the sign
    bits reach a high-impedance stage-2 output. Fix: cmim coupling from the summing nodes with the
    d2s's own input bias, and 4 kohm across the stage-2 mirror bounding its DC gain; spread below
    1e-7 mV at every corner in every sample (`signoff sim ... d2s --corner C -j 1` at commit
    073f291).
30. **AC coupling cost gain.** A first try (input bias vdd - 0.25 V, 2 kohm across the mirror)
    lost 1.1 dB of S21 at typ. Fix: bias at vdd - 0.1 V, which lifts tail 1 out of triode (+0.6
    dB and +7.6 dB CMRR at slow_hot), and 4 kohm (0.33 dB cost).
31. **d2s input's common-mode time constant 10.7 ns at slow_hot** (budget 10 ns) with 3.4 kohm
    bias resistors. Fix: 3.0 kohm, 9.6 ns (a scratch AC run).
32. **powerdown read low (V6).** It averaged at 1.5 to 2 us while the sf's source node settles
    after about 25 us. Fix: a 2 ms transient with a 20 us largest step, averaged over its last
    quarter; fast_hot 1.26 to 1.50 uA.
33. **The d2s output floated in power-down.** Both output devices off, no DC path. Fix: the 4
    kohm resistor ties it to the mirror node, which is pulled to vdd.
34. **ngspice control-language traps.** `destroy` removes vectors made in an analysis plot, plot
    names keep counting, and `alterparam` with `reset` re-parses the deck and drops pin states set
    by `alter`. Fix: results kept in the const plot, `set p1 = $curplot`, `alter` on the values.

## Margins and mismatch (V7)

35. **VCM feed out of compliance at slow_cold.** VCM sat 0.115 V below vdd, so the PMOS feed gave
    347 uA for 400 uA and the tail margin was 3 mV. Fix: a 600 uA replica with its drop placed at
    slow_cold; attempts: a feed twice as wide (8.3 mV), then a 6.75 um rppd drop (met at
    slow_cold, but at slow_hot the tail took 31.6 mV of the pair's Vds and S21 fell to -6.18 dB),
    then rppd in series with rhigh (kept).
36. **Tail margin drifted with temperature** (18 mV at slow_cold, 32 mV at slow_hot with rppd
    alone). Cause: more feed current hot and rppd's positive temperature coefficient. Fix: rhigh
    (negative coefficient) in series: 19 mV at both.
37. **VCM wakes by slewing, not by its output impedance (open).** The feed gate (about 5 pF)
    slews on the reference current, then 10 pF on the feed current; VCM is within 5 mV after
    76 ns at typ (scratch run).
38. **The ac bench solved every operating point from scratch.** Plain Newton failed each time and
    gmin stepping ran 129 times a run. Fix: one AC analysis a state, the headroom operating point
    once, `noopiter`; 5 min 14 s to 2 min 20 s at typ on the schematic core.
39. **Headroom came from one unit**, while every unit has its own mismatch. Fix: the post script
    takes the conducting pair of every unit from one operating point; the rows hold units
    xu0_0, xu3_0 and xu5_0 of both VGAs.
40. **Filter quadrature under mismatch 0.46 to 0.50 deg in one of 8 samples** at every corner
    against the 0.3 deg budget line (open; the locked 1 deg row holds). The error is the same in
    all five states: the filter's own R and C mismatch. Meeting 0.3 deg needs filter devices of
    about 2.8 times the area, which changes the drawn ring.

## Drawn core

41. **Kit generator devices all landed at the origin.** Cause: the kit's `*_draw` procedures reset
    the box to the edit cell's origin. Fix: one cell per device size, placed by its bounding box.
42. **Magic's `getcell NAME 90` turns clockwise.** Fix: ring phase k placed at 360 - 90 k.
43. **A resistor was "no device" in LVS.** Cause: Magic writes rppd without EXTBlock (111/0).
    Fix: scripts/gds_extblock.py adds the cell's poly grown by 0.18 um.
44. **Quadrature 2.1 to 2.3 deg on the first extracted core.** Cause: the in and qp buses ran 0.3
    um apart over 256 um (55 fF). Fix then: vss shields; later the lines moved apart by rows.
45. **Filter loss -14.6 dB and summing node 1.0 to 1.3 pF of wiring on the first drawn core**
    (`signoff sim ... ppf --corner typ` on the extraction; schematic -5.9 dB). Cause: every gate
    line ran along all 8 rows of a 16-wide array, every unit's gate stub crossed the band of four
    lines, shields at minimum spacing, and one summing-rail pair a row. Attempts: rows I I Q Q Q Q
    I I in mirrored pairs sharing one gate band (gate lines 159 to 162 fF, rails 340/346 fF);
    rails shared by a row pair (327/328 fF: the jogs across the band ate the saving); cascodes as
    shared-drain strips and a 12.5 um unit (rails 217/218 fF, summing node 459 to 464 fF with
    devices, gate lines 157 to 159 fF, filter loss -7.56 dB; `signoff run signoff/core.toml` and
    the ppf bench at commit c04fc7f); then the rails 5 um apart at the gate band's edges (rails
    192 fF, summing node 434 to 438 fF, commit a3b4626). The summing node now meets the 0.5 pF-a-side
    target; the gate lines stay over the 0.2 pF an output budget with the gates (open: the line
    length and the band's own lines set them).
46. **Input feedthrough from unequal coupling.** With outp drains at one side of the unit and outn
    at the other, inp coupled to outp and inn to outn, feeding about 3.8 fF of the input into the
    summing current: core_quad 0.63 to 1.40 deg. Fix: drain order mirror-alike about the pair
    and rail order alternating pair by pair, so each input line couples equally to both nets.
47. **dp-dn coupling and dummy pairing (V1 regressions in the drawing).** dp and dn tracks 0.5 um
    apart coupled 1.66 fF (core_quad 1.7 to 2.5 deg); a dummy drain with a longer stub than the
    signal one made the parked load differ (ppf 0.42 deg in the I-only state). Fix: tracks 1 um
    apart and swapped in the mirrored variant; dummy strips paired as the signal ones.
48. **Layout rule faults found by the kit's deck:** via-stack pads under the M2/M3 minimum area,
    via3 spacing at the trunk, M3 and M1 spacings in the strips. Fixed in the script.
49. **Cascode lines inside the units (rejected).** qs/qx moved from the gate band into the units
    cut the input lines by only 3 fF and raised core_quad from 0.33-0.48 to 0.37-0.53 deg (inp and
    inn then coupled more to each other and to vss). Kept in the band.
50. **Summing rails 1.5 um apart coupled ioutp to ioutn by 55 fF.** Fix: 5 um apart at the band's
    edges, 27 fF.

## Chain gain on the extracted core

51. **Mean S21 -11.2 dB at slow_hot on the first extracted core** (`signoff sim ... ac --corner
    slow_hot` at commit 8f845b5; schematic core -5.7 dB). Cause: the summing node at about 620 fF a
    side is capacitance-limited at 3 GHz (1/(omega C) about 85 ohm), and both d2s stages were
    limited by the gates they drive. Fix, with the layout's capacitance cut (45): a third
    resistor-loaded pair in the d2s (stage 1b, 1.4 mA; d2s +8.2 to +12.8 dB at slow_hot), the
    summing load's resistors to vdd carrying more of the DC (228 ohm) so its PMOS loads are 120u in
    place of 160u. The output side alone gave -6.28 dB at slow_hot on the 612 fF core (commit
    28f9bae); the merged figure is in the README's results. Power at typ rose to 25.55 mW, over the
    25 mW design target (the 30 mW row holds); the d2s draws 5.9 mA against its 5 mA budget line.
52. **A wider sf follower loses gain overall.** 300u or 400u gave the sf 0.6 or 0.9 dB but took
    1.0 or 2.0 dB from the d2s, whose output drives the follower's gate-drain overlap. Kept at 200u.
53. **The d2s output level spread under mismatch after stage 1b.** The d2s's DC gain rose to about
    25: output DC sigma 56 mV and gain 11.7 to 13.1 dB over 8 samples at slow_hot. Fix: stage 1b's
    tail split in two with 520 ohm between the halves, bypassed at RF by two cmim: sigma 22.5 mV,
    gain 12.4 to 13.0 dB.
54. **CMFB DC loop gain fell from 18.0 to 14.2 dB at slow_hot** (PMOS loads carry less current).
    Left as it is: the phase margin rose and the cascode headroom is unchanged.
55. **Headroom of the higher bits' units cannot be probed on the extracted core.** The units of a
    bit are interchangeable in the layout-to-schematic match, so only the bit-0 unit of each VGA
    keeps its schematic net names. The headroom rows read xu0_0 of both VGAs on the extraction;
    the spread over all 126 units (V7) was shown on the schematic (docs/review.md, V7).

## CI time

56. **.ci/run took 37 min 48 s against the 30-minute aim** (the run of commit a3024d1 on a clean
    clone, 280 min of CPU on eight cores). Cause: the extracted 2 x 63-unit core in every chain
    run; the four wakeup transients (21 to 22 minutes each) are the long pole, with 20 `ac` runs
    (corners and mismatch samples, 3.5 to 6.5 min each) beside them. Done so far: KLU, one
    operating point a state and `noopiter` (d2s 7 min to 1 to 2 min a run, ac 13 min to 3.5 to
    6.5 min), trapezoidal integration in the wakeup deck, mismatch rows only at the corners where
    they bind. Open: the wakeup transient's length is set by the 3 GHz carrier and the 1,890
    devices.

## Decoder benches

57. **vvp crashed at start on the first decoder_tb** (segmentation fault, nothing printed).
    Cause: Icarus 13 with task outputs bound to elements of real arrays (the 64-state S21 table,
    a local array of the step check); in a small scratch case the same binding left the element
    unwritten (it read 0, with no warning). Fix: the task writes scalars, which the caller copies
    into the arrays (tb/decoder_tb.sv says so where it matters).
58. **The model woke too early after a short sleep.** model/phaser_model.sv waited t_wake_ns
    inside `always @(en_a)` and did not see en_a change meanwhile: en dropped for 2 ns 20 ns into
    a wake-up, en_a back 20 ns later, and awake rose 25 ns after that last rise in place of 75 ns
    (decoder_tb, misses_wake_retrigger = 1, `signoff sim ... decoder_tb --corner typ` on commit
    87e7650). A first fix, a sequence count read by a `fork ... join_none` child, still failed
    (the child saw the count of the last call in Icarus 13). Fix: one process waits for en_a high,
    then races the t_wake_ns delay against en_a falling (`fork ... join_any`, `disable fork`);
    decoder_tb then gave misses_wake_retrigger = 0 (run by hand with tb/run_decoder_tb.sh).
59. **Races in the benches' own sampling.** decoder_reset counted one unknown sample at 2 ns, in
    the same time step as rst_n falling, before the zero-delay reset had reached the outputs;
    decoder_tb read awake's rise time from a process that had not yet run in that time step.
    Fix: sampling starts 1 ps after rst_n falls; awake's rise is timed with $realtime where the
    bench waits for it.

## Model bench

60. **The model's block simulation was too slow for a minute a run.** One operating point of the
    whole chain on the extracted core took 186 Newton iterations (gmin stepping) and 5.5 s, and the
    per-slice model needs 14 operating points at the corner and more at the trim condition
    (scratch ngspice runs at typ). Cause: every `ac` or `sp` analysis solves its own operating point
    from scratch (ngspice's `noopac` is honoured only for linear circuits). Fix: the core alone
    (with the bias cell, summing nodes held at VDD - 0.25 V) converges in about 70 iterations; one
    `sp` analysis a state with ports on rfin, the four filter outputs and the summing nodes gives
    the 7-port Y matrix, from which both VGAs' slice currents are taken apart (each through its own
    gates), so slice k of I and of Q share an operating point; at the trim condition only the
    slices of I-only and Q-only are simulated; the output path is a separate small deck; the
    extraction's 1,296 inert devices (drain, gate and source on one net) are left out of the
    bench's netlist. A `signoff sim model` run then took 54 to 63 s of wall time at typ and
    slow_hot, including signoff's own set-up (about 14 s in a run whose command did nothing),
    one at a time beside other work.
61. **The model bench crashed under the planted layout fault qmag_bits** (singular matrix at
    xcore.ip in most operating points; `signoff sim model --corner typ` on a patched clone of
    commit 9ffc361). Cause: with the fault LVS does not match, so the extraction keeps only the
    nets labelled in the top cell, and ip, in, qp, qn were not: the bench's ports hung on new,
    floating nodes. Fix: layout/core.tcl labels the four filter outputs in the top cell (labels,
    not ports; `signoff run signoff/core.toml` on the layout of commit 05e88da: SIGNOFF PASS). The
    fault then gave trim_phase_err_rms_deg = 9.64 deg against 0.38 deg without it (row
    trim_phase_typ, limit 2; `signoff sim model --corner typ` on a patched clone of 05e88da).
62. **The wake-up transient of the output path stopped at 0.4 ps** ("timestep too small", node
    sp). Cause: the S-parameter ports' 1 F couplings held the summing nodes through 50 ohm while
    en was low and nothing else drove them. Fix: the couplings are set to 1 aF for the transient.

## Decoder timing

63. **The routed decoder missed setup at the slow corner** (setup_slack_ns -4.1 to -4.3 ns at
    1.08 V, 125 C, 5 % derate, 100 MHz; fast +2.8 ns, hold +0.13 ns, 0 route violations; the
    decoder_flow runs on branch wt-flow listed in the pending row). Cause: the weights were
    combinational from the input ports to the output registers: the 2 ns input delay, the cos/sin
    and tan tables, two multipliers in series (sin x tan, then (cos + sin tan) x gain) and the
    rounding, about 14.6 ns at slow. Synthesis settings did not close it. Fix, in the RTL: the
    trims are static, so their coefficients kI1 = A 10^(+g/40), kI2 = A 10^(+g/40) tan(delta)
    and kQ = A 10^(-g/40) / cos(delta) are formed from tables (one multiply each for kI2 and kQ)
    into an input-stage register, with cos(theta), sin(theta) and the mode folded in beside them;
    the weight stage is wI = kI1 cos + kI2 sin, wQ = kQ sin (one multiplier depth) and the
    rounding, between two registers. Registering the trim coefficients alone was not enough: an
    ORFS synthesis of that variant, timed at slow before placement in a scratch run, gave
    -1.60 ns on the path from the phase port through the tables and the multiply-add (the same
    scratch timing gave -4.35 ns for the first-cut RTL, near its routed figure), so cos and sin
    are registered too. Cost: an input change reaches the weights one clk edge later (second
    rising edge after the change; en_a's edge after a wake-up still carries the right weights,
    taken from the inputs as they stood on the edge before). Widths: gain tables at 2^8, tan and
    1/cos at 2^12, products truncated to 2^8; the largest error before the final rounding is
    0.0125 LSB (the generator's own check over every state and trim pair; 0.0150 for the first
    cut in a scratch emulation), and `make decoder-test` counts 280 weights off by one against
    real arithmetic, 469 before, none off by more. Result, `bash flow/run.sh` then
    `signoff sim signoff/correctedphaser.toml decoder_flow --corner typ --samples 0 -j 1` on the
    RTL of commit 44ad211: setup_slack_ns = +0.795 (slow, cos_q to i_sign; fast +4.30),
    hold_slack_ns = +0.078 (slow, gain_trim port to ki1_q; fast +0.100), derate_pct = 5,
    route_violations = 0; 8,152 cells, design area 84,085 um2. decoder_tb failures = 0 and
    decoder_reset unknown_outputs = 0 on the same RTL (`signoff sim ... --corner typ`).

## Decoder flow and sleep current (design review V8)

64. **Setup slack -4.30 ns at slow on the first routed decoder** (`flow/sta.sh` on the flow's first
    run; -4.11 ns after the clock-tree change of 65, `signoff sim signoff/correctedphaser.toml
    decoder_flow` on branch wt-flow; fast +2.83 ns, hold +0.131 ns, derate 5%, 0 route
    violations). Cause: the path from the phase and trim inputs to the weight registers runs
    through the tables, two multipliers in series (sin x tan, then the gain) and the rounding:
    14.6 ns at 1.08 V and 125 C against the 10 ns period less 2 ns of input delay. Synthesis
    settings did not close it (the synthesised netlist, no wires, at slow: -4.35 ns as the flow
    has it, -4.42 ns with SYNTH_ARGS = -noabc, -3.32 ns with -noabc and ABC_AREA; scratch runs).
    Fixed by the two-stage datapath of note 63.
65. **The free-running clock got a tree built for skew.** The stock clock-tree step put four
    sg13g2_buf_16 delay buffers and a dummy load on clk ahead of the four synchroniser flops and
    the gate latch, to match their latency to the gated tree's. Those toggle in power-down. Fix
    (flow/config.mk, CTS_ARGS): buffers buf_1 to buf_4 only, no dummy loads, no delay buffers
    (-delay_buffer_derate 0 and -no_insertion_delay); the free-running part is now three buf_4,
    and the flow repairs hold on the data paths instead (a delay cell on rst_s).
66. **Sleep current with clk running far over the power-down row (V8).** A scratch deck of the
    decoder's free-running clock loads as routed (three buf_4 with their nets' extracted
    capacitance, the four dfrbpq_1 synchroniser flops with D equal to Q, the dllrq_1 gate latch
    and the and2_1 gate), clk at 100 MHz on transistors at fast_hot: 9.0 uA in the flops, latch
    and gate, 15.1 uA in the three clock buffers and 1.07 uA into the clk pin and its wire, about
    25 uA, against the 3.28 uA that the 5 uA row leaves beside the analog part's 1.72 uA. Cause:
    each flop clocked with D equal to Q switches its own clock inverters and master latch (the
    kit's fast Liberty gives 0.039 pJ a cycle, about 3 uA at 100 MHz); a lone sg13g2_lgcp_1 with
    GATE low still takes 3.0 uA (its latch toggles), an and2_1 with one input low 0.73 uA, most of
    it the clk pin's own charge (scratch decks at fast_hot). Open: the fix is in the RTL (no flop,
    latch or clock buffer on the running clk in power-down, clk gated at its pin by en, the
    synchronisers behind the gate); on signoff/pending as decoder-sleep-current.
67. **The decoder's leakage alone is about 70 uA at fast_hot.** The decoder is 12,135 cells (91,200
    um2 synthesised, 39.9 pF of routed wiring, 67,676 transistors), mostly the four multipliers
    and the flow's buffers (3,779 buf_1). A scratch deck with one instance of each cell type the
    routed decoder uses in each of its input states, on the kit's standard-cell SPICE, averaged
    over the states and weighted by the routed counts: 70.1 uA at fast_hot and 1.15 uA at typ
    (the kit's Liberty, summed over the synthesised cells: 1.05 uA at typical). At fast_hot an
    inv_1 leaks 3.0 nA, a buf_1 5.5 nA, a dfrbpq_1 22 nA: the 3.28 uA left beside the analog part
    holds about a thousand minimum cells, clock or no clock. Open: a decoder of this
    kind cannot sit on the chain's supply in power-down at fast_hot; its supply must be switched
    off with en (a header switch, the inputs held by always-on registers, the outputs harmless
    while en_a is 0), or the decoder made far smaller. As transistors, an operating point of the
    routed decoder alone had not converged after 17 minutes of gmin stepping (5.4 GB); the
    powerdown deck with the decoder (not yet in the configuration) powers it up in the transient
    instead.
68. **The routed decoder on transistors is too slow for a CI bench.** With 67,676 transistors and
    40 pF of wiring, an operating point of the decoder alone had not converged after 17 minutes
    (gmin stepping, 5.4 GB); the decoder alone powered up in a transient (uic, 250 ns with five
    clock cycles, fast_hot) had not finished after 86 minutes; benches/powerdown_decoder.sp at
    fast_hot (through a scratch configuration) passed its operating point and was 50 minutes into
    its transient when both runs were stopped to free the cores for a CI run (a rerun of the
    deck was stopped the same way after 7 minutes). The wakeup bench,
    the longest in CI, takes 22 minutes a corner. Cause: the decoder's size (67). The deck stays
    out of the configuration (pending decoder-sleep-current); a decoder small enough for the
    power-down row would also be small enough to simulate.

## CI time and the fifth corner (design review W7, W9)

Times below are `signoff sim ... --corner typ --samples 0 -j 1` runs of the named deck on the same
cells (the layout, leaf schematics and decoder table of commit f1fc672), user CPU time as `time`
printed it, with other jobs on the machine unless said otherwise; "before" is the deck of commit
f1fc672, "after" the deck as committed with this note.

69. **Every operating point of the ac bench by gmin stepping.** CI took 391 CPU-minutes, 153 of
    them in the ac bench (W7). Its deck solved 83 operating points a run (an `ac` per state, a
    second `ac` with a current drive for the summing-node impedance of states 0 to 16, and an `op`
    for the headroom), each by dynamic gmin stepping: 187 Newton iterations an operating point, at
    about 20 ms an iteration on the extracted core (4,394 MOS, 14,547 nodes of which 13,507 are the
    PSP model's own inner nodes). Cause: each analysis solves its own operating point, and the deck
    asked for more analyses than its figures need. Fix: one `sp` analysis a state with three ports
    (rfin and rfout at 50 ohm; a 1 Gohm port across the summing nodes), which gives S21, S11, the
    block nodes (the response to rfin, the last port driven) and the summing node's impedance from
    one operating point; the headroom read from phase 8's own operating point (option keepopinfo);
    and source stepping straight away (noopiter, gminsteps=0): 96 iterations where gmin stepping
    took 187, to the same solution within 1e-9 V at phase 8. 65 operating points at 96 iterations
    (6,240) where there were 83 at 187 (15,521). Time: before 5 min 41 s, after 3 min 0 s (2 min
    36 s on an idle machine, `make sweep` on this commit's tree). Figures at typ, before / after:
    phase_err_rms_deg 0.354 / 0.354, gain_err_rms_db 0.09632 / 0.09629, s21_mean_db 0.6399 /
    0.6387, s11_db -5.047 / -5.047, mute_below_db 81.35 / 81.35, zsum_spread_db 0.3399 / 0.3392,
    zsum_spread_deg 0.619 / 0.6218, headroom_tail_v 0.03336 / 0.03336, headroom_pair_v 0.1959 /
    0.1959, headroom_casc_v 0.2874 / 0.2874. s21_mean_db moved by 0.0012 dB: the two stepping
    methods stop at points that differ within the Newton tolerance (reltol 1e-4, 0.0009 dB of
    gain); the agree bench's transistor S21 moved the same way with the same change of method.
    The zsum spread moved by 0.0007 dB and 0.003 deg for the same reason. The same options are in
    the ppf, d2s, cmfb_loop, agree and model decks (figures in the notes below and unchanged in
    the model: trim_phase_err_rms_deg 0.3795 at typ before and after).
70. **An operating point cannot start from the previous state's solution (W7's plan).** The review
    planned to start each state's operating point from the state before. ngspice 45 starts every
    `op`, `ac` and `sp` in its junction-initialisation mode, in which the OSDI devices (the kit's
    PSP MOS) take their own initial values and drop the previous solution: plain Newton from the
    same state's own solution failed and fell back to stepping. Nodesets are the only way to seed
    it, and they are netlist lines, which a control section cannot change between states. Scratch
    runs at typ: nodesets on all 1,039 circuit nodes (not the inner nodes) from phase 8's solution
    solved phase 8 again in 4 iterations, but states 0 to 7 from the same nodesets failed plain
    Newton and stepped, about 200 iterations each, twice a cold start; with KLU, a nodeset on the
    bias cell's rth node (between its rppd and rhigh) stops the analysis with "out of memory".
    spice3 gmin stepping (gminsteps 4, 8, 20) failed and fell to source stepping (about 350
    iterations a state); fixed source steps (srcsteps 3, 6) failed; 10 and 20 took as long as the
    default. Not used: each state starts cold, by source stepping (69).
71. **The d2s bench solved three operating points a state.** An `op`, then an `ac` with the
    differential drive and an `ac` with the common-mode drive, each solving the same operating
    point again. Fix: one `sp` a state with four 1 Gohm ports (the summing nodes, the d2s output
    and rfout beside its 50 ohm load); both drives are formed from the transimpedance matrix
    (v_k = Z_k1 i1 + Z_k2 i2), and the DC nodes are read from the same operating point
    (keepopinfo). Time: before 76.7 s, after 30.1 s. Figures at typ, before / after: cmrr_db
    53.518 / 53.518, gain_db 15.089 / 15.089, sf_gain_db -4.7069 / -4.7069, vin_cm_v 0.9346 /
    0.9346, d2s_out_v 0.57857 / 0.57857, d2s_op_spread_mv 5.2e-8 / 2.2e-6, sum_dc_spread_mv 8.1e-5
    / 3.8e-4. The spreads moved within a microvolt: each port passes at most 1 nA of DC, and the
    operating points differ within the Newton tolerance; the row's limit is 10 mV.
72. **The ppf bench solved I-only and Q-only again, and phase 8 twice; cmfb_loop solved an extra
    operating point a state.** At trims 0 the decoder's table gives I-only phase 0's weights (55,
    0) and Q-only phase 16's (0, 55), so two of the ppf bench's five states were the same circuit
    solved again (their figures matched phase 0's and 16's), and phase 8 had an `op` of its own
    beside its `ac`. Fix: a state whose weights equal phase 0's or 16's is not solved again (the
    deck compares the table's entries and runs it if they differ), and phase 8's DC nodes come
    from its `ac` (keepopinfo): 3 operating points a run where there were 6. Time: before 37.5 s,
    after 23.1 s. Figures at typ, before / after: quad_err_deg 0.27157 / 0.27157, ratio_db 0.11703
    / 0.11641, loss_db -7.5633 / -7.5644 (the ratio and loss moved with the stepping method, 69;
    with source stepping, phase 0 and I-only solved twice in one run had given 0.27157 and 0.27355
    deg, the size of that tolerance on this figure). cmfb_loop read its DC nodes from an `op` of
    their own before its two `ac` runs; now from the first `ac`'s operating point: 8 operating
    points a run where there were 12. Time: before 63.4 s, after 40.8 s; pm_deg 92.3643 /
    92.3642, ugf_mhz 93.9524 / 93.9521, dc_loop_gain_db 17.3535 / 17.3534, vocm_v 0.947005 /
    0.947006, pload_vsd_v 0.252995 / 0.252994.
73. **The leak bench stays on gmin stepping.** With source stepping its q_below_i_db moved from
    70.45 to 68.42 dB (Q-path leakage at I-only, a small residual that follows the operating
    point within the Newton tolerance: the figure carries about 2 dB of it, against its 40 dB
    row). It runs 5 times a CI run at about 24 s, so it keeps gmin stepping and its figure.
74. **The decoder's flow on every core.** ORFS took as many threads as the machine had (eight
    here): about 30 CPU-minutes of `make build` went to the flow, and a machine with another core
    count could route the block differently. Fix: NUM_CORES = 2 in flow/config.mk. A scratch run
    of flow/run.sh with two threads took 21.4 CPU-minutes (12 minutes of wall time, with other
    jobs on the machine) and routed the same block: 52,079 vias and a worst setup slack of 0.80 ns
    at the finish report, as with eight.
75. **`make sweep` built the decoder's flow first.** The main job depended on `make build`, which
    runs the decoder's OpenROAD flow (13 to 17 minutes) although the sweep reads nothing of it.
    Fix: the sweep builds only the leaf netlists, the core's layout and its schematic, and the
    decoder's state table, and says what it is doing at each step. On a fresh clone of commit
    c7b5e00 (the ac bench as in 79) it printed the 64-state table after 2 min 32 s (2 min 30 s of
    CPU), with no step of the decoder's flow.
76. **The power bench's transient.** The `power` deck averaged the supply current over 150 to 200 ns
    of a transient at a 0.1 ns step, starting from the operating point with en high, IBIAS
    constant, no RF drive and no clock: a circuit at rest, which the transient only repeated. Fix:
    the operating point's supply current. Time: before 2 min 31 s, after 28 s; total_mw 25.857 /
    25.857, idd_ma 21.547 / 21.547.
77. **Source stepping alone failed in one model sample.** With gmin stepping switched off (69),
    the model bench at slow_hot_lowr, sample 3, did not converge the core's operating point at the
    trim condition (slice 1 on, sign 0): source stepping failed, and ngspice's last fallback, a
    transient operating point (on by default: 100 ns steps to 10 us), had run 14 minutes when the
    run was stopped (`signoff sim ... model --corner slow_hot_lowr --samples 8`). The same deck with
    gmin stepping first converged all 20 points. Cause: source stepping is faster on these
    circuits but not sure to converge, and gmin stepping, which ngspice tries before it, had been
    turned off. Fix: every deck sets `optran 0 0 1 0 1u 0` (no plain Newton, no gmin stepping,
    source stepping, no transient operating point), and an analysis whose operating point fails
    ($sim_status = 1) runs again at once with gmin stepping before source stepping. The failing
    deck so changed converged all 20 points (one by the retry) in 106 s, and its 40 result files
    matched the gmin-stepping run's within 1e-4 of each admittance and 1e-7 of each DC value.
78. **The wake-up transient's step.** The wakeup bench took about 24 CPU-minutes a corner in CI (a
    16.67 ps step, 20 points a carrier period, over 250 ns). Coarser steps with the deck as it was
    moved settle_ns at typ: 120.4 ns at 16.67 ps, 122.0 at 22.2 ps, 122.1 at 27.8 ps, 122.3 at 33.3
    ps, where the carrier's phase (0 or 90 deg: 120.4 and 120.4 at 16.67 ps, 122.1 and 122.2 at
    27.8 ps) and reltol (1e-3 or 5e-4: 120.4 and 120.4) moved it by 0.1 ns at most. Cause: the
    clock's pulse source put a breakpoint at each edge, every 5 ns, and ngspice restarts the
    integration at first order after a breakpoint, a one-step damping of the carrier; at 27.8 ps
    that dent reached 0.6 deg at the rising edge at 142 ns, where the phase was settling through
    its 3 deg bound at 0.3 deg a nanosecond, and the last sample outside the band moved from 140.4
    to 142.1 ns. The settling itself was the same (3.13 deg at 140.0 ns and 2.96 at 140.5 in both
    runs). Fix: the clock is a 100 MHz sine through vdd/2 at the same edge times (the decoder's
    inputs have one threshold, so it sees clean edges), which gives the solver no breakpoints; at
    27.8 ps (12 points a period) settle_ns is 120.4 ns again, in 26,000 Newton iterations where
    the 16.67 ps run took 42,600 (33.3 ps also gave 120.4, in 27,400 iterations: the larger step
    needs more iterations a step). The run ends at 240 ns, what the 200 ns limit needs (en at 20
    ns, 200 ns, then the 20 ns settled window); the 16.67 ps run cut at 240 ns gave 120.4 ns too.
    wake_s21_db, no row's figure, reads the carrier's level, which the trapezoidal rule's
    frequency warping moves with the step: 0.218 dB at 16.67 ps, -0.242 dB at 27.8 ps (the ac
    bench's S21 at phase 8 is 0.522 dB).
79. **A third of the core's transistors do nothing.** The extraction of the drawn core holds 1,296
    dummy-ring transistors with drain, gate, source and bulk all on vss (of 4,394 MOS), each
    evaluated at every Newton iteration with its PSP inner nodes in the matrix. The model and agree
    benches already left them out; the deck benches did not. Such a device has no terminal on
    another net, so it adds nothing to any node equation. Fix: ppf, ac, cmfb_loop, d2s and wakeup
    run their decks through benches/run_deck.py, a command bench that writes the same header,
    netlist (less those devices) and deck, runs ngspice and the post script, and prints the
    figures. Figures at typ, before / after: every figure of ac, ppf, cmfb_loop and d2s printed the
    same to its last digit (ac: phase_err_rms_deg 0.354, s21_mean_db 0.6387, headroom_tail_v
    0.03336; ppf: quad_err_deg 0.27157; cmfb_loop: pm_deg 92.364; d2s: cmrr_db 53.518). Time, with
    other jobs on the machine: ac 180 s / 147 s, ppf 23.1 / 21.3 s, cmfb_loop 40.8 / 37.1 s, d2s
    30.1 / 27.3 s. The wakeup bench so run gave settle_ns 120.4 ns at typ in 8.5 CPU-minutes (the
    scratch run of 78 with the dummies in: 120.4 ns, 13.9 CPU-minutes, on a busier machine).
    **The mismatch samples are new draws.** The kit's mismatch models draw from one random stream
    in netlist order, and the dropped devices drew from it too, so sample k of these benches is
    no longer the draw it was (the nominal figures above are unchanged; the model bench's samples
    were already drawn this way, W8). The CI run of commit c1592ec against that of 84ae966, the
    same rows and sample counts: ppf_quadrature_mismatch 0.07 to 0.62 deg with 12 of the 32 samples
    at the first four corners over 0.3 deg (samples 3, 5, 7) against 0.10 to 0.52 deg with 16 over
    (samples 1, 5, 6, 8); chain_phase_mismatch 0.38 to 1.42 deg against 0.42 to 0.87 deg;
    headroom_tail_mismatch at least 10.0 mV against 13.6 mV; d2s_cmrr_mismatch at least 48.7 dB
    against 47.8 dB. Every such row is still met except ppf_quadrature_mismatch (pending before and
    after). These are other draws of the same distributions; eight samples bound none of them
    tightly, and the worst of eight moved by about as much as the samples spread.
80. **Source stepping failed at -40 C.** The CI run of commit c7b5e00 (the change of 77) ran every
    slow_cold operating point twice: source stepping failed for all 65 states of the ac bench's
    nominal run and for 34 to 41 of them in each mismatch sample, for all 14 of the model bench's
    points at the corner in every sample (the 6 at the trim condition, 27 C, converged), and for
    3 to 8 points of ppf, d2s and cmfb_loop there; each was solved by the gmin-stepping retry, to
    the figures the gmin-stepping decks gave, but an ac run took 679 to 1,258 s at slow_cold
    against 129 to 152 s at the other corners. At no other corner did it fail more than once a run
    (model: once in three of 32 samples). Cause: source stepping does not converge this circuit at
    -40 C, and it spends many iterations before it gives up. Spice3 source stepping in 20 or 50
    fixed steps failed too (scratch runs, 3 states); gmin stepping took 189 iterations a state.
    Fix: below 0 C each deck puts gmin stepping first (`optran 0 1 1 0 1u 0`, chosen from the
    netlist's temperature, $temp; the model bench chooses it for each of its two conditions), and
    source stepping first elsewhere; the retry stays.
81. **Parallel fingers simulated one by one.** CI took 239.3 CPU-minutes on commit c1592ec, over
    the 200 of W7. Cause: Magic's extraction gives each finger of a device its own instance: each
    unit's tail is 8 devices of 2/0.5 um, and 261 other pairs of fingers sit on the same four nets,
    so the chain benches evaluated 3,168 PSP devices (with their inner nodes) where 2,012 distinct
    ones exist. Fix: benches/run_deck.py and the model and agree benches (model_bench's
    inert_free_netlist) merge, inside the extracted core, fingers of one model, w and l on the same
    gate, bulk, drain and source nets into one device with m = their count and their mean junction
    areas and perimeters, each finger's own drain and source side kept: 1,156 fingers merged. The
    currents and charges are the same. Mismatch: the kit scales delvto and factuo by m*w*l, as for
    separate fingers, but draws its w and l mismatch (4 nm, 2 nm) once for the merged device where
    separate fingers averaged theirs; on a unit's tail that part of the current spread is sqrt(8)
    wider, about 0.45 % against 0.16 % (hand estimate from the kit's mismatch parameters) beside
    about 1.4 % from delvto: a spread a few per cent wider, on the safe side. Samples are new
    draws (as in note 79). Times at typ (`signoff sim ... --corner typ --samples 0 -j 1`, the same
    cells, seven runs side by side on this machine), before / after: ac 147 / 93 s, ppf 23 / 18 s,
    d2s 31 / 22 s, cmfb_loop 40 / 28 s, model 47 / 34 s, agree 171 / 110 s, wakeup 487 / 310 s.
    Figures at typ, before / after: ac phase_err_rms_deg 0.354 / 0.354, gain_err_rms_db 0.09629 /
    0.09629, s21_mean_db 0.6387 / 0.6387, headroom_tail_v 0.03336 / 0.03336; ppf quad_err_deg
    0.27157 / 0.27157, ratio_db 0.11641 / 0.11641; d2s cmrr_db 53.518 / 53.518, d2s_op_spread_mv
    2.248e-6 / 2.239e-6; cmfb_loop pm_deg 92.364 / 92.364; model trim_phase_err_rms_deg 0.37952 /
    0.37953; agree phase_rms_deg 0.11994 / 0.11994, transistor_s21_mean_db 0.63872 / 0.63874;
    wakeup settle_ns 120.4 / 120.4 (wake_s21_db, no row's figure, -0.2425 / -0.2446). The last
    digits that moved are within the Newton tolerance (note 69).
82. **Gmin stepping at -40 C took twice the iterations of source stepping elsewhere.** Below 0 C
    every deck steps gmin first (note 80): about 190 Newton iterations an operating point, against
    97 by source stepping at typ, so slow_cold's ac runs (one nominal, eight samples) cost more than
    the other four corners' together. Cause: ngspice's dynamic gmin stepping divides gmin by
    gminfactor (10 by default) at each step, and at -40 C many steps were rejected and retried.
    Scratch runs of the ac deck at slow_cold, states 0 to 7 on the merged netlist (note 81),
    iterations for the eight: factor 10, 1,523; 20, 1,400; 30, 634; 50, 633; 100, 1,433; 1,000,
    1,050; source stepping with a 1 Tohm shunt on every node, 1,199 (with 10 Tohm it failed); at
    typ the factor does not help (20: 786, 30: 1,604, source stepping 782). Fix: below 0 C the
    decks (ac, ppf, d2s, cmfb_loop, agree_chain) and the model bench's cold condition step gmin by
    30; the gmin-stepping retry of a failed operating point goes back to 10, the setting that
    converged every point before. `signoff sim ... ac --corner slow_cold --samples 3 -j 4`, before /
    after: 136 to 140 s / 82 to 113 s a run, no retry in either, and the file of figures
    (values.csv) identical; ppf, cmfb_loop and the model bench (3 samples) at slow_cold identical
    too, d2s likewise but for d2s_op_spread_mv, 5.4e-9 / 1.4e-8 mV, the Newton tolerance's noise
    against a 10 mV row. Model bench at slow_cold, before / after: 89 / 87 s nominal (five of its
    six trim-condition points, at 27 C, fail source stepping and are solved by the retry in both),
    31 to 38 / 25 to 33 s a sample.

## Wiring judged with resistance, and the tail's room (design review W1, W2, W4, W5, W9, X1, X2, X5)

83. **VCM split the stack by a poly drop (X1, W4).** VCM was the replica's Vgs and switch drop plus
    600 uA through rppd and rhigh, so the unit tail followed the sheet resistance (19 mV into
    triode at slow_hot_lowr) and the feed PMOS ran near triode at slow_cold (88 mV of Vsd). A first
    fix, a replica between two resistors of one material (tail node = 3/4 of vdd less the replica's
    Vgs and Vds), took the poly out but left the tail 50 mV up at slow_hot_lowr, and the signal pair's
    gain falls steeply near its saturation edge: S21 -7.59 dB there against -6.08 (scratch copy,
    `signoff sim ... ac --corner slow_hot_lowr`). Fix: a loop in the bias cell holds a replica tail
    node (eight unit halves on four tail copies at unit density, with a cascode copy) at 5/24 of vdd
    through an amplifier and a shunt on vcm; the feed is a switch in series with one poly segment.
    The tail then sits 19 to 23 mV over its floor at every 1.08 V corner and crossing (note 86), and
    the pair takes the rest of the stack. Load changes bought back 0.87 dB at slow_hot_lowr (RD 2
    kohm +0.49 dB, CC 3.9 pF +0.18, RDC 7.8 kohm +0.05, RO 8 kohm +0.15; the same kind of runs).
84. **The stack at 1.08 V.** Tail and pair margins share V(qs) less the cascode's Vgs, the switch's
    drop and 0.30 V of floors; VCM only splits it: 47.1 mV at slow_cold. Fix: steering switches 3 to
    5 um (two 2.5 um fingers, what row A holds once the unit is 0.75 um taller) and sign-quad and
    dummy cascodes 1.5 to 1.75 um. `signoff sim ... ac --samples 0` on scratch copies with the loop of
    note 83 and the first drawing's wiring, tail plus pair margin at slow_cold / mean S21 at
    slow_hot_lowr: 3 um and 1.5 um 47.1 mV / -5.70 dB; 5 and 1.5 um 60.0 / -5.47; 5 and 1.75 um
    73.6 / -5.79; 5 and 2 um 84.9 / -6.19. The cascode's drain is on the summing node, which at 3
    GHz is capacitive: 2 um would give the 30 mV target (X1) with room, but costs 0.4 dB more at
    slow_hot_lowr, which its -6 dB row could not spare; 1.75 um gives 26.5 mV, 3.5 mV short of the
    target. A schematic study proposed 12 um switches and cascodes of two fingers: row A has no room
    for 6 um fingers, and the drawn strips already share each cascode pair's drain.
85. **The headroom rows read two units of 126 (W4).** The extraction names the inner nets of the
    bit-0 units only, so the rows read those. Fix: benches/ac_post.py finds every unit in the
    extracted core by its devices (the tail on ibn, the switches on t with their mag line, the
    pairs on s and ds) and reads the worst of all 126, each tail against its own tail source. The
    CI run of commit 417df6d read again this way: slow_cold samples' worst tail 2.2 to 11.5 mV and
    worst pair -6.9 to 9.1 mV over the 126 units (two samples under zero), against 12.6 and 13.3 mV
    on bit 0; unit spread 4.7 to 5.9 mV (tail) and 6.7 to 8.5 mV (pair) sigma.
86. **Crossings of the specification's ranges (X1).** One nominal `ac` run a case, with the loop of
    note 83, the loads of note 83 and the first unit (3 um switches, 1.5 um cascodes) on the first
    drawing's wiring (scratch configuration outside signoff/ with these corners, run from a copy
    of commit b8a4db4 with the new bias and load schematics; capacitance with the MOS side where
    only the resistor corner is named). Tail / pair / cascode margin in mV, mean S21, phase and gain
    error rms: ss, -40 C, 1.08 V, res bcs: 22.0 / 27.0 / 381.8, -1.44 dB, 0.445 deg, 0.094 dB;
    ff, 85 C, 1.08 V, res bcs: 22.8 / 161.7 / 225.5, -2.98 dB, 0.687 deg, 0.158 dB; ff, 85 C, 1.08
    V, res wcs: 21.3 / 159.5 / 185.1, -0.62 dB, 0.640 deg, 0.134 dB; tt, 27 C, 1.08 V, res bcs:
    22.5 / 95.4 / 304.0, -1.87 dB, 0.450 deg, 0.120 dB; tt, 27 C, 1.08 V, res wcs: 21.4 / 93.8 /
    262.9, +0.17 dB, 0.402 deg, 0.090 dB; ss, 85 C, 1.08 V, res typ: 19.2 / 71.4 / 309.4, -4.45
    dB, 0.463 deg, 0.119 dB. Every case meets the headroom and error rows; the -4 dB S21 design
    target misses at ss, 85 C, res typ. Not rerun on the present unit and wiring (notes 84, 88),
    which move S21 and the pair's margin.
87. **Single-via corner stacks in the filter ring (X5).** The corner pads joined R1, R2, C1 and C2
    through single cuts from Metal1 to TopMetal1, about 38 ohm by the kit's values in series with
    C1 (about 85 ohm at 3 GHz), and 45 ohm lay between each R2 and its C2. With the outputs already
    wide, core_quad on the resistance extraction read 11.34 deg at typ. Fix: R2 beside C2 on one
    node, 5 x 5 via arrays and 2 x 2 TopVia1 at the corners, a 4 um vcm ring, a wider C1 strap;
    the next run read 1.15 deg at typ, with the bias cell in the deck too (the two not separated).
88. **The resistance fix cost the filter 1.5 dB.** The outputs now reach their gates through 3.4 to
    3.9 ohm of trunk and 41.9 to 46.4 ohm in all (core_res), against 100 to 273 ohm, but the
    TopMetal trunks and buses, their vss shields, a TopMetal2 spine over every gate band and a tap
    a column (whose Metal5 pads lie 0.22 um beside the summing rails) raised each output's wiring
    capacitance from 159 to 330 fF (capacitance extraction; 15.8 fF of it to a summing node),
    gain_ppf_db from -7.46 to -9.56 dB and S21 at slow_hot_lowr to -8.11 dB. Spines cut from 5.75 to
    2.1 um, over the unit rows and clear of the rails, brought it to 295 fF, -9.0 dB and -7.67 dB.
    Scratch extractions of further cuts: no vss strips beside the buses -15 fF (but the filter's
    quadrature on the capacitance extraction went from 0.26 to 1.14 deg without them), band lines
    0.26 instead of 0.6 um -13 fF, no trunk shields -3 fF. The first drawing met the -6 dB row
    only because its extraction could not see the resistance that hid the same gates. Open: a
    filter of lower impedance against its wiring, or load references that do not follow the sheet
    resistance (signoff/pending, s21_mean_3g0).
89. **Quadrature on the resistance extraction.** core_quad, at typ unless named, on the bias cell
    from note 87 on: first drawing 19.8 deg (X5); wide outputs, single-via ring corners 11.34 deg;
    via arrays, 4 um gate buses with no shields between them 1.08 deg (0.74 slow_cold, 1.43
    fast_hot); 3 um buses with vss strips between them 1.93 deg (2.20 fast_hot), which took the
    filter's quadrature on the capacitance extraction from 1.14 to 0.26 deg; the same with 2.1 um spines
    (note 88) 1.35 deg beside other work, and in CI (commit 5bc2024) 1.06 deg at typ, 1.52 slow_cold, 1.44
    slow_hot, 0.93 slow_hot_lowr, 0.69 fast_hot, and in CI again on the same layout (commit e72704e) 1.12, 0.78,
    0.92, 1.28 and 1.36: the figure moves by up to 0.8 deg between two runs of one layout, which is
    not traced yet (the extraction's or the operating point's repeatability). The four trunks are
    within 0.47 ohm and the gates within 0.9 ohm of one another, so resistance alone does not
    explain the 1 to 2 deg; not found yet (signoff/pending, core:spec:core_quadrature).
90. **A planted trunk fault that was open.** The first trunk_m3 patch put its via stack outside
    the Metal5 pad at the bus end, so qp's R2 landed on an unnamed net and core_res failed for a
    missing terminal, not for resistance. Fix: the stack under the pad; the fault now reads 76.5
    ohm on qp's trunk with DRC and LVS passing, and trunk_resistance and trunk_match fail.
91. **core_res in one deck took 6.6 minutes.** Each of its 508 operating points solved every net's
    pieces together. Fix: one deck a net; the bench takes about 2 s after the extraction.
92. **Headroom labels of bit 1 on one unit twice.** A bit's units come in point-symmetric pairs at
    one distance from the centre, so the nearest and the farthest were the same unit. Fix: sorted
    by distance, the first and the last.
93. **core_quad's capacitance runs doubled its time on the resistance extraction.** Each `ac`
    solves its own operating point: about 3 minutes each at typ on the 35,348-resistor extraction,
    four a run. The two summing-node capacitance runs are gone from the deck (the ac bench's zsum
    figures cover the summing node).
94. **The chain's `ac` at typ on the resistance extraction (X5), once, outside CI.** Commit 95455f4
    (the wiring of note 88 with 5.75 um spines), a scratch configuration with the core extracted
    with resistance (`parasitics = "rc"`) and the ac deck's 64 states in four runs of 16 (35,348
    resistors; about 2.2 minutes a state beside other work, 40 minutes a run), merged by the ac
    post script's formulas: rms phase error 0.819 deg (worst frequency; 0.765 at 3.0 GHz, 2.32 deg
    worst state), rms gain error 0.132 dB, mean S21 -2.39 dB at 3.0 GHz, against 0.416 deg, 0.091
    dB and -1.48 dB on the capacitance extraction of the same commit (`signoff sim ... ac --corner
    typ`). The first drawing had given 10.4 deg, 1.73 dB and -4.86 dB over states 0 to 27 (X5).
    The resistance left (the gates' own 37 ohm stubs, 3.5 to 3.8 ohm along a bus) still costs 0.9
    dB and doubles the phase error, within the locked 6 deg before trim.

## The decoder on a switched rail (design review W3, W6, W8, X3, X4)

95. **The unit's tail current is not the diode's (W8).** The vga_unit schematic said its tail was
    1:1 with the ibn diode at 50 uA. An operating point of the power bench's state (phase 8) on the
    schematic, with a 0 V source in each unit's tail (scratch decks, commit 265df40): 48.7 uA at
    typ and 42.1 uA at slow_cold in every unit read (I bit 0, I bit 5, Q bit 3). Cause: the tail's
    drain sits at the stack's tail node, not at the diode's Vds. Fix: the comment gives the
    measured currents.
96. **The small decoder is about 3.8 thousand cells, not one thousand.** The plan asked for about
    a thousand routed cells with the same trim steps and two-edge latency. Measured floors, Yosys
    `synth` and ABC on the typ Liberty (scratch runs), on the design of rtl/phaser_ctrl.sv (the
    coefficients combinational from the held codes, three narrow products of them and the
    quarter-wave table): 2,668 cells at 0.029 LSB of fixed-point error, of which about 960 are the
    tables, adds, rounding, mode and 57 flops before any product (each product of 10 by 10 bits
    about 520 cells; the kit has no full-adder cell). Attempts: narrower widths, 2,286 cells at
    0.049 LSB, 1,830 at 0.116, 1,324 at 0.354 (no width set gives a thousand at a usable error);
    the I weight as (1 + h)(A cos + A tan(d) sin), two products in series, 2,499; a signed
    datapath from 64-entry tables, 3,496; Yosys's Booth multipliers, no better. ORFS's own
    synthesis gave 4,226 cells with its speed script and 3,330 with ABC's area script
    (flow/config.mk now sets ABC_AREA), and the routed block has 3,787 (494 of them the flow's
    timing-repair buffers; `signoff sim ... decoder_flow`, setup slack +0.26 ns at slow, hold
    +0.12 ns), against 8,152 before. The size no longer bears on the power-down row (the header
    cuts the rail off); it sets the rail's capacitance (25.9 pF) and the wake-up's inrush. Kept at
    0.03 LSB; on signoff/pending as decoder-size.
97. **A reset held low did not clear the flops when the rail came up with en low.** The power
    model of the benches (tb/phaser_ctrl_power.svh) lets the flops go at rail-on still unknown and
    makes the reset net's level fall from x, which clears them; `make decoder-cosim-test`, whose
    rail rises with en low, still read en_a unknown. Cause: ena_q1 and en_a clear on ena_rst_n =
    rst_s & en, already 0 with en low, so no falling edge reached them (in silicon the clear is a
    level). Fix: ena_rst_n is held at x with the rail off too and takes its level at rail-on;
    decoder_reset's sleep and power-up cases cover the rise with en high, the cosim test with en
    low.
98. **d_cosim showed a dead decoder's outputs at 0, not mid-rail.** With the rail off from time 0
    every output is x, but the bridges read 0 until the first change (the cosim test at 1 ns).
    Cause: d_cosim hands an output over only when it changes, and x is the outputs' first value.
    Fix: rtl/phaser_ctrl_cosim.sv holds them at 0 for the first picosecond; the bridges then put
    the dead rail's outputs at vdd/2 (`make decoder-cosim-test`: en_a 0.60 V at 1 ns).
99. **An en change inside the clock tree's delay put en_a on another edge in the gate-level
    bench.** A first tb/decoder_gl.sv changed en 0.5 to 2 ns after the clk edge. The routed tree
    reaches the flops 0.4 to 0.8 ns after the clk port, so the release of ena_q1's clear fell
    before some flops' edges in the routed block and after the edge in the RTL: mismatches = 1,
    en_a one period early after a one-period en low (the routed block before this decoder).
    Cause: en is asynchronous and the SDC bounds only its path. Fix: en and rst_n change 3 to 6 ns
    after the edge; mismatches = 0 on both routed blocks (`signoff sim ... decoder_gl`).
100. **The kit's antenna diode stalls an ngspice transient.** The charge deck of
    scripts/decoder_rail.py timed out after 10 minutes with the step shrinking at about 1.5 ns.
    Cause: sg13g2_antennanp's diode, reverse-biased by a ramp, stalls under every option tried
    (gear, trtol, reltol, chgtol, abstol, gmin; scratch decks). Fix: cells with no transistors are
    measured by their AC capacitance at 13 biases, integrated (1.119 fF, against 1.12 fF from a
    transient of the other diode); the script takes about 30 s.
101. **The VCM loop tripled the ac bench's iterations at -40 C.** ac took 63 CPU-minutes in the
    CI run of commit e72704e against 34 in that of 417df6d; slow_cold's nine runs took 219 to 309 s
    against 84 to 160 s. The netlist had not grown (1,296 inert devices left out and 1,156 fingers
    merged in both; 2,020 MOS against 2,012). Cause: the bias cell's VCM loop. Gmin stepping by 30
    took about 306 Newton iterations a state at slow_cold, against about 77 with the earlier bias
    cell on the same core (117 against 97 at typ, by source stepping). Iterations a state by
    factor (scratch decks on CI's run folders): 100: 245, 10: 232, 5: 135, 3: 121, 2: 176; source
    stepping first still fails. Fix: gmin divided by 3 a step below 0 C in ac, core_quad, ppf, d2s
    and cmfb_loop. `signoff sim ... ac --corner slow_cold --samples 0` 236 to 114 s of CPU with
    identical figures (headroom_*_sd_mv, a spread without mismatch, moved in its third digit at
    2e-6 mV); CI's slow_cold sample 1 224 to 110 s, identical; core_quad at slow_cold 359 to 311 s,
    identical; ppf 9.2 to 7.6 s, d2s 19.5 to 10.3 s, cmfb_loop 34.2 to 16.9 s, identical printed
    figures. The model bench at 3 moved t_wake_ns by 0.06 ns and keeps 30.
102. **Two runs of one layout give two resistance extractions.** Three extractions of one
    core.gds (the md5 of CI's) by `signoff sim signoff/core.toml core_quad` gave core_quad at typ
    1.119 (CI of commit e72704e), 1.374 and 0.979 deg; the CI run of commit a6e1c07 read 1.395. Magic's two flat .ext files differ only in
    the order of their lines (sorted, only the timestamp differs), but the resistance networks
    built from them differ: 36 unit tail-source nets have 8 pieces in one and 9 in the other, and
    one has an 829 ohm link between two tail-finger pieces. This is the spread of note 89: the
    core_quadrature verdict on the resistance extraction is not repeatable while the extraction is
    not (signoff/pending, a tool reason). Dropping the dummies from that deck (their terminals on
    separate vss pieces, found by the net name before "__") saved no CPU: KLU's factorisation is
    91% of the run, and core_ratio_db moved in its fifth digit. Not used.
103. **The header's soft start was a third slower at slow_hot than at slow_cold.** With a long NMOS
    pulling the header's gate down (Vgs = VDD), its current fell with mobility at 85 C: en to
    pgood 71 ns at slow_hot against 48 ns at slow_cold (scratch decks of decsw on 10 to 60 pF).
    Fix: a 9.4 kohm rppd behind a switch sets the pull-down current: 34.7 and 32.7 ns on 60 pF;
    on the routed decoder's 25.9 pF pgood comes 17.4 to 29.5 ns after en (CI run of commit
    a6e1c07).
104. **The clk pin was more than half of the power-down figure.** The first powerdown deck on the
    IP's top drove the routed decoder's first clock buffer and its 17.8 fF net from the clk pin:
    2.77 of 4.81 uA at fast_hot (about 21 fF at 1.32 V and 100 MHz; scratch run on the earlier
    routed decoder). Cause: the free-running clock reached the dead decoder's clock tree. Fix: the
    clock gated by en at the pin on the always-on side (xschem/decclk.sch, clk's NMOS at the foot
    of the NAND so that clk charges no node from vdd): asleep clk reaches one gate's input. 1.76
    uA remain (the gate's input and a 10 fF allowance for the pin's wire, which the top does not
    draw yet); the whole IP 3.82 uA (CI run of commit a6e1c07), against the 2.5 uA design target.
105. **Figures lost between runs of one deck.** ngspice keeps each transient's measures in that
    run's plot, so a `let` after a later run found nothing ("no such variable"; the row was not
    measured). Fix: the figures copied into a vector made before the first run.
106. **powerdown took 10 minutes a run on the IP's top.** Its 45 s before (the 2 ms transient of
    the chain) became 10.2 minutes with three level runs started awake and two 40 ns clocked runs
    of the whole chain at 10 ps steps (`signoff sim ... powerdown --corner fast_hot`). Fix: the level
    runs start asleep (they only rank the levels), the clock drives a copy of decclk while the
    top's clk pin sits at 0, one clocked period of 10 ns, steps of at most 200 ps between the
    edges: 2.6 minutes, 3.824 uA against 3.823 uA before.
107. **The supply straps broke TM2.bR.** The vss and vdd TopMetal2 straps right of the control
    buses, 10 um wide and 188 um long, stood 3 um apart; the kit's recommended rule asks 5 um beside
    a line wider than 5 um over a run of more than 50 um. signoff's drc did not report it: the kit's
    deck takes the rule as the separation of TopMetal2 from its own wide part, and KLayout gives no
    pair there when both lines are wide (the kit's run_drc.py, run by hand on that layout, reported
    none, and so did that separation in KLayout's Python module). A space check of the merged
    TopMetal2, kept where one edge lies on a line wider than 5 um, found the one pair at (273.5,
    106.5). Fix: the vdd strap moved 2 um right, 5 um clear (layout/core.tcl, SUPR); the same check
    finds none on the new layout, and signoff's drc and lvs of the core pass (the CI run of commit
    f235e3e).
108. **The decoder rail's capacitance and load were typical figures at every corner.**
    scripts/decoder_rail.py charged the routed block's cells to 1.20 V on the typical models at
    25 C and took its active current from OpenROAD on the typical Liberty, and the wake-up bench
    used those at all five corners. Fix: one rail file a corner (build/decoder/rail_CORNER.inc,
    which benches/run_deck.py picks by the run's corner): the cells charged to the corner's vdd on
    its MOS models and temperature, the switching and internal power from the Liberty of its
    process and supply, and the cells' leakage from the same SPICE runs. c_rail 24.98 pF at
    slow_cold to 26.89 pF at fast_hot, active current 0.338 to 0.449 mA (typ 25.93 pF and 0.381
    mA, about as before; the CI run of commit f235e3e). The wiring's half (5.28 pF) stays the
    flow's one extraction, and the slow and fast Liberty are at 125 C and -40 C only (README, Known
    issues).
109. **The rail's leakage was read from a transient's late current.** scripts/decoder_rail.py took
    each cell's leakage as its supply current 50 to 60 ns after the 20 ns ramp. A cell whose inputs
    sit high can still be settling then through subthreshold current: an xor2 at slow_cold drew
    1.3 nA at 50 ns, 52 pA at 1 us and 5.8 pA at rest (scratch decks). The block's leakage read
    0.50 uA at slow_cold and 1.05 uA at typ, against 0.41 uA on the typical Liberty (CI run of
    commit f235e3e). Fix: the leakage from an operating point of every cell with its supply up and
    inputs held (rail_leak), also in the charge's correction: 0.4 uA at typ, 21.4 uA at fast_hot;
    c_rail 25.01 to 26.92 pF, active current 0.338 to 0.448 mA (CI run of commit acea967).
