* d2s: gain and common-mode rejection of the d2s, loaded by the real sf into 50 ohm.
* The d2s inputs sit on the real sumload (its CMFB sets the DC at vdd - Ib*Rref, about vdd - 0.25 V).
* VGA stand-in (to be replaced by the real core when corners are closed): a DC sink of 33 x 50 uA on each summing node and
* 0.2 pF a side; the AC drive is a current injected into the summing nodes, differential in one run and
* common-mode in the other. From the node voltages of both runs, out = Adm vd + Acm vc is solved
* exactly for Adm and Acm (vd = v(inp) - v(inn), vc = (v(inp) + v(inn))/2), so any residual
* differential part of the common-mode run is not counted as common mode.
* Prints cmrr_db (worst over 2.8..3.2 GHz of 20 log10 |Adm/Acm|), gain_db (20 log10 |Adm| at 3.0 GHz),
* sf_gain_db (rfout over the sf input at 3.0 GHz, 50 ohm load) and the headroom nodes.
.param dmi=1m
.param cmi=0

vsup vdd 0 dc {vdd}
ven en 0 dc {vdd}
iibl 0 ibl dc 50u
iibd 0 ibd dc 50u
iibs 0 ibs dc 50u
xsl inp inn en ibl vdd 0 sumload
xdut inp inn out en ibd vdd 0 d2s
xsf out rfout en ibs vdd 0 sf
rload rfout 0 50
* VGA stand-in
ivgap inp 0 dc 1.65m
ivgan inn 0 dc 1.65m
cvgap inp 0 0.2p
cvgan inn 0 0.2p
* AC drive into the summing nodes
iacp 0 inp dc 0 ac {dmi/2 + cmi}
iacn 0 inn dc 0 ac {-dmi/2 + cmi}

.control
op
let vin_cm_v = (v(inp) + v(inn)) / 2
let d2s_t1_v = v(xdut.t1)
let d2s_t2_v = v(xdut.t2)
let d2s_o1_v = v(xdut.o1p)
let sf_src_v = v(xsf.src)
let sf_gate_v = v(xsf.g)
ac lin 9 2.8e9 3.2e9
let vd1 = v(inp) - v(inn)
let vc1 = (v(inp) + v(inn)) / 2
let o1 = v(out)
let sfg = db(v(rfout) / v(out))
alterparam dmi=0
alterparam cmi=1m
reset
ac lin 9 2.8e9 3.2e9
let vd2 = v(inp) - v(inn)
let vc2 = (v(inp) + v(inn)) / 2
let o2 = v(out)
let det = ac1.vd1 * vc2 - vd2 * ac1.vc1
let adm = (ac1.o1 * vc2 - o2 * ac1.vc1) / det
let acm = (ac1.vd1 * o2 - vd2 * ac1.o1) / det
let cmrr = db(adm / acm)
let gdm = db(adm)
let sfgain = ac1.sfg
* measured under other names and printed once each, so that each figure has one value a run
meas ac m_cmrr min cmrr from=2.8e9 to=3.2e9
meas ac m_gain find gdm at=3e9
meas ac m_sfgain find sfgain at=3e9
echo "cmrr_db = $&m_cmrr"
echo "gain_db = $&m_gain"
echo "sf_gain_db = $&m_sfgain"
echo "vin_cm_v = $&op1.vin_cm_v"
echo "d2s_t1_v = $&op1.d2s_t1_v"
echo "d2s_t2_v = $&op1.d2s_t2_v"
echo "d2s_o1_v = $&op1.d2s_o1_v"
echo "sf_src_v = $&op1.sf_src_v"
echo "sf_gate_v = $&op1.sf_gate_v"
.endc
.end
