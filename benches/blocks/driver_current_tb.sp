tx_driver supply current for one long bit
* cells: analog/tx_predriver.sp analog/tx_driver.sp analog/pad.sp analog/rx_termination.sp
* kit: INVx1_ASAP7_75t_L INVx2_ASAP7_75t_L

* The rise at 300 ps and the fall at 1300 ps each have 1 ns to settle, so
* bhalane.package_figures can cut one step response for each edge.

.include $ROOT/analog/floorplan_loads.sp

Vdd vdd 0 {vdd}
Vddq vddq 0 {vdd}

Vin src 0 PWL(0 0 295p 0 305p {vdd} 1295p {vdd} 1305p 0)
Xsrc1 0 vdd src mid INVx1_ASAP7_75t_L
Xsrc2 0 vdd mid a INVx2_ASAP7_75t_L
Xpre a pu_n pd vdd 0 tx_predriver
Vsense vddq q 0
Xdrv pu_n pd pad q 0 tx_driver
Xpad pad 0 pad
Xterm pad 0 rx_termination
Cw_pad pad 0 {tx_wire_driver_pad*wire_scale*cap_scale}

.control
tran 0.5p 2.3n 0 0.5p
write driver_current.raw v(pad) i(vsense)
.endc
.end
