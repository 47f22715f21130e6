rx_input_switch series pole and both settings
* cells: analog/rx_bias.sp analog/rx_trim_dac.sp analog/rx_comparator.sp analog/rx_input_switch.sp
* kit: INVx2_ASAP7_75t_L

.param padlevel=0.35 calon=0 clockhigh=1
.options noinit

* supplies and bias
Vdd vdd 0 {vdd}
Ibias ibias 0 20u
Xbias ibias bias_cmp bias_dly vdd 0 rx_bias

* pad as its Thevenin source, 25 ohm and the pad capacitance
Vpad padsrc 0 DC {padlevel} AC 1
Rpad padsrc pad 25
Cpad pad 0 {150f*cap_scale}
Vref vrefsrc 0 0.175
Rref vrefsrc vref 1k
Cref vref 0 1p
Vcal cal 0 {vdd*calon}

* static clock through a kit inverter, high (evaluate) or low (reset)
Vck cksrc 0 {vdd*(1-clockhigh)}
Xck 0 vdd cksrc ck INVx2_ASAP7_75t_L

Xswitch pad vref cal in ref vdd 0 rx_input_switch
Xcmp in ref ck 0 0 0 0 0 vdd bias_cmp q qb vdd 0 rx_comparator
Xloadq 0 vdd q qload INVx2_ASAP7_75t_L
Xloadqb 0 vdd qb qbload INVx2_ASAP7_75t_L

.control
let poles = vector(4)
let n = 0
let in_cal_low = 0
let in_cal_high = 0

* cal low passes the pad, cal high gives vref
op
let in_cal_low = v(in)
alterparam calon = 1
reset
op
let in_cal_high = v(in)
print in_cal_low in_cal_high

* series pole from v(in)/v(pad), both clock states and both pad levels
alterparam calon = 0
foreach level 0.175 0.35
  foreach state 0 1
    alterparam padlevel = $level
    alterparam clockhigh = $state
    reset
    ac dec 40 1e9 1e12
    let gain = vdb(in) - vdb(pad)
    meas ac fpole when gain=-3 fall=1
    let poles[n] = fpole
    let n = n + 1
  end
end
let pole_ghz = poles[0]/1e9
let n = 1
repeat 3
  if poles[n]/1e9 < pole_ghz
    let pole_ghz = poles[n]/1e9
  end
  let n = n + 1
end
print pole_ghz
.endc
.end
