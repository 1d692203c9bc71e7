* cmfb_loop: loop gain and phase margin of sumload's common-mode feedback in the whole chain.
.include ../spice/phaser.sp

vsup vdd 0 dc {vdd}
iib 0 ibias dc 50u
ven en 0 dc {vdd}
rs rfin 0 50
rl rfout 0 50
* the whole chain: the real VGAs load the summing nodes, and the state sets their DC current (V5)
xdut rfin rfout ibias en isg im5 im4 im3 im2 im1 im0 qsg qm5 qm4 qm3 qm2 qm1 qm0 vdd 0 phaser
.include pins.inc
* loop break: force the amplifier output (eo: the PMOS load gates and CC) through 1 F from an AC
* source, so the DC point is the closed loop's own; the break is in this deck only, the product has
* no switch for it
cbrk xdut.xload.eo brk 1
vbrk brk 0 dc 0 ac 1
* return path: killed (1 F) only in the second run of each state
ckillp xdut.sp 0 1e-18
ckilln xdut.sn 0 1e-18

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
* results kept in the const plot (every one starts at -1 or a value that fails)
let pm_deg = 1000
let ugf_mhz = -1
let dc_loop_gain_db = 1000
let vocm_v = -1
let vocm_err_mv = -1000
let verr_abs = -1
let pload_vsd_v = 1000
* states from the decoder's table: phase 0, 8, 16 and I-only (K = 0..3 in the names); phase 0 and
* I-only have the same weights (55, 0), and both are run, as the design review names both
let n = 0
while n < 4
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
  alter ckillp = 1e-18
  alter ckilln = 1e-18
  * keepopinfo: each AC run leaves its operating point in the plot before it; the first one's is
  * read here (the loop-breaking capacitors are open at DC, so both runs share one operating point)
  ac dec 20 1e4 1e10
  if $sim_status = 1
    echo "op retry: gmin stepping"
    optran 0 1 1 0 1u 0
    option gminfactor=10
    ac dec 20 1e4 1e10
    optran 0 $op_gmin 1 0 1u 0
    option gminfactor=$gmin_factor
    if $sim_status = 1
      echo "op retry failed"
    end
  end
  set acplot = $curplot
  setplot previous
  let cm = (v(xdut.sp) + v(xdut.sn)) / 2
  let em = (cm - v(xdut.xload.vref)) * 1e3
  let vsdp = v(vdd) - v(xdut.sp)
  let vsdn = v(vdd) - v(xdut.sn)
  if vsdp lt pload_vsd_v
    let pload_vsd_v = vsdp
  end
  if vsdn lt pload_vsd_v
    let pload_vsd_v = vsdn
  end
  if abs(em) gt verr_abs
    let verr_abs = abs(em)
    let vocm_err_mv = em
    let vocm_v = cm
  end
  destroy
  setplot $acplot
  let ylive = -i(vbrk)
  set p1 = $curplot
  alter ckillp = 1
  alter ckilln = 1
  ac dec 20 1e4 1e10
  if $sim_status = 1
    echo "op retry: gmin stepping"
    optran 0 1 1 0 1u 0
    option gminfactor=10
    ac dec 20 1e4 1e10
    optran 0 $op_gmin 1 0 1u 0
    option gminfactor=$gmin_factor
    if $sim_status = 1
      echo "op retry failed"
    end
  end
  set acplot = $curplot
  setplot previous
  destroy
  setplot $acplot
  let ydead = -i(vbrk)
  * live loop: I1 = V (Y + gm_e H); return path killed: I0 = V Y, Y being all that hangs on eo; so the
  * loop gain at the amplifier's output current, loading included, is T = I1/I0 - 1
  let tl = {$p1}.ylive / ydead - 1
  let tdb = db(tl)
  let tph = 180 / pi * cph(tl)
  let ugf = -1
  let phu = -1000
  let g0 = 1000
  meas ac ugf when tdb=0
  meas ac phu find tph when tdb=0
  meas ac g0 find tdb at=1e4
  let pm = 180 + phu
  let pm = pm - 360 * floor((pm + 180) / 360)
  let um = ugf / 1e6
  echo "pm_s$&n = $&pm"
  echo "ugf_s$&n = $&um"
  if ugf lt 0
    * no unity crossing found: the row must not pass on a stale value
    let pm = -1000
  end
  if pm lt pm_deg
    let pm_deg = pm
    let ugf_mhz = um
  end
  if g0 lt dc_loop_gain_db
    let dc_loop_gain_db = g0
  end
  destroy
  destroy
  let n = n + 1
end
alter ckillp = 1e-18
alter ckilln = 1e-18
* the worst state's: pm_deg (and its ugf_mhz), dc_loop_gain_db (at 10 kHz, lowest), the output
* common mode vocm_v and its distance from the reference vocm_err_mv, pload_vsd_v (lowest)
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_loop_gain_db = $&dc_loop_gain_db"
echo "vocm_v = $&vocm_v"
echo "vocm_err_mv = $&vocm_err_mv"
echo "pload_vsd_v = $&pload_vsd_v"
.endc
.end
