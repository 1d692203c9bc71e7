* power: total supply power while enabled, bench bias current excluded, at the operating point.
.include ../spice/phaser.sp
.include ../build/decoder/states.inc
.include pins.inc

vsup vdd 0 dc {vdd}
* IBIAS from an ideal source outside vdd, so the vdd current holds no bias current
iib 0 ibias dc 50u
ven en 0 dc {vdd}
* no RF drive
rs rfin 0 50
rl rfout 0 50
xdut rfin rfout ibias en isg im5 im4 im3 im2 im1 im0 qsg qm5 qm4 qm3 qm2 qm1 qm0 vdd 0 phaser

.control
let vv = @vsup[dc]
* phase 8 (45 deg) from the decoder's table: the most summing-node current (|wI| + |wQ| = 78 units)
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
* the supply current at the operating point: with en high, IBIAS constant, no RF drive and no
* clock, the enabled chain is at rest, and a transient from this point stays there (Design
* failures, "The power bench's transient")
op
let total_mw = -i(vsup) * vv * 1e3
let idd_ma = -i(vsup) * 1e3
echo "total_mw = $&total_mw"
echo "idd_ma = $&idd_ma"
.endc
.end
