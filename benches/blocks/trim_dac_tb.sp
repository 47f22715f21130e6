rx_comparator trip against every trim code, range and steps
* cells: analog/rx_bias.sp analog/rx_trim_dac.sp analog/rx_comparator.sp
* kit: INVx2_ASAP7_75t_L INVx8_ASAP7_75t_L

.param offset=0 code=0
.param vmid=0.175
.csparam limit={0.25*vdd} vhalf={vdd/2} vdd_level={vdd} vmid_level={vmid}
* Each run's operating point meets a singular matrix at internal nodes of the trim DAC
* devices and falls back to gmin stepping, which KLU passes in fewer Newton iterations. With
* the tail switch's 18-fin pull-down one operating point of the tt run (of about 140) failed
* through gmin and source stepping. 1 Tohm from every node to ground lets it converge and
* moves no trip by more than 0.001 mV.
.options noinit klu rshunt=1e12

* supplies and bias
Vdd vdd 0 {vdd}
Ibias ibias 0 20u
Xbias ibias bias_cmp bias_dly vdd 0 rx_bias
Cw_bias bias_cmp 0 {0.15f*wire_scale*cap_scale}

* clock, 8 GHz through kit inverters
* The run starts in reset, and the decision of the first evaluation is read.
Vck cksrc 0 PULSE(0 {vdd} 20p 10p 10p 52.5p 125p)
Xck1 0 vdd cksrc ck1 INVx2_ASAP7_75t_L
Xck2 0 vdd ck1 ck INVx8_ASAP7_75t_L
Cw_ck ck 0 {0.15f*wire_scale*cap_scale}

* reference through 1 kohm and decap, input through the pad impedance
Vref vrefsrc 0 {vmid}
Rref vrefsrc vref 1k
Cref vref 0 1p
Vin insrc 0 {vmid+offset}
Rin insrc in 25
Cw_in in 0 {0.15f*wire_scale*cap_scale}

* trim code from DC levels
Vt0 trim0 0 {vdd*(code-2*floor(code/2))}
Vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vt5 trim5 0 {vdd*floor(code/32)}

Xcmp in vref ck trim0 trim1 trim2 trim3 trim4 trim5 bias_cmp q qb vdd 0 rx_comparator
* The SR latch is pulled to q low until evaluation starts, so every decision read follows
* a 0. Its last state moves the trip by up to 1 mV at ss, which would show in the steps.
Ipreset q 0 PWL(0 100u 15p 100u 20p 0)
Xloadq 0 vdd q qload INVx2_ASAP7_75t_L
Xloadqb 0 vdd qb qbload INVx2_ASAP7_75t_L

.control
* Code 0 is found by bisection. Every later code starts from a 0.6 mV bracket around
* its predicted trip (the last step seen at a code with the same lowest set bit), moved by
* a stride that doubles at each move until its two ends decide apart, and bisected back to
* 0.6 mV, so a DAC that steps back by tens of mV is still found. Inside the bracket the
* trip is interpolated on the latch's lp - ln, read at the latest instant at which both
* ends are still below a quarter of vdd, where lp - ln is nearly proportional to the
* input's distance from the trip.
* The reads are 1.25 ps apart, and the bracket is 0.6 mV wide: with 2.5 ps and 1.2 mV the
* 8/4-fin latch left code 2 at ff with passives +15% without a linear read, or 0.5 mV off.
* Every variable is made here, before the first analysis, so that it lives in the
* const plot and each later let updates it rather than a copy in a transient plot.
* The input and the code are set by altering their sources, since alterparam needs a
* reset, and a reset parses the deck and the models again before every run.
let half = 0.3e-3
let stride = 0
let lo = 0
let hi = 0
let mid = 0
let centre = 0
let guess = 0
let j = 0
let k = 0
let b = 0
let r = 0
let s = 0
let t = 0
let a = 0
let z = 0
let at = 0
let trip = 0
let linear = 0
let halvings = 0
let lo_ok = 0
let hi_ok = 0
let tries = 0
let level = 0
let profile = vector(45)
let max_step_mv = 0
let min_step_mv = 0
let code0_mv = 0
let code63_mv = 0
let mv_per_code = 0
let reads = 45
let trips = vector(64)
let steps = vector(6)
let known = vector(6)
let lowest = vector(64)
let n = 1
let c = 0
repeat 63
  let k = n
  let b = 0
  while k - 2*floor(k/2) = 0
    let k = k/2
    let b = b + 1
  end
  let lowest[n] = b
  let n = n + 1
end
let runs = 0
let moves = 0
let failed = 0
let coarse = 0
let lo_d = vector(45)
let hi_d = vector(45)
save v(q) v(qb) v(ck) v(xcmp.lp) v(xcmp.ln)
repeat 64
  let level = vdd_level*(floor(c/1) - 2*floor(c/2))
  alter vt0 dc = $&level
  let level = vdd_level*(floor(c/2) - 2*floor(c/4))
  alter vt1 dc = $&level
  let level = vdd_level*(floor(c/4) - 2*floor(c/8))
  alter vt2 dc = $&level
  let level = vdd_level*(floor(c/8) - 2*floor(c/16))
  alter vt3 dc = $&level
  let level = vdd_level*(floor(c/16) - 2*floor(c/32))
  alter vt4 dc = $&level
  let level = vdd_level*(floor(c/32) - 2*floor(c/64))
  alter vt5 dc = $&level
  if c = 0
    let lo = -0.2
    let hi = 0.1
    repeat 9
      let mid = (lo + hi)/2
      let level = vmid_level + mid
      alter vin dc = $&level
      tran 0.5p 110p 0 1p
      let runs = runs + 1
      meas tran qs find v(q) at=108p
      meas tran qbs find v(qb) at=108p
      if qs > qbs
        let hi = mid
      else
        let lo = mid
      end
    end
    let centre = (lo + hi)/2
  else
    let j = lowest[c]
    let guess = trips[c - 1]/1000 + 2e-3
    if known[j] > 0
      let guess = trips[c - 1]/1000 + steps[j]/1000
    end
    let centre = guess
  end

  * bracket the trip, each end read as a decision and a latch profile
  let lo = centre - half
  let hi = centre + half
  let lo_ok = 0
  let hi_ok = 0
  let tries = 0
  let stride = 2*half
  while lo_ok*hi_ok = 0
    if tries > 40
      let failed = failed + 1
      break
    end
    let tries = tries + 1
    let level = vmid_level + hi
    if lo_ok = 0
      let level = vmid_level + lo
    end
    alter vin dc = $&level
    tran 0.5p 110p 0 1p
    let runs = runs + 1
    meas tran qs find v(q) at=108p
    meas tran qbs find v(qb) at=108p
    meas tran ckedge when v(ck)=$&vhalf rise=1
    let r = 0
    repeat $&reads
      let at = ckedge + 4e-12 + 1.25e-12*r
      meas tran dl find v(xcmp.lp) at=$&at
      meas tran dn find v(xcmp.ln) at=$&at
      let profile[r] = dl - dn
      let r = r + 1
    end
    if lo_ok = 0
      if qs > qbs
        * the low end decided 1, so the whole bracket moves down
        let hi = lo
        let hi_ok = 1
        let hi_d = profile
        let lo = lo - stride
        let stride = 2*stride
        let moves = moves + 1
      else
        let lo_ok = 1
        let lo_d = profile
      end
    else
      if qs > qbs
        let hi_ok = 1
        let hi_d = profile
      else
        let lo = hi
        let lo_d = profile
        let hi = hi + stride
        let stride = 2*stride
        let moves = moves + 1
      end
    end
  end

  * a bracket that the moves widened is bisected back to the starting width
  while hi - lo > 2.001*half
    let mid = (lo + hi)/2
    let level = vmid_level + mid
    alter vin dc = $&level
    tran 0.5p 110p 0 1p
    let runs = runs + 1
    meas tran qs find v(q) at=108p
    meas tran qbs find v(qb) at=108p
    meas tran ckedge when v(ck)=$&vhalf rise=1
    let r = 0
    repeat $&reads
      let at = ckedge + 4e-12 + 1.25e-12*r
      meas tran dl find v(xcmp.lp) at=$&at
      meas tran dn find v(xcmp.ln) at=$&at
      let profile[r] = dl - dn
      let r = r + 1
    end
    if qs > qbs
      let hi = mid
      let hi_d = profile
    else
      let lo = mid
      let lo_d = profile
    end
  end

  * interpolate at the latest linear read; without one, halve the bracket and try again
  let linear = 0
  let halvings = 0
  while linear = 0
    let trip = (lo + hi)/2
    let r = 0
    repeat $&reads
      let a = lo_d[r]
      let z = hi_d[r]
      if a < 0
        if z > 0
          if abs(a) < limit
            if abs(z) < limit
              let trip = lo + (hi - lo)*(0 - a)/(z - a)
              let linear = 1
            end
          end
        end
      end
      let r = r + 1
    end
    if linear = 0
      if halvings > 3
        let coarse = coarse + 1
        echo "no linear read at code $&c"
        break
      end
      let halvings = halvings + 1
      let mid = (lo + hi)/2
      let level = vmid_level + mid
      alter vin dc = $&level
      tran 0.5p 110p 0 1p
      let runs = runs + 1
      meas tran qs find v(q) at=108p
      meas tran qbs find v(qb) at=108p
      meas tran ckedge when v(ck)=$&vhalf rise=1
      let r = 0
      repeat $&reads
        let at = ckedge + 4e-12 + 1.25e-12*r
        meas tran dl find v(xcmp.lp) at=$&at
        meas tran dn find v(xcmp.ln) at=$&at
        let profile[r] = dl - dn
        let r = r + 1
      end
      if qs > qbs
        let hi = mid
        let hi_d = profile
      else
        let lo = mid
        let lo_d = profile
      end
    end
  end
  let trips[c] = 1000*trip
  if c > 0
    let j = lowest[c]
    let steps[j] = trips[c] - trips[c - 1]
    let known[j] = 1
  end
  let c = c + 1
end

* range and steps
let k = 0
let max_step_mv = -1e3
let min_step_mv = 1e3
repeat 63
  let s = trips[k + 1] - trips[k]
  if s > max_step_mv
    let max_step_mv = s
  end
  if s < min_step_mv
    let min_step_mv = s
  end
  let k = k + 1
end
let code0_mv = trips[0]
let code63_mv = trips[63]
let mv_per_code = (trips[63] - trips[0])/63
let k = 0
repeat 64
  let t = trips[k]
  echo "trip_code$&k = $&t"
  let k = k + 1
end
* A search that could not bracket or interpolate a code leaves no figures.
if failed + coarse > 0
  echo "Error: trim search failed at $&failed codes and was coarse at $&coarse"
else
  print code0_mv code63_mv mv_per_code min_step_mv max_step_mv
end
print runs moves
.endc
.end
