* tx_mux4: two half-rate 2:1 latch muxes on ck4, q0 from d0 and d1, q1 from d2 and d3
.subckt tx_mux4 d0 d1 d2 d3 ck4 ck4b q0 q1 vdd vss

* d0 capture latch, open while ck4 is low
Nac0p1 ac0p d0 vdd vdd pmos_lvt l=20n nfin=3 $ data is settled long before ck4 rises
Nac0p2 ax0 ck4 ac0p vdd pmos_lvt l=20n nfin=3 $ data is settled long before ck4 rises
Nac0n2 ax0 ck4b ac0n vss nmos_lvt l=20n nfin=2 $ data is settled long before ck4 rises
Nac0n1 ac0n d0 vss vss nmos_lvt l=20n nfin=2 $ data is settled long before ck4 rises
Nak0p1 ak0p ay0 vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nak0p2 ax0 ck4b ak0p vdd pmos_lvt l=20n nfin=1 $ holder only
Nak0n2 ax0 ck4 ak0n vss nmos_lvt l=20n nfin=1 $ holder only
Nak0n1 ak0n ay0 vss vss nmos_lvt l=20n nfin=1 $ holder only
Nay0p ay0 ax0 vdd vdd pmos_lvt l=20n nfin=3 $ drives the output gate and keeper
Nay0n ay0 ax0 vss vss nmos_lvt l=20n nfin=2 $ drives the output gate and keeper

* d1 capture latch, open while ck4 is low
Nac1p1 ac1p d1 vdd vdd pmos_lvt l=20n nfin=3 $ same as d0 latch
Nac1p2 ax1 ck4 ac1p vdd pmos_lvt l=20n nfin=3 $ same as d0 latch
Nac1n2 ax1 ck4b ac1n vss nmos_lvt l=20n nfin=2 $ same as d0 latch
Nac1n1 ac1n d1 vss vss nmos_lvt l=20n nfin=2 $ same as d0 latch
Nak1p1 ak1p ay1 vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nak1p2 ax1 ck4b ak1p vdd pmos_lvt l=20n nfin=1 $ holder only
Nak1n2 ax1 ck4 ak1n vss nmos_lvt l=20n nfin=1 $ holder only
Nak1n1 ak1n ay1 vss vss nmos_lvt l=20n nfin=1 $ holder only
Nay1p ay1 ax1 vdd vdd pmos_lvt l=20n nfin=2 $ drives one latch input
Nay1n ay1 ax1 vss vss nmos_lvt l=20n nfin=2 $ drives one latch input

* d1 retiming latch, open while ck4 is high
* This moves d1 by half a period so it holds still while it is sent.
Nar1p1 ar1p ay1 vdd vdd pmos_lvt l=20n nfin=3 $ settles within the high phase at ss
Nar1p2 ax2 ck4b ar1p vdd pmos_lvt l=20n nfin=3 $ settles within the high phase at ss
Nar1n2 ax2 ck4 ar1n vss nmos_lvt l=20n nfin=2 $ settles within the high phase at ss
Nar1n1 ar1n ay1 vss vss nmos_lvt l=20n nfin=2 $ settles within the high phase at ss
Nak2p1 ak2p ay2 vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nak2p2 ax2 ck4 ak2p vdd pmos_lvt l=20n nfin=1 $ holder only
Nak2n2 ax2 ck4b ak2n vss nmos_lvt l=20n nfin=1 $ holder only
Nak2n1 ak2n ay2 vss vss nmos_lvt l=20n nfin=1 $ holder only
Nay2p ay2 ax2 vdd vdd pmos_lvt l=20n nfin=3 $ same load as the d0 latch
Nay2n ay2 ax2 vss vss nmos_lvt l=20n nfin=2 $ same load as the d0 latch

* clocked select, ck4 high sends the even input
Nas0p1 as0p ay0 vdd vdd pmos_lvt l=20n nfin=3 $ one latch load, 4 GHz
Nas0p2 aqn ck4b as0p vdd pmos_lvt l=20n nfin=3 $ one latch load, 4 GHz
Nas0n2 aqn ck4 as0n vss nmos_lvt l=20n nfin=2 $ matches the PMOS pair
Nas0n1 as0n ay0 vss vss nmos_lvt l=20n nfin=2 $ matches the PMOS pair
Nas2p1 as2p ay2 vdd vdd pmos_lvt l=20n nfin=3 $ same as the first half
Nas2p2 aqn ck4 as2p vdd pmos_lvt l=20n nfin=3 $ same as the first half
Nas2n2 aqn ck4b as2n vss nmos_lvt l=20n nfin=2 $ same as the first half
Nas2n1 as2n ay2 vss vss nmos_lvt l=20n nfin=2 $ same as the first half

* output inverter
Naqp q0 aqn vdd vdd pmos_lvt l=20n nfin=4 $ tx_mux2 latch input and wire
Naqn q0 aqn vss vss nmos_lvt l=20n nfin=3 $ balances rise and fall

* wire loads
Cw_ax0 ax0 vss {0.15f*wire_scale*cap_scale}
Cw_ax1 ax1 vss {0.15f*wire_scale*cap_scale}
Cw_ax2 ax2 vss {0.15f*wire_scale*cap_scale}
Cw_ay0 ay0 vss {0.15f*wire_scale*cap_scale}
Cw_ay1 ay1 vss {0.15f*wire_scale*cap_scale}
Cw_ay2 ay2 vss {0.15f*wire_scale*cap_scale}
Cw_aqn aqn vss {0.15f*wire_scale*cap_scale}
Cw_ac0p ac0p vss {0.15f*wire_scale*cap_scale}
Cw_ac0n ac0n vss {0.15f*wire_scale*cap_scale}
Cw_ac1p ac1p vss {0.15f*wire_scale*cap_scale}
Cw_ac1n ac1n vss {0.15f*wire_scale*cap_scale}
Cw_ar1p ar1p vss {0.15f*wire_scale*cap_scale}
Cw_ar1n ar1n vss {0.15f*wire_scale*cap_scale}
Cw_ak0p ak0p vss {0.15f*wire_scale*cap_scale}
Cw_ak0n ak0n vss {0.15f*wire_scale*cap_scale}
Cw_ak1p ak1p vss {0.15f*wire_scale*cap_scale}
Cw_ak1n ak1n vss {0.15f*wire_scale*cap_scale}
Cw_ak2p ak2p vss {0.15f*wire_scale*cap_scale}
Cw_ak2n ak2n vss {0.15f*wire_scale*cap_scale}
Cw_as0p as0p vss {0.15f*wire_scale*cap_scale}
Cw_as0n as0n vss {0.15f*wire_scale*cap_scale}
Cw_as2p as2p vss {0.15f*wire_scale*cap_scale}
Cw_as2n as2n vss {0.15f*wire_scale*cap_scale}


* d2 capture latch, open while ck4 is low
Nbc0p1 bc0p d2 vdd vdd pmos_lvt l=20n nfin=3 $ data is settled long before ck4 rises
Nbc0p2 bx0 ck4 bc0p vdd pmos_lvt l=20n nfin=3 $ data is settled long before ck4 rises
Nbc0n2 bx0 ck4b bc0n vss nmos_lvt l=20n nfin=2 $ data is settled long before ck4 rises
Nbc0n1 bc0n d2 vss vss nmos_lvt l=20n nfin=2 $ data is settled long before ck4 rises
Nbk0p1 bk0p by0 vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nbk0p2 bx0 ck4b bk0p vdd pmos_lvt l=20n nfin=1 $ holder only
Nbk0n2 bx0 ck4 bk0n vss nmos_lvt l=20n nfin=1 $ holder only
Nbk0n1 bk0n by0 vss vss nmos_lvt l=20n nfin=1 $ holder only
Nby0p by0 bx0 vdd vdd pmos_lvt l=20n nfin=3 $ drives the output gate and keeper
Nby0n by0 bx0 vss vss nmos_lvt l=20n nfin=2 $ drives the output gate and keeper

* d3 capture latch, open while ck4 is low
Nbc1p1 bc1p d3 vdd vdd pmos_lvt l=20n nfin=3 $ same as d0 latch
Nbc1p2 bx1 ck4 bc1p vdd pmos_lvt l=20n nfin=3 $ same as d0 latch
Nbc1n2 bx1 ck4b bc1n vss nmos_lvt l=20n nfin=2 $ same as d0 latch
Nbc1n1 bc1n d3 vss vss nmos_lvt l=20n nfin=2 $ same as d0 latch
Nbk1p1 bk1p by1 vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nbk1p2 bx1 ck4b bk1p vdd pmos_lvt l=20n nfin=1 $ holder only
Nbk1n2 bx1 ck4 bk1n vss nmos_lvt l=20n nfin=1 $ holder only
Nbk1n1 bk1n by1 vss vss nmos_lvt l=20n nfin=1 $ holder only
Nby1p by1 bx1 vdd vdd pmos_lvt l=20n nfin=2 $ drives one latch input
Nby1n by1 bx1 vss vss nmos_lvt l=20n nfin=2 $ drives one latch input

* d3 retiming latch, open while ck4 is high
* This moves d3 by half a period so it holds still while it is sent.
Nbr1p1 br1p by1 vdd vdd pmos_lvt l=20n nfin=3 $ settles within the high phase at ss
Nbr1p2 bx2 ck4b br1p vdd pmos_lvt l=20n nfin=3 $ settles within the high phase at ss
Nbr1n2 bx2 ck4 br1n vss nmos_lvt l=20n nfin=2 $ settles within the high phase at ss
Nbr1n1 br1n by1 vss vss nmos_lvt l=20n nfin=2 $ settles within the high phase at ss
Nbk2p1 bk2p by2 vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nbk2p2 bx2 ck4 bk2p vdd pmos_lvt l=20n nfin=1 $ holder only
Nbk2n2 bx2 ck4b bk2n vss nmos_lvt l=20n nfin=1 $ holder only
Nbk2n1 bk2n by2 vss vss nmos_lvt l=20n nfin=1 $ holder only
Nby2p by2 bx2 vdd vdd pmos_lvt l=20n nfin=3 $ same load as the d0 latch
Nby2n by2 bx2 vss vss nmos_lvt l=20n nfin=2 $ same load as the d0 latch

* clocked select, ck4 high sends the even input
Nbs0p1 bs0p by0 vdd vdd pmos_lvt l=20n nfin=3 $ one latch load, 4 GHz
Nbs0p2 bqn ck4b bs0p vdd pmos_lvt l=20n nfin=3 $ one latch load, 4 GHz
Nbs0n2 bqn ck4 bs0n vss nmos_lvt l=20n nfin=2 $ matches the PMOS pair
Nbs0n1 bs0n by0 vss vss nmos_lvt l=20n nfin=2 $ matches the PMOS pair
Nbs2p1 bs2p by2 vdd vdd pmos_lvt l=20n nfin=3 $ same as the first half
Nbs2p2 bqn ck4 bs2p vdd pmos_lvt l=20n nfin=3 $ same as the first half
Nbs2n2 bqn ck4b bs2n vss nmos_lvt l=20n nfin=2 $ same as the first half
Nbs2n1 bs2n by2 vss vss nmos_lvt l=20n nfin=2 $ same as the first half

* output inverter
Nbqp q1 bqn vdd vdd pmos_lvt l=20n nfin=4 $ tx_mux2 latch input and wire
Nbqn q1 bqn vss vss nmos_lvt l=20n nfin=3 $ balances rise and fall

* wire loads
Cw_bx0 bx0 vss {0.15f*wire_scale*cap_scale}
Cw_bx1 bx1 vss {0.15f*wire_scale*cap_scale}
Cw_bx2 bx2 vss {0.15f*wire_scale*cap_scale}
Cw_by0 by0 vss {0.15f*wire_scale*cap_scale}
Cw_by1 by1 vss {0.15f*wire_scale*cap_scale}
Cw_by2 by2 vss {0.15f*wire_scale*cap_scale}
Cw_bqn bqn vss {0.15f*wire_scale*cap_scale}
Cw_bc0p bc0p vss {0.15f*wire_scale*cap_scale}
Cw_bc0n bc0n vss {0.15f*wire_scale*cap_scale}
Cw_bc1p bc1p vss {0.15f*wire_scale*cap_scale}
Cw_bc1n bc1n vss {0.15f*wire_scale*cap_scale}
Cw_br1p br1p vss {0.15f*wire_scale*cap_scale}
Cw_br1n br1n vss {0.15f*wire_scale*cap_scale}
Cw_bk0p bk0p vss {0.15f*wire_scale*cap_scale}
Cw_bk0n bk0n vss {0.15f*wire_scale*cap_scale}
Cw_bk1p bk1p vss {0.15f*wire_scale*cap_scale}
Cw_bk1n bk1n vss {0.15f*wire_scale*cap_scale}
Cw_bk2p bk2p vss {0.15f*wire_scale*cap_scale}
Cw_bk2n bk2n vss {0.15f*wire_scale*cap_scale}
Cw_bs0p bs0p vss {0.15f*wire_scale*cap_scale}
Cw_bs0n bs0n vss {0.15f*wire_scale*cap_scale}
Cw_bs2p bs2p vss {0.15f*wire_scale*cap_scale}
Cw_bs2n bs2n vss {0.15f*wire_scale*cap_scale}
.ends tx_mux4
