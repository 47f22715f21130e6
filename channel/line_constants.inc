* 10 mm coupled three-line package trace, SI units per metre
* Loss branches, L, C and coupling are fitted by python3 -m bhalane.channel_fit

* length and ladder
.param ch_length=0.01
.param ch_sections=32

* series resistance and inductance (ohm/m, H/m)
.param ch_rdc=200
.param ch_l=3.424e-07

* Skin effect, two R parallel L branches in series (ohm/m, H/m). The conductor follows
* R(f) = Rdc sqrt(1 + f/0.35 GHz). Each branch has its corner f_k = R_k/(2 pi L_k) at 3 and
* 24 GHz, and R_1, R_2 are solved so the ladder meets the law at both corners. Below its
* corner a branch is an inductor, so the branches add L_1 + L_2 = 5.1e-8 H/m (15% of ch_l)
* at 100 MHz.
.param ch_rs1=795.4
.param ch_ls1=4.219e-08
.param ch_rs2=1370
.param ch_ls2=9.086e-09

* mutual inductance (H/m), set for -24 dB far-end coupling at 8 GHz
.param ch_lm_adjacent=2.835e-08
.param ch_lm_outer=4.232e-09

* capacitance to ground and between lines (F/m)
.param ch_c=7.916e-11
.param ch_cm_adjacent=3.467e-12
.param ch_cm_outer=1.701e-13

* Dielectric loss, two Debye relaxations of equal strength at 4 and 40 GHz (ohm m, F/m),
* r_k = 1/(2 pi f_k c_d). c_d is set for -4.0 dB at 8 GHz, which takes a loss tangent of
* about 0.18. By causality the same relaxations carry the capacitance from 1.72e-10 F/m
* at 100 MHz to 1.30e-10 F/m at 16 GHz; ch_l and ch_c then give 50 ohm and 65 ps at 8 GHz.
.param ch_rd1=0.8592
.param ch_cd1=4.631e-11
.param ch_rd2=0.08592
.param ch_cd2=4.631e-11
