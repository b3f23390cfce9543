sealock retain gate bench
.include corner.sp
.include cells.sp
.include params.sp
* Kit cells: asap7sc7p5t_28_R.sp with its M devices renamed N
* (the OSDI model refuses M), written into the run folder
.include kit.sp

* Derive timing from the clock rate and phase
.param tck={1/fck}
.param tedge={tck+7.5p}
.param thold={tedge+(20+phase/16)*tck}
.param trelease={tedge+(42+phase/16)*tck}
.param tstop={tedge+64*tck}
.csparam tck={tck}
.csparam tedge={tedge}
.csparam thold={thold}
.csparam trelease={trelease}
.csparam tstop={tstop}
.csparam vmid={vdd/2}

* Separate supplies, the cell's current alone
* ramp them up with the run (uic), from a power-up at zero
Vcell vddcell 0 PWL(0 0 50p {vdd})
Vbench vddbench 0 PWL(0 0 50p {vdd})

* Clock, 50% duty and 15 ps edges, through two kit inverters
Vclock clocksource 0 PULSE(0 {vdd} {tck} 15p 15p {tck/2-15p} {tck})
Xclock1 0 vddbench clocksource clockb INVx2_ASAP7_75t_R
Xclock2 0 vddbench clockb ckin INVx2_ASAP7_75t_R

* RETAIN through a kit inverter: low, high at thold, low at trelease
Vretain retainsource 0 PWL(0 {vdd} {thold-7.5p} {vdd} {thold+7.5p} 0 {trelease-7.5p} 0 {trelease+7.5p} {vdd})
Xretain 0 vddbench retainsource retain INVx2_ASAP7_75t_R

* Cell under test into 20 fF
Xdut vddcell 0 ckin retain ckout sl_retain
Cload ckout 0 20f

.option method=trap

.control
* Cap the step at 1 ps: ASAP7 runs abort at 2 ps
let step = tck/200
if step gt 1e-12
  let step = 1e-12
end
tran $&step $&tstop uic

* Check the run reached its end
let tlast = time[length(time)-1]
let ran = tlast ge 0.999*tstop
if ran eq 0
  echo "error: transient stopped early at $&tlast s"
end

* Average current while enabled and while held
let ienabled = 1
let iheld = 1
let tfrom = tedge + 8*tck
let tto = tedge + 18*tck
meas tran ienabled avg i(Vcell) from=$&tfrom to=$&tto
let tfrom = thold + 6*tck
let tto = thold + 16*tck
meas tran iheld avg i(Vcell) from=$&tfrom to=$&tto

* Delay of CKIN to CKOUT, rising and falling, while enabled
let delayrise = -1
let delayfall = -1
let tfrom = tedge + 10*tck - tck/4
meas tran delayrise trig v(ckin) val=$&vmid rise=1 td=$&tfrom targ v(ckout) val=$&vmid rise=1 td=$&tfrom
let tfrom = tedge + 10*tck + tck/4
meas tran delayfall trig v(ckin) val=$&vmid fall=1 td=$&tfrom targ v(ckout) val=$&vmid fall=1 td=$&tfrom

* Duty of CKIN over two periods of the enabled window
let inrise1 = -1
let infall1 = -1
let inrise2 = -1
let infall2 = -1
let tfrom = tedge + 8*tck
meas tran inrise1 when v(ckin)=$&vmid rise=1 td=$&tfrom
meas tran infall1 when v(ckin)=$&vmid fall=1 td=$&inrise1
let tfrom = tedge + 17*tck
meas tran inrise2 when v(ckin)=$&vmid rise=1 td=$&tfrom
meas tran infall2 when v(ckin)=$&vmid fall=1 td=$&inrise2

* Highest CKOUT while held
let heldpeak = -10
let tfrom = thold + 4*tck
meas tran heldpeak max v(ckout) from=$&tfrom to=$&trelease

* List every CKOUT crossing of mid-supply
let crossing = vector(400)
let direction = vector(400)
let ncross = 0
let firstrise = -1
meas tran firstrise when v(ckout)=$&vmid rise=1
let more = 1
while more
  let tc = -1
  let n = ncross + 1
  meas tran tc when v(ckout)=$&vmid cross=$&n
  if tc lt 0
    let more = 0
  else
    if ncross lt 400
      let crossing[ncross] = tc
      let direction[ncross] = 1
      if ncross eq 0
        if tc lt firstrise
          let direction[ncross] = 0
        end
      else
        let direction[ncross] = 1 - direction[ncross-1]
      end
    end
    let ncross = ncross + 1
  end
end

* Count pulses shorter than 40% of a period between crossings
let runts = 0
let shortest = tstop
let k = 1
while k lt ncross
  let width = crossing[k] - crossing[k-1]
  if width lt 0.4*tck
    let runts = runts + 1
  end
  if width lt shortest
    let shortest = width
  end
  let k = k + 1
end

* Duty of whole periods in the enabled window, and pulses while held
let tfrom = tedge + 8*tck
let tto = tedge + 18*tck
let thigh = 0
let tperiod = 0
let held = 0
let k = 0
while k lt ncross - 2
  if direction[k] eq 1
    if crossing[k] ge tfrom
      if crossing[k+2] le tto
        let thigh = thigh + crossing[k+1] - crossing[k]
        let tperiod = tperiod + crossing[k+2] - crossing[k]
      end
    end
    if crossing[k] gt thold + 4*tck
      if crossing[k] lt trelease
        let held = held + 1
      end
    end
  end
  let k = k + 1
end

* Print each figure whose measures succeeded
if ran
  let runt_pulses = runts
  let held_pulses = held
  let shortest_pulse_pct = 100 * shortest / tck
  echo "runt_pulses = $&runt_pulses"
  echo "held_pulses = $&held_pulses"
  echo "shortest_pulse_pct = $&shortest_pulse_pct"
  if heldpeak gt -5
    let held_peak_mv = 1000 * heldpeak
    echo "held_peak_mv = $&held_peak_mv"
  end
  if tperiod gt 0
    let duty_pct = 100 * thigh / tperiod
    echo "duty_pct = $&duty_pct"
  else
    echo "error: no whole CKOUT period while enabled"
  end
  if infall2 gt 0
    let duty_in_pct = 100 * (infall1 - inrise1 + infall2 - inrise2) / (2 * tck)
    echo "duty_in_pct = $&duty_in_pct"
  end
  if delayrise gt 0
    let t_delay_ps = delayrise * 1e12
    echo "t_delay_ps = $&t_delay_ps"
  else
    echo "error: rising delay not measured"
  end
  if delayfall gt 0
    let t_delay_fall_ps = delayfall * 1e12
    echo "t_delay_fall_ps = $&t_delay_fall_ps"
  end
  if ienabled lt 0
    let i_avg_ua = -ienabled * 1e6
    echo "i_avg_ua = $&i_avg_ua"
  else
    echo "error: enabled current not measured"
  end
  if iheld lt 0
    let i_held_ua = -iheld * 1e6
    echo "i_held_ua = $&i_held_ua"
  end
  echo "analysis done"
end
.endc
.end
