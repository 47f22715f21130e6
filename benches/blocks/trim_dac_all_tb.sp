rx_comparator trip point at every trim code
* cells: analog/rx_bias.sp analog/rx_trim_dac.sp analog/rx_comparator.sp
* kit: INVx2_ASAP7_75t_L INVx8_ASAP7_75t_L

.param offset=0 code=32
.options noinit
.param vmid=0.175

* supplies and bias
Vdd vdd 0 {vdd}
Ibias ibias 0 20u
Xbias ibias bias_cmp bias_dly vdd 0 rx_bias

* clock, 8 GHz through kit inverters
* The run starts in evaluation, so one full reset phase precedes the decision that is read.
Vck cksrc 0 PULSE({vdd} 0 0 10p 10p 52.5p 125p)
Xck1 0 vdd cksrc ck1 INVx2_ASAP7_75t_L
Xck2 0 vdd ck1 ck INVx8_ASAP7_75t_L

* reference through 1 kohm and decap, input through the pad impedance
Vref vrefsrc 0 {vmid}
Rref vrefsrc vref 1k
Cref vref 0 1p
Vin insrc 0 {vmid+offset}
Rin insrc in 25

* trim code from DC levels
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
* Each code starts from a bracket around the previous trip point, checked at
* both ends. A bracket that fails is counted and the code searched again wide.
let codes = 64
let trips = vector(64)
let bad_brackets = 0
let c = 0
repeat $&codes
  alterparam code = $&c
  if c = 0
    let lo = -0.2
    let hi = 0.05
    let steps = 12
  else
    let lo = trips[c - 1]/1000 - 0.001
    let hi = trips[c - 1]/1000 + 0.006
    let steps = 7
  end
  let tries = 0
  let found = 0
  while found = 0
    let good = 1
    if tries < 1
      alterparam offset = $&lo
      reset
      tran 0.5p 150p
      meas tran qsample find v(q) at=148p
      meas tran qbsample find v(qb) at=148p
      if qsample > qbsample
        let good = 0
      end
      alterparam offset = $&hi
      reset
      tran 0.5p 150p
      meas tran qsample find v(q) at=148p
      meas tran qbsample find v(qb) at=148p
      if qsample < qbsample
        let good = 0
      end
    end
    if good = 0
      let bad_brackets = bad_brackets + 1
      let lo = -0.2
      let hi = 0.2
      let steps = 13
    end
    let tries = tries + 1
    let found = 1
  end
  repeat $&steps
    let mid = (lo + hi)/2
    alterparam offset = $&mid
    reset
    tran 0.5p 150p
    meas tran qsample find v(q) at=148p
    meas tran qbsample find v(qb) at=148p
    if qsample > qbsample
      let hi = mid
    else
      let lo = mid
    end
  end
  let trip = 500*(lo + hi)
  let trips[c] = trip
  echo "trip_mv_code$&c = $&trip"
  let c = c + 1
end

* steps and linearity
let mv_per_code = (trips[63] - trips[0])/63
let max_step_mv = -1e3
let min_step_mv = 1e3
let dnl_max_lsb = 0
let k = 0
repeat 63
  let step = trips[k + 1] - trips[k]
  let dnl = abs(step/mv_per_code - 1)
  if step > max_step_mv
    let max_step_mv = step
  end
  if step < min_step_mv
    let min_step_mv = step
  end
  if dnl > dnl_max_lsb
    let dnl_max_lsb = dnl
  end
  let k = k + 1
end
let range_low_mv = trips[0]
let range_high_mv = trips[63]
let code32_mv = trips[32]
print mv_per_code max_step_mv min_step_mv dnl_max_lsb range_low_mv range_high_mv code32_mv bad_brackets
.endc
.end
