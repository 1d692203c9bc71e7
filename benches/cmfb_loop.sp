* cmfb_loop: stability of sumload's common-mode feedback, loop broken at the error amplifier output.
* Method: the amplifier output net (xdut.eo, which drives the PMOS load gates and CC) is forced through
* a 1 F capacitor from an AC source, so the DC point is the closed loop's own. With the loop live the
* source supplies I1 = V (Y + gm_e H); with the return path killed (both summing nodes held at AC ground
* by 1 F) it supplies I0 = V Y, Y being everything hanging on eo. The loop gain broken at the amplifier's
* output current is T = I1/I0 - 1, loading included. A series L/C break needs a cut inside the cell,
* which a deck cannot make; forcing the net needs none.
* VGA stand-in (to be replaced by the real core when corners are closed): a DC sink of nu x 50 uA on each summing node
* (nu = 33: 66 units in all) and 0.2 pF a side for the VGA output capacitance. The real d2s and sf hang on
* the nodes. Prints pm_deg, ugf_mhz, vocm_v (DC output common mode), pload_vsd_v (PMOS load Vsd) and
* dc_loop_gain_db (at 10 kHz).
.param nu=33
.param ckill=1e-18

vsup vdd 0 dc {vdd}
ven en 0 dc {vdd}
* 50 uA into each block's ibn, as the bias cell's PMOS mirror legs deliver it
iibl 0 ibl dc 50u
iibd 0 ibd dc 50u
iibs 0 ibs dc 50u
xdut outp outn en ibl vdd 0 sumload
xd2s outp outn d2o en ibd vdd 0 d2s
xsf d2o rfout en ibs vdd 0 sf
rload rfout 0 50
* VGA stand-in
ivgap outp 0 dc {nu*50u}
ivgan outn 0 dc {nu*50u}
cvgap outp 0 0.2p
cvgan outn 0 0.2p
* loop break: force the amplifier output through 1 F
cbrk xdut.eo brk 1
vbrk brk 0 dc 0 ac 1
* return path killed only in the second run
ckillp outp 0 {ckill}
ckilln outn 0 {ckill}

.control
op
let vocm_v = (v(outp) + v(outn)) / 2
let vsdp = v(vdd) - v(outp)
let vsdn = v(vdd) - v(outn)
let pload_vsd_v = vsdp
if vsdn < vsdp
  let pload_vsd_v = vsdn
end
let vocm_err_mv = (vocm_v - v(xdut.vref)) * 1e3
ac dec 40 1e4 1e10
let ylive = -i(vbrk)
alterparam ckill=1
reset
ac dec 40 1e4 1e10
let ydead = -i(vbrk)
let tl = ac1.ylive / ydead - 1
let tdb = db(tl)
let tph = 180 / pi * cph(tl)
meas ac ugf when tdb=0
meas ac phu find tph when tdb=0
meas ac g0 find tdb at=1e4
let pm_deg = 180 + phu
let ugf_mhz = ugf / 1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_loop_gain_db = $&g0"
echo "vocm_v = $&op1.vocm_v"
echo "pload_vsd_v = $&op1.pload_vsd_v"
echo "vocm_err_mv = $&op1.vocm_err_mv"
.endc
.end
