rx_bias operating point
* cells: analog/rx_bias.sp
* kit: INVx1_ASAP7_75t_L
Vdd vdd 0 {vdd}
Ibias ibias 0 20u
Xb ibias bcmp bdly vdd 0 rx_bias
* one-fin loads read the mirrored currents
Vp pd 0 0.2
Np pd bcmp vdd vdd pmos_lvt l=20n nfin=1
Vn nd2 0 0.4
Nn nd2 bdly 0 0 nmos_lvt l=20n nfin=1
Xinv 0 vdd bcmp y INVx1_ASAP7_75t_L
.control
op
print v(bcmp) v(bdly)
let ip = -i(vp)
let in = i(vn)
print ip in
.endc
.end
