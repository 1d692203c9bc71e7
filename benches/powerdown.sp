* powerdown: supply current with en low and the bench bias current off, from a long transient.
.include ../spice/phaser.sp
.include ../build/decoder/states.inc
.include pins.inc

vsup vdd 0 dc {vdd}
* enabled until 50 ns, then en and IBIAS fall together; the decoder's own sleep current is not
* counted here (the powerdown_decoder bench)
iib 0 ibias pwl(0 50u 50n 50u 51n 0)
ven en 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
rs rfin 0 50
rl rfout 0 50
xdut rfin rfout ibias en isg im5 im4 im3 im2 im1 im0 qsg qm5 qm4 qm3 qm2 qm1 qm0 vdd 0 phaser

.control
let vv = @vsup[dc]
* phase 8 from the decoder's table; its gated clock holds the magnitudes while en_a is 0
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
save i(vsup) v(xdut.xsf.src) v(xdut.xsf.sfo) v(xdut.xd2s.t2) v(xdut.xload.tail)
* V6: nodes with no DC path in power-down (the sf's source behind its 5.4 pF Cout, the tails
* between off devices) drift on leakage; the slowest, the sf's source, settles about 25 us after en
* falls at fast_hot. So 2 ms, with a coarse step after the en edge (at most 20 us: once en has
* fallen the current is a sum of leakages with no fast dynamics).
tran 1u 2m 0 20u
* the window: the last quarter, 1.5 to 2 ms; ia and ib its first and last tenth
meas tran idd_avg avg i(vsup) from=1.5m to=2m
meas tran ia avg i(vsup) from=1.5m to=1.55m
meas tran ib avg i(vsup) from=1.95m to=2m
meas tran src_a find v(xdut.xsf.src) at=1.5m
meas tran src_b find v(xdut.xsf.src) at=2m
meas tran t2_a find v(xdut.xd2s.t2) at=1.5m
meas tran t2_b find v(xdut.xd2s.t2) at=2m
meas tran lt_a find v(xdut.xload.tail) at=1.5m
meas tran lt_b find v(xdut.xload.tail) at=2m
meas tran sf_a find v(xdut.xsf.sfo) at=1.5m
meas tran sf_b find v(xdut.xsf.sfo) at=2m
let idd_ua = -idd_avg * 1e6
let idd_dv_pct = 100 * (ib - ia) / idd_avg
let slow_node_v = src_b
let slow_node_dv_mv = (src_b - src_a) * 1e3
let dv_d2s_t2_mv = (t2_b - t2_a) * 1e3
let dv_load_tail_mv = (lt_b - lt_a) * 1e3
let dv_sf_foot_mv = (sf_b - sf_a) * 1e3
* slow_node_*: the sf's source node; no node inside core is probed, so that the deck runs on the
* extracted core too
echo "idd_ua = $&idd_ua"
echo "idd_dv_pct = $&idd_dv_pct"
echo "slow_node_v = $&slow_node_v"
echo "slow_node_dv_mv = $&slow_node_dv_mv"
echo "dv_d2s_t2_mv = $&dv_d2s_t2_mv"
echo "dv_load_tail_mv = $&dv_load_tail_mv"
echo "dv_sf_foot_mv = $&dv_sf_foot_mv"
.endc
.end
