* core_quad bench: the drawn core alone (signoff/core.toml: the core extracted from its layout), its
* summing current in the I-only state against the Q-only state (the decoder's own table), AC 2.8 to
* 3.2 GHz, single-ended 50 ohm drive at rfin.
* Summing nodes held at vdd - 0.25 V by ideal sources, and the current taken through them.
* The bias cell is not in this configuration: vcm is an ideal source at its typical value, 0.899 V
* (vcm_v of the ppf bench at typ on the schematic, the bias cell's VCM replica before its 600 uA
* re-placement for the V7 margins; that replica now gives 0.907 V at typ, CI run of commit a3024d1),
* at every corner;
* ibn_i and ibn_q each take 50 uA from an ideal source, as the bias cell's mirror legs give.
* Prints core_quad_err_deg: worst |angle(I_Q / I_I) - 90 deg| over the band, wrapped to (-180, 180];
* core_ratio_db: worst |20 log10 |I_Q / I_I||.
* Then, in the I-only state with the source's AC off, 1 V AC on the source that holds ioutp (then
* ioutn): c_ioutp_ff and c_ioutn_ff = |Im(I)| / (2 pi f) at 3.0 GHz, the capacitance of each summing
* node of the extracted core with the other node held (devices and wiring; architecture: summing-
* node capacitance, design target 0.5 pF a side).
.include ../spice/core.sp
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vvcm vcm 0 0.899
ibi vdd ibn_i 50u
ibq vdd ibn_q 50u
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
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
let core_quad_err_deg = vecmax(abs(ew))
let core_ratio_db = vecmax(abs(db(r)))
echo "core_quad_err_deg = $&core_quad_err_deg"
echo "core_ratio_db = $&core_ratio_db"
* summing-node capacitance, I-only state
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
