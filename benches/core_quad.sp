* core_quad: quadrature of the drawn core's summing currents, I-only against Q-only.
.include ../spice/core.sp
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
* the bias cell, as in the chain (design review W5): 50 uA into ibias; its vcm and the ibn_i, ibn_q
* legs to the core, its other legs (sumload, d2s, sf in the chain) left open
iib 0 ibias dc 50u
xbias ibias en vcm ibn_i ibn_q ibn_l ibn_d ibn_s vdd vss bias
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
* the chain decks' operating-point order (benches/ac.sp): source stepping first, gmin stepping
* first below 0 C with gmin divided by 3 a step; an analysis whose operating point fails runs
* again with gmin stepping first, and a second failure prints no figure (the row then fails)
set op_gmin = 0
set gmin_factor = 10
if $temp < 0
  set op_gmin = 1
* 3, not 30: 252 Newton iterations a run where 30 took 269 at slow_cold, the same figures
* (Design failures, "The VCM loop tripled the ac bench's iterations at -40 C")
  set gmin_factor = 3
end
optran 0 $op_gmin 1 0 1u 0
option gminfactor=$gmin_factor
set op_ok = 1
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
  if $sim_status = 1
    echo "op retry: gmin stepping"
    optran 0 1 1 0 1u 0
    option gminfactor=10
    ac lin 41 2.8e9 3.2e9
    optran 0 $op_gmin 1 0 1u 0
    option gminfactor=$gmin_factor
    if $sim_status = 1
      echo "op retry failed"
      set op_ok = 0
    end
  end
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
if $op_ok = 1
  echo "core_quad_err_deg = $&core_quad_err_deg"
  echo "core_ratio_db = $&core_ratio_db"
end
.endc
.end
