rx_delay_line code sweep
* cells: analog/rx_bias.sp analog/rx_delay_line.sp analog/rx_clock_buffer.sp
* kit: INVx1_ASAP7_75t_L INVx2_ASAP7_75t_L INVx4_ASAP7_75t_L DFFHQNx1_ASAP7_75t_L

.param window=625p start=250p

Vdd vdd 0 {vdd}
Vline vline 0 {vdd}

* bias from the bench current
Ibias ibias 0 20u
Xbias ibias bias_cmp bias_dly vdd 0 rx_bias

* clock into the line through kit inverters
Vck src 0 PULSE(0 {vdd} 0 15p 15p 47.5p 125p)
Xd1 0 vdd src ckx INVx2_ASAP7_75t_L
Xd2 0 vdd ckx ck_in INVx4_ASAP7_75t_L

* Code counts up by one every window (five clock cycles), unrelated to ck_out,
* and wraps from 31 to 0 at the end. Sources are inverted by the kit cells.
Vb0 nb0 0 PULSE({vdd} 0 {start+window} 10p 10p {window-10p} {2*window})
Vb1 nb1 0 PULSE({vdd} 0 {start+2*window} 10p 10p {2*window-10p} {4*window})
Vb2 nb2 0 PULSE({vdd} 0 {start+4*window} 10p 10p {4*window-10p} {8*window})
Vb3 nb3 0 PULSE({vdd} 0 {start+8*window} 10p 10p {8*window-10p} {16*window})
Vb4 nb4 0 PULSE({vdd} 0 {start+16*window} 10p 10p {16*window-10p} {32*window})
Xc0 0 vdd nb0 code0 INVx1_ASAP7_75t_L
Xc1 0 vdd nb1 code1 INVx1_ASAP7_75t_L
Xc2 0 vdd nb2 code2 INVx1_ASAP7_75t_L
Xc3 0 vdd nb3 code3 INVx1_ASAP7_75t_L
Xc4 0 vdd nb4 code4 INVx1_ASAP7_75t_L

Xline ck_in code0 code1 code2 code3 code4 bias_dly ck_out vline 0 rx_delay_line

* real next stage and its loads
Xbuf ck_out ck ckb vdd 0 rx_clock_buffer
Cck ck 0 {9f*cap_scale}
Cckb ckb 0 {9f*cap_scale}

.control
tran 1p 20.75n
meas tran supply avg v(vdd) from=0 to=1n
let th = supply/2
let window = 625p
let start = 250p

* delay of both edges in the last cycle of every code
let delay = vector(32)
let skew = vector(32)
let energy = vector(32)
let guess = 5p
let code = 0
while code < 32
  let tcycle = start + code*window + 200p
  meas tran tir when v(ck_in)=$&th rise=1 td=$&tcycle
  let t0 = tir + guess
  meas tran tor when v(ck_out)=$&th rise=1 td=$&t0
  meas tran tif when v(ck_in)=$&th fall=1 td=$&tir
  let t1 = tif + guess
  meas tran tof when v(ck_out)=$&th fall=1 td=$&t1
  let t2 = tir + 125p
  meas tran iline avg i(vline) from=$&tir to=$&t2
  let delay[code] = (tor - tir + tof - tif)/2
  let skew[code] = (tof - tif) - (tor - tir)
  let energy[code] = -iline*supply*125p
  let guess = delay[code] - 25p
  let code = code + 1
end

let steps = vector(31)
let k = 0
while k < 31
  let steps[k] = delay[k+1] - delay[k]
  let k = k + 1
end

* narrowest ck_out pulse over the sweep and the 31 to 0 wrap
let narrow = 1
let narrow_at = 0
let t = start
while t < 20.5n
  meas tran ra when v(ck_out)=$&th rise=1 td=$&t
  meas tran fa when v(ck_out)=$&th fall=1 td=$&ra
  meas tran rb when v(ck_out)=$&th rise=1 td=$&fa
  let width = min(fa - ra, rb - fa)
  if width < narrow
    let narrow = width
    let narrow_at = ra
  end
  let t = fa
end

let delay0_ps = delay[0]*1e12
let delay31_ps = delay[31]*1e12
let span_ps = (delay[31] - delay[0])*1e12
let max_step_ps = vecmax(steps)*1e12
let min_step_ps = vecmin(steps)*1e12
let max_edge_skew_ps = vecmax(abs(skew))*1e12
let narrowest_pulse_ps = narrow*1e12
let narrowest_at_ns = narrow_at*1e9
let energy0_fj = energy[0]*1e15
let energy31_fj = energy[31]*1e15
print delay steps skew
print delay0_ps delay31_ps span_ps max_step_ps min_step_ps max_edge_skew_ps narrowest_pulse_ps narrowest_at_ns energy0_fj energy31_fj
.endc
.end
