v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sf: NMOS source follower into 50 ohm through Cout. Ports: in rfout en ibn vdd vss.} -200 -360 0 0 0.3 0.3 {}
T {The gate is AC-coupled from the d2s (CC) and biased through RB from a replica: vgb = Vgs(replica) + 200 uA x RS,} -200 -320 0 0 0.2 0.2 {}
T {so the follower's source sits near 0.36 V and its current source stays saturated. Taus: CC through the d2s output, RB and vgb about 10 ns (fast_hot) to 14 ns (slow_hot) with CC 3.9 pF (twice the 4.9..6.8 ns measured with 1.9 pF; not re-measured);} -200 -295 0 0 0.2 0.2 {}
T {Cout with RDC about 42 ns unloaded (about 0.35 ns into the 50 ohm load); ibn decoupling with the diode about 2 ns. The CC tau is the corner of the gate node's impedance with the d2s and sumload attached (scratch AC run, not committed, every corner; it was estimated at 11 ns before).} -200 -270 0 0 0.2 0.2 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=in}
C {opin.sym} -400 -60 0 0 {name=p2 lab=rfout}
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
T {ibn diode, 50 uA, same L as the current source} 140 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MD l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l9 lab=ibn}
C {lab_pin.sym} 220 170 0 0 {name=l10 lab=ibn}
C {lab_pin.sym} 220 230 0 0 {name=l11 lab=s0}
C {lab_pin.sym} 220 200 0 0 {name=l12 lab=vss}
T {en=0: ibn (current source gate) to vss} 360 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 420 170 0 0 {name=l14 lab=ibn}
C {lab_pin.sym} 420 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l16 lab=vss}
T {1 pF on the source's gate: Cgd of the 252u source would feed the output back into it} 340 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CDB model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=ibn}
C {lab_pin.sym} 400 30 0 0 {name=l18 lab=vss}
T {replica current 4 x ibn = 200 uA: keeps vgb's impedance low for CC's wake-up} 540 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN1 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l19 lab=ibn}
C {lab_pin.sym} 620 170 0 0 {name=l20 lab=pd}
C {lab_pin.sym} 620 230 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPD l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l23 lab=pd}
C {lab_pin.sym} 620 -30 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l25 lab=pd}
C {lab_pin.sym} 620 0 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPR l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l27 lab=pd}
C {lab_pin.sym} 820 -30 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l29 lab=vgb}
C {lab_pin.sym} 820 0 0 0 {name=l30 lab=vdd}
T {en=0: PMOS mirror gate to vdd} 940 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MOFFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l31 lab=en}
C {lab_pin.sym} 1020 -30 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 1020 30 0 0 {name=l33 lab=pd}
C {lab_pin.sym} 1020 0 0 0 {name=l34 lab=vdd}
T {replica of the follower (1/100 of its width; gate bias from 200 uA)} 740 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l35 lab=vgb}
C {lab_pin.sym} 820 170 0 0 {name=l36 lab=vgb}
C {lab_pin.sym} 820 230 0 0 {name=l37 lab=vsr}
C {lab_pin.sym} 820 200 0 0 {name=l38 lab=vss}
T {RS 2.1k: follower source DC about 0.36 V at typ} 940 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=RS w=1e-6 l=8.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l39 lab=vsr}
C {lab_pin.sym} 1000 430 0 0 {name=l40 lab=vss}
T {en=0: gate bias to vss} 1140 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MOFFG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l41 lab=enb}
C {lab_pin.sym} 1220 170 0 0 {name=l42 lab=vgb}
C {lab_pin.sym} 1220 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l44 lab=vss}
T {RB 1k to the gate: CC wake-up tau about 10..14 ns over the corners with CC 3.9 pF (RB + vgb about 2.4..2.7k, plus the d2s output)} 1340 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RB w=1e-6 l=3.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l45 lab=vgb}
C {lab_pin.sym} 1400 30 0 0 {name=l46 lab=g}
T {CC 3.9 pF (51 um square, was 1.9 pF): about 0.33 dB lost against the follower's 140 fF input instead of 0.65 dB; gain_sf_db -5.44 -> -5.15, gain_d2s_db 10.94 -> 10.83 (the d2s output carries more plate parasitic), S21 +0.18 dB (signoff sim ac, slow_hot_lowr, scratch copy of the project with the new bias)} 1540 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CC model=cap_cmim w=51e-6 l=51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l47 lab=in}
C {lab_pin.sym} 1600 30 0 0 {name=l48 lab=g}
T {follower 200u: gm about 65 mS at 7.5 mA} 1740 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MF l=0.13u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l49 lab=g}
C {lab_pin.sym} 1820 170 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1820 230 0 0 {name=l51 lab=src}
C {lab_pin.sym} 1820 200 0 0 {name=l52 lab=vss}
T {current source 120 x ibn (about 7.6 mA); L=0.3u for lower gds} 1740 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MCS l=0.3u w=240u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 400 0 0 {name=l53 lab=ibn}
C {lab_pin.sym} 1820 370 0 0 {name=l54 lab=src}
C {lab_pin.sym} 1820 430 0 0 {name=l55 lab=sfo}
C {lab_pin.sym} 1820 400 0 0 {name=l56 lab=vss}
T {Cout 5.4 pF: 0.16 dB against 50 ohm} 1940 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=COUT model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l57 lab=src}
C {lab_pin.sym} 2000 30 0 0 {name=l58 lab=rfout}
T {RDC 7.8k (1u x 30u, was 1.6k): rfout at 0 V when unloaded; against the 50 ohm load it costs 0.05 dB instead of 0.27 dB (gain_sf_db -5.146 -> -5.092, signoff sim ac, slow_hot_lowr, scratch copy)} 2140 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=RDC w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l59 lab=rfout}
C {lab_pin.sym} 2200 30 0 0 {name=l60 lab=vss}
T {foot switches, scaled with their legs (MS0 under the diode) so that the mirror ratio holds; with en = 0 the follower path has three off devices in series (leakage at fast_hot)} 1740 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MSF l=0.13u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 600 0 0 {name=l61 lab=en}
C {lab_pin.sym} 1820 570 0 0 {name=l62 lab=sfo}
C {lab_pin.sym} 1820 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l65 lab=en}
C {lab_pin.sym} 220 570 0 0 {name=l66 lab=s0}
C {lab_pin.sym} 220 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l68 lab=vss}
T {inverter 1u/0.5u (p/n), L=0.13u: smallest that switches cleanly; it drives only switch gates} -60 -150 0 0 0.15 0.15 {}
T {MD 2u/0.3u: ibn diode at the current source's L, so the 120x copy is made by width} 140 300 0 0 0.15 0.15 {}
T {MSW 1u: pulls ibn to vss with en = 0; carries no current in use, so the smallest device} 360 300 0 0 0.15 0.15 {}
T {MN1 8u/0.3u: 4 x the diode MD at its L, so 200 uA for the replica} 540 300 0 0 0.15 0.15 {}
T {MPD/MPR 4u/0.26u each: 1:1 PMOS mirror turning MN1's 200 uA round into the replica MR1; L=0.26u for copy accuracy} 540 -60 0 0 0.15 0.15 {}
T {MOFFP/MOFFG 1u: hold the mirror gate at vdd and the gate bias at vss with en = 0; no current in use} 940 -60 0 0 0.15 0.15 {}
