* rx_demux: 1:4 latch demultiplexer behind one comparator
.subckt rx_demux d ck ck4 ck4b ck2 ck2b q0 q1 q2 q3 vdd vss

* own clock
Nckn_p ckn ck vdd vdd pmos_lvt l=20n nfin=2 $ one latch and an inverter
Nckn_n ckn ck vss vss nmos_lvt l=20n nfin=2 $ one latch and an inverter
Nckp_p ckp ckn vdd vdd pmos_lvt l=20n nfin=2 $ one latch
Nckp_n ckp ckn vss vss nmos_lvt l=20n nfin=2 $ one latch

* ck4 buffers
* Each phase passes 3 inverters, which places the ck4 capture about halfway
* between a bit relaunched on ck and one relaunched on ckb.
Nbuf4a1_p ck4_d1 ck4 vdd vdd pmos_lvt l=20n nfin=2 $ delay stage
Nbuf4a1_n ck4_d1 ck4 vss vss nmos_lvt l=20n nfin=2 $ delay stage
Nbuf4b1_p ck4b_d1 ck4b vdd vdd pmos_lvt l=20n nfin=2 $ delay stage
Nbuf4b1_n ck4b_d1 ck4b vss vss nmos_lvt l=20n nfin=2 $ delay stage
Nbuf4a2_p ck4_d2 ck4_d1 vdd vdd pmos_lvt l=20n nfin=2 $ delay stage
Nbuf4a2_n ck4_d2 ck4_d1 vss vss nmos_lvt l=20n nfin=2 $ delay stage
Nbuf4b2_p ck4b_d2 ck4b_d1 vdd vdd pmos_lvt l=20n nfin=2 $ delay stage
Nbuf4b2_n ck4b_d2 ck4b_d1 vss vss nmos_lvt l=20n nfin=2 $ delay stage
Nbuf4a3_p c4b ck4_d2 vdd vdd pmos_lvt l=20n nfin=3 $ fifteen latch clock fins
Nbuf4a3_n c4b ck4_d2 vss vss nmos_lvt l=20n nfin=3 $ fifteen latch clock fins
Nbuf4b3_p c4 ck4b_d2 vdd vdd pmos_lvt l=20n nfin=3 $ fifteen latch clock fins
Nbuf4b3_n c4 ck4b_d2 vss vss nmos_lvt l=20n nfin=3 $ fifteen latch clock fins

* ck2 buffers
Nbuf2a_p c2b ck2 vdd vdd pmos_lvt l=20n nfin=3 $ twenty latch clock fins
Nbuf2a_n c2b ck2 vss vss nmos_lvt l=20n nfin=3 $ twenty latch clock fins
Nbuf2b_p c2 ck2b vdd vdd pmos_lvt l=20n nfin=3 $ twenty latch clock fins
Nbuf2b_n c2 ck2b vss vss nmos_lvt l=20n nfin=3 $ twenty latch clock fins

* relaunch, open while ck is low
Nrelaunch_ip1 relaunch_iu d vdd vdd pmos_lvt l=20n nfin=2 $ settles within a quarter of a bit
Nrelaunch_ip2 relaunch_x ckp relaunch_iu vdd pmos_lvt l=20n nfin=2 $ settles within a quarter of a bit
Nrelaunch_in2 relaunch_x ckn relaunch_id vss nmos_lvt l=20n nfin=2 $ settles within a quarter of a bit
Nrelaunch_in1 relaunch_id d vss vss nmos_lvt l=20n nfin=2 $ settles within a quarter of a bit
Nrelaunch_op relaunched relaunch_x vdd vdd pmos_lvt l=20n nfin=2 $ drives two latch inputs
Nrelaunch_on relaunched relaunch_x vss vss nmos_lvt l=20n nfin=2 $ drives two latch inputs
Nrelaunch_fp1 relaunch_fu relaunched vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nrelaunch_fp2 relaunch_x ckn relaunch_fu vdd pmos_lvt l=20n nfin=1 $ holder only
Nrelaunch_fn2 relaunch_x ckp relaunch_fd vss nmos_lvt l=20n nfin=1 $ holder only
Nrelaunch_fn1 relaunch_fd relaunched vss vss nmos_lvt l=20n nfin=1 $ holder only

* ck4 rank, early bit
Nearly_capture_ip1 early_capture_iu relaunched vdd vdd pmos_lvt l=20n nfin=2 $ settles within a quarter of a bit
Nearly_capture_ip2 early_capture_x c4 early_capture_iu vdd pmos_lvt l=20n nfin=2 $ settles within a quarter of a bit
Nearly_capture_in2 early_capture_x c4b early_capture_id vss nmos_lvt l=20n nfin=2 $ settles within a quarter of a bit
Nearly_capture_in1 early_capture_id relaunched vss vss nmos_lvt l=20n nfin=2 $ settles within a quarter of a bit
Nearly_capture_op early_captured early_capture_x vdd vdd pmos_lvt l=20n nfin=1 $ drives two latch inputs
Nearly_capture_on early_captured early_capture_x vss vss nmos_lvt l=20n nfin=1 $ drives two latch inputs
Nearly_capture_fp1 early_capture_fu early_captured vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nearly_capture_fp2 early_capture_x c4b early_capture_fu vdd pmos_lvt l=20n nfin=1 $ holder only
Nearly_capture_fn2 early_capture_x c4 early_capture_fd vss nmos_lvt l=20n nfin=1 $ holder only
Nearly_capture_fn1 early_capture_fd early_captured vss vss nmos_lvt l=20n nfin=1 $ holder only
Nearly_pass_ip1 early_pass_iu early_captured vdd vdd pmos_lvt l=20n nfin=2 $ settles within a quarter of a bit
Nearly_pass_ip2 early_pass_x c4b early_pass_iu vdd pmos_lvt l=20n nfin=2 $ settles within a quarter of a bit
Nearly_pass_in2 early_pass_x c4 early_pass_id vss nmos_lvt l=20n nfin=2 $ settles within a quarter of a bit
Nearly_pass_in1 early_pass_id early_captured vss vss nmos_lvt l=20n nfin=2 $ settles within a quarter of a bit
Nearly_pass_op early_passed early_pass_x vdd vdd pmos_lvt l=20n nfin=1 $ drives two latch inputs
Nearly_pass_on early_passed early_pass_x vss vss nmos_lvt l=20n nfin=1 $ drives two latch inputs
Nearly_pass_fp1 early_pass_fu early_passed vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nearly_pass_fp2 early_pass_x c4 early_pass_fu vdd pmos_lvt l=20n nfin=1 $ holder only
Nearly_pass_fn2 early_pass_x c4b early_pass_fd vss nmos_lvt l=20n nfin=1 $ holder only
Nearly_pass_fn1 early_pass_fd early_passed vss vss nmos_lvt l=20n nfin=1 $ holder only
Nearly_launch_ip1 early_launch_iu early_passed vdd vdd pmos_lvt l=20n nfin=2 $ settles within a quarter of a bit
Nearly_launch_ip2 early_launch_x c4 early_launch_iu vdd pmos_lvt l=20n nfin=2 $ settles within a quarter of a bit
Nearly_launch_in2 early_launch_x c4b early_launch_id vss nmos_lvt l=20n nfin=2 $ settles within a quarter of a bit
Nearly_launch_in1 early_launch_id early_passed vss vss nmos_lvt l=20n nfin=2 $ settles within a quarter of a bit
Nearly_launch_op early early_launch_x vdd vdd pmos_lvt l=20n nfin=2 $ drives two latch inputs
Nearly_launch_on early early_launch_x vss vss nmos_lvt l=20n nfin=2 $ drives two latch inputs
Nearly_launch_fp1 early_launch_fu early vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nearly_launch_fp2 early_launch_x c4b early_launch_fu vdd pmos_lvt l=20n nfin=1 $ holder only
Nearly_launch_fn2 early_launch_x c4 early_launch_fd vss nmos_lvt l=20n nfin=1 $ holder only
Nearly_launch_fn1 early_launch_fd early vss vss nmos_lvt l=20n nfin=1 $ holder only

* ck4 rank, late bit
Nlate_capture_ip1 late_capture_iu relaunched vdd vdd pmos_lvt l=20n nfin=2 $ settles within a quarter of a bit
Nlate_capture_ip2 late_capture_x c4b late_capture_iu vdd pmos_lvt l=20n nfin=2 $ settles within a quarter of a bit
Nlate_capture_in2 late_capture_x c4 late_capture_id vss nmos_lvt l=20n nfin=2 $ settles within a quarter of a bit
Nlate_capture_in1 late_capture_id relaunched vss vss nmos_lvt l=20n nfin=2 $ settles within a quarter of a bit
Nlate_capture_op late_captured late_capture_x vdd vdd pmos_lvt l=20n nfin=1 $ drives two latch inputs
Nlate_capture_on late_captured late_capture_x vss vss nmos_lvt l=20n nfin=1 $ drives two latch inputs
Nlate_capture_fp1 late_capture_fu late_captured vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nlate_capture_fp2 late_capture_x c4 late_capture_fu vdd pmos_lvt l=20n nfin=1 $ holder only
Nlate_capture_fn2 late_capture_x c4b late_capture_fd vss nmos_lvt l=20n nfin=1 $ holder only
Nlate_capture_fn1 late_capture_fd late_captured vss vss nmos_lvt l=20n nfin=1 $ holder only
Nlate_launch_ip1 late_launch_iu late_captured vdd vdd pmos_lvt l=20n nfin=2 $ settles within a quarter of a bit
Nlate_launch_ip2 late_launch_x c4 late_launch_iu vdd pmos_lvt l=20n nfin=2 $ settles within a quarter of a bit
Nlate_launch_in2 late_launch_x c4b late_launch_id vss nmos_lvt l=20n nfin=2 $ settles within a quarter of a bit
Nlate_launch_in1 late_launch_id late_captured vss vss nmos_lvt l=20n nfin=2 $ settles within a quarter of a bit
Nlate_launch_op late late_launch_x vdd vdd pmos_lvt l=20n nfin=2 $ drives two latch inputs
Nlate_launch_on late late_launch_x vss vss nmos_lvt l=20n nfin=2 $ drives two latch inputs
Nlate_launch_fp1 late_launch_fu late vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nlate_launch_fp2 late_launch_x c4b late_launch_fu vdd pmos_lvt l=20n nfin=1 $ holder only
Nlate_launch_fn2 late_launch_x c4 late_launch_fd vss nmos_lvt l=20n nfin=1 $ holder only
Nlate_launch_fn1 late_launch_fd late vss vss nmos_lvt l=20n nfin=1 $ holder only

* ck2 rank, q0 and q1 held for one ck4 period
Nfirst_capture_ip1 first_capture_iu early vdd vdd pmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nfirst_capture_ip2 first_capture_x c2b first_capture_iu vdd pmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nfirst_capture_in2 first_capture_x c2 first_capture_id vss nmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nfirst_capture_in1 first_capture_id early vss vss nmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nfirst_capture_op first_captured first_capture_x vdd vdd pmos_lvt l=20n nfin=1 $ one latch input
Nfirst_capture_on first_captured first_capture_x vss vss nmos_lvt l=20n nfin=1 $ one latch input
Nfirst_capture_fp1 first_capture_fu first_captured vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nfirst_capture_fp2 first_capture_x c2 first_capture_fu vdd pmos_lvt l=20n nfin=1 $ holder only
Nfirst_capture_fn2 first_capture_x c2b first_capture_fd vss nmos_lvt l=20n nfin=1 $ holder only
Nfirst_capture_fn1 first_capture_fd first_captured vss vss nmos_lvt l=20n nfin=1 $ holder only
Nfirst_hold_ip1 first_hold_iu first_captured vdd vdd pmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nfirst_hold_ip2 first_hold_x c2 first_hold_iu vdd pmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nfirst_hold_in2 first_hold_x c2b first_hold_id vss nmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nfirst_hold_in1 first_hold_id first_captured vss vss nmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nfirst_hold_op first_held first_hold_x vdd vdd pmos_lvt l=20n nfin=1 $ one latch input
Nfirst_hold_on first_held first_hold_x vss vss nmos_lvt l=20n nfin=1 $ one latch input
Nfirst_hold_fp1 first_hold_fu first_held vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nfirst_hold_fp2 first_hold_x c2b first_hold_fu vdd pmos_lvt l=20n nfin=1 $ holder only
Nfirst_hold_fn2 first_hold_x c2 first_hold_fd vss nmos_lvt l=20n nfin=1 $ holder only
Nfirst_hold_fn1 first_hold_fd first_held vss vss nmos_lvt l=20n nfin=1 $ holder only
Nfirst_launch_ip1 first_launch_iu first_held vdd vdd pmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nfirst_launch_ip2 first_launch_x c2b first_launch_iu vdd pmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nfirst_launch_in2 first_launch_x c2 first_launch_id vss nmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nfirst_launch_in1 first_launch_id first_held vss vss nmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nfirst_launch_op q0 first_launch_x vdd vdd pmos_lvt l=20n nfin=2 $ one latch input
Nfirst_launch_on q0 first_launch_x vss vss nmos_lvt l=20n nfin=2 $ one latch input
Nfirst_launch_fp1 first_launch_fu q0 vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nfirst_launch_fp2 first_launch_x c2 first_launch_fu vdd pmos_lvt l=20n nfin=1 $ holder only
Nfirst_launch_fn2 first_launch_x c2b first_launch_fd vss nmos_lvt l=20n nfin=1 $ holder only
Nfirst_launch_fn1 first_launch_fd q0 vss vss nmos_lvt l=20n nfin=1 $ holder only
Nsecond_capture_ip1 second_capture_iu late vdd vdd pmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nsecond_capture_ip2 second_capture_x c2b second_capture_iu vdd pmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nsecond_capture_in2 second_capture_x c2 second_capture_id vss nmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nsecond_capture_in1 second_capture_id late vss vss nmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nsecond_capture_op second_captured second_capture_x vdd vdd pmos_lvt l=20n nfin=1 $ one latch input
Nsecond_capture_on second_captured second_capture_x vss vss nmos_lvt l=20n nfin=1 $ one latch input
Nsecond_capture_fp1 second_capture_fu second_captured vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nsecond_capture_fp2 second_capture_x c2 second_capture_fu vdd pmos_lvt l=20n nfin=1 $ holder only
Nsecond_capture_fn2 second_capture_x c2b second_capture_fd vss nmos_lvt l=20n nfin=1 $ holder only
Nsecond_capture_fn1 second_capture_fd second_captured vss vss nmos_lvt l=20n nfin=1 $ holder only
Nsecond_hold_ip1 second_hold_iu second_captured vdd vdd pmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nsecond_hold_ip2 second_hold_x c2 second_hold_iu vdd pmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nsecond_hold_in2 second_hold_x c2b second_hold_id vss nmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nsecond_hold_in1 second_hold_id second_captured vss vss nmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nsecond_hold_op second_held second_hold_x vdd vdd pmos_lvt l=20n nfin=1 $ one latch input
Nsecond_hold_on second_held second_hold_x vss vss nmos_lvt l=20n nfin=1 $ one latch input
Nsecond_hold_fp1 second_hold_fu second_held vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nsecond_hold_fp2 second_hold_x c2b second_hold_fu vdd pmos_lvt l=20n nfin=1 $ holder only
Nsecond_hold_fn2 second_hold_x c2 second_hold_fd vss nmos_lvt l=20n nfin=1 $ holder only
Nsecond_hold_fn1 second_hold_fd second_held vss vss nmos_lvt l=20n nfin=1 $ holder only
Nsecond_launch_ip1 second_launch_iu second_held vdd vdd pmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nsecond_launch_ip2 second_launch_x c2b second_launch_iu vdd pmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nsecond_launch_in2 second_launch_x c2 second_launch_id vss nmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nsecond_launch_in1 second_launch_id second_held vss vss nmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nsecond_launch_op q1 second_launch_x vdd vdd pmos_lvt l=20n nfin=2 $ one latch input
Nsecond_launch_on q1 second_launch_x vss vss nmos_lvt l=20n nfin=2 $ one latch input
Nsecond_launch_fp1 second_launch_fu q1 vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nsecond_launch_fp2 second_launch_x c2 second_launch_fu vdd pmos_lvt l=20n nfin=1 $ holder only
Nsecond_launch_fn2 second_launch_x c2b second_launch_fd vss nmos_lvt l=20n nfin=1 $ holder only
Nsecond_launch_fn1 second_launch_fd q1 vss vss nmos_lvt l=20n nfin=1 $ holder only

* ck2 rank, q2 and q3
Nthird_capture_ip1 third_capture_iu early vdd vdd pmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nthird_capture_ip2 third_capture_x c2 third_capture_iu vdd pmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nthird_capture_in2 third_capture_x c2b third_capture_id vss nmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nthird_capture_in1 third_capture_id early vss vss nmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nthird_capture_op third_captured third_capture_x vdd vdd pmos_lvt l=20n nfin=1 $ one latch input
Nthird_capture_on third_captured third_capture_x vss vss nmos_lvt l=20n nfin=1 $ one latch input
Nthird_capture_fp1 third_capture_fu third_captured vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nthird_capture_fp2 third_capture_x c2b third_capture_fu vdd pmos_lvt l=20n nfin=1 $ holder only
Nthird_capture_fn2 third_capture_x c2 third_capture_fd vss nmos_lvt l=20n nfin=1 $ holder only
Nthird_capture_fn1 third_capture_fd third_captured vss vss nmos_lvt l=20n nfin=1 $ holder only
Nthird_launch_ip1 third_launch_iu third_captured vdd vdd pmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nthird_launch_ip2 third_launch_x c2b third_launch_iu vdd pmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nthird_launch_in2 third_launch_x c2 third_launch_id vss nmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nthird_launch_in1 third_launch_id third_captured vss vss nmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nthird_launch_op q2 third_launch_x vdd vdd pmos_lvt l=20n nfin=2 $ one latch input
Nthird_launch_on q2 third_launch_x vss vss nmos_lvt l=20n nfin=2 $ one latch input
Nthird_launch_fp1 third_launch_fu q2 vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nthird_launch_fp2 third_launch_x c2 third_launch_fu vdd pmos_lvt l=20n nfin=1 $ holder only
Nthird_launch_fn2 third_launch_x c2b third_launch_fd vss nmos_lvt l=20n nfin=1 $ holder only
Nthird_launch_fn1 third_launch_fd q2 vss vss nmos_lvt l=20n nfin=1 $ holder only
Nfourth_capture_ip1 fourth_capture_iu late vdd vdd pmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nfourth_capture_ip2 fourth_capture_x c2 fourth_capture_iu vdd pmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nfourth_capture_in2 fourth_capture_x c2b fourth_capture_id vss nmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nfourth_capture_in1 fourth_capture_id late vss vss nmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nfourth_capture_op fourth_captured fourth_capture_x vdd vdd pmos_lvt l=20n nfin=1 $ one latch input
Nfourth_capture_on fourth_captured fourth_capture_x vss vss nmos_lvt l=20n nfin=1 $ one latch input
Nfourth_capture_fp1 fourth_capture_fu fourth_captured vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nfourth_capture_fp2 fourth_capture_x c2b fourth_capture_fu vdd pmos_lvt l=20n nfin=1 $ holder only
Nfourth_capture_fn2 fourth_capture_x c2 fourth_capture_fd vss nmos_lvt l=20n nfin=1 $ holder only
Nfourth_capture_fn1 fourth_capture_fd fourth_captured vss vss nmos_lvt l=20n nfin=1 $ holder only
Nfourth_launch_ip1 fourth_launch_iu fourth_captured vdd vdd pmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nfourth_launch_ip2 fourth_launch_x c2b fourth_launch_iu vdd pmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nfourth_launch_in2 fourth_launch_x c2 fourth_launch_id vss nmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nfourth_launch_in1 fourth_launch_id fourth_captured vss vss nmos_lvt l=20n nfin=1 $ 2 GHz rank, minimum
Nfourth_launch_op q3 fourth_launch_x vdd vdd pmos_lvt l=20n nfin=2 $ one latch input
Nfourth_launch_on q3 fourth_launch_x vss vss nmos_lvt l=20n nfin=2 $ one latch input
Nfourth_launch_fp1 fourth_launch_fu q3 vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nfourth_launch_fp2 fourth_launch_x c2 fourth_launch_fu vdd pmos_lvt l=20n nfin=1 $ holder only
Nfourth_launch_fn2 fourth_launch_x c2b fourth_launch_fd vss nmos_lvt l=20n nfin=1 $ holder only
Nfourth_launch_fn1 fourth_launch_fd q3 vss vss nmos_lvt l=20n nfin=1 $ holder only

* wire loads
Cw_ckn ckn vss {0.15f*wire_scale*cap_scale}
Cw_ckp ckp vss {0.15f*wire_scale*cap_scale}
Cw_ck4_d1 ck4_d1 vss {0.15f*wire_scale*cap_scale}
Cw_ck4b_d1 ck4b_d1 vss {0.15f*wire_scale*cap_scale}
Cw_ck4_d2 ck4_d2 vss {0.15f*wire_scale*cap_scale}
Cw_ck4b_d2 ck4b_d2 vss {0.15f*wire_scale*cap_scale}
Cw_c4b c4b vss {0.15f*wire_scale*cap_scale}
Cw_c4 c4 vss {0.15f*wire_scale*cap_scale}
Cw_c2 c2 vss {0.15f*wire_scale*cap_scale}
Cw_c2b c2b vss {0.15f*wire_scale*cap_scale}
Cw_relaunch_x relaunch_x vss {0.15f*wire_scale*cap_scale}
Cw_relaunch_iu relaunch_iu vss {0.15f*wire_scale*cap_scale}
Cw_relaunch_id relaunch_id vss {0.15f*wire_scale*cap_scale}
Cw_relaunch_fu relaunch_fu vss {0.15f*wire_scale*cap_scale}
Cw_relaunch_fd relaunch_fd vss {0.15f*wire_scale*cap_scale}
Cw_relaunched relaunched vss {0.15f*wire_scale*cap_scale}
Cw_early_capture_x early_capture_x vss {0.15f*wire_scale*cap_scale}
Cw_early_capture_iu early_capture_iu vss {0.15f*wire_scale*cap_scale}
Cw_early_capture_id early_capture_id vss {0.15f*wire_scale*cap_scale}
Cw_early_capture_fu early_capture_fu vss {0.15f*wire_scale*cap_scale}
Cw_early_capture_fd early_capture_fd vss {0.15f*wire_scale*cap_scale}
Cw_early_pass_x early_pass_x vss {0.15f*wire_scale*cap_scale}
Cw_early_pass_iu early_pass_iu vss {0.15f*wire_scale*cap_scale}
Cw_early_pass_id early_pass_id vss {0.15f*wire_scale*cap_scale}
Cw_early_pass_fu early_pass_fu vss {0.15f*wire_scale*cap_scale}
Cw_early_pass_fd early_pass_fd vss {0.15f*wire_scale*cap_scale}
Cw_early_launch_x early_launch_x vss {0.15f*wire_scale*cap_scale}
Cw_early_launch_iu early_launch_iu vss {0.15f*wire_scale*cap_scale}
Cw_early_launch_id early_launch_id vss {0.15f*wire_scale*cap_scale}
Cw_early_launch_fu early_launch_fu vss {0.15f*wire_scale*cap_scale}
Cw_early_launch_fd early_launch_fd vss {0.15f*wire_scale*cap_scale}
Cw_early_captured early_captured vss {0.15f*wire_scale*cap_scale}
Cw_early_passed early_passed vss {0.15f*wire_scale*cap_scale}
Cw_early early vss {0.15f*wire_scale*cap_scale}
Cw_late_capture_x late_capture_x vss {0.15f*wire_scale*cap_scale}
Cw_late_capture_iu late_capture_iu vss {0.15f*wire_scale*cap_scale}
Cw_late_capture_id late_capture_id vss {0.15f*wire_scale*cap_scale}
Cw_late_capture_fu late_capture_fu vss {0.15f*wire_scale*cap_scale}
Cw_late_capture_fd late_capture_fd vss {0.15f*wire_scale*cap_scale}
Cw_late_launch_x late_launch_x vss {0.15f*wire_scale*cap_scale}
Cw_late_launch_iu late_launch_iu vss {0.15f*wire_scale*cap_scale}
Cw_late_launch_id late_launch_id vss {0.15f*wire_scale*cap_scale}
Cw_late_launch_fu late_launch_fu vss {0.15f*wire_scale*cap_scale}
Cw_late_launch_fd late_launch_fd vss {0.15f*wire_scale*cap_scale}
Cw_late_captured late_captured vss {0.15f*wire_scale*cap_scale}
Cw_late late vss {0.15f*wire_scale*cap_scale}
Cw_first_capture_x first_capture_x vss {0.15f*wire_scale*cap_scale}
Cw_first_capture_iu first_capture_iu vss {0.15f*wire_scale*cap_scale}
Cw_first_capture_id first_capture_id vss {0.15f*wire_scale*cap_scale}
Cw_first_capture_fu first_capture_fu vss {0.15f*wire_scale*cap_scale}
Cw_first_capture_fd first_capture_fd vss {0.15f*wire_scale*cap_scale}
Cw_first_hold_x first_hold_x vss {0.15f*wire_scale*cap_scale}
Cw_first_hold_iu first_hold_iu vss {0.15f*wire_scale*cap_scale}
Cw_first_hold_id first_hold_id vss {0.15f*wire_scale*cap_scale}
Cw_first_hold_fu first_hold_fu vss {0.15f*wire_scale*cap_scale}
Cw_first_hold_fd first_hold_fd vss {0.15f*wire_scale*cap_scale}
Cw_first_launch_x first_launch_x vss {0.15f*wire_scale*cap_scale}
Cw_first_launch_iu first_launch_iu vss {0.15f*wire_scale*cap_scale}
Cw_first_launch_id first_launch_id vss {0.15f*wire_scale*cap_scale}
Cw_first_launch_fu first_launch_fu vss {0.15f*wire_scale*cap_scale}
Cw_first_launch_fd first_launch_fd vss {0.15f*wire_scale*cap_scale}
Cw_second_capture_x second_capture_x vss {0.15f*wire_scale*cap_scale}
Cw_second_capture_iu second_capture_iu vss {0.15f*wire_scale*cap_scale}
Cw_second_capture_id second_capture_id vss {0.15f*wire_scale*cap_scale}
Cw_second_capture_fu second_capture_fu vss {0.15f*wire_scale*cap_scale}
Cw_second_capture_fd second_capture_fd vss {0.15f*wire_scale*cap_scale}
Cw_second_hold_x second_hold_x vss {0.15f*wire_scale*cap_scale}
Cw_second_hold_iu second_hold_iu vss {0.15f*wire_scale*cap_scale}
Cw_second_hold_id second_hold_id vss {0.15f*wire_scale*cap_scale}
Cw_second_hold_fu second_hold_fu vss {0.15f*wire_scale*cap_scale}
Cw_second_hold_fd second_hold_fd vss {0.15f*wire_scale*cap_scale}
Cw_second_launch_x second_launch_x vss {0.15f*wire_scale*cap_scale}
Cw_second_launch_iu second_launch_iu vss {0.15f*wire_scale*cap_scale}
Cw_second_launch_id second_launch_id vss {0.15f*wire_scale*cap_scale}
Cw_second_launch_fu second_launch_fu vss {0.15f*wire_scale*cap_scale}
Cw_second_launch_fd second_launch_fd vss {0.15f*wire_scale*cap_scale}
Cw_first_captured first_captured vss {0.15f*wire_scale*cap_scale}
Cw_first_held first_held vss {0.15f*wire_scale*cap_scale}
Cw_second_captured second_captured vss {0.15f*wire_scale*cap_scale}
Cw_second_held second_held vss {0.15f*wire_scale*cap_scale}
Cw_third_capture_x third_capture_x vss {0.15f*wire_scale*cap_scale}
Cw_third_capture_iu third_capture_iu vss {0.15f*wire_scale*cap_scale}
Cw_third_capture_id third_capture_id vss {0.15f*wire_scale*cap_scale}
Cw_third_capture_fu third_capture_fu vss {0.15f*wire_scale*cap_scale}
Cw_third_capture_fd third_capture_fd vss {0.15f*wire_scale*cap_scale}
Cw_third_launch_x third_launch_x vss {0.15f*wire_scale*cap_scale}
Cw_third_launch_iu third_launch_iu vss {0.15f*wire_scale*cap_scale}
Cw_third_launch_id third_launch_id vss {0.15f*wire_scale*cap_scale}
Cw_third_launch_fu third_launch_fu vss {0.15f*wire_scale*cap_scale}
Cw_third_launch_fd third_launch_fd vss {0.15f*wire_scale*cap_scale}
Cw_fourth_capture_x fourth_capture_x vss {0.15f*wire_scale*cap_scale}
Cw_fourth_capture_iu fourth_capture_iu vss {0.15f*wire_scale*cap_scale}
Cw_fourth_capture_id fourth_capture_id vss {0.15f*wire_scale*cap_scale}
Cw_fourth_capture_fu fourth_capture_fu vss {0.15f*wire_scale*cap_scale}
Cw_fourth_capture_fd fourth_capture_fd vss {0.15f*wire_scale*cap_scale}
Cw_fourth_launch_x fourth_launch_x vss {0.15f*wire_scale*cap_scale}
Cw_fourth_launch_iu fourth_launch_iu vss {0.15f*wire_scale*cap_scale}
Cw_fourth_launch_id fourth_launch_id vss {0.15f*wire_scale*cap_scale}
Cw_fourth_launch_fu fourth_launch_fu vss {0.15f*wire_scale*cap_scale}
Cw_fourth_launch_fd fourth_launch_fd vss {0.15f*wire_scale*cap_scale}
Cw_third_captured third_captured vss {0.15f*wire_scale*cap_scale}
Cw_fourth_captured fourth_captured vss {0.15f*wire_scale*cap_scale}
.ends rx_demux
