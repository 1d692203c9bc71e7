* powerdown: supply current with en low and the bench bias current off, from a transient.
* The chain runs enabled at phase 8 (decoder's table) until 50 ns; then en falls and IBIAS goes to
* zero together. The decoder's gated clock holds its magnitudes (so the pins keep phase 8) while
* en_a is 0. Average over 1.5..2.0 us, after the floating nodes have settled.
* Not counted here: the decoder's own sleep current (the decoder is not routed yet; see pending).
.include ../spice/phaser.sp
.include ../build/decoder/states.inc
.include pins.inc

vsup vdd 0 dc {vdd}
iib 0 ibias pwl(0 50u 50n 50u 51n 0)
ven en 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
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
tran 1n 2u
meas tran idd_avg avg i(vsup) from=1.5u to=2u
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
