* rx_comparator: integrating PMOS-input StrongARM with trim and SR output latch
.subckt rx_comparator in vref ck trim0 trim1 trim2 trim3 trim4 trim5 bias q qb vdd vss

* clock phase
Nckp ckn ck vdd vdd pmos_lvt l=20n nfin=12 $ turns the tail switch off and starts the reset
Nckn ckn ck vss vss nmos_lvt l=20n nfin=18 $ opens the 64-fin tail switch fast, which sets the resolve time

* tail
Ntail t1 bias vdd vdd pmos_lvt l=20n nfin=96 $ up to 960 uA from bias_cmp, in triode most of the time
Nsw t2 ckn t1 vdd pmos_lvt l=20n nfin=64 $ small drop at full tail current

* input pair
Ninp xp in t2 vdd pmos_lvt l=20n nfin=20 $ integration current at low headroom
Ninn xn vref t2 vdd pmos_lvt l=20n nfin=20 $ matches Ninp

* integration nodes
* The trim DAC's MOS capacitors load each side with about 3 fF at mid code, which sets
* the integration time and so the noise bandwidth.
Nrxp xp ckn vss vss nmos_lvt l=20n nfin=6 $ clears the trim load within the low phase at ss
Nrxn xn ckn vss vss nmos_lvt l=20n nfin=6 $ clears the trim load within the low phase at ss
Xtrim trim0 trim1 trim2 trim3 trim4 trim5 xp xn vdd vss rx_trim_dac

* regenerative latch
Nlpn ln lp xp vdd pmos_lvt l=20n nfin=8 $ regeneration gain
Nlpp lp ln xn vdd pmos_lvt l=20n nfin=8 $ regeneration gain
Nlnn ln lp vss vss nmos_lvt l=20n nfin=4 $ regeneration gain
Nlnp lp ln vss vss nmos_lvt l=20n nfin=4 $ regeneration gain
Nrln ln ckn vss vss nmos_lvt l=20n nfin=2 $ empties ln within the reset at ss, or the next trip remembers this decision
Nrlp lp ckn vss vss nmos_lvt l=20n nfin=2 $ empties lp within the reset at ss

* set and reset drive
Nsbp lpb lp vdd vdd pmos_lvt l=20n nfin=3 $ fast fall of lpb
Nsbn lpb lp vss vss nmos_lvt l=20n nfin=3 $ fast fall of lpb
Nrbp lnb ln vdd vdd pmos_lvt l=20n nfin=3 $ fast fall of lnb
Nrbn lnb ln vss vss nmos_lvt l=20n nfin=3 $ fast fall of lnb

* output latch
* A NAND latch with extra pull-downs from lp and ln, so q and qb both switch one
* gate after the decision. The NAND devices are minimum so they only hold the state.
Nqset q lpb vdd vdd pmos_lvt l=20n nfin=6 $ drives q high and the next stage
Nqhold q qb vdd vdd pmos_lvt l=20n nfin=1 $ keeper, loses to Nqclr
Nqs1 q lpb mq vss nmos_lvt l=20n nfin=1 $ keeper
Nqs2 mq qb vss vss nmos_lvt l=20n nfin=1 $ keeper
Nqclr q ln vss vss nmos_lvt l=20n nfin=4 $ drives q low, beats Nqhold
Nbset qb lnb vdd vdd pmos_lvt l=20n nfin=6 $ drives qb high and the next stage
Nbhold qb q vdd vdd pmos_lvt l=20n nfin=1 $ keeper, loses to Nbclr
Nbs1 qb lnb mb vss nmos_lvt l=20n nfin=1 $ keeper
Nbs2 mb q vss vss nmos_lvt l=20n nfin=1 $ keeper
Nbclr qb lp vss vss nmos_lvt l=20n nfin=4 $ drives qb low, beats Nbhold

* wire loads
Cw_ckn ckn vss {0.15f*wire_scale*cap_scale}
Cw_t1 t1 vss {0.15f*wire_scale*cap_scale}
Cw_t2 t2 vss {0.15f*wire_scale*cap_scale}
Cw_xp xp vss {0.15f*wire_scale*cap_scale}
Cw_xn xn vss {0.15f*wire_scale*cap_scale}
Cw_lp lp vss {0.15f*wire_scale*cap_scale}
Cw_ln ln vss {0.15f*wire_scale*cap_scale}
Cw_lpb lpb vss {0.15f*wire_scale*cap_scale}
Cw_lnb lnb vss {0.15f*wire_scale*cap_scale}
Cw_mq mq vss {0.15f*wire_scale*cap_scale}
Cw_mb mb vss {0.15f*wire_scale*cap_scale}
.ends rx_comparator
