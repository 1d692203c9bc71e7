* d2s: gain, common-mode rejection and DC operating point of the d2s inside the whole chain.
.include ../spice/phaser.sp

vsup vdd 0 dc {vdd}
iib 0 ibias dc 50u
ven en 0 dc {vdd}
* rfin terminated in 50 ohm with no source: the drive is a current into the summing nodes
rs rfin 0 50
rl rfout 0 50
* the whole chain: the real VGAs load the summing nodes, no stand-in sink or capacitor (V5)
xdut rfin rfout ibias en isg im5 im4 im3 im2 im1 im0 qsg qm5 qm4 qm3 qm2 qm1 qm0 vdd 0 phaser
.include pins.inc
* S-parameter ports: 1 Gohm current probes (1 nA at most of DC through each, against the summing
* nodes' milliamperes); the drives are formed from their Z matrix in the control section, so both
* come from one operating point. 1, 2 the summing nodes (the d2s input, so Adm includes its coupling
* capacitors), 3 the d2s output, 4 rfout beside its 50 ohm load
vpsp xdut.sp 0 dc 0 ac 1 portnum 1 z0 1e9
vpsn xdut.sn 0 dc 0 ac 1 portnum 2 z0 1e9
vpd2 xdut.d2o 0 dc 0 ac 1 portnum 3 z0 1e9
vpout rfout 0 dc 0 ac 1 portnum 4 z0 1e9

.include ../build/decoder/states.inc
.control
* Operating points by source stepping, since plain Newton from zero fails on the whole chain: it
* took 96 iterations an operating point where gmin stepping took 187 (Design failures,
* "Every operating point of the ac bench by gmin stepping")
* Source stepping first (no plain Newton, no gmin stepping, no transient operating point), except
* below 0 C, where source stepping failed for every state and gmin stepping goes first (Design
* failures, "Source stepping failed at -40 C"); an analysis whose operating point does not
* converge ($sim_status 1) runs again with gmin stepping before source stepping (Design failures,
* "Source stepping alone failed in one model sample")
set op_gmin = 0
set gmin_factor = 10
if $temp < 0
  set op_gmin = 1
* gmin divided by 3 a step: with the bias cell's VCM loop fewer iterations at -40 C than 30 or
* 10, the same figures (Design failures, "The VCM loop tripled the ac bench's iterations at -40 C")
  set gmin_factor = 3
end
optran 0 $op_gmin 1 0 1u 0
option gminfactor=$gmin_factor
option keepopinfo
let vv = @vsup[dc]
let cworst = 1000
let gworst = 1000
let sworst = 1000
let omax = -1000
let omin = 1000
let smax = -1000
let smin = 1000
* results kept in the const plot across the per-state plots (every one starts at -1)
let vin_cm_v = -1
let d2s_g_v = -1
let d2s_t1_v = -1
let d2s_t2_v = -1
let d2s_o1_v = -1
let d2s_out_v = -1
let sf_src_v = -1
let sf_gate_v = -1
* states from the decoder's table: phase 0, 8, 16, 24 and 40 (K = 0..4 in the names), each sign of
* each axis and both magnitudes at full scale; I-only and Q-only have phase 0's and phase 16's
* weights at trims 0, so they are not run twice
let n = 0
while n < 5
  if n = 0
    let sis = st_isign[0]
    let sim = st_imag[0]
    let sqs = st_qsign[0]
    let sqm = st_qmag[0]
  end
  if n = 1
    let sis = st_isign[8]
    let sim = st_imag[8]
    let sqs = st_qsign[8]
    let sqm = st_qmag[8]
  end
  if n = 2
    let sis = st_isign[16]
    let sim = st_imag[16]
    let sqs = st_qsign[16]
    let sqm = st_qmag[16]
  end
  if n = 3
    let sis = st_isign[24]
    let sim = st_imag[24]
    let sqs = st_qsign[24]
    let sqm = st_qmag[24]
  end
  if n = 4
    let sis = st_isign[40]
    let sim = st_imag[40]
    let sqs = st_qsign[40]
    let sqm = st_qmag[40]
  end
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
  * one S-parameter run of this state; keepopinfo leaves its operating point in the plot before it
  sp lin 9 2.8e9 3.2e9
  if $sim_status = 1
    echo "op retry: gmin stepping"
    optran 0 1 1 0 1u 0
    option gminfactor=10
    sp lin 9 2.8e9 3.2e9
    optran 0 $op_gmin 1 0 1u 0
    option gminfactor=$gmin_factor
    if $sim_status = 1
      echo "op retry failed"
    end
  end
  set spplot = $curplot
  setplot previous
  let od = v(xdut.d2o)
  let sd = (v(xdut.sp) - v(xdut.sn)) * 1e3
  * V4: the pair offsets under mismatch, flipped by the sign bits, move the summing node's DC
  * differential with the state; the d2s output's DC must not follow it
  echo "d2s_out_s$&n = $&od"
  echo "sum_dc_s$&n = $&sd"
  if od gt omax
    let omax = od
  end
  if od lt omin
    let omin = od
  end
  if sd gt smax
    let smax = sd
  end
  if sd lt smin
    let smin = sd
  end
  if n = 1
    let vin_cm_v = (v(xdut.sp) + v(xdut.sn)) / 2
    let d2s_g_v = (v(xdut.xd2s.gp) + v(xdut.xd2s.gn)) / 2
    let d2s_t1_v = v(xdut.xd2s.t1)
    let d2s_t2_v = v(xdut.xd2s.t2)
    let d2s_o1_v = v(xdut.xd2s.o1p)
    let d2s_out_v = v(xdut.d2o)
    let sf_src_v = v(xdut.xsf.src)
    let sf_gate_v = v(xdut.xsf.g)
  end
  destroy
  setplot $spplot
  * differential drive, i1 = -i2 = 0.5 mA
  let vsp = (z_1_1 - z_1_2) * 0.5e-3
  let vsn = (z_2_1 - z_2_2) * 0.5e-3
  let vd1 = vsp - vsn
  let vc1 = (vsp + vsn) / 2
  let o1 = (z_3_1 - z_3_2) * 0.5e-3
  let sfg = db((z_4_1 - z_4_2) / (z_3_1 - z_3_2))
  * common-mode drive, i1 = i2 = 1 mA
  let vsp = (z_1_1 + z_1_2) * 1e-3
  let vsn = (z_2_1 + z_2_2) * 1e-3
  let vd2 = vsp - vsn
  let vc2 = (vsp + vsn) / 2
  let o2 = (z_3_1 + z_3_2) * 1e-3
  * out = Adm vd + Acm vc solved exactly from both drives, so a residual differential part of the
  * common-mode drive is not counted as common mode
  let det = vd1 * vc2 - vd2 * vc1
  let adm = (o1 * vc2 - o2 * vc1) / det
  let acm = (vd1 * o2 - vd2 * o1) / det
  let cmrr = db(adm / acm)
  let gdm = db(adm)
  * point 5 of 9 is 3.0 GHz
  let c = vecmin(cmrr)
  let g = gdm[4]
  let s = sfg[4]
  echo "cmrr_s$&n = $&c"
  echo "gain_s$&n = $&g"
  if c lt cworst
    let cworst = c
  end
  if g lt gworst
    let gworst = g
  end
  if s lt sworst
    let sworst = s
  end
  destroy
  let n = n + 1
end
let cmrr_db = cworst
let gain_db = gworst
let sf_gain_db = sworst
let d2s_op_spread_mv = (omax - omin) * 1e3
let sum_dc_spread_mv = smax - smin
* worst over the states: cmrr_db (min over 2.8..3.2 GHz of 20 log10 |Adm/Acm|), gain_db and
* sf_gain_db (rfout over the sf input, 50 ohm load) at 3.0 GHz, the DC spreads; phase 8's nodes
echo "cmrr_db = $&cmrr_db"
echo "gain_db = $&gain_db"
echo "sf_gain_db = $&sf_gain_db"
echo "d2s_op_spread_mv = $&d2s_op_spread_mv"
echo "sum_dc_spread_mv = $&sum_dc_spread_mv"
echo "vin_cm_v = $&vin_cm_v"
echo "d2s_g_v = $&d2s_g_v"
echo "d2s_t1_v = $&d2s_t1_v"
echo "d2s_t2_v = $&d2s_t2_v"
echo "d2s_o1_v = $&d2s_o1_v"
echo "d2s_out_v = $&d2s_out_v"
echo "sf_src_v = $&sf_src_v"
echo "sf_gate_v = $&sf_gate_v"
.endc
.end
