* core_quad: quadrature of the drawn core's summing currents, I-only against Q-only.
.include ../spice/core.sp
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
* no bias cell here: vcm ideal at about its typical output (the ppf bench's vcm_v at typ) at every
* corner, and ibn_i, ibn_q 50 uA each, as its mirror legs give
vvcm vcm 0 0.899
ibi vdd ibn_i 50u
ibq vdd ibn_q 50u
* single-ended 50 ohm drive at rfin
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
* summing nodes held at vdd - 0.25 V, and the current taken through them
vop ioutp 0 dc {vdd-0.25} ac 0
von ioutn 0 dc {vdd-0.25} ac 0
xdut rfin ioutp ioutn vcm isg im5 im4 im3 im2 im1 im0 qsg qm5 qm4 qm3 qm2 qm1 qm0 en ibn_i ibn_q vdd vss core
.include pins.inc
.include ../build/decoder/states.inc
.control
let vv = @vdd[dc]
let n = 0
while n < 2
  if n = 0
    let sis = io_isign
    let sim = io_imag
    let sqs = io_qsign
    let sqm = io_qmag
  else
    let sis = qo_isign
    let sim = qo_imag
    let sqs = qo_qsign
    let sqm = qo_qmag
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
  ac lin 41 2.8e9 3.2e9
  if n = 0
    let isum = i(vop) - i(von)
    set pi_only = $curplot
  else
    let isum = i(vop) - i(von)
  end
  let n = n + 1
end
let r = isum / {$pi_only}.isum
let e = 180/pi*ph(r) - 90
let ew = e - 360*floor((e + 180)/360)
let ew = ew + 360*(ew eq -180)
* worst |angle(I_Q / I_I) - 90 deg| over the band, wrapped to (-180, 180], and worst |20 log10 |I_Q / I_I||
let core_quad_err_deg = vecmax(abs(ew))
let core_ratio_db = vecmax(abs(db(r)))
echo "core_quad_err_deg = $&core_quad_err_deg"
echo "core_ratio_db = $&core_ratio_db"
* summing-node capacitance, I-only state: the source's AC off, 1 V AC on the source that holds ioutp
* (then ioutn), the other node held; C = |Im(I)| / (2 pi f) at 3.0 GHz, devices and wiring (design
* target 0.5 pF a side)
let x = io_isign * vv
alter visg dc = $&x
let x = io_qsign * vv
alter vqsg dc = $&x
let k = 0
while k < 6
  let x = (floor(io_imag / 2^k) - 2 * floor(io_imag / 2^(k + 1))) * vv
  alter vim$&k dc = $&x
  let x = (floor(io_qmag / 2^k) - 2 * floor(io_qmag / 2^(k + 1))) * vv
  alter vqm$&k dc = $&x
  let k = k + 1
end
alter @vsrc[acmag] = 0
alter @vop[acmag] = 1
ac lin 1 3e9 3e9
let c_ioutp_ff = -1
let c_ioutp_ff = abs(imag(i(vop))) / (2 * pi * 3e9) * 1e15
echo "c_ioutp_ff = $&c_ioutp_ff"
alter @vop[acmag] = 0
alter @von[acmag] = 1
ac lin 1 3e9 3e9
let c_ioutn_ff = -1
let c_ioutn_ff = abs(imag(i(von))) / (2 * pi * 3e9) * 1e15
echo "c_ioutn_ff = $&c_ioutn_ff"
.endc
.end
