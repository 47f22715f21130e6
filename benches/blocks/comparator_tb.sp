rx_comparator decisions at 16 Gb/s
* cells: analog/rx_bias.sp analog/rx_trim_dac.sp analog/rx_comparator.sp
* kit: INVx2_ASAP7_75t_L INVx8_ASAP7_75t_L

.param vmid=0.175 code=31 offset=0 bitscale=1
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}
.options noinit

* supplies and bias, the comparator on its own source for energy
Vdd vdd 0 {vdd}
Vcmp vcmp 0 {vdd}
Ibias ibias 0 20u
Xbias ibias bias_cmp bias_dly vdd 0 rx_bias

* clock, 8 GHz through kit inverters
Vck cksrc 0 PULSE(0 {vdd} 20p 10p 10p 52.5p 125p)
Xck1 0 vdd cksrc ck1 INVx2_ASAP7_75t_L
Xck2 0 vdd ck1 ck INVx8_ASAP7_75t_L

* Bits of 62.5 ps with 15 ps edges, centred on the rising clock edges for the
* even bits. The odd bits belong to the other comparator and change the input
* while this one is still regenerating. The bits ride on the measured trip point,
* so the 1 mV bits test resolution rather than the residual offset of the code.
Vref vrefsrc 0 {vmid}
Rref vrefsrc vref 1k
Cref vref 0 1p
Vbits insrc shifted PWL(
+ 0p {bitscale*0.1} 63.75p {bitscale*0.1} 78.75p {bitscale*-0.1} 126.25p {bitscale*-0.1}
+ 141.25p {bitscale*0.01} 188.75p {bitscale*0.01} 203.75p {bitscale*-0.1} 251.25p {bitscale*-0.1}
+ 266.25p {bitscale*-0.01} 313.75p {bitscale*-0.01} 328.75p {bitscale*0.1} 376.25p {bitscale*0.1}
+ 391.25p {bitscale*0.1} 438.75p {bitscale*0.1} 453.75p {bitscale*-0.01} 501.25p {bitscale*-0.01}
+ 516.25p {bitscale*-0.1} 563.75p {bitscale*-0.1} 578.75p {bitscale*0.01} 626.25p {bitscale*0.01}
+ 641.25p {bitscale*0.001} 688.75p {bitscale*0.001} 703.75p {bitscale*-0.1} 751.25p {bitscale*-0.1}
+ 766.25p {bitscale*-0.001} 813.75p {bitscale*-0.001} 828.75p {bitscale*0.1} 876.25p {bitscale*0.1}
+ 891.25p {bitscale*0.001} 938.75p {bitscale*0.001} 953.75p {bitscale*-0.001} 1001.25p {bitscale*-0.001}
+ 1016.25p {bitscale*-0.01} 1063.75p {bitscale*-0.01} 1078.75p {bitscale*0.01} 1126.25p {bitscale*0.01}
+ 1141.25p {bitscale*0.1} 1188.75p {bitscale*0.1} 1203.75p {bitscale*-0.1} 1251.25p {bitscale*-0.1}
+ 1266.25p {bitscale*0.001} 1313.75p {bitscale*0.001} 1328.75p {bitscale*-0.01} 1376.25p {bitscale*-0.01}
+ 1391.25p {bitscale*-0.001} 1438.75p {bitscale*-0.001} 1453.75p {bitscale*0.1} 1501.25p {bitscale*0.1}
+ 1516.25p {bitscale*-0.1} 1563.75p {bitscale*-0.1} 1578.75p {bitscale*0.001} 1626.25p {bitscale*0.001}
+ 1641.25p {bitscale*0.01} 1688.75p {bitscale*0.01} 1703.75p {bitscale*-0.1} 1751.25p {bitscale*-0.1}
+ 1766.25p {bitscale*0.01} 1813.75p {bitscale*0.01} 1828.75p {bitscale*-0.01} 1876.25p {bitscale*-0.01}
+ 1891.25p {bitscale*-0.001} 1938.75p {bitscale*-0.001} 1953.75p {bitscale*0.01} 2001.25p {bitscale*0.01}
+ 2016.25p {bitscale*-0.001} 2063.75p {bitscale*-0.001} 2078.75p {bitscale*0.1} 2126.25p {bitscale*0.1}
+ 2141.25p {bitscale*0.1} 2188.75p {bitscale*0.1} 2203.75p {bitscale*-0.1} 2251.25p {bitscale*-0.1}
+ 2266.25p {bitscale*-0.01} 2313.75p {bitscale*-0.01} 2328.75p {bitscale*-0.001} 2376.25p {bitscale*-0.001}
+ 2391.25p {bitscale*0.001} 2438.75p {bitscale*0.001} 2453.75p {bitscale*-0.1} 2501.25p {bitscale*-0.1}
+ 2516.25p {bitscale*-0.1} 2563.75p {bitscale*-0.1} 2578.75p {bitscale*0.1} 2626.25p {bitscale*0.1}
+ 2641.25p {bitscale*0.01} 2688.75p {bitscale*0.01} 2703.75p {bitscale*-0.01} 2751.25p {bitscale*-0.01}
+ 2766.25p {bitscale*-0.001} 2813.75p {bitscale*-0.001} 2828.75p {bitscale*0.1} 2876.25p {bitscale*0.1}
+ 2891.25p {bitscale*0.001} 2938.75p {bitscale*0.001} 2953.75p {bitscale*-0.1} 3001.25p {bitscale*-0.1}
+ 3016.25p {bitscale*-0.01} 3063.75p {bitscale*-0.01} 3078.75p {bitscale*0.01} )
Vshift shifted 0 {vmid+offset}
Rin insrc in 25

* trim code from DC levels, set near zero offset
Vt0 trim0 0 {vdd*(code-2*floor(code/2))}
Vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vt5 trim5 0 {vdd*floor(code/32)}

Xcmp in vref ck trim0 trim1 trim2 trim3 trim4 trim5 bias_cmp q qb vcmp 0 rx_comparator
Xloadq 0 vdd q qload INVx2_ASAP7_75t_L
Xloadqb 0 vdd qb qbload INVx2_ASAP7_75t_L

.control
* trip point at this code, bisection on a DC input
alterparam bitscale = 0
let lo = -0.05
let hi = 0.05
repeat 11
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
let trip = (lo + hi)/2
let trip_mv = 1000*trip
print trip_mv

alterparam offset = $&trip
alterparam bitscale = 1
reset
tran 0.5p 3180p

* decision k is read from q at clock edge k+1, the first edge is a warm-up
compose expected values 1 0 1 0 1 0 1 0 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 0
let decisions = length(expected)
let missed = 0
let k = 0
repeat $&decisions
  let edge = k + 3
  meas tran tnext when v(ck)=$&vhalf rise=$&edge
  meas tran qnext find v(q) at=$&tnext
  meas tran qbnext find v(qb) at=$&tnext
  let got = qnext gt qbnext
  let swing = abs(qnext - qbnext)
  if got ne expected[k]
    let missed = missed + 1
    echo "miss at decision $&k"
  end
  if swing < vsupply/2
    let missed = missed + 1
    echo "undecided at decision $&k"
  end
  let k = k + 1
end

* energy of the comparator alone over the checked decisions
meas tran tfirst when v(ck)=$&vhalf rise=2
meas tran tlast when v(ck)=$&vhalf rise=$&edge
meas tran charge integ i(vcmp) from=$&tfirst to=$&tlast
let energy_fj = -charge*vsupply/decisions*1e15
print decisions missed energy_fj
.endc
.end
