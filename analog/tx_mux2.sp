* tx_mux2: half-rate 2:1 latch mux, d0 sent while ck8 is high, d1 while it is low
.subckt tx_mux2 d0 d1 ck8 ck8b q vdd vss

* d0 capture latch, open while ck8 is low
Nc0p1 c0p d0 vdd vdd pmos_lvt l=20n nfin=3 $ data is settled long before ck8 rises
Nc0p2 x0 ck8 c0p vdd pmos_lvt l=20n nfin=3 $ data is settled long before ck8 rises
Nc0n2 x0 ck8b c0n vss nmos_lvt l=20n nfin=2 $ data is settled long before ck8 rises
Nc0n1 c0n d0 vss vss nmos_lvt l=20n nfin=2 $ data is settled long before ck8 rises
Nk0p1 k0p y0 vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nk0p2 x0 ck8b k0p vdd pmos_lvt l=20n nfin=1 $ holder only
Nk0n2 x0 ck8 k0n vss nmos_lvt l=20n nfin=1 $ holder only
Nk0n1 k0n y0 vss vss nmos_lvt l=20n nfin=1 $ holder only
Ny0p y0 x0 vdd vdd pmos_lvt l=20n nfin=3 $ drives the output gate and keeper
Ny0n y0 x0 vss vss nmos_lvt l=20n nfin=2 $ drives the output gate and keeper

* d1 capture latch, open while ck8 is low
Nc1p1 c1p d1 vdd vdd pmos_lvt l=20n nfin=3 $ same as d0 latch
Nc1p2 x1 ck8 c1p vdd pmos_lvt l=20n nfin=3 $ same as d0 latch
Nc1n2 x1 ck8b c1n vss nmos_lvt l=20n nfin=2 $ same as d0 latch
Nc1n1 c1n d1 vss vss nmos_lvt l=20n nfin=2 $ same as d0 latch
Nk1p1 k1p y1 vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nk1p2 x1 ck8b k1p vdd pmos_lvt l=20n nfin=1 $ holder only
Nk1n2 x1 ck8 k1n vss nmos_lvt l=20n nfin=1 $ holder only
Nk1n1 k1n y1 vss vss nmos_lvt l=20n nfin=1 $ holder only
Ny1p y1 x1 vdd vdd pmos_lvt l=20n nfin=2 $ drives one latch input
Ny1n y1 x1 vss vss nmos_lvt l=20n nfin=2 $ drives one latch input

* d1 retiming latch, open while ck8 is high
* This moves d1 by half a period so it holds still while it is sent.
Nr1p1 r1p y1 vdd vdd pmos_lvt l=20n nfin=3 $ settles within the high phase at ss
Nr1p2 x2 ck8b r1p vdd pmos_lvt l=20n nfin=3 $ settles within the high phase at ss
Nr1n2 x2 ck8 r1n vss nmos_lvt l=20n nfin=2 $ settles within the high phase at ss
Nr1n1 r1n y1 vss vss nmos_lvt l=20n nfin=2 $ settles within the high phase at ss
Nk2p1 k2p y2 vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nk2p2 x2 ck8 k2p vdd pmos_lvt l=20n nfin=1 $ holder only
Nk2n2 x2 ck8b k2n vss nmos_lvt l=20n nfin=1 $ holder only
Nk2n1 k2n y2 vss vss nmos_lvt l=20n nfin=1 $ holder only
Ny2p y2 x2 vdd vdd pmos_lvt l=20n nfin=3 $ same load as y0
Ny2n y2 x2 vss vss nmos_lvt l=20n nfin=2 $ same load as y0

* clocked select, ck8 high passes y0, ck8 low passes y2
* Both halves are identical and the clock devices sit next to qn, so ck8 rising and falling give the same delay.
Ns0p1 s0p y0 vdd vdd pmos_lvt l=20n nfin=4 $ qn edge about 5 ps
Ns0p2 qn ck8b s0p vdd pmos_lvt l=20n nfin=4 $ qn edge about 5 ps
Ns0n2 qn ck8 s0n vss nmos_lvt l=20n nfin=3 $ matches the PMOS pair
Ns0n1 s0n y0 vss vss nmos_lvt l=20n nfin=3 $ matches the PMOS pair
Ns2p1 s2p y2 vdd vdd pmos_lvt l=20n nfin=4 $ same as the y0 half
Ns2p2 qn ck8 s2p vdd pmos_lvt l=20n nfin=4 $ same as the y0 half
Ns2n2 qn ck8b s2n vss nmos_lvt l=20n nfin=3 $ same as the y0 half
Ns2n1 s2n y2 vss vss nmos_lvt l=20n nfin=3 $ same as the y0 half

* output inverter
Nqp q qn vdd vdd pmos_lvt l=20n nfin=6 $ 20-80% under 15 ps into the pre-driver
Nqn q qn vss vss nmos_lvt l=20n nfin=4 $ balances rise and fall

* wire loads
Cw_x0 x0 vss {0.15f*wire_scale*cap_scale}
Cw_x1 x1 vss {0.15f*wire_scale*cap_scale}
Cw_x2 x2 vss {0.15f*wire_scale*cap_scale}
Cw_y0 y0 vss {0.15f*wire_scale*cap_scale}
Cw_y1 y1 vss {0.15f*wire_scale*cap_scale}
Cw_y2 y2 vss {0.15f*wire_scale*cap_scale}
Cw_qn qn vss {0.15f*wire_scale*cap_scale}
Cw_c0p c0p vss {0.15f*wire_scale*cap_scale}
Cw_c0n c0n vss {0.15f*wire_scale*cap_scale}
Cw_c1p c1p vss {0.15f*wire_scale*cap_scale}
Cw_c1n c1n vss {0.15f*wire_scale*cap_scale}
Cw_r1p r1p vss {0.15f*wire_scale*cap_scale}
Cw_r1n r1n vss {0.15f*wire_scale*cap_scale}
Cw_k0p k0p vss {0.15f*wire_scale*cap_scale}
Cw_k0n k0n vss {0.15f*wire_scale*cap_scale}
Cw_k1p k1p vss {0.15f*wire_scale*cap_scale}
Cw_k1n k1n vss {0.15f*wire_scale*cap_scale}
Cw_k2p k2p vss {0.15f*wire_scale*cap_scale}
Cw_k2n k2n vss {0.15f*wire_scale*cap_scale}
Cw_s0p s0p vss {0.15f*wire_scale*cap_scale}
Cw_s0n s0n vss {0.15f*wire_scale*cap_scale}
Cw_s2p s2p vss {0.15f*wire_scale*cap_scale}
Cw_s2n s2n vss {0.15f*wire_scale*cap_scale}
.ends tx_mux2
