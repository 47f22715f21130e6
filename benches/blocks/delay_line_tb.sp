rx_delay_line code sweep
* cells: analog/rx_bias.sp analog/rx_delay_line.sp analog/rx_clock_buffer.sp
* kit: INVx1_ASAP7_75t_L INVx2_ASAP7_75t_L INVx4_ASAP7_75t_L DFFHQNx1_ASAP7_75t_L OR2x2_ASAP7_75t_L OR3x1_ASAP7_75t_L AND2x2_ASAP7_75t_L AND3x1_ASAP7_75t_L AO21x1_ASAP7_75t_L OA21x2_ASAP7_75t_L NOR2x1_ASAP7_75t_L

Vdd vdd 0 {vdd}
Vline vline 0 {vdd}

* bias from the bench current
Ibias ibias 0 20u
Xbias ibias bias_cmp bias_dly vdd 0 rx_bias

* clock into the line through kit inverters
Vck src 0 PULSE(0 {vdd} 0 15p 15p 47.5p 125p)
Xd1 0 vdd src ckx INVx2_ASAP7_75t_L
Xd2 0 vdd ckx ck_in INVx4_ASAP7_75t_L

* static code, bits set from .control through inverters
Vb0 nb0 0 0
Vb1 nb1 0 0
Vb2 nb2 0 0
Vb3 nb3 0 0
Vb4 nb4 0 0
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
op
let level = v(vdd)
let th = level/2
let delay = vector(32)
let skew = vector(32)
let energy = vector(32)
let window = 5p
let code = 0
while code < 32
  let rest = code
  let bit = 0
  while bit < 5
    let b = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let nlevel = level*(1 - b)
    alter vb$&bit dc = $&nlevel
    let bit = bit + 1
  end
  tran 0.5p 1.4n
  meas tran tir when v(ck_in)=$&th rise=1 td=1n
  let t0 = tir + window
  meas tran tor when v(ck_out)=$&th rise=1 td=$&t0
  meas tran tif when v(ck_in)=$&th fall=1 td=$&tir
  let t1 = tif + window
  meas tran tof when v(ck_out)=$&th fall=1 td=$&t1
  meas tran iline avg i(vline) from=1n to=1.375n
  let delay[code] = (tor - tir + tof - tif)/2
  let skew[code] = (tof - tif) - (tor - tir)
  let energy[code] = -iline*level*125p
  let window = delay[code] - 25p
  let code = code + 1
end

let steps = vector(31)
let k = 0
while k < 31
  let steps[k] = delay[k+1] - delay[k]
  let k = k + 1
end
let delay0_ps = delay[0]*1e12
let delay31_ps = delay[31]*1e12
let span_ps = (delay[31] - delay[0])*1e12
let max_step_ps = max(steps)*1e12
let min_step_ps = min(steps)*1e12
let max_edge_skew_ps = max(abs(skew))*1e12
let energy0_fj = energy[0]*1e15
let energy31_fj = energy[31]*1e15
print delay steps skew
print delay0_ps delay31_ps span_ps max_step_ps min_step_ps max_edge_skew_ps energy0_fj energy31_fj
.endc
.end
