* rx_demux: 1:4 latch demultiplexer behind one comparator

* Static latch, transparent while en is high. A clocked inverter writes x, the output
* inverter drives q, and a clocked holder keeps x while the latch is closed. The input
* stack and the output inverter are sized per instance.
.subckt rx_demux_latch d q en enb vdd vss params: stack=1 drive=1
Nip1 iu d vdd vdd pmos_lvt l=20n nfin={stack} $ input stack, set by the rank's settling time
Nip2 x enb iu vdd pmos_lvt l=20n nfin={stack} $ input stack
Nin2 x en id vss nmos_lvt l=20n nfin={stack} $ input stack
Nin1 id d vss vss nmos_lvt l=20n nfin={stack} $ input stack
Nop q x vdd vdd pmos_lvt l=20n nfin={drive} $ output, set by the load
Non q x vss vss nmos_lvt l=20n nfin={drive} $ output, set by the load
Nfp1 fu q vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nfp2 x en fu vdd pmos_lvt l=20n nfin=1 $ holder only
Nfn2 x enb fd vss nmos_lvt l=20n nfin=1 $ holder only
Nfn1 fd q vss vss nmos_lvt l=20n nfin=1 $ holder only
Cw_x x vss {0.15f*wire_scale*cap_scale}
Cw_iu iu vss {0.15f*wire_scale*cap_scale}
Cw_id id vss {0.15f*wire_scale*cap_scale}
Cw_fu fu vss {0.15f*wire_scale*cap_scale}
Cw_fd fd vss {0.15f*wire_scale*cap_scale}
.ends rx_demux_latch

.subckt rx_demux d ck ck4 ck4b ck2 ck2b q0 q1 q2 q3 vdd vss

* own clock
Nckn_p ckn ck vdd vdd pmos_lvt l=20n nfin=3 $ three latches and one inverter
Nckn_n ckn ck vss vss nmos_lvt l=20n nfin=3 $ three latches and one inverter
Nckp_p ckp ckn vdd vdd pmos_lvt l=20n nfin=2 $ one latch
Nckp_n ckp ckn vss vss nmos_lvt l=20n nfin=2 $ one latch

* ck4 taken on the own clock
* Every divider edge follows ck rising, but demux B's bits are centred on ck falling, so a
* fixed delay on ck4 cannot centre the capture for both demuxes at every corner. Instead
* each phase of ck4 passes a latch that is open while this block's clock is high. In demux A
* ck4 moves while the latch is open and flows straight through. In demux B the new level
* waits for ckb rising. Either way the ck4 rank samples a few gates after this block's clock
* rises, near the middle of the relaunched bit.
* In demux B ck4 moves just after ckb falls, so the latch closes on ck itself and on ckn
* rather than on the slower ckp.
Xtake4 ck4 c4 ck ckn vdd vss rx_demux_latch stack=2 drive=3 $ follows ck4 within a gate, fifteen latch clock fins
Xtake4b ck4b c4b ck ckn vdd vss rx_demux_latch stack=2 drive=3 $ same as c4

* ck2 buffers
Nbuf2a_p c2b ck2 vdd vdd pmos_lvt l=20n nfin=3 $ twenty latch clock fins
Nbuf2a_n c2b ck2 vss vss nmos_lvt l=20n nfin=3 $ twenty latch clock fins
Nbuf2b_p c2 ck2b vdd vdd pmos_lvt l=20n nfin=3 $ twenty latch clock fins
Nbuf2b_n c2 ck2b vss vss nmos_lvt l=20n nfin=3 $ twenty latch clock fins

* relaunch, open while ck is low
* The latch is closed while the comparator resolves, so the ck4 rank only sees a new bit
* shortly after the falling edge of this block's ck.
Xrelaunch d relaunched ckn ckp vdd vss rx_demux_latch stack=2 drive=2 $ settles within a quarter of a bit, two latch inputs

* ck4 rank
* The early bit is taken on c4 rising and the late bit on c4 falling. Both launch on c4
* falling, well clear of the ck2 edges, which follow ck4 rising.
Xearly_capture relaunched early_captured c4b c4 vdd vss rx_demux_latch stack=2 drive=1 $ settles within a quarter of a bit, one latch input
Xearly_pass early_captured early_passed c4 c4b vdd vss rx_demux_latch stack=2 drive=1 $ settles within a quarter of a bit, one latch input
Xearly_launch early_passed early c4b c4 vdd vss rx_demux_latch stack=2 drive=2 $ settles within a quarter of a bit, two latch inputs
Xlate_capture relaunched late_captured c4 c4b vdd vss rx_demux_latch stack=2 drive=1 $ settles within a quarter of a bit, one latch input
Xlate_launch late_captured late c4b c4 vdd vss rx_demux_latch stack=2 drive=2 $ settles within a quarter of a bit, two latch inputs

* ck2 rank, q0 and q1 taken on ck2 falling
* Every output launches on ck2 rising. Minimum stacks are enough at 2 GHz.
Xfirst_capture early first_captured c2 c2b vdd vss rx_demux_latch stack=1 drive=1 $ one latch input
Xfirst_hold first_captured first_held c2b c2 vdd vss rx_demux_latch stack=1 drive=1 $ one latch input
Xfirst_launch first_held q0 c2 c2b vdd vss rx_demux_latch stack=1 drive=2 $ word former input and wire
Xsecond_capture late second_captured c2 c2b vdd vss rx_demux_latch stack=1 drive=1 $ one latch input
Xsecond_hold second_captured second_held c2b c2 vdd vss rx_demux_latch stack=1 drive=1 $ one latch input
Xsecond_launch second_held q1 c2 c2b vdd vss rx_demux_latch stack=1 drive=2 $ word former input and wire

* ck2 rank, q2 and q3 taken on ck2 rising
Xthird_capture early third_captured c2b c2 vdd vss rx_demux_latch stack=1 drive=1 $ one latch input
Xthird_launch third_captured q2 c2 c2b vdd vss rx_demux_latch stack=1 drive=2 $ word former input and wire
Xfourth_capture late fourth_captured c2b c2 vdd vss rx_demux_latch stack=1 drive=1 $ one latch input
Xfourth_launch fourth_captured q3 c2 c2b vdd vss rx_demux_latch stack=1 drive=2 $ word former input and wire

* wire loads
Cw_ckn ckn vss {0.15f*wire_scale*cap_scale}
Cw_ckp ckp vss {0.15f*wire_scale*cap_scale}
Cw_c4 c4 vss {0.15f*wire_scale*cap_scale}
Cw_c4b c4b vss {0.15f*wire_scale*cap_scale}
Cw_c2 c2 vss {0.15f*wire_scale*cap_scale}
Cw_c2b c2b vss {0.15f*wire_scale*cap_scale}
Cw_relaunched relaunched vss {0.15f*wire_scale*cap_scale}
Cw_early_captured early_captured vss {0.15f*wire_scale*cap_scale}
Cw_early_passed early_passed vss {0.15f*wire_scale*cap_scale}
Cw_early early vss {0.15f*wire_scale*cap_scale}
Cw_late_captured late_captured vss {0.15f*wire_scale*cap_scale}
Cw_late late vss {0.15f*wire_scale*cap_scale}
Cw_first_captured first_captured vss {0.15f*wire_scale*cap_scale}
Cw_first_held first_held vss {0.15f*wire_scale*cap_scale}
Cw_second_captured second_captured vss {0.15f*wire_scale*cap_scale}
Cw_second_held second_held vss {0.15f*wire_scale*cap_scale}
Cw_third_captured third_captured vss {0.15f*wire_scale*cap_scale}
Cw_fourth_captured fourth_captured vss {0.15f*wire_scale*cap_scale}
.ends rx_demux
