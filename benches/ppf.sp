* ppf bench: the polyphase filter loaded by the real VGA inputs (core), single-ended 50 ohm drive
* Biased through a real bias cell (IBIAS = 50 uA, en = vdd); state phase 8 (i_mag = q_mag = 39, signs 0);
* summing nodes held at vdd - 0.25 V by ideal sources. AC 2.8 to 3.2 GHz.
* Prints quad_err_deg, ratio_db, loss_db (dI over the incident wave, half the source EMF, at 3.0 GHz)
* and the DC nodes vcm_v, tail_v (xvi t0), pairsrc_v (xvi s0), pairdrain_v (xvi dp0).
.include ../spice/core.sp
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
ibias vdd nbias 50u
xbias nbias en vcm ibn_i ibn_q ibn_l ibn_d ibn_s vdd vss bias
* unused bias legs into stand-in diodes near one Vgs above vss
vl ibn_l vdl 0
xdl vdl vdl vss vss sg13_lv_nmos w=16u l=0.5u ng=8
vd ibn_d vdd_ 0
xdd vdd_ vdd_ vss vss sg13_lv_nmos w=16u l=0.5u ng=8
vs ibn_s vds_ 0
xds vds_ vds_ vss vss sg13_lv_nmos w=16u l=0.5u ng=8
* phase 8: mag 39 = 100111b on both, signs 0
vh hi 0 {vdd}
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
vop ioutp 0 {vdd-0.25}
von ioutn 0 {vdd-0.25}
xdut rfin ioutp ioutn vcm vss hi 0 0 hi hi hi vss hi 0 0 hi hi hi en ibn_i ibn_q vdd vss core
.save v(vcm) v(xdut.xvi.t0) v(xdut.xvi.s0) v(xdut.xvi.dp0) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
.control
op
let vcm_v = v(vcm)
let tail_v = v(xdut.xvi.t0)
let pairsrc_v = v(xdut.xvi.s0)
let pairdrain_v = v(xdut.xvi.dp0)
echo "vcm_v = $&vcm_v"
echo "tail_v = $&tail_v"
echo "pairsrc_v = $&pairsrc_v"
echo "pairdrain_v = $&pairdrain_v"
ac lin 41 2.8e9 3.2e9
let di = v(xdut.ip) - v(xdut.in)
let dq = v(xdut.qp) - v(xdut.qn)
let r = dq / di
* angle of dQ/dI minus 90 deg, wrapped to (-180, 180]
let e = 180/pi*ph(r) - 90
let ew = e - 360*floor((e + 180)/360)
let ew = ew + 360*(ew eq -180)
let quad_err_deg = vecmax(abs(ew))
let ratio_db = vecmax(abs(db(r)))
* incident wave = half the source EMF (1 V ac): loss = 20 log10 |dI| / 0.5 at 3.0 GHz (point 21)
let loss_db = db(di[20]) - db(0.5)
echo "quad_err_deg = $&quad_err_deg"
echo "ratio_db = $&ratio_db"
echo "loss_db = $&loss_db"
.endc
.end
