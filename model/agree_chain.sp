* agree_chain: the transistor chain over the 64 states at 3.0 GHz, for the agree bench.
.include @HEADER@
.include @NETLIST@
.include phaser_top.sp
* @HEADER@, @NETLIST@ and @ROOT@ are replaced by the agree bench, which writes this deck into its run
* folder; the netlist holds the extracted core with the schematic sumload, d2s, sf and bias

vsup vdd 0 dc {vdd}
iib 0 ibias dc 50u
ven en 0 dc {vdd}
* 1 V EMF behind 50 ohm into rfin, 50 ohm load on rfout: S21 = 2 v(rfout), as in the ac bench
vs src 0 dc 0 ac 1
rs src rfin 50
rl rfout 0 50
xdut rfin rfout ibias en isg im5 im4 im3 im2 im1 im0 qsg qm5 qm4 qm3 qm2 qm1 qm0 vdd 0 phaser
.include @ROOT@/benches/pins.inc
* the decoder's own table (made by running the decoder RTL in Icarus), trims 0
.include @ROOT@/build/decoder/states.inc

.control
* straight to source stepping: 96 iterations an operating point where gmin stepping took 187
* (Design failures, "Every operating point of the ac bench by gmin stepping")
* Source stepping first (no plain Newton, no gmin stepping, no transient operating point), except
* below 0 C, where source stepping failed for every state and gmin stepping goes first (Design
* failures, "Source stepping failed at -40 C"); an analysis whose operating point does not
* converge ($sim_status 1) runs again with gmin stepping before source stepping (Design failures,
* "Source stepping alone failed in one model sample")
set op_gmin = 0
set gmin_factor = 10
if $temp < 0
  set op_gmin = 1
* gmin divided by 30 a step, not 10: about half the iterations at -40 C, the same solution
* (Design failures, "Gmin stepping at -40 C")
  set gmin_factor = 30
end
optran 0 $op_gmin 1 0 1u 0
option gminfactor=$gmin_factor
let vv = @vsup[dc]
save rfout
set wr_singlescale
set wr_vecnames
unset appendwrite
let n = 0
while n < 64
  let x = st_isign[n] * vv
  alter visg dc = $&x
  let x = st_qsign[n] * vv
  alter vqsg dc = $&x
  let sim = st_imag[n]
  let sqm = st_qmag[n]
  let k = 0
  while k < 6
    let x = (floor(sim / 2^k) - 2 * floor(sim / 2^(k + 1))) * vv
    alter vim$&k dc = $&x
    let x = (floor(sqm / 2^k) - 2 * floor(sqm / 2^(k + 1))) * vv
    alter vqm$&k dc = $&x
    let k = k + 1
  end
  ac lin 1 3g 3g
  if $sim_status = 1
    echo "op retry: gmin stepping"
    optran 0 1 1 0 1u 0
    option gminfactor=10
    ac lin 1 3g 3g
    optran 0 $op_gmin 1 0 1u 0
    option gminfactor=$gmin_factor
    if $sim_status = 1
      echo "op retry failed"
    end
  end
  let s21 = 2 * v(rfout)
  let st = n + 0 * s21
  * agree_states.txt: state and S21, appended state by state, read by the agree bench
  wrdata agree_states.txt st s21
  destroy
  set appendwrite
  let n = n + 1
end
.endc
.end
