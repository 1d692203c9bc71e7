* leak: in I-only mode, how far the rest of the output lies below the I path at 3.0 GHz.
.include ../spice/phaser.sp
.include ../build/decoder/states.inc
.include pins.inc

vsup vdd 0 dc {vdd}
iib 0 ibias dc 50u
ven en 0 dc {vdd}
vs src 0 dc 0 ac 1
rs src rfin 50
rl rfout 0 50
xdut rfin rfout ibias en isg im5 im4 im3 im2 im1 im0 qsg qm5 qm4 qm3 qm2 qm1 qm0 vdd 0 phaser

.control
* noopiter: plain Newton from zero fails on the whole chain and gmin stepping follows anyway; going
* straight to it gave the same operating point to the last digit in the ac bench (Design
* failures, "The ac bench solved every operating point from scratch")
option noopiter
let vv = @vsup[dc]
* two states from the decoder's table: I-only (mode 01: wI = +A, wQ = 0) and phase 32 (wI = -A, wQ = 0)
let n = 0
while n < 2
  if n = 0
    let sis = io_isign
    let sim = io_imag
    let sqs = io_qsign
    let sqm = io_qmag
  else
    let sis = st_isign[32]
    let sim = st_imag[32]
    let sqs = st_qsign[32]
    let sqm = st_qmag[32]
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
  ac lin 1 3g 3g
  * keep S21 of each state in the const plot, which outlives the AC plots
  let tmp = 2 * v(rfout)
  set pl = $curplot
  setplot const
  if n = 0
    let sa = {$pl}.tmp
  else
    let sb = {$pl}.tmp
  end
  setplot $pl
  let n = n + 1
end
* what follows the I sign is the I path; what does not is the Q path's leakage with the parked
* slices and the common mode, the error that a tester's I-only measurement carries
let si = (sa - sb) / 2
let sr = (sa + sb) / 2
let q_below_i_db = db(si) - db(sr)
let s21_ionly_db = db(sa)
echo "q_below_i_db = $&q_below_i_db"
echo "s21_ionly_db = $&s21_ionly_db"
.endc
.end
