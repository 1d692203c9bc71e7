v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {decclk: the decoder's clock, gated by en on the always-on side (all on vdd): clk_dec = clk & en. Ports: clk en clk_dec vdd vss.} -200 -360 0 0 0.3 0.3 {}
T {In sleep (en low) clk_dec sits at 0, so the free-running clk reaches only this gate's input: no cell of the dead decoder, no wire of its clock tree toggles. clk's NMOS sits at the foot of the stack, en's above it: the node between them is never charged from vdd by clk.} -200 -320 0 0 0.2 0.2 {}
T {A plain AND is safe here: clk_dec's first and last pulses around an en edge may be runts, but the decoder is in reset then (its reset is rst_n & pgood & en) and its rail is off or ramping.} -200 -290 0 0 0.2 0.2 {}
T {NAND 1u / 1u at minimum length: the clk pin's load is these two gates (about 2 fF)} 0 -120 0 0 0.2 0.2 {}
T {inverter 2u / 1u drives the decoder's clock root (its input and about 20 fF of routed wire) in about 50 ps} 600 -120 0 0 0.2 0.2 {}
C {ipin.sym} -600 -270 0 0 {name=p1 lab=clk}
C {ipin.sym} -600 -240 0 0 {name=p2 lab=en}
C {opin.sym} -600 -210 0 0 {name=p3 lab=clk_dec}
C {iopin.sym} -600 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -150 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=en}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=nclk}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MCPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=nclk}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MCNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l9 lab=en}
C {lab_pin.sym} 20 170 0 0 {name=l10 lab=nclk}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=nc1}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MCNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 20 370 0 0 {name=l14 lab=nc1}
C {lab_pin.sym} 20 430 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MCIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l17 lab=nclk}
C {lab_pin.sym} 620 -30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l19 lab=clk_dec}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MCIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l21 lab=nclk}
C {lab_pin.sym} 620 170 0 0 {name=l22 lab=clk_dec}
C {lab_pin.sym} 620 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l24 lab=vss}
