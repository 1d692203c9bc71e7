* wakeup: the whole IP waking up at phase 8 with trims set, its decoder in d_cosim on the switched rail, 3.0 GHz carrier in.
.include ../spice/phaser.sp
.include ../spice/correctedphaser.sp
.include ../spice/decoder_cosim.sp
* c_rail and r_rail: the routed decoder's rail capacitance and active load at the run's corner
* ($CORNER, which benches/run_deck.py fills in), written from the routed block by scripts/decoder_rail.py
.include ../build/decoder/rail_$CORNER.inc

vsup vdd 0 dc {vdd}
* clk: a 100 MHz sine between 0 and vdd, rising through vdd/2 (the decoder's input threshold) at
* 2 ns, 12 ns, ...; decclk passes it on as clk_dec once en is high: the decoder sees the same edges
* as from a pulse, a gate delay later, and the analog solver gets no breakpoint at each edge (a
* breakpoint restarts the integration at first order, a one-step damping of the carrier every
* 5 ns; Design failures, "The wake-up transient's step")
vclk clk 0 sin({vdd/2} {vdd/2} 100meg 0 0 -72)
* the host's rst_n, high from 5 ns; the decoder's own reset (rst_dec) is held by the always-on side
* until the rail's power-good, and in sleep
vrst rst_n 0 pwl(0 0 5n 0 5.05n {vdd})
* en and IBIAS rise together at 20 ns; the decoder's rail is off before (every flop unknown, its
* outputs at mid-rail through the bridges)
ven en 0 pwl(0 0 20n 0 20.05n {vdd})
iib 0 ibias pwl(0 0 20n 0 20.05n 50u)
* phase = 8 = 001000b; gain_trim = +5 = 00101b; skew_trim = -3 = 11101b; mode = 00 (trims set,
* design review X3: the decoder forms them from the held codes at every power-up)
vhi hi 0 dc {vdd}
xdec clk_dec rst_dec en 0 0 hi 0 0 0 0 0 hi 0 hi hi hi hi 0 hi 0 0
+ isg_d im5_d im4_d im3_d im2_d im1_d im0_d qsg_d qm5_d qm4_d qm3_d qm2_d qm1_d qm0_d ena_d
+ vdd_dec 0 phaser_ctrl_dig
* the rail's load: the routed decoder's capacitance and its active current as a resistor (the
* behavioural decoder draws none); vrail reads the header's current
vrail vdd_dec rail 0
crail rail 0 {c_rail}
rrail rail 0 {r_rail}
* carrier: 20 mV EMF amplitude from 50 ohm, well inside the chain's linear range
vs src 0 sin(0 20m 3g)
rs src rfin 50
rl rfout 0 50
xdut rfin rfout ibias en rst_n clk rst_dec clk_dec vdd_dec ena_d isg_d im5_d im4_d im3_d im2_d
+ im1_d im0_d qsg_d qm5_d qm4_d qm3_d qm2_d qm1_d qm0_d vdd 0 correctedphaser

.control
save v(rfout) v(en) v(vdd_dec) v(rst_dec) v(xdut.ena) i(vrail)
* Step and integration: 27.78 ps (12 points a carrier period, 24 in the post script's two-period
* window), trapezoidal, reltol 1e-3. 240 ns is what the 200 ns limit needs: en at 20 ns, then 200
* ns, then the post script's 20 ns settled window, in which any sample outside the band fails the
* run (Design failures, "The wake-up transient's step").
option method=trap reltol=1e-3
tran 27.7778p 240n 0 27.7778p
meas tran t_en when v(en)=0.5 rise=1
* the rail to 90 % of vdd, the decoder's reset released (power-good), and the isolation's release
* (en_a as the chain sees it)
let vv = @vsup[dc]
let v90 = 0.9 * vv
let vhalf = 0.5 * vv
meas tran t_rail when v(vdd_dec)=$&v90 rise=1
meas tran t_rst when v(rst_dec)=$&vhalf rise=1
meas tran t_open when v(xdut.ena)=$&vhalf rise=1
meas tran rail_inrush max i(vrail) from=20n to=240n
meas tran rail_end find v(vdd_dec) at=239n
let en_to_rail_ns = (t_rail - t_en) * 1e9
let en_to_pgood_ns = (t_rst - t_en) * 1e9
let en_to_ena_ns = (t_open - t_en) * 1e9
let rail_inrush_ma = rail_inrush * 1e3
let rail_drop_mv = (vv - rail_end) * 1e3
echo "en_to_rail_ns = $&en_to_rail_ns"
echo "en_to_pgood_ns = $&en_to_pgood_ns"
echo "en_to_ena_ns = $&en_to_ena_ns"
echo "rail_inrush_ma = $&rail_inrush_ma"
echo "rail_drop_mv = $&rail_drop_mv"
linearize v(rfout)
* wake.txt: v(rfout) on a uniform grid; benches/wakeup_post.py demodulates it against the carrier and
* prints settle_ns, from en rising until gain stays within 0.5 dB and phase within 3 deg of the mean
* over the last 20 ns
wrdata wake.txt v(rfout)
.endc
.end
