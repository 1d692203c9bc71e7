* powerdown_decoder: powerdown with the routed decoder on transistors on the same supply.
.include ../spice/phaser.sp
.include ../build/decoder/states.inc
* the routed phaser_ctrl as transistors with each net's extracted capacitance (scripts/gl_to_spice.py)
.include ../build/decoder/phaser_ctrl_gl.sp
.include pins.inc

vsup vdd 0 dc {vdd}
* enabled until 50 ns, then en and IBIAS fall together
iib 0 ibias pwl(0 50u 50n 50u 51n 0)
ven en 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
rs rfin 0 50
rl rfout 0 50
xdut rfin rfout ibias en isg im5 im4 im3 im2 im1 im0 qsg qm5 qm4 qm3 qm2 qm1 qm0 vdd 0 phaser

* the routed decoder on the same supply, through the ammeter vdec (V8): vdec holds the decoder's
* supply at 0 V at the operating point, which the routed decoder cannot solve in useful time, and
* lets it rise from 10 to 20 ns, so that it powers up in the transient; 0 V from 20 ns on
vdec vdd vdd_dec pwl(0 {vdd} 10n {vdd} 20n 0)
* rst_n low for 40 ns: every flop to its reset state after power-up
vrst rst_n 0 pwl(0 0 40n 0 40.1n {vdd})
* clk stopped until 1.9998 ms, then 100 MHz: 2 ms of clock would be 4e5 edges, and with en low the
* decoder's state is the same either way (the synchronisers release the reset on the first two
* edges, the gate latch stays shut)
vclk clk 0 pulse(0 {vdd} 1.9998m 50p 50p 4.95n 10n)
vdph3 dph3 0 dc {vdd}
* ports: clk rst_n en phase[5:0] gain_trim[4:0] skew_trim[4:0] mode[1:0] i_sign i_mag[5:0] q_sign
* q_mag[5:0] en_a vdd vss; phase = 8 (001000), trims 0, mode 00; en is the chain's en; the outputs
* stay on their own nodes (the chain's pins keep pins.inc's sources)
xdec clk rst_n en 0 0 dph3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dec_isg dec_im5 dec_im4 dec_im3 dec_im2
+ dec_im1 dec_im0 dec_qsg dec_qm5 dec_qm4 dec_qm3 dec_qm2 dec_qm1 dec_qm0 dec_ena vdd_dec 0
+ phaser_ctrl_gl

.control
let vv = @vsup[dc]
* phase 8 from the decoder's table
let sis = st_isign[8]
let sim = st_imag[8]
let sqs = st_qsign[8]
let sqm = st_qmag[8]
let x = sis * vv
alter visg dc = $&x
let x = sqs * vv
alter vqsg dc = $&x
let k = 0
while k < 6
  let x = (floor(sim / 2^k) - 2 * floor(sim / 2^(k + 1))) * vv
  alter vim$&k dc = $&x
  let x = (floor(sqm / 2^k) - 2 * floor(sqm / 2^(k + 1))) * vv
  alter vqm$&k dc = $&x
  let k = k + 1
end
save i(vsup) i(vdec) i(vclk) v(xdut.xsf.src) v(xdut.xsf.sfo) v(xdut.xd2s.t2) v(xdut.xload.tail)
* V6: the floating nodes drift on leakage long after en falls (the sf's source settles about 25 us
* after en falls at fast_hot), so 2 ms; coarse step after the en edge: at most 20 us (the clock's
* edges set their own steps at the end)
tran 1u 2m 0 20u
* analog part: the supply less the decoder's branch
let ian = -i(vsup) - i(vdec)
* the clk pin's charge on rising edges, drawn by the chip's clock driver from the same supply
let iclk = -i(vclk) * (i(vclk) lt 0)
* analog window: the last quarter, 1.5 to 2 ms; ia and ib its first and last tenth
meas tran ian_avg avg ian from=1.5m to=2m
meas tran ia avg ian from=1.5m to=1.55m
meas tran ib avg ian from=1.95m to=2m
* the decoder with clk running: the last ten whole clock cycles, after the first edges; with clk
* stopped: 1.5 to 1.9998 ms, for reference
meas tran idec_run avg i(vdec) from=1.9999m to=2m
meas tran iclk_run avg iclk from=1.9999m to=2m
meas tran idec_stop avg i(vdec) from=1.5m to=1.9998m
meas tran src_a find v(xdut.xsf.src) at=1.5m
meas tran src_b find v(xdut.xsf.src) at=2m
meas tran t2_a find v(xdut.xd2s.t2) at=1.5m
meas tran t2_b find v(xdut.xd2s.t2) at=2m
meas tran lt_a find v(xdut.xload.tail) at=1.5m
meas tran lt_b find v(xdut.xload.tail) at=2m
meas tran sf_a find v(xdut.xsf.sfo) at=1.5m
meas tran sf_b find v(xdut.xsf.sfo) at=2m
let idd_analog_ua = ian_avg * 1e6
let idd_clk_pin_ua = iclk_run * 1e6
let idd_decoder_ua = (idec_run + iclk_run) * 1e6
let idd_decoder_stopped_ua = idec_stop * 1e6
let idd_ua = idd_analog_ua + idd_decoder_ua
let idd_dv_pct = 100 * (ib - ia) / ian_avg
let slow_node_v = src_b
let slow_node_dv_mv = (src_b - src_a) * 1e3
let dv_d2s_t2_mv = (t2_b - t2_a) * 1e3
let dv_load_tail_mv = (lt_b - lt_a) * 1e3
let dv_sf_foot_mv = (sf_b - sf_a) * 1e3
* slow_node_*: the sf's source node; no node inside core is probed, so that the deck runs on the
* extracted core too
echo "idd_ua = $&idd_ua"
echo "idd_analog_ua = $&idd_analog_ua"
echo "idd_decoder_ua = $&idd_decoder_ua"
echo "idd_decoder_stopped_ua = $&idd_decoder_stopped_ua"
echo "idd_clk_pin_ua = $&idd_clk_pin_ua"
echo "idd_dv_pct = $&idd_dv_pct"
echo "slow_node_v = $&slow_node_v"
echo "slow_node_dv_mv = $&slow_node_dv_mv"
echo "dv_d2s_t2_mv = $&dv_d2s_t2_mv"
echo "dv_load_tail_mv = $&dv_load_tail_mv"
echo "dv_sf_foot_mv = $&dv_sf_foot_mv"
.endc
.end
