* phaser: the top of correctedphaser, hand-written.
* RFIN (50 ohm source) -> core (ppf + vga_i + vga_q, currents summed on sp/sn) -> sumload (load and
* CMFB on sp/sn) -> d2s -> sf -> RFOUT (50 ohm load through the sf's on-chip Cout).
* en is the decoder's registered en_a; every block, and the bias, turns off with en = 0.
* Bias: the bench's IBIAS into xbias, which sources 50 uA into each block's ibn pin.
.include core.sp
.subckt phaser rfin rfout ibias en i_sign i_mag5 i_mag4 i_mag3 i_mag2 i_mag1 i_mag0
+ q_sign q_mag5 q_mag4 q_mag3 q_mag2 q_mag1 q_mag0 vdd vss
xcore rfin sp sn vcm i_sign i_mag5 i_mag4 i_mag3 i_mag2 i_mag1 i_mag0
+ q_sign q_mag5 q_mag4 q_mag3 q_mag2 q_mag1 q_mag0 en ibn_i ibn_q vdd vss core
xload sp sn en ibn_l vdd vss sumload
xd2s sp sn d2o en ibn_d vdd vss d2s
xsf d2o rfout en ibn_s vdd vss sf
xbias ibias en vcm ibn_i ibn_q ibn_l ibn_d ibn_s vdd vss bias
.ends phaser
