* core_blocks: the extracted core's block simulation behind the real-number model.
.include @HEADER@
.include @NETLIST@
* The model bench writes this deck into its run folder with @HEADER@ and @NETLIST@ replaced by
* $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the run's corner, seed and extracted core; the inert
* dummy-ring devices left out, as they carry no current and no charge) and appends the .control
* section that steps the states, so that one ngspice run keeps one mismatch draw at both
* conditions (trim and corner).

vsup vdd 0 dc {vdd}
iib 0 ibias dc 50u
ven en 0 dc {vdd}
xcore rfin sp sn vcm isg im5 im4 im3 im2 im1 im0 qsg qm5 qm4 qm3 qm2 qm1 qm0 en ibn_i ibn_q vdd 0 core
* the bias cell feeds vcm, ibn_i and ibn_q as in the chain; the bias legs of sumload, d2s and sf
* (ibn_l, ibn_d, ibn_s) end in their own blocks, not here
xbias ibias en vcm ibn_i ibn_q ibn_l ibn_d ibn_s vdd 0 bias
.include @ROOT@/benches/pins.inc

* summing nodes at the summing load's reference, VDD - 0.25 V, behind 1 H chokes: DC only
vsp sps 0 dc {vdd-0.25}
lsp sps sp 1
vsn sns 0 dc {vdd-0.25}
lsn sns sn 1

* ports: 1 rfin, 2 ip, 3 in, 4 qp, 5 qn, 6 sp, 7 sn; 2 to 7 behind 1 F, AC only, so the operating
* point is unchanged. From the 7-port Y matrix, rfin driven from 50 ohm, filter outputs open and
* summing nodes shorted, the bench takes the gate voltages of ip, in, qp, qn (the filter loaded by
* both VGAs), each VGA's short-circuit currents into the summing nodes through its own two gates
* (so slice k on in both VGAs gives dgI,k and dgQ,k apart) and the core's output admittance there
vp1 rfin 0 dc 0 portnum 1 z0 50
vp2 p2 0 dc 0 portnum 2 z0 50
cp2 p2 xcore.ip 1
vp3 p3 0 dc 0 portnum 3 z0 50
cp3 p3 xcore.in 1
vp4 p4 0 dc 0 portnum 4 z0 50
cp4 p4 xcore.qp 1
vp5 p5 0 dc 0 portnum 5 z0 50
cp5 p5 xcore.qn 1
vp6 p6 0 dc 0 portnum 6 z0 50
cp6 p6 sp 1
vp7 p7 0 dc 0 portnum 7 z0 50
cp7 p7 sn 1
