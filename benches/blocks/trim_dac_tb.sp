rx_comparator trip point against trim code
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
Vck cksrc 0 PULSE(0 {vdd} 20p 10p 10p 52.5p 125p)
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
* Bisection on the input at each code, reading the second decision. A run
* that starts from the same operating point every time keeps the search exact.
let codes = vector(5)
let codes[0] = 0
let codes[1] = 16
let codes[2] = 32
let codes[3] = 48
let codes[4] = 63
let trips = vector(5)
let n = 0
repeat 5
  let c = codes[n]
  alterparam code = $&c
  let lo = -0.15
  let hi = 0.15
  repeat 12
    let mid = (lo + hi)/2
    alterparam offset = $&mid
    reset
    tran 0.5p 285p
    meas tran qsample find v(q) at=280p
    meas tran qbsample find v(qb) at=280p
    if qsample > qbsample
      let hi = mid
    else
      let lo = mid
    end
  end
  let trip = 500*(lo + hi)
  let trips[n] = trip
  echo "trip_mv_code$&c = $&trip"
  let n = n + 1
end

* step, range and linearity from the end codes
let mv_per_code = (trips[4] - trips[0])/63
let range_low_mv = trips[0]
let range_high_mv = trips[4]
let mid_mv = trips[2]
print mv_per_code range_low_mv range_high_mv mid_mv
.endc
.end
