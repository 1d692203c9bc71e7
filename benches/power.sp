* power: total supply power while enabled, bench bias current excluded, from a transient.
* IBIAS comes from an ideal source outside vdd, so the vdd current holds no bias current.
* State: phase 8 (45 deg) from the decoder's table, the state of most summing-node current
* (|wI| + |wQ| = 78 units). No RF drive. Average over 150..200 ns, after wake-up.
.include ../spice/phaser.sp
.include ../build/decoder/states.inc
.include pins.inc

vsup vdd 0 dc {vdd}
iib 0 ibias dc 50u
ven en 0 dc {vdd}
rs rfin 0 50
rl rfout 0 50
xdut rfin rfout ibias en isg im5 im4 im3 im2 im1 im0 qsg qm5 qm4 qm3 qm2 qm1 qm0 vdd 0 phaser

.control
let vv = @vsup[dc]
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
save i(vsup)
tran 0.1n 200n
meas tran idd_avg avg i(vsup) from=150n to=200n
let total_mw = -idd_avg * vv * 1e3
let idd_ma = -idd_avg * 1e3
echo "total_mw = $&total_mw"
echo "idd_ma = $&idd_ma"
.endc
.end
