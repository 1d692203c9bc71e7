* vga: one VGA of correctedphaser, hand-written SPICE.
.subckt vga inp inn outp outn sign mag5 mag4 mag3 mag2 mag1 mag0 en ibn vdd vss
* ports in the architecture's order (cells and ports, V2)
* vga_ctrl: the ibn diode, the en-gated sign-quad drivers and the magnitude complements
xctl sign mag5 mag4 mag3 mag2 mag1 mag0 en ibn qs qx magb5 magb4 magb3 magb2 magb1 magb0 vdd vss vga_ctrl
* 63 unit slices, 2^k of them on bit k, each its own instance with its own tail, pairs, cascodes and
* mismatch draw (never m: copies made with m share one draw). Only the gate lines (inp, inn), the
* control lines (qs, qx, mag<k>, magb<k>, ibn) and the summing rails (outp, outn) join units, as in
* the drawn array. Gain is linear in the code: |w| units of 50 uA steered to the signal pairs.
* bit 0: 1 unit
xu0_0 inp inn outp outn qs qx mag0 magb0 ibn vdd vss vga_unit
* bit 1: 2 units
xu1_0 inp inn outp outn qs qx mag1 magb1 ibn vdd vss vga_unit
xu1_1 inp inn outp outn qs qx mag1 magb1 ibn vdd vss vga_unit
* bit 2: 4 units
xu2_0 inp inn outp outn qs qx mag2 magb2 ibn vdd vss vga_unit
xu2_1 inp inn outp outn qs qx mag2 magb2 ibn vdd vss vga_unit
xu2_2 inp inn outp outn qs qx mag2 magb2 ibn vdd vss vga_unit
xu2_3 inp inn outp outn qs qx mag2 magb2 ibn vdd vss vga_unit
* bit 3: 8 units
xu3_0 inp inn outp outn qs qx mag3 magb3 ibn vdd vss vga_unit
xu3_1 inp inn outp outn qs qx mag3 magb3 ibn vdd vss vga_unit
xu3_2 inp inn outp outn qs qx mag3 magb3 ibn vdd vss vga_unit
xu3_3 inp inn outp outn qs qx mag3 magb3 ibn vdd vss vga_unit
xu3_4 inp inn outp outn qs qx mag3 magb3 ibn vdd vss vga_unit
xu3_5 inp inn outp outn qs qx mag3 magb3 ibn vdd vss vga_unit
xu3_6 inp inn outp outn qs qx mag3 magb3 ibn vdd vss vga_unit
xu3_7 inp inn outp outn qs qx mag3 magb3 ibn vdd vss vga_unit
* bit 4: 16 units
xu4_0 inp inn outp outn qs qx mag4 magb4 ibn vdd vss vga_unit
xu4_1 inp inn outp outn qs qx mag4 magb4 ibn vdd vss vga_unit
xu4_2 inp inn outp outn qs qx mag4 magb4 ibn vdd vss vga_unit
xu4_3 inp inn outp outn qs qx mag4 magb4 ibn vdd vss vga_unit
xu4_4 inp inn outp outn qs qx mag4 magb4 ibn vdd vss vga_unit
xu4_5 inp inn outp outn qs qx mag4 magb4 ibn vdd vss vga_unit
xu4_6 inp inn outp outn qs qx mag4 magb4 ibn vdd vss vga_unit
xu4_7 inp inn outp outn qs qx mag4 magb4 ibn vdd vss vga_unit
xu4_8 inp inn outp outn qs qx mag4 magb4 ibn vdd vss vga_unit
xu4_9 inp inn outp outn qs qx mag4 magb4 ibn vdd vss vga_unit
xu4_10 inp inn outp outn qs qx mag4 magb4 ibn vdd vss vga_unit
xu4_11 inp inn outp outn qs qx mag4 magb4 ibn vdd vss vga_unit
xu4_12 inp inn outp outn qs qx mag4 magb4 ibn vdd vss vga_unit
xu4_13 inp inn outp outn qs qx mag4 magb4 ibn vdd vss vga_unit
xu4_14 inp inn outp outn qs qx mag4 magb4 ibn vdd vss vga_unit
xu4_15 inp inn outp outn qs qx mag4 magb4 ibn vdd vss vga_unit
* bit 5: 32 units
xu5_0 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_1 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_2 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_3 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_4 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_5 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_6 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_7 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_8 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_9 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_10 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_11 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_12 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_13 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_14 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_15 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_16 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_17 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_18 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_19 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_20 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_21 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_22 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_23 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_24 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_25 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_26 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_27 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_28 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_29 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_30 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
xu5_31 inp inn outp outn qs qx mag5 magb5 ibn vdd vss vga_unit
.ends vga
