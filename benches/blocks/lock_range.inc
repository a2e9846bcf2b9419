* divider lock range search, shared by the div1, div2 and div3 range benches
* The deck's own .control block sets nominal, drive, the run lengths, limit,
* span, name and gate first.
.control
set num_threads=1

* pick the code whose free-running frequency lies nearest the nominal
* A code whose ring does not oscillate steadily reads as 0 Hz, so the search moves down the bank.
let fcode = vector(16) * 0 - 1
let trimcode = 0
foreach step 8 4 2 1 0 -1
  setplot const
  let trial = trimcode + $step
  if $step eq 0
    let trial = trimcode
  end
  if $step eq -1
    let trial = min(trimcode + 1, 15)
  end
  set trialkeep = "$&trial"
  let known = fcode[trial]
  if known < 0
    alterparam code = $trialkeep
    alterparam amp = 0
    reset
    save v(o0p) v(o0n)
    tran 20p $&freestop 0 20p
    let ring = v(o0p) - v(o0n)

*   collect rising crossings after the start-up
    let tr = vector(200) * 0
    let nrise = 0
    let k = 1
    while k < 200
      let tk = -1
      meas tran tk when ring=0 rise=$&k td=$&freefrom
      if tk < 0
        break
      end
      let tr[k-1] = tk
      let nrise = k
      let k = k + 1
    end

*   accept a steady oscillation only
    let fhz = 0
    let drift = 1
    let swing = 0
    meas tran swing max ring from=$&freefrom to=$&freestop
    if nrise > 5
      let nper = nrise - 1
      let period = (tr[nrise-1] - tr[0]) / nper
      let half = floor(nper / 2)
      let p1 = (tr[half] - tr[0]) / half
      let p2 = (tr[nrise-1] - tr[nrise-1-half]) / half
      let drift = abs(p2 - p1) / period
      if drift < 0.01
        if swing > 0.05
          let fhz = 1 / period
        end
      end
    end
    let fmhz = fhz * 1e-6
    let driftpct = 100 * drift
    let swingmv = 1000 * swing
    echo "{$name}_free_code{$trialkeep}_mhz = $&fmhz"
    echo "{$name}_free_code{$trialkeep}_drift_pct = $&driftpct"
    echo "{$name}_free_code{$trialkeep}_swing_mv = $&swingmv"
    set fkeep = "$&fhz"
    setplot const
    let fcode[$trialkeep] = $fkeep
    destroy all
  end
  setplot const
  if $step > 0
    if fcode[$trialkeep] >= nominal
      let trimcode = $trialkeep
    end
  end
end
setplot const
let upper = min(trimcode + 1, 15)
if abs(fcode[upper] - nominal) < abs(fcode[trimcode] - nominal)
  let trimcode = upper
end
let ffree = fcode[trimcode]

* centre the sweep on twice the free-running frequency, or on the nominal for a dead ring
let center = 2 * ffree
let oscillates = 1
if ffree <= 0
  let center = 2 * nominal
  let oscillates = 0
end
let fmhz = ffree * 1e-6
let fpct = 100 * (ffree / nominal - 1)
echo "{$name}_code = $&trimcode"
echo "{$name}_oscillates = $&oscillates"
echo "{$name}_free_mhz = $&fmhz"
echo "{$name}_free_vs_nominal_pct = $&fpct"
set codekeep = "$&trimcode"
set drivekeep = "$&drive"
alterparam code = $codekeep
alterparam amp = $drivekeep

* bisect each lock edge over the span in six steps
* Lock means every output period within 2% of twice the injection period, a phase
* wander under 1% of a cycle and at least the expected count of edges in the window.
let lockdown = 0
let lockup = 0
foreach side -1 1
  setplot const
  let lo = 0
  let hi = span
  foreach pass 1 2 3 4 5 6
    setplot const
    let offset = (lo + hi) / 2
    let fi = center * (1 + $side * offset / 100)
    let tstart = lockstop - lockwindow
    let expected = floor(lockwindow * fi / 2)
    set fikeep = "$&fi"
    set offkeep = "$&offset"
    set startkeep = "$&tstart"
    set expectkeep = "$&expected"
    alterparam finj = $fikeep
    reset
    save v(o0p) v(o0n) v($gate)
    tran 20p $&lockstop 0 20p
    let ring = v(o0p) - v(o0n)
    let fo = $fikeep / 2

*   collect rising crossings in the window
    let tr = vector(400) * 0
    let nrise = 0
    let k = 1
    while k < 400
      let tk = -1
      meas tran tk when ring=0 rise=$&k td=$startkeep
      if tk < 0
        break
      end
      let tr[k-1] = tk
      let nrise = k
      let k = k + 1
    end

*   check each period and the phase against the injection
    let worst = 1
    let wander = 1
    if nrise > 2
      let worst = 0
      let pmin = 0
      let pmax = 0
      let j = 1
      while j < nrise
        let slip = abs((tr[j] - tr[j-1]) * fo - 1)
        if slip > worst
          let worst = slip
        end
        let phase = (tr[j] - tr[0]) * fo - j
        if phase < pmin
          let pmin = phase
        end
        if phase > pmax
          let pmax = phase
        end
        let j = j + 1
      end
      let wander = pmax - pmin
    end
    let swing = 0
    let gmax = 0
    let gmin = 0
    meas tran swing max ring from=$startkeep to=$&lockstop
    meas tran gmax max v($gate) from=$startkeep to=$&lockstop
    meas tran gmin min v($gate) from=$startkeep to=$&lockstop
    let locked = 0
    if nrise >= $expectkeep
      if worst < 0.02
        if wander < 0.01
          if swing > 0.05
            let locked = 1
          end
        end
      end
    end
    let opct = $side * $offkeep
    let fimhz = $fikeep * 1e-6
    let gatemv = 1000 * (gmax - gmin) / 2
    let swingmv = 1000 * swing
    echo "{$name}_run_offset_pct = $&opct"
    echo "{$name}_run_injection_mhz = $&fimhz"
    echo "{$name}_run_edges = $&nrise of $expectkeep"
    echo "{$name}_run_period_error = $&worst"
    echo "{$name}_run_phase_wander_cycles = $&wander"
    echo "{$name}_run_swing_mv = $&swingmv"
    echo "{$name}_run_tail_gate_peak_mv = $&gatemv"
    echo "{$name}_run_locked = $&locked"
    set lockkeep = "$&locked"
    setplot const
    destroy all
    if $lockkeep
      let lo = $offkeep
    else
      let hi = $offkeep
    end
  end
  setplot const
  if $side < 0
    let lockdown = lo
  else
    let lockup = lo
  end
end

* report the lock range against the centre and against the nominal injection
setplot const
let lowpct = -lockdown
let highpct = lockup
let lownom = 100 * (center * (1 - lockdown / 100) / (2 * nominal) - 1)
let highnom = 100 * (center * (1 + lockup / 100) / (2 * nominal) - 1)
let pass = 0
if lockdown >= limit
  if lockup >= limit
    let pass = 1
  end
end
echo "{$name}_lock_low_pct = $&lowpct"
echo "{$name}_lock_high_pct = $&highpct"
echo "{$name}_lock_low_vs_nominal_pct = $&lownom"
echo "{$name}_lock_high_vs_nominal_pct = $&highnom"
echo "{$name}_lock_limit_pct = $&limit"
echo "{$name}_lock_pass = $&pass"
.endc
