* wakeup: the whole chain waking up at phase 8, decoder RTL in d_cosim, 3.0 GHz carrier in.
.include ../spice/phaser.sp
.include ../spice/decoder_cosim.sp

vsup vdd 0 dc {vdd}
* clk: a 100 MHz sine between 0 and vdd, rising through vdd/2 (the decoder's input threshold) at
* 2 ns, 12 ns, ...: the decoder sees the same edges as from a pulse, and the analog solver gets no
* breakpoint at each edge (a breakpoint restarts the integration at first order, a one-step
* damping of the carrier every 5 ns; Design failures, "The wake-up transient's step")
vclk clk 0 sin({vdd/2} {vdd/2} 100meg 0 0 -72)
* rst_n released at 5 ns while en is low, so every output starts from its reset value (R5)
vrst rst_n 0 pwl(0 0 5n 0 5.05n {vdd})
* en and IBIAS rise together at 20 ns, two clock periods after rst_n is released
ven en 0 pwl(0 0 20n 0 20.05n {vdd})
iib 0 ibias pwl(0 0 20n 0 20.05n 50u)
* phase = 8 = 001000b; gain_trim = skew_trim = 0; mode = 00
vhi hi 0 dc {vdd}
xdec clk rst_n en 0 0 hi 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ isg im5 im4 im3 im2 im1 im0 qsg qm5 qm4 qm3 qm2 qm1 qm0 ena vdd 0 phaser_ctrl_dig
* carrier: 20 mV EMF amplitude from 50 ohm, well inside the chain's linear range
vs src 0 sin(0 20m 3g)
rs src rfin 50
rl rfout 0 50
xdut rfin rfout ibias ena isg im5 im4 im3 im2 im1 im0 qsg qm5 qm4 qm3 qm2 qm1 qm0 vdd 0 phaser

.control
save v(rfout) v(ena) v(en)
* Step and integration: 27.78 ps (12 points a carrier period, 24 in the post script's two-period
* window), trapezoidal, reltol 1e-3. 240 ns is what the 200 ns limit needs: en at 20 ns, then 200
* ns, then the post script's 20 ns settled window, in which any sample outside the band fails the
* run. At typ on the extracted core (scratch runs, Design failures, "The wake-up transient's step"):
* 16.67 ps with the pulse clock gave settle_ns 120.4 (the same at reltol 5e-4 and with the carrier
* at 90 deg); 27.78 ps with this clock gave 120.4 in 26,000 Newton iterations against 42,600.
* Earlier, on the schematic core: gear at reltol 1e-4 and the same step gave settle_ns 123.5 and
* wake_s21_db -1.495 in 17.2 min; trap at 1e-3 gave 123.9 and -1.424 in 9.1 min; gear at 1e-3 gave
* 127.7 and -2.005 (its numerical damping), which was not taken.
option method=trap reltol=1e-3
tran 27.7778p 240n 0 27.7778p
meas tran t_en when v(en)=0.5 rise=1
meas tran t_ena when v(ena)=0.5 rise=1
let en_to_ena_ns = (t_ena - t_en) * 1e9
echo "en_to_ena_ns = $&en_to_ena_ns"
linearize v(rfout)
* wake.txt: v(rfout) on a uniform grid; benches/wakeup_post.py demodulates it against the carrier and
* prints settle_ns, from en rising until gain stays within 0.5 dB and phase within 3 deg of the mean
* over the last 20 ns
wrdata wake.txt v(rfout)
.endc
.end
