* decoder_cosim: the decoder in d_cosim (Icarus) wakes up at phase 8
.param vdd = 1.2
* run from tests/cases by `make decoder-cosim-test`, which writes this copy of spice/decoder_cosim.sp
* with $ROOT replaced
.include ../../build/decoder/decoder_cosim.sp

* clk 100 MHz, rising at 5, 15, ... ns; the decoder's rail rises at 8 ns with rst_n low; rst_n
* rises at 20 ns; en at 103 ns, between clk edges
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vrst rst_n 0 pwl(0 0 20n 0 20.05n {vdd})
ven en 0 pwl(0 0 103n 0 103.05n {vdd})
* phase = 8 = 001000 (45 deg), trims 0, mode 00
vp5 p5 0 0
vp4 p4 0 0
vp3 p3 0 {vdd}
vp2 p2 0 0
vp1 p1 0 0
vp0 p0 0 0
vz z 0 0
vsup vdd 0 pwl(0 0 8n 0 8.2n {vdd})

xdec clk rst_n en p5 p4 p3 p2 p1 p0 z z z z z z z z z z z z
+ isg im5 im4 im3 im2 im1 im0 qsg qm5 qm4 qm3 qm2 qm1 qm0 en_a vdd 0 phaser_ctrl_dig

.control
set num_threads = 1
save clk en en_a isg im5 im4 im3 im2 im1 im0 qsg qm5 qm4 qm3 qm2 qm1 qm0
tran 10p 200n
let fails = 0
* with the rail down the outputs are unknown, at vdd/2; reset values once the rail is up with
* rst_n low, at 10 ns
let x_at1 = -1
meas tran x_at1 find v(en_a) at = 1n
if x_at1 lt 0.5 | x_at1 gt 0.7
  let fails = fails + 1
  echo "decoder_cosim: en_a not unknown (vdd/2) with the rail down at 1 ns"
end
let e_at1 = -1
let m_at1 = -1
let s_at1 = -1
meas tran e_at1 find v(en_a) at = 10n
meas tran m_at1 find v(im0) at = 10n
meas tran s_at1 find v(isg) at = 10n
if e_at1 lt 0 | e_at1 gt 0.1 | m_at1 lt 0 | m_at1 gt 0.1 | s_at1 lt 0 | s_at1 gt 0.1
  let fails = fails + 1
  echo "decoder_cosim: outputs not at their reset values at 10 ns"
end
let t_en_a = -1
meas tran t_en_a when v(en_a) = 0.6 rise = 1
* a failed meas keeps the old value: -1 means en_a never rose
if t_en_a lt 0
  let fails = fails + 1
  echo "decoder_cosim: en_a never rose"
  let t_en_a = 150n
end
let t_en_a_ns = t_en_a * 1e9
echo "t_en_a_ns = $&t_en_a_ns"
* weights 1 ns before and 1 ns after en_a rises, from the bits (levels 0 / vdd)
let tb = t_en_a - 1n
let ta = t_en_a + 1n
let v_isgb = -1
meas tran v_isgb find v(isg) at = $&tb
if v_isgb lt 0
  let fails = fails + 1
end
let v_qsgb = -1
meas tran v_qsgb find v(qsg) at = $&tb
if v_qsgb lt 0
  let fails = fails + 1
end
let v_im0b = -1
meas tran v_im0b find v(im0) at = $&tb
if v_im0b lt 0
  let fails = fails + 1
end
let v_im1b = -1
meas tran v_im1b find v(im1) at = $&tb
if v_im1b lt 0
  let fails = fails + 1
end
let v_im2b = -1
meas tran v_im2b find v(im2) at = $&tb
if v_im2b lt 0
  let fails = fails + 1
end
let v_im3b = -1
meas tran v_im3b find v(im3) at = $&tb
if v_im3b lt 0
  let fails = fails + 1
end
let v_im4b = -1
meas tran v_im4b find v(im4) at = $&tb
if v_im4b lt 0
  let fails = fails + 1
end
let v_im5b = -1
meas tran v_im5b find v(im5) at = $&tb
if v_im5b lt 0
  let fails = fails + 1
end
let v_qm0b = -1
meas tran v_qm0b find v(qm0) at = $&tb
if v_qm0b lt 0
  let fails = fails + 1
end
let v_qm1b = -1
meas tran v_qm1b find v(qm1) at = $&tb
if v_qm1b lt 0
  let fails = fails + 1
end
let v_qm2b = -1
meas tran v_qm2b find v(qm2) at = $&tb
if v_qm2b lt 0
  let fails = fails + 1
end
let v_qm3b = -1
meas tran v_qm3b find v(qm3) at = $&tb
if v_qm3b lt 0
  let fails = fails + 1
end
let v_qm4b = -1
meas tran v_qm4b find v(qm4) at = $&tb
if v_qm4b lt 0
  let fails = fails + 1
end
let v_qm5b = -1
meas tran v_qm5b find v(qm5) at = $&tb
if v_qm5b lt 0
  let fails = fails + 1
end
let i_mag_b = -1
let q_mag_b = -1
let i_sign_b = -1
let q_sign_b = -1
* ("gt", not ">", which the control language reads as an output redirection)
let i_mag_b = 1 * (v_im0b gt 0.6) + 2 * (v_im1b gt 0.6) + 4 * (v_im2b gt 0.6) + 8 * (v_im3b gt 0.6) + 16 * (v_im4b gt 0.6) + 32 * (v_im5b gt 0.6)
let q_mag_b = 1 * (v_qm0b gt 0.6) + 2 * (v_qm1b gt 0.6) + 4 * (v_qm2b gt 0.6) + 8 * (v_qm3b gt 0.6) + 16 * (v_qm4b gt 0.6) + 32 * (v_qm5b gt 0.6)
let i_sign_b = v_isgb gt 0.6
let q_sign_b = v_qsgb gt 0.6
echo "i_sign_before = $&i_sign_b"
echo "i_mag_before = $&i_mag_b"
echo "q_sign_before = $&q_sign_b"
echo "q_mag_before = $&q_mag_b"
let v_isga = -1
meas tran v_isga find v(isg) at = $&ta
if v_isga lt 0
  let fails = fails + 1
end
let v_qsga = -1
meas tran v_qsga find v(qsg) at = $&ta
if v_qsga lt 0
  let fails = fails + 1
end
let v_im0a = -1
meas tran v_im0a find v(im0) at = $&ta
if v_im0a lt 0
  let fails = fails + 1
end
let v_im1a = -1
meas tran v_im1a find v(im1) at = $&ta
if v_im1a lt 0
  let fails = fails + 1
end
let v_im2a = -1
meas tran v_im2a find v(im2) at = $&ta
if v_im2a lt 0
  let fails = fails + 1
end
let v_im3a = -1
meas tran v_im3a find v(im3) at = $&ta
if v_im3a lt 0
  let fails = fails + 1
end
let v_im4a = -1
meas tran v_im4a find v(im4) at = $&ta
if v_im4a lt 0
  let fails = fails + 1
end
let v_im5a = -1
meas tran v_im5a find v(im5) at = $&ta
if v_im5a lt 0
  let fails = fails + 1
end
let v_qm0a = -1
meas tran v_qm0a find v(qm0) at = $&ta
if v_qm0a lt 0
  let fails = fails + 1
end
let v_qm1a = -1
meas tran v_qm1a find v(qm1) at = $&ta
if v_qm1a lt 0
  let fails = fails + 1
end
let v_qm2a = -1
meas tran v_qm2a find v(qm2) at = $&ta
if v_qm2a lt 0
  let fails = fails + 1
end
let v_qm3a = -1
meas tran v_qm3a find v(qm3) at = $&ta
if v_qm3a lt 0
  let fails = fails + 1
end
let v_qm4a = -1
meas tran v_qm4a find v(qm4) at = $&ta
if v_qm4a lt 0
  let fails = fails + 1
end
let v_qm5a = -1
meas tran v_qm5a find v(qm5) at = $&ta
if v_qm5a lt 0
  let fails = fails + 1
end
let i_mag_a = -1
let q_mag_a = -1
let i_sign_a = -1
let q_sign_a = -1
* ("gt", not ">", which the control language reads as an output redirection)
let i_mag_a = 1 * (v_im0a gt 0.6) + 2 * (v_im1a gt 0.6) + 4 * (v_im2a gt 0.6) + 8 * (v_im3a gt 0.6) + 16 * (v_im4a gt 0.6) + 32 * (v_im5a gt 0.6)
let q_mag_a = 1 * (v_qm0a gt 0.6) + 2 * (v_qm1a gt 0.6) + 4 * (v_qm2a gt 0.6) + 8 * (v_qm3a gt 0.6) + 16 * (v_qm4a gt 0.6) + 32 * (v_qm5a gt 0.6)
let i_sign_a = v_isga gt 0.6
let q_sign_a = v_qsga gt 0.6
echo "i_sign_after = $&i_sign_a"
echo "i_mag_after = $&i_mag_a"
echo "q_sign_after = $&q_sign_a"
echo "q_mag_after = $&q_mag_a"
* expected: 0 before (reset values), +39 / +39 after, en_a on the second clk edge after en (edges
* at 105, 115 ns, so about 115.2 ns)
if i_mag_b ne 0 | q_mag_b ne 0 | i_sign_b ne 0 | q_sign_b ne 0
  let fails = fails + 1
end
if i_mag_a ne 39 | q_mag_a ne 39 | i_sign_a ne 0 | q_sign_a ne 0
  let fails = fails + 1
end
if t_en_a_ns lt 115 | t_en_a_ns gt 116
  let fails = fails + 1
end
* failures also count outputs not at their reset values at 1 ns and any measure that failed
echo "decoder_cosim_failures = $&fails"
.endc
.end
