rx_comparator resolve time for 10 mV
* cells: analog/rx_bias.sp analog/rx_trim_dac.sp analog/rx_comparator.sp analog/pad.sp
* kit: INVx2_ASAP7_75t_L INVx8_ASAP7_75t_L

.include $ROOT/analog/floorplan_loads.sp
.param vmid=0.175 code=31 step=0.01
.csparam vhalf={vdd/2}
.options noinit

* supplies and bias
Vdd vdd 0 {vdd}
Ibias ibias 0 20u
Xbias ibias bias_cmp bias_dly vdd 0 rx_bias

* The clock stays high for 250 ps, four times the real phase, so that a slow
* decision still lands inside the evaluation and gives a crossing to measure.
Vck cksrc 0 PULSE(0 {vdd} 20p 10p 10p 250p 400p)
Xck1 0 vdd cksrc ck1 INVx2_ASAP7_75t_L
Xck2 0 vdd ck1 ck INVx8_ASAP7_75t_L
Cw_ck ck 0 {rx_wire_clock_tree*wire_scale*cap_scale}

* input -10, +10, -10 mV, changed while the clock is low
Vref vrefsrc 0 {vmid}
Rref vrefsrc vref 1k
Cref vref 0 1p
Vin insrc 0 PWL(0 {vmid-step} 330p {vmid-step} 340p {vmid+step} 730p {vmid+step} 740p {vmid-step})
Rin insrc in 25
Xpad in 0 pad
Cw_pad in 0 {rx_wire_pad_comparator*wire_scale*cap_scale}

* trim code from DC levels, set near zero offset
Vt0 trim0 0 {vdd*(code-2*floor(code/2))}
Vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vt5 trim5 0 {vdd*floor(code/32)}

Xcmp in vref ck trim0 trim1 trim2 trim3 trim4 trim5 bias_cmp q qb vdd 0 rx_comparator
Xloadq 0 vdd q qload INVx2_ASAP7_75t_L
Xloadqb 0 vdd qb qbload INVx2_ASAP7_75t_L

.control
tran 0.5p 1000p
meas tran ck_rise2 when v(ck)=$&vhalf rise=2
meas tran ck_rise3 when v(ck)=$&vhalf rise=3
meas tran q_rise when v(q)=$&vhalf rise=1 td=400p
meas tran q_fall when v(q)=$&vhalf fall=1 td=800p
let rise_ps = (q_rise - ck_rise2)*1e12
let fall_ps = (q_fall - ck_rise3)*1e12
let resolve_ps = max(rise_ps, fall_ps)
print rise_ps fall_ps resolve_ps
.endc
.end
