rx_clock_receiver settling and duty cycle
* cells: analog/rx_clock_receiver.sp analog/rx_clock_tree.sp

.include $ROOT/analog/floorplan_loads.sp
.include $ROOT/analog/rx_slice.sp

Vdd vdd 0 {vdd}

* pad sources through the line and termination (25 ohm), pad at 0 V before the clock starts
Vnom nom 0 PULSE(0.05 0.30 0 20p 20p 42.5p 125p)
Vlow low 0 SIN(0.175 0.10 8G 0)
Vhigh high 0 PULSE(0 0.35 0 20p 20p 42.5p 125p)
Vstart0 nom0 nom PWL(0 -0.05 20p 0)
Vstart1 low0 low PWL(0 -0.175 20p 0)
R0 nom0 pad0 25
R1 low0 pad1 25
R2 high pad2 25
Cp0 pad0 0 {150f*cap_scale}
Cp1 pad1 0 {150f*cap_scale}
Cp2 pad2 0 {150f*cap_scale}

X0 pad0 ck0 vdd 0 rx_clock_receiver
X1 pad1 ck1 vdd 0 rx_clock_receiver
X2 pad2 ck2 vdd 0 rx_clock_receiver

* the clock tree; its taps sit behind two inversions, which keep the lines' load off ck
XT0 ck0 t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t0_6 t0_7 t0_8 t0_9 t0_10 t0_11 t0_12 t0_13 t0_14 t0_15 vdd 0 rx_clock_tree
XT1 ck1 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7 t1_8 t1_9 t1_10 t1_11 t1_12 t1_13 t1_14 t1_15 vdd 0 rx_clock_tree
XT2 ck2 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 t2_7 t2_8 t2_9 t2_10 t2_11 t2_12 t2_13 t2_14 t2_15 vdd 0 rx_clock_tree

.control
tran 0.5p 5n
meas tran vsupply avg v(vdd) from=0 to=1n
let th = vsupply/2

* cycle by cycle duty and input average, nominal pad
let duty = vector(64)
let tend = vector(64)
let xavg = vector(64)
let n = 0
let t = 0
let settle = 0
while t < 4.6n
  meas tran r1 when v(ck0)=$&th rise=1 td=$&t
  meas tran f1 when v(ck0)=$&th fall=1 td=$&r1
  meas tran r2 when v(ck0)=$&th rise=1 td=$&f1
  meas tran xa avg v(x0.x) from=$&r1 to=$&r2
  let duty[n] = (f1 - r1)/(r2 - r1)
  let tend[n] = r2
  let xavg[n] = xa
  if abs(duty[n] - 0.5) > 0.02
    let settle = r2
  end
  let t = f1
  let n = n + 1
end
let first_edge_ns = tend[0]*1e9
let settle_ns = settle*1e9
let duty_nom_pct = 100*duty[n-1]

* time constant from the decay of the cycle-averaged input bias
let final = xavg[n-1]
let dev0 = abs(xavg[0] - final)
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let m = 0
let k = 0
while k < n - 1
  let dev = abs(xavg[k] - final)
  if dev < 0.5*dev0
    if dev > 0.05*dev0
      let sx = sx + tend[k]
      let sy = sy + ln(dev)
      let sxx = sxx + tend[k]*tend[k]
      let sxy = sxy + tend[k]*ln(dev)
      let m = m + 1
    end
  end
  let k = k + 1
end
let fit_points = m
let tau_ns = -1e9*(m*sxx - sx*sx)/(m*sxy - sx*sy)

* duty at the amplitude ends, last three cycles
foreach out ck1 ck2
  meas tran a1 when v($out)=$&th rise=1 td=4.4n
  meas tran b1 when v($out)=$&th fall=1 td=$&a1
  meas tran a2 when v($out)=$&th rise=1 td=$&b1
  let duty_{$out}_pct = 100*(b1 - a1)/(a2 - a1)
end


print first_edge_ns settle_ns tau_ns fit_points
print duty_nom_pct duty_ck1_pct duty_ck2_pct
.endc
.end
