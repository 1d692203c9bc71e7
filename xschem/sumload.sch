v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sumload: summing load of the two VGAs. Ports in the architecture's order: outp outn en ibn vdd vss.} -200 -360 0 0 0.3 0.3 {}
T {DC: each side takes Ib*Rref/Rs (about 1.1 mA, set by the IBIAS ratio, not by the sheet resistance) through Rs to vdd;} -200 -320 0 0 0.2 0.2 {}
T {the PMOS loads carry the rest (about 0.2..0.85 mA) of the 1.375..1.95 mA a side that the VGAs pour. Differential load Rs || RD about 205 ohm a side at DC.} -200 -295 0 0 0.2 0.2 {}
T {CMFB: cm (centre tap of RD1/RD2) against vref = vdd - Ib*Rref (0.25 V nominal), one-stage NMOS-input amplifier,} -200 -270 0 0 0.2 0.2 {}
T {dominant pole at its output eo (CC plus the load gates). cmfb_loop breaks the loop at eo.} -200 -245 0 0 0.2 0.2 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=en}
C {iopin.sym} -400 20 0 0 {name=p4 lab=ibn}
C {iopin.sym} -400 60 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 100 0 0 {name=p6 lab=vss}
T {local inverter: enb} -60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=en}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=en}
C {lab_pin.sym} 20 170 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {ibn diode, 50 uA; L=1u for mirror accuracy} 140 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MD l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l9 lab=ibn}
C {lab_pin.sym} 220 170 0 0 {name=l10 lab=ibn}
C {lab_pin.sym} 220 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l12 lab=vss}
T {en=0: ibn to vss} 360 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 420 170 0 0 {name=l14 lab=ibn}
C {lab_pin.sym} 420 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l16 lab=vss}
T {Rref 4.6k: 50 uA x Rref = 0.25 V below vdd} 540 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RREF w=1e-6 l=17.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l18 lab=vref}
T {1:1 copy of ibn, L=1u} 560 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MREF l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l19 lab=ibn}
C {lab_pin.sym} 620 170 0 0 {name=l20 lab=vref}
C {lab_pin.sym} 620 230 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l22 lab=vss}
T {vref tracks vdd at AC} 760 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CREF model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l24 lab=vref}
T {error amplifier: tail 4 x ibn = 200 uA} 940 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MT l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l25 lab=ibn}
C {lab_pin.sym} 1020 370 0 0 {name=l26 lab=tail}
C {lab_pin.sym} 1020 430 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l28 lab=vss}
T {NMOS pair: works at cm = 0.80 V (slow_cold); L=0.5u for gain} 940 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l29 lab=cm}
C {lab_pin.sym} 1020 170 0 0 {name=l30 lab=da}
C {lab_pin.sym} 1020 230 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 1020 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l33 lab=vref}
C {lab_pin.sym} 1220 170 0 0 {name=l34 lab=eo}
C {lab_pin.sym} 1220 230 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 1220 200 0 0 {name=l36 lab=vss}
T {PMOS mirror, wide so that da stays high (M1 saturated)} 940 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP1 l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l37 lab=da}
C {lab_pin.sym} 1020 -30 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1020 30 0 0 {name=l39 lab=da}
C {lab_pin.sym} 1020 0 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP2 l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l41 lab=da}
C {lab_pin.sym} 1220 -30 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l43 lab=eo}
C {lab_pin.sym} 1220 0 0 0 {name=l44 lab=vdd}
T {CC 0.6 pF to vdd: dominant pole} 1340 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1400 30 0 0 {name=l46 lab=eo}
T {en=0: load gates and mirror to vdd} 1540 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MOFF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l47 lab=en}
C {lab_pin.sym} 1620 -30 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l49 lab=eo}
C {lab_pin.sym} 1620 0 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MOFF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l51 lab=en}
C {lab_pin.sym} 1820 -30 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1820 30 0 0 {name=l53 lab=da}
C {lab_pin.sym} 1820 0 0 0 {name=l54 lab=vdd}
T {PMOS loads 120u (was 160u): Rs now carries about 1.1 mA a side, so the loads carry at most about 0.85 mA (0.2 mA at state 0, slow_hot) and 120u keeps their current density; their gate-drain overlap and drain junction, about 100 fF a side at 160u, were a sixth of the summing node (extracted core, slow_hot). Before: 0.54..1.12 mA a side (the part Rs does not carry), so their gds follows the state's current; with the node raised to about 150 ohm that spread turns into a state-dependent phase (R9). L=0.35u cuts it: node impedance spread over the 64 states 0.52 deg at slow_hot (signoff sim ac, slow_hot), against 1.47 deg with L=0.26u/160u and Rs = RD = 400 ohm, and 2.7 deg with L=0.13u/100u and 500 ohm (signoff sim ac, slow_hot, earlier trials). 160u: 200u gave the same spread and 0.3 dB less gain (scratch AC run, not committed, slow_hot); load Vsd 0.27 V at slow_cold (cmfb_loop, pload_vsd_v). With Rs and RD about 105..120 fF a side on the node (scratch AC run, not committed, typ).} 1940 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPL1 l=0.35u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l55 lab=eo}
C {lab_pin.sym} 2020 -30 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 2020 30 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 2020 0 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MPL2 l=0.35u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 0 0 0 {name=l59 lab=eo}
C {lab_pin.sym} 2220 -30 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 2220 30 0 0 {name=l61 lab=outn}
C {lab_pin.sym} 2220 0 0 0 {name=l62 lab=vdd}
T {Rs 228 ohm (2u x 1.5u) to vdd: DC path, Ib*Rref/Rs about 1.1 mA a side, so that the PMOS loads carry less and can be narrower; with RD (2 x 2.0 kohm) the node's differential resistance is about 205 ohm a side. Rs 228, RD 501, loads 120u: VGA + summing node +0.3 dB at slow_hot (scratch AC run of the whole chain, state 0, not committed); gain_vga_sum_db -6.03 at slow_hot (was -6.29), zsum_spread_deg 0.85 (was 0.91), CMFB dc_loop_gain_db 14.2 (was 18.0), vocm_err_mv 11.5 (was 7.0), pm_deg 95.6 (was 89.0) (signoff sim ac and cmfb_loop, slow_hot, commit 410be57 against 8f845b5). Earlier: 300 ohm, higher than the first cut's 205 ohm so that the node's differential resistance rose (the VGA's real gm is 12-14 mS, not the planned 25)} 2340 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=RS1 w=2e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2400 30 0 0 {name=l64 lab=outp}
C {sg13g2_pr/rppd.sym} 2600 0 0 0 {name=RS2 w=2e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 2600 30 0 0 {name=l66 lab=outn}
T {RD 2 x 2.0 kohm (2u x 14.4u) across the nodes, centre tap = CM sense; Rs || RD = 205 ohm a side differential. The node is capacitive at 3 GHz (about 0.63 pF a side on the extracted core, 84 ohm), so a higher RD still adds gain: 2.0k instead of 501 ohm gave gain_vga_sum_db -4.39 -> -3.90 dB and S21 +0.49 dB at slow_hot_lowr, 4.0k 0.07 dB more, 1.0k 0.33 dB; zsum_spread_deg 0.81 -> 1.14 (signoff sim ac, slow_hot_lowr, scratch copy of the project with this bias; phase error 0.41 -> 0.49 deg rms against the 6 deg row). RD carries no DC (its tap only senses the common mode)} 2340 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 200 0 0 {name=RD1 w=2e-6 l=14.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 170 0 0 {name=l67 lab=outp}
C {lab_pin.sym} 2400 230 0 0 {name=l68 lab=cm}
C {sg13g2_pr/rppd.sym} 2600 200 0 0 {name=RD2 w=2e-6 l=14.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 170 0 0 {name=l69 lab=outn}
C {lab_pin.sym} 2600 230 0 0 {name=l70 lab=cm}
T {inverter 1u/0.5u (p/n), L=0.13u: smallest that switches cleanly; it drives only switch gates} -60 -150 0 0 0.15 0.15 {}
T {MSW 1u: pulls ibn to vss with en = 0; carries no current in use, so the smallest device} 360 300 0 0 0.15 0.15 {}
T {MREF 4u/1u ng=2: same as the ibn diode MD, so vref is set by 50 uA x Rref} 560 300 0 0 0.15 0.15 {}
T {MOFF1/MOFF2 1u: hold static gates at vdd with en = 0; no current in use, so the smallest device} 1540 -60 0 0 0.15 0.15 {}
