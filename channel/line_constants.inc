* 10 mm coupled three-line package trace, SI units per metre

* length and ladder
.param ch_length=0.01
.param ch_sections=32

* series resistance and inductance (ohm/m, H/m)
.param ch_rdc=200
.param ch_l=3.17e-7

* skin effect, two R parallel L branches in series (ohm/m, H/m)
.param ch_rs1=1290
.param ch_ls1=4.19e-7
.param ch_rs2=3370
.param ch_ls2=7.27e-8

* mutual inductance (H/m)
.param ch_lm_adjacent=3.35e-8
.param ch_lm_outer=5.0e-9

* capacitance to ground and between lines (F/m)
.param ch_c=1.21e-10
.param ch_cm_adjacent=5.3e-12
.param ch_cm_outer=2.6e-13

* dielectric loss, two R-C branches to ground (ohm m, F/m)
.param ch_rd1=11.5
.param ch_cd1=1.59e-11
.param ch_rd2=0.865
.param ch_cd2=1.59e-11
