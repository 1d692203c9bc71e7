* core: the drawn core of correctedphaser, hand-written SPICE.
* The polyphase filter (ppf) splits the single-ended RF input into I (ip/in) and Q (qp/qn), Q leading
* by 90 deg; two binary-weighted VGAs (vga) scale I and Q by sign and six-bit magnitude and sum their
* output currents on ioutp/ioutn (the summing nodes, held by sumload outside core).
* vcm comes from bias (VCM replica); ibn_i and ibn_q are the 50 uA bias currents of the two VGAs.
* Ports: rfin ioutp ioutn vcm i_sign i_mag[5:0] q_sign q_mag[5:0] en ibn_i ibn_q vdd vss (MSB first).
.include vga.sp
.subckt core rfin ioutp ioutn vcm i_sign i_mag5 i_mag4 i_mag3 i_mag2 i_mag1 i_mag0
+ q_sign q_mag5 q_mag4 q_mag3 q_mag2 q_mag1 q_mag0 en ibn_i ibn_q vdd vss
* polyphase filter: I on ip/in, Q on qp/qn
xppf rfin ip in qp qn vcm vss ppf
* I-path VGA on the I outputs
xvi ip in ioutp ioutn i_sign i_mag5 i_mag4 i_mag3 i_mag2 i_mag1 i_mag0 en ibn_i vdd vss vga
* Q-path VGA on the Q outputs, same summing nodes
xvq qp qn ioutp ioutn q_sign q_mag5 q_mag4 q_mag3 q_mag2 q_mag1 q_mag0 en ibn_q vdd vss vga
.ends core
