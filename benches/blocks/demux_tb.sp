demux_tb: demux A and B on the RX divider chain
* cells: analog/clock_divider.sp analog/rx_demux.sp
* kit: INVx1_ASAP7_75t_L INVx2_ASAP7_75t_L INVx3_ASAP7_75t_L
.param tedge=10p
Vdd vdd 0 {vdd}
Vdd_demux vdd_demux 0 {vdd}
Vdd_divider vdd_divider 0 {vdd}

* 8 GHz clock, ck rises one inverter after 100 ps
Vck ck_src 0 PULSE({vdd} 0 100p {tedge} {tedge} {62.5p-tedge} 125p)
Vckb ckb_src 0 PULSE(0 {vdd} 100p {tedge} {tedge} {62.5p-tedge} 125p)
Xck 0 vdd ck_src ck INVx3_ASAP7_75t_L
Xckb 0 vdd ckb_src ckb INVx3_ASAP7_75t_L

* reset released while ck is low
Vrst rst_src 0 PWL(0 0 565p 0 575p {vdd})
Xrst 0 vdd rst_src rst INVx2_ASAP7_75t_L

* RX divider chain, ck1 stage as load
Xdiv4 ck ckb rst ck4 ck4b vdd_divider 0 clock_divider
Xdiv2 ck4 ck4b rst ck2 ck2b vdd_divider 0 clock_divider
Xdiv1 ck2 ck2b rst ck1 ck1b vdd_divider 0 clock_divider

* comparator stand-ins, A on ck and B on ckb
Vda da_src 0 PWL(0 {vdd} 510.00p {vdd} 520.00p 0 635.00p 0 645.00p {vdd} 885.00p {vdd}
+ 895.00p 0 1010.00p 0 1020.00p {vdd} 1260.00p {vdd} 1270.00p 0 1510.00p 0
+ 1520.00p {vdd} 1635.00p {vdd} 1645.00p 0 1885.00p 0 1895.00p {vdd} 2010.00p {vdd}
+ 2020.00p 0 2135.00p 0 2145.00p {vdd} 2260.00p {vdd} 2270.00p 0 2510.00p 0
+ 2520.00p {vdd} 2635.00p {vdd} 2645.00p 0 3135.00p 0 3145.00p {vdd} 3260.00p {vdd}
+ 3270.00p 0 3510.00p 0 3520.00p {vdd} 3885.00p {vdd} 3895.00p 0 4135.00p 0
+ 4145.00p {vdd} 4260.00p {vdd} 4270.00p 0 4385.00p 0 4395.00p {vdd} 4635.00p {vdd}
+ 4645.00p 0 4760.00p 0 4770.00p {vdd} 4885.00p {vdd} 4895.00p 0 5260.00p 0
+ 5270.00p {vdd} 5385.00p {vdd} 5395.00p 0 5760.00p 0 5770.00p {vdd} 6010.00p {vdd}
+ 6020.00p 0 6260.00p 0 6270.00p {vdd} 6510.00p {vdd} 6520.00p 0 6635.00p 0
+ 6645.00p {vdd} 6760.00p {vdd} 6770.00p 0 6885.00p 0 6895.00p {vdd} 7010.00p {vdd}
+ 7020.00p 0 7135.00p 0 7145.00p {vdd} 7260.00p {vdd} 7270.00p 0 8135.00p 0
+ 8145.00p {vdd} 8885.00p {vdd} 8895.00p 0 9010.00p 0 9020.00p {vdd})
Xda 0 vdd da_src da INVx2_ASAP7_75t_L
Vdb db_src 0 PWL(0 {vdd} 947.50p {vdd} 957.50p 0 1072.50p 0 1082.50p {vdd} 1697.50p {vdd}
+ 1707.50p 0 1947.50p 0 1957.50p {vdd} 2447.50p {vdd} 2457.50p 0 2572.50p 0
+ 2582.50p {vdd} 2697.50p {vdd} 2707.50p 0 2822.50p 0 2832.50p {vdd} 3197.50p {vdd}
+ 3207.50p 0 3697.50p 0 3707.50p {vdd} 3947.50p {vdd} 3957.50p 0 4072.50p 0
+ 4082.50p {vdd} 4447.50p {vdd} 4457.50p 0 4572.50p 0 4582.50p {vdd} 4697.50p {vdd}
+ 4707.50p 0 4947.50p 0 4957.50p {vdd} 5197.50p {vdd} 5207.50p 0 5572.50p 0
+ 5582.50p {vdd} 5697.50p {vdd} 5707.50p 0 5822.50p 0 5832.50p {vdd} 5947.50p {vdd}
+ 5957.50p 0 6072.50p 0 6082.50p {vdd} 6322.50p {vdd} 6332.50p 0 6947.50p 0
+ 6957.50p {vdd} 7072.50p {vdd} 7082.50p 0 7197.50p 0 7207.50p {vdd} 7697.50p {vdd}
+ 7707.50p 0 8072.50p 0 8082.50p {vdd} 8447.50p {vdd} 8457.50p 0 8572.50p 0
+ 8582.50p {vdd} 8822.50p {vdd} 8832.50p 0 8947.50p 0 8957.50p {vdd} 9197.50p {vdd}
+ 9207.50p 0 9447.50p 0 9457.50p {vdd})
Xdb 0 vdd db_src db INVx2_ASAP7_75t_L

* demuxes
Xa da ck ck4 ck4b ck2 ck2b qa0 qa1 qa2 qa3 vdd_demux 0 rx_demux
Xb db ckb ck4 ck4b ck2 ck2b qb0 qb1 qb2 qb3 vdd_demux 0 rx_demux

* word former inputs
Xloada0 0 vdd qa0 loada0 INVx1_ASAP7_75t_L
Xloada1 0 vdd qa1 loada1 INVx1_ASAP7_75t_L
Xloada2 0 vdd qa2 loada2 INVx1_ASAP7_75t_L
Xloada3 0 vdd qa3 loada3 INVx1_ASAP7_75t_L
Xloadb0 0 vdd qb0 loadb0 INVx1_ASAP7_75t_L
Xloadb1 0 vdd qb1 loadb1 INVx1_ASAP7_75t_L
Xloadb2 0 vdd qb2 loadb2 INVx1_ASAP7_75t_L
Xloadb3 0 vdd qb3 loadb3 INVx1_ASAP7_75t_L

.control
save v(ck) v(ckb) v(ck4) v(ck2) v(ck1) v(da) v(db) v(qa0) v(qa1) v(qa2) v(qa3) v(qb0) v(qb1) v(qb2) v(qb3) v(xa.ckn) v(xa.relaunched) v(xa.c4) v(xa.c2) v(xa.early) v(xa.late) v(xb.ckn) v(xb.relaunched) v(xb.c4) v(xb.c2) v(xb.early) v(xb.late) i(vdd_demux) i(vdd_divider)
tran 1p 9.775n
write demux_tb.raw v(ck) v(ckb) v(ck4) v(ck2) v(ck1) v(da) v(db) v(qa0) v(qa1) v(qa2) v(qa3) v(qb0) v(qb1) v(qb2) v(qb3) v(xa.ckn) v(xa.relaunched) v(xa.c4) v(xa.c2) v(xa.early) v(xa.late) v(xb.ckn) v(xb.relaunched) v(xb.c4) v(xb.c2) v(xb.early) v(xb.late) i(vdd_demux) i(vdd_divider)
echo demux_tb_done
.endc
.end
