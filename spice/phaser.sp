* phaser: the top of correctedphaser, hand-written.
.include core.sp
* en is the decoder's registered en_a; every block, and the bias, turns off with en = 0
.subckt phaser rfin rfout ibias en i_sign i_mag5 i_mag4 i_mag3 i_mag2 i_mag1 i_mag0
+ q_sign q_mag5 q_mag4 q_mag3 q_mag2 q_mag1 q_mag0 vdd vss
* RFIN (50 ohm source) -> core (ppf + vga_i + vga_q, currents summed on sp/sn)
xcore rfin sp sn vcm i_sign i_mag5 i_mag4 i_mag3 i_mag2 i_mag1 i_mag0
+ q_sign q_mag5 q_mag4 q_mag3 q_mag2 q_mag1 q_mag0 en ibn_i ibn_q vdd vss core
* load and CMFB on the summing nodes sp/sn
xload sp sn en ibn_l vdd vss sumload
xd2s sp sn d2o en ibn_d vdd vss d2s
* to RFOUT (50 ohm load) through the sf's on-chip Cout
xsf d2o rfout en ibn_s vdd vss sf
* the bench's IBIAS in; 50 uA out into each block's ibn pin
xbias ibias en vcm ibn_i ibn_q ibn_l ibn_d ibn_s vdd vss bias
.ends phaser
