* powerdown: the whole IP asleep (chain, decoder's header, isolation, clk pin), from transients.
.include ../spice/correctedphaser.sp

* lvl: the dead decoder's outputs (every *_d pin, ena_d included) as a fraction of vdd; tclk: the
* clk pin's first edge (past every run's end until the clk run sets it); awake: 1 for the long run,
* which starts enabled, 0 for the level and clk runs, which start asleep
.param lvl=0 tclk=1 awake=1
vsup vdd 0 dc {vdd}
* enabled until 50 ns, then en and IBIAS fall together (the rail is up while enabled)
iib 0 ibias pwl(0 {awake * 50u} 50n {awake * 50u} 51n 0)
ven en 0 pwl(0 {awake * vdd} 50n {awake * vdd} 50.1n 0)
vrst rst_n 0 dc {vdd}
* the decoder's rail at vdd while enabled, then held at 0 V from 65 ns: the header's worst case in
* sleep (its full vdd across it); i(vdec) is the header's off-current
vdec vdd_dec 0 pwl(0 {awake * vdd} 55n {awake * vdd} 65n 0)
* the dead decoder's outputs, all at one level
vdl dl 0 dc {lvl * vdd}
rs rfin 0 50
rl rfout 0 50
xdut rfin rfout ibias en rst_n clk rst_dec clk_dec vdd_dec dl dl dl dl dl dl dl dl dl dl dl dl
+ dl dl dl vdd 0 correctedphaser
* a copy of the isolation on a supply of its own, inputs as the top's asleep (pgood low, as the
* top's is: pgood_sleep_v), outputs open: its current is the isolation's part at each level
viso vddi 0 dc {vdd}
xisoc en 0 rst_n dl dl dl dl dl dl dl dl dl dl dl dl dl dl dl ci_rst ci_ena ci_isg ci_im5 ci_im4
+ ci_im3 ci_im2 ci_im1 ci_im0 ci_qsg ci_qm5 ci_qm4 ci_qm3 ci_qm2 ci_qm1 ci_qm0 vddi 0 deciso

* The clk pin at 100 MHz. Asleep it reaches decclk's input alone (clk_dec holds the dead decoder's
* clock tree at 0), so a copy of decclk as the top's (en low) on a supply of its own takes the
* clock, and the top's own clk pin is held at 0: a clocked run then needs no more than one period
* at a clock's steps. ccpin: an allowance of 10 fF for the pin's wire to decclk, which the top's
* layout does not draw yet (about 50 um of Metal2)
vclk0 clk 0 dc 0
vclk clkc 0 pulse(0 {vdd} {tclk} 50p 50p 4.95n 10n)
ccpin clkc 0 10f
vddk vddk 0 dc {vdd}
xclkc clkc 0 clkc_dec vddk 0 decclk

.control
let vv = @vsup[dc]
save i(vsup) i(vdec) i(vdl) i(vclk) i(vddk) i(viso) v(xdut.pgood) v(xdut.ena) v(rst_dec)
+ v(xdut.xchain.xsf.src) v(xdut.xchain.xsf.sfo) v(xdut.xchain.xd2s.t2) v(xdut.xchain.xload.tail)
* 1. Asleep at each dead level (0, VDD/2, VDD): 200 us transients asleep from the start, the last
* 50 us averaged (the chain's slowest node, the sf's source, settles about 25 us after en falls at
* fast_hot, V6); they only rank the levels, so they skip the chain's turn-off (run 2 has it)
let lv = vector(3) / 2
let itop = vector(3)
let ihdr = vector(3)
let ipin = vector(3)
let iiso = vector(3)
* the long run's and the clk run's figures, kept here across the runs' plots
let res = vector(16)
alterparam awake = 0
let k = 0
while k < 3
  let x = lv[k]
  alterparam lvl = $&x
  reset
  tran 1u 200u 0 20u
  meas tran i_s avg i(vsup) from=150u to=200u
  meas tran i_h avg i(vdec) from=150u to=200u
  meas tran i_p avg i(vdl) from=150u to=200u
  meas tran i_i avg i(viso) from=150u to=200u
  meas tran pg_s find v(xdut.pgood) at=200u
  meas tran en_s find v(xdut.ena) at=200u
  let itop[k] = -i_s
  let ihdr[k] = i_h
  let ipin[k] = i_p
  let iiso[k] = -i_i
  let k = k + 1
end
let lvl_worst = 0
if itop[1] gt itop[lvl_worst]
  let lvl_worst = 1
end
if itop[2] gt itop[lvl_worst]
  let lvl_worst = 2
end
let res[12] = lv[lvl_worst]
let res[13] = lvl_worst
* 2. The 2 ms transient at the worst level: the figure, and the drift of the floating nodes (V6);
* coarse step after the en edge (at most 20 us: once en has fallen the current is a sum of leakages)
let x = lv[lvl_worst]
alterparam lvl = $&x
alterparam awake = 1
reset
tran 1u 2m 0 20u
* the window: the last quarter, 1.5 to 2 ms; ia and ib its first and last tenth
meas tran idd_avg avg i(vsup) from=1.5m to=2m
meas tran ia avg i(vsup) from=1.5m to=1.55m
meas tran ib avg i(vsup) from=1.95m to=2m
meas tran ihdr_avg avg i(vdec) from=1.5m to=2m
meas tran pgood_end find v(xdut.pgood) at=2m
meas tran ena_end find v(xdut.ena) at=2m
meas tran rstdec_end find v(rst_dec) at=2m
meas tran src_a find v(xdut.xchain.xsf.src) at=1.5m
meas tran src_b find v(xdut.xchain.xsf.src) at=2m
meas tran t2_a find v(xdut.xchain.xd2s.t2) at=1.5m
meas tran t2_b find v(xdut.xchain.xd2s.t2) at=2m
meas tran lt_a find v(xdut.xchain.xload.tail) at=1.5m
meas tran lt_b find v(xdut.xchain.xload.tail) at=2m
meas tran sf_a find v(xdut.xchain.xsf.sfo) at=1.5m
meas tran sf_b find v(xdut.xchain.xsf.sfo) at=2m
let res[0] = -idd_avg
let res[1] = ihdr_avg
let res[2] = 100 * (ib - ia) / idd_avg
let res[3] = src_b
let res[4] = (src_b - src_a) * 1e3
let res[5] = (t2_b - t2_a) * 1e3
let res[6] = (lt_b - lt_a) * 1e3
let res[7] = (sf_b - sf_a) * 1e3
let res[8] = pgood_end
let res[9] = ena_end
let res[10] = rstdec_end
* 3. The clk pin at 100 MHz from 5 ns, asleep from the start: over the period from 10 to 20 ns
* (one rising edge, at 15 ns) the charge that its driver takes from the supply, and the copy's
* vdd current against the same before the first edge (1 to 4 ns): decclk's share, the clock's
* coupling into the gate (starting awake, as run 2, costs minutes at a clock's steps); steps of at
* most 200 ps between the edges, which the source's breakpoints resolve
alterparam awake = 0
alterparam tclk = 5n
reset
tran 10p 20n 0 200p
let iclk = -i(vclk) * (i(vclk) lt 0)
meas tran iclk_avg avg iclk from=10n to=20n
meas tran ivk_clk avg i(vddk) from=10n to=20n
meas tran ivk_still avg i(vddk) from=1n to=4n
let res[11] = iclk_avg
let res[14] = ivk_still
let res[15] = ivk_clk
* figures: the IP's vdd current asleep at the worst level (chain, header, isolation), plus the clk
* pin's charge and the clock's share of the IP's own vdd current; the parts at each level from the
* short runs
let idd_ip_ua = res[0] * 1e6
let idd_clk_ua = res[11] * 1e6
let idd_clk_vdd_ua = (res[14] - res[15]) * 1e6
let idd_ua = idd_ip_ua + idd_clk_ua + idd_clk_vdd_ua * (idd_clk_vdd_ua gt 0)
let idd_header_ua = res[1] * 1e6
let idd_lvl0_ua = itop[0] * 1e6
let idd_lvlhalf_ua = itop[1] * 1e6
let idd_lvl1_ua = itop[2] * 1e6
* the isolation at each level (its copy); the chain: the rest of the IP's vdd at the worst level,
* less the header and the isolation there (it holds decsw's gate driver and power-good too, 8 nA at
* fast_hot in a scratch deck of decsw)
let idd_iso_lvl0_ua = iiso[0] * 1e6
let idd_iso_lvlhalf_ua = iiso[1] * 1e6
let idd_iso_lvl1_ua = iiso[2] * 1e6
let w = res[13]
let idd_chain_ua = idd_ip_ua - idd_header_ua - iiso[w] * 1e6
let dead_pin_ua = vecmax(abs(ipin)) * 1e6
let worst_level = res[12]
let idd_dv_pct = res[2]
let slow_node_v = res[3]
let slow_node_dv_mv = res[4]
let dv_d2s_t2_mv = res[5]
let dv_load_tail_mv = res[6]
let dv_sf_foot_mv = res[7]
let pgood_sleep_v = res[8]
let ena_sleep_v = res[9]
let rst_dec_sleep_v = res[10]
echo "idd_ua = $&idd_ua"
echo "idd_ip_ua = $&idd_ip_ua"
echo "idd_clk_ua = $&idd_clk_ua"
echo "idd_clk_vdd_ua = $&idd_clk_vdd_ua"
echo "idd_header_ua = $&idd_header_ua"
echo "idd_lvl0_ua = $&idd_lvl0_ua"
echo "idd_lvlhalf_ua = $&idd_lvlhalf_ua"
echo "idd_lvl1_ua = $&idd_lvl1_ua"
echo "idd_chain_ua = $&idd_chain_ua"
echo "idd_iso_lvl0_ua = $&idd_iso_lvl0_ua"
echo "idd_iso_lvlhalf_ua = $&idd_iso_lvlhalf_ua"
echo "idd_iso_lvl1_ua = $&idd_iso_lvl1_ua"
echo "dead_pin_ua = $&dead_pin_ua"
echo "worst_level = $&worst_level"
echo "pgood_sleep_v = $&pgood_sleep_v"
echo "ena_sleep_v = $&ena_sleep_v"
echo "rst_dec_sleep_v = $&rst_dec_sleep_v"
echo "idd_dv_pct = $&idd_dv_pct"
echo "slow_node_v = $&slow_node_v"
echo "slow_node_dv_mv = $&slow_node_dv_mv"
echo "dv_d2s_t2_mv = $&dv_d2s_t2_mv"
echo "dv_load_tail_mv = $&dv_load_tail_mv"
echo "dv_sf_foot_mv = $&dv_sf_foot_mv"
.endc
.end
