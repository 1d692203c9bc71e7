* core: the drawn core of correctedphaser (polyphase filter, two VGAs), hand-written SPICE.
.include vga.sp
* ports: rfin ioutp ioutn vcm i_sign i_mag[5:0] q_sign q_mag[5:0] en ibn_i ibn_q vdd vss (MSB first);
* vcm from bias (VCM replica), ibn_i and ibn_q the 50 uA bias currents of the two VGAs
.subckt core rfin ioutp ioutn vcm i_sign i_mag5 i_mag4 i_mag3 i_mag2 i_mag1 i_mag0
+ q_sign q_mag5 q_mag4 q_mag3 q_mag2 q_mag1 q_mag0 en ibn_i ibn_q vdd vss
* polyphase filter: the single-ended RF input into I on ip/in and Q on qp/qn, Q leading by 90 deg
xppf rfin ip in qp qn vcm vss ppf
* I-path VGA on the I outputs
xvi ip in ioutp ioutn i_sign i_mag5 i_mag4 i_mag3 i_mag2 i_mag1 i_mag0 en ibn_i vdd vss vga
* Q-path VGA on the Q outputs, same summing nodes (held by sumload, outside core): the VGAs scale I
* and Q by sign and six-bit magnitude and sum their output currents there
xvq qp qn ioutp ioutn q_sign q_mag5 q_mag4 q_mag3 q_mag2 q_mag1 q_mag0 en ibn_q vdd vss vga
.ends core
