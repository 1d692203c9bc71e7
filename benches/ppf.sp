* ppf: the polyphase filter loaded by the real VGA inputs, in five decoder states.
.include ../spice/core.sp
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
* biased through a real bias cell (IBIAS = 50 uA, en = vdd)
ibias vdd nbias 50u
xbias nbias en vcm ibn_i ibn_q ibn_l ibn_d ibn_s vdd vss bias
* unused bias legs into stand-in diodes near one Vgs above vss
vl ibn_l vdl 0
xdl vdl vdl vss vss sg13_lv_nmos w=16u l=0.5u ng=8
vd ibn_d vdd_ 0
xdd vdd_ vdd_ vss vss sg13_lv_nmos w=16u l=0.5u ng=8
vs ibn_s vds_ 0
xds vds_ vds_ vss vss sg13_lv_nmos w=16u l=0.5u ng=8
* single-ended drive from 50 ohm
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
* summing nodes held at vdd - 0.25 V by ideal sources
vop ioutp 0 {vdd-0.25}
von ioutn 0 {vdd-0.25}
* the core (2 x 63 vga_unit) is simulated as the flat extraction of its layout: a net inside a unit
* is probed as v(xdut.xvi_xu0_0_t), the core's own nets as v(xdut.ip)
xdut rfin ioutp ioutn vcm isg im5 im4 im3 im2 im1 im0 qsg qm5 qm4 qm3 qm2 qm1 qm0 en ibn_i ibn_q vdd vss core
.include pins.inc
.include ../build/decoder/states.inc
.save v(vcm) v(xdut.xvi_xu0_0_t) v(xdut.xvi_xu0_0_s) v(xdut.xvi_xu0_0_dp) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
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
let vv = @vdd[dc]
let qworst = -1
let rworst = -1
let loss_db = -1
* I-only and Q-only are run only where the decoder's table gives them other weights than phase 0 and
* phase 16 (at trims 0 it gives the same: 55, 0 and 0, 55); a state with the same weights is the same
* circuit, so its figures are phase 0's or phase 16's and it is not solved twice
let same_io = abs(io_isign - st_isign[0]) + abs(io_imag - st_imag[0]) + abs(io_qsign - st_qsign[0]) + abs(io_qmag - st_qmag[0])
let same_qo = abs(qo_isign - st_isign[16]) + abs(qo_imag - st_imag[16]) + abs(qo_qsign - st_qsign[16]) + abs(qo_qmag - st_qmag[16])
let n = 0
while n < 5
  * the five states: phase 0, phase 8, phase 16, I-only, Q-only (decoder's table); V1: an active and
  * a parked unit's pair must load the filter alike, so the worst over the states is judged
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
    let sis = io_isign
    let sim = io_imag
    let sqs = io_qsign
    let sqm = io_qmag
  end
  if n = 4
    let sis = qo_isign
    let sim = qo_imag
    let sqs = qo_qsign
    let sqm = qo_qmag
  end
  let dup = -1
  if n = 3
    if same_io = 0
      let dup = 0
    end
  end
  if n = 4
    if same_qo = 0
      let dup = 2
    end
  end
  if dup ge 0
    echo "state $&n has the weights of state $&dup: not solved again"
  else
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
    * keepopinfo: the AC run leaves its operating point in the plot before it (read at phase 8)
    ac lin 41 2.8e9 3.2e9
    if $sim_status = 1
      echo "op retry: gmin stepping"
      optran 0 1 1 0 1u 0
      option gminfactor=10
      ac lin 41 2.8e9 3.2e9
      optran 0 $op_gmin 1 0 1u 0
      option gminfactor=$gmin_factor
      if $sim_status = 1
        echo "op retry failed"
      end
    end
    set acplot = $curplot
    setplot previous
    if n = 1
      * phase 8's DC nodes of unit xu0_0 of the I VGA
      let vcm_v = v(vcm)
      let tail_v = v(xdut.xvi_xu0_0_t)
      let pairsrc_v = v(xdut.xvi_xu0_0_s)
      let pairdrain_v = v(xdut.xvi_xu0_0_dp)
      echo "vcm_v = $&vcm_v"
      echo "tail_v = $&tail_v"
      echo "pairsrc_v = $&pairsrc_v"
      echo "pairdrain_v = $&pairdrain_v"
    end
    destroy
    setplot $acplot
    let di = v(xdut.ip) - v(xdut.in)
    let dq = v(xdut.qp) - v(xdut.qn)
    let r = dq / di
    * angle of dQ/dI minus 90 deg, wrapped to (-180, 180]
    let e = 180/pi*ph(r) - 90
    let ew = e - 360*floor((e + 180)/360)
    let ew = ew + 360*(ew eq -180)
    let q = vecmax(abs(ew))
    let rr = vecmax(abs(db(r)))
    echo "quad_err_s$&n = $&q"
    echo "ratio_s$&n = $&rr"
    if q gt qworst
      let qworst = q
    end
    if rr gt rworst
      let rworst = rr
    end
    if n = 1
      * incident wave = half the source EMF (1 V ac): loss = 20 log10 |dI| / 0.5 at 3.0 GHz (point 21)
      let loss_db = db(di[20]) - db(0.5)
    end
    destroy
  end
  let n = n + 1
end
let quad_err_deg = qworst
let ratio_db = rworst
* worst over the five states
echo "quad_err_deg = $&quad_err_deg"
echo "ratio_db = $&ratio_db"
echo "loss_db = $&loss_db"
.endc
.end
