v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {d2s: active differential to single-ended converter. Ports: inp inn out en ibn vdd vss.} -200 -360 0 0 0.3 0.3 {}
T {Input: AC-coupled from the summing nodes (CCP/CCN, bottom plates on gp/gn), biased from vbi through RBP/RBN (design review V4: the summing node's state-dependent DC offset stays out).} -200 -320 0 0 0.2 0.2 {}
T {Stage 1: resistor-loaded NMOS pair; stage 1b: a second resistor-loaded pair between stage 1 and stage 2 (each rejects the common mode by 2 gm Zt). d2s 5.9 mA in all (was 4.5 with two stages). With stage 1b: gain_d2s_db +12.79 at slow_hot (was +8.15), +15.13 typ, +16.14 slow_cold, +13.58 fast_hot; cmrr_db 52.9 / 53.6 / 57.0 / 52.2 (signoff sim ac and d2s --samples 0, each corner, commit 410be57).} -200 -345 0 0 0.2 0.2 {}
T {Stage 2: NMOS pair with a PMOS mirror on stage 1b's outputs, single-ended out (rejects the common mode again), RO across the mirror bounds its DC gain; out drives the sf input (AC-coupled there).} -200 -295 0 0 0.2 0.2 {}
T {Input bias vbi = vdd - 200 uA x RBI, about vdd - 0.1 V, set here and not by the summing node (vdd - 0.25 V): tail 1 sits 0.12 V higher (0.36 V at slow_hot); tails use L=0.5u for output resistance at 3 GHz.} -200 -270 0 0 0.2 0.2 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -60 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -20 0 0 {name=p3 lab=out}
C {ipin.sym} -400 20 0 0 {name=p4 lab=en}
C {iopin.sym} -400 60 0 0 {name=p5 lab=ibn}
C {iopin.sym} -400 100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 140 0 0 {name=p7 lab=vss}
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
T {ibn diode, 50 uA} 140 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MD l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l9 lab=ibn}
C {lab_pin.sym} 220 170 0 0 {name=l10 lab=ibn}
C {lab_pin.sym} 220 230 0 0 {name=l11 lab=s0}
C {lab_pin.sym} 220 200 0 0 {name=l12 lab=vss}
T {en=0: ibn to vss} 360 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 420 170 0 0 {name=l14 lab=ibn}
C {lab_pin.sym} 420 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l16 lab=vss}
T {tail 1: 30 x ibn = 1.4 mA (was 0.93): with R1 lowered in step, stage 1's gain holds and its pole (R1 against stage 2's gates) moves up} 540 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MT1 l=0.5u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l17 lab=ibn}
C {lab_pin.sym} 620 370 0 0 {name=l18 lab=t1}
C {lab_pin.sym} 620 430 0 0 {name=l19 lab=s1}
C {lab_pin.sym} 620 400 0 0 {name=l20 lab=vss}
T {input pair 50u (was 30u): the gm gained outweighs the capacitance added to the summing node, d2s +1.3 dB at slow_hot with tail 1 and R1 as below (signoff sim ac); about 85 fF a side on the summing node, Miller included (scratch AC run, not committed, typ); 60u gave 0.2 dB more for about 20 fF more} 540 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M1A l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l21 lab=gp}
C {lab_pin.sym} 620 170 0 0 {name=l22 lab=o1n}
C {lab_pin.sym} 620 230 0 0 {name=l23 lab=t1}
C {lab_pin.sym} 620 200 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M1B l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l25 lab=gn}
C {lab_pin.sym} 820 170 0 0 {name=l26 lab=o1p}
C {lab_pin.sym} 820 230 0 0 {name=l27 lab=t1}
C {lab_pin.sym} 820 200 0 0 {name=l28 lab=vss}
T {R1 287 ohm: drop 0.2 V (0.7 mA a side) keeps stage 1b's tail at 0.23 V at slow_cold (scratch AC run, not committed); it set stage 2's tail (t2 0.18 V, d2s bench) before stage 1b came in} 540 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 0 0 0 {name=R1A w=2e-6 l=1.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l30 lab=o1n}
C {sg13g2_pr/rppd.sym} 820 0 0 0 {name=R1B w=2e-6 l=1.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l32 lab=o1p}
T {tail 2: 60 x ibn = 2.8 mA (was 1.86), from the d2s's spare current: d2s +0.65 dB at slow_hot (d2s bench)} 1140 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MT2 l=0.5u w=120u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l33 lab=ibn}
C {lab_pin.sym} 1220 370 0 0 {name=l34 lab=t2}
C {lab_pin.sym} 1220 430 0 0 {name=l35 lab=s2}
C {lab_pin.sym} 1220 400 0 0 {name=l36 lab=vss}
T {stage 2 pair: o2p (in phase with o1p) drives the diode side so that out follows inp - inn. 60u: at 2.8 mA a 40u pair's Vgs pushed the tail into triode, CMRR 34.7 dB at slow_hot; 60u gives 38.8 dB (d2s bench, slow_hot)} 1140 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M2A l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l37 lab=o2p}
C {lab_pin.sym} 1220 170 0 0 {name=l38 lab=dd}
C {lab_pin.sym} 1220 230 0 0 {name=l39 lab=t2}
C {lab_pin.sym} 1220 200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M2B l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l41 lab=o2n}
C {lab_pin.sym} 1420 170 0 0 {name=l42 lab=out}
C {lab_pin.sym} 1420 230 0 0 {name=l43 lab=t2}
C {lab_pin.sym} 1420 200 0 0 {name=l44 lab=vss}
T {PMOS mirror, L=0.13u: its pole sets the common-mode leak at 3 GHz; 90u for the 2.8 mA tail (60u or 120u: about 0.5 dB less, scratch AC runs, not committed, slow_hot)} 1140 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPA l=0.13u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l45 lab=dd}
C {lab_pin.sym} 1220 -30 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l47 lab=dd}
C {lab_pin.sym} 1220 0 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPB l=0.13u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l49 lab=dd}
C {lab_pin.sym} 1420 -30 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1420 30 0 0 {name=l51 lab=out}
C {lab_pin.sym} 1420 0 0 0 {name=l52 lab=vdd}
T {en=0: mirror gate to vdd} 1540 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l53 lab=en}
C {lab_pin.sym} 1620 -30 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l55 lab=dd}
C {lab_pin.sym} 1620 0 0 0 {name=l56 lab=vdd}
T {foot switches, scaled with their mirror legs (MS0 under the diode) so that the drop does not move the ratio; with en = 0 two off devices in series cut the tail leakage at fast_hot about 10x} 540 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MS1 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l57 lab=en}
C {lab_pin.sym} 620 570 0 0 {name=l58 lab=s1}
C {lab_pin.sym} 620 630 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MS2 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l61 lab=en}
C {lab_pin.sym} 1220 570 0 0 {name=l62 lab=s2}
C {lab_pin.sym} 1220 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l65 lab=en}
C {lab_pin.sym} 220 570 0 0 {name=l66 lab=s0}
C {lab_pin.sym} 220 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l68 lab=vss}
T {inverter 1u/0.5u (p/n), L=0.13u: smallest that switches cleanly; it drives only switch gates} -60 -150 0 0 0.15 0.15 {}
T {MD 2u/0.5u: ibn diode at the tails' L, so the 30x and 60x copies are made by width} 140 300 0 0 0.15 0.15 {}
T {MSW 1u: pulls ibn to vss with en = 0; carries no current in use, so the smallest device} 360 300 0 0 0.15 0.15 {}
T {MOFF 1u: holds the mirror gate at vdd with en = 0; no current in use, so the smallest device} 1540 -60 0 0 0.15 0.15 {}
T {CCP/CCN 36 um square, 1.94 pF each: against the pair's 85 fF gate load they lose 0.38 dB; 45 um gained 0.12 dB but needs RB 2.2k for the same time constant, which cost the summing node 0.07 dB (scratch AC runs, not committed, slow_hot). Top plate on the summing node, bottom plate on the gate side, so the bottom plate's parasitic is not on the summing node.} 1940 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CCP model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l69 lab=inp}
C {lab_pin.sym} 2000 30 0 0 {name=l70 lab=gp}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=CCN model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l71 lab=inn}
C {lab_pin.sym} 2200 30 0 0 {name=l72 lab=gn}
T {RBP/RBN 3.0k (1u x 11.3u) to vbi: differential time constant RB x (CC + Cg) 6.4 ns at typ, 7.7 ns at slow_hot; common-mode (RB + 2 RBI)(CC + Cg) 7.9 ns at typ, 9.6 ns at slow_hot (budget 10 ns; 3.4k gave 10.7 ns there); high-pass corner about 25 MHz; time constants from scratch AC runs of the whole chain (not committed, four corners); 3.4k cost the summing node 0.11 dB at 3 GHz at slow_hot (signoff sim ac)} 1940 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 200 0 0 {name=RBP w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 170 0 0 {name=l73 lab=gp}
C {lab_pin.sym} 2000 230 0 0 {name=l74 lab=vbi}
C {sg13g2_pr/rppd.sym} 2200 200 0 0 {name=RBN w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 170 0 0 {name=l75 lab=gn}
C {lab_pin.sym} 2200 230 0 0 {name=l76 lab=vbi}
T {RBI 0.48k (4u x 7.1u) from vdd: vbi = vdd - 0.1 V with 200 uA; vdd - 0.25 V (the summing node's level) left tail 1 at 0.24 V and cost 0.6 dB and 7 dB of CMRR at slow_hot, vdd - 0.05 V gained only 0.08 dB more (scratch AC runs, not committed). Low enough that the gates' common-mode time constant, (RB + 2 RBI)(CC + Cg), stays under 10 ns (see RBP/RBN). With en = 0 no current: vbi, gp and gn rest at vdd like the summing nodes, so CC holds no charge in power-down} 2340 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=RBI w=4e-6 l=7.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 2400 30 0 0 {name=l78 lab=vbi}
T {MBI 8u/0.5u ng=4: 4 x the ibn diode MD at its L, 200 uA for vbi} 2340 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MBI l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 200 0 0 {name=l79 lab=ibn}
C {lab_pin.sym} 2420 170 0 0 {name=l80 lab=vbi}
C {lab_pin.sym} 2420 230 0 0 {name=l81 lab=sbi}
C {lab_pin.sym} 2420 200 0 0 {name=l82 lab=vss}
T {MSB 8u: foot switch of MBI, scaled with its leg like MS0, MS1, MS2} 2340 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MSB l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 600 0 0 {name=l83 lab=en}
C {lab_pin.sym} 2420 570 0 0 {name=l84 lab=sbi}
C {lab_pin.sym} 2420 630 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 2420 600 0 0 {name=l86 lab=vss}
T {RO 8k (1u x 30u, was 4k) from out to the mirror's diode node dd: no current at balance (out = dd); bounds stage 2's DC gain (about 5.2 against 5.7 with the bare mirror, whose L=0.13u devices set it; 4.7 with 4k); gain_d2s_db 10.84 -> 10.99 and S21 +0.15 dB at slow_hot_lowr (signoff sim ac, scratch copy of the project with the new bias); d2s output 0.381..0.512 V (sigma 51 mV, was 0.385..0.504, 46 mV), op spread and CMRR rows unchanged (signoff sim d2s --samples 8, slow_hot, same scratch copy). With en = 0, out rests at vdd through RO and MOFF instead of floating} 1740 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RO w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l87 lab=out}
C {lab_pin.sym} 1800 30 0 0 {name=l88 lab=dd}
T {stage 1b: added because the d2s output and the summing node are capacitance-limited at 3 GHz and a stage here is the cheapest gain: stage 1 now drives 50u gates at 14 uA/um instead of stage 2's 60u at 20 uA/um plus Miller, so its gain rose from +3.1 to +4.4 dB, and stage 1b adds +3.4 dB; d2s +8.15 -> +12.8 dB at slow_hot for 1.34 mA (scratch AC runs of the whole chain, state 0, not committed). Tail 1b 30 x ibn = 1.4 mA as two halves, one under each source (t1ba, t1bb), so that RDEG can degenerate the pair at DC (L=0.5u as tail 1)} 540 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MT1BA l=0.5u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1000 0 0 {name=l89 lab=ibn}
C {lab_pin.sym} 620 970 0 0 {name=l90 lab=t1ba}
C {lab_pin.sym} 620 1030 0 0 {name=l91 lab=s1b}
C {lab_pin.sym} 620 1000 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MT1BB l=0.5u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1000 0 0 {name=l109 lab=ibn}
C {lab_pin.sym} 820 970 0 0 {name=l110 lab=t1bb}
C {lab_pin.sym} 820 1030 0 0 {name=l111 lab=s1b}
C {lab_pin.sym} 820 1000 0 0 {name=l112 lab=vss}
T {MS1B 60u: foot switch of both halves of tail 1b, scaled with them like MS1} 540 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MS1B l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1200 0 0 {name=l93 lab=en}
C {lab_pin.sym} 620 1170 0 0 {name=l94 lab=s1b}
C {lab_pin.sym} 620 1230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l96 lab=vss}
T {stage 1b pair 50u (same as stage 1, 14 uA/um): 36u gave 0.4 dB less (stage 1 gains, stage 1b loses more against stage 2's gates); gate on o1p drives o2n, so o2p follows o1p} 940 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=M1C l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1000 0 0 {name=l97 lab=o1p}
C {lab_pin.sym} 1020 970 0 0 {name=l98 lab=o2n}
C {lab_pin.sym} 1020 1030 0 0 {name=l99 lab=t1ba}
C {lab_pin.sym} 1020 1000 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=M1D l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l101 lab=o1n}
C {lab_pin.sym} 1220 970 0 0 {name=l102 lab=o2p}
C {lab_pin.sym} 1220 1030 0 0 {name=l103 lab=t1bb}
C {lab_pin.sym} 1220 1000 0 0 {name=l104 lab=vss}
T {R1C/R1D 318 ohm (2u x 2.2u): 0.22 V drop at 0.7 mA a side; 287 ohm gave 0.5 dB less, 350 ohm 0.3 dB more but left tail 2 at 0.19 V at slow_hot (scratch AC runs, not committed); tail 2 0.20 V at slow_hot, 0.16 V at slow_cold} 1340 870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1000 0 0 {name=R1C w=2e-6 l=2.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 970 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1400 1030 0 0 {name=l106 lab=o2n}
C {sg13g2_pr/rppd.sym} 1600 1000 0 0 {name=R1D w=2e-6 l=2.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 970 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1600 1030 0 0 {name=l108 lab=o2p}
T {RDEG 520 ohm (2u x 3.75u) between the half tails: stage 1b's DC gain from about 2.4 to about 0.8, so that the d2s's DC gain (stage 1 x 1b x 2) falls from about 25 to about 8. Without it the input pairs' mismatch offset moved the d2s output's DC by sigma 56 mV and the d2s gain from 11.7 to 13.1 dB over 8 samples (signoff sim d2s --samples 8, slow_hot, commit fdcccc6); the lowest output (0.34 V) put stage 2 near triode. With RDEG: d2s output 0.377..0.450 V (sigma 22.5 mV), gain 12.37..12.97 dB, cmrr 47.8..53.3 dB over the same 8 samples (signoff sim d2s --samples 8, slow_hot, commit 28f9bae). Design review V4 asks for a bounded DC gain.} 1740 870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1000 0 0 {name=RDEG w=2e-6 l=3.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 970 0 0 {name=l113 lab=t1ba}
C {lab_pin.sym} 1800 1030 0 0 {name=l114 lab=t1bb}
T {CDEG1/CDEG2 36 um square each (1.94 pF), plates swapped so that each source sees one bottom plate: they short RDEG at 3 GHz (27 ohm against 520), d2s gain 0.02 dB below the undegenerated stage, 25 um squares 0.1 dB (scratch AC runs, state 0, slow_hot, not committed); corner 1/(2 pi RDEG C) about 80 MHz, time constant about 1 ns, no DC-isolated node (both plates have tail paths)} 1940 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1000 0 0 {name=CDEG1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 970 0 0 {name=l115 lab=t1ba}
C {lab_pin.sym} 2000 1030 0 0 {name=l116 lab=t1bb}
C {sg13g2_pr/cap_cmim.sym} 2200 1000 0 0 {name=CDEG2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 970 0 0 {name=l117 lab=t1bb}
C {lab_pin.sym} 2200 1030 0 0 {name=l118 lab=t1ba}
