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

This is the first cut: every block is transistors at schematic level and the whole chain does its
job; the core's layout, the real-number model, the trim, the decoder's flow and the planted faults
are not built yet, and signoff/pending lists them with every figure not met yet.

## Block diagram

```
        Cin   two-stage RC polyphase (ppf)     vga (I)                sumload          d2s        sf    Cout
RFIN --||--+-- in0 -[R1,C1]-[R2,C2]- ip, in --> 6 binary slices  --+--> RL, PMOS loads --> D2S --> SF --||-- RFOUT
 50 ohm    Rb  in1..in3 on VCM        qp, qn --> 6 binary slices  --+    CMFB amplifier    gain                50 ohm
           |                                     vga (Q)      summing nodes (currents added)
          VCM <---------------------------------- bias: IBIAS (bench) -> one mirror leg a block, VCM replica

decoder phaser_ctrl (rtl/phaser_ctrl.sv): clk rst_n en phase[5:0] gain_trim[4:0] skew_trim[4:0] mode[1:0]
    -> registered i_sign i_mag[5:0] q_sign q_mag[5:0] en_a (sign = 1 means negative)
```

| cell | kind | file |
|---|---|---|
| ppf, vga, bias | leaf cells, xschem (written by scripts/schgen) | xschem/ |
| sumload, d2s, sf | leaf cells, xschem | xschem/ |
| core (ppf + two vga), phaser (the top) | hand-written SPICE | spice/ |
| phaser_ctrl | synthesisable SystemVerilog, tables from scripts/gen_decoder_tables.py | rtl/ |

There is no self-biased block: all bias comes from the IBIAS pin, so there is no start-up row.

## Results

Each figure below is a figure of the named run; the limits are the specification's (rows of
signoff/correctedphaser.limits.toml, locked) and the project's own rows (signoff/correctedphaser.toml).
"over the corners run" spans typ, slow_cold, slow_hot and fast_hot where the row holds every corner.
All figures are on the schematic netlists: no layout is extracted yet.

<!-- results begin -->
<!-- results end -->

## Set-up

Tools it needs, as installed on this machine kind: `signoff` (the project's sign-off), ngspice 45
with the kit's OSDI models, xschem, Icarus Verilog 13, Python 3 with NumPy, GNU make, and the
ihp-sg13g2 kit under $PDK_ROOT. `signoff run` prints a verdict as its last line; only
SIGNOFF PASS is signed off (SIGNOFF OPEN means that all that failed is on signoff/pending).

    make sweep    # the main job: the 64-state AC table at typical, with its rms errors
    make test     # what CI runs: build from source, signoff run on each configuration, the pending list

`make` alone builds the leaf-cell netlists (build/xschem) and the decoder's state table
(build/decoder/states.inc, made by running the RTL in Icarus), which the benches use.

## Where things are

```
xschem/   leaf cells (.sch, .sym)       spice/    core, phaser, the decoder's d_cosim wrapper
benches/  ngspice decks, post scripts   rtl/      phaser_ctrl.sv and its generated tables
tb/       Icarus benches of the decoder scripts/  generators (tables, schematics, README table)
signoff/  configuration, limits, pending          docs/ failures, review table
tests/    cases/ (written here), fixtures/, faults/
```

docs/review.md maps each finding of the design review to its test or run; docs/failures.md keeps
each design failure met, with its cause and fix.
