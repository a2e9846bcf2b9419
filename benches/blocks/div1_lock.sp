* gurlock divider cascade injection lock
.include header.spice
* div1 as drawn, its extraction by make extract
.include ../../build/extracted/gurlock_div1.spice
.include ../../circuits/gurlock_div2.spice
.include ../../circuits/gurlock_div3.spice

* bias copy, 0.1 mA at tt
.subckt bias_copy vdd vss nbias
XRB vdd nbias vss sky130_fd_pr__res_high_po W=1.41 L=29
XMD nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias_copy

* injection input of the next ring
* Dummy tails drain to vdd, which keeps them saturated like the real ones.
.subckt inj_input vdd vss in nbias tw=1.06
XC in g sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XR nbias g vss sky130_fd_pr__res_high_po W=0.69 L=41
XM0 vdd g vss vss sky130_fd_pr__nfet_01v8 W={tw} L=0.5 nf=1 ad={0.29*tw} as={0.29*tw} pd={2*(tw+0.29)} ps={2*(tw+0.29)}
XM1 vdd g vss vss sky130_fd_pr__nfet_01v8 W={tw} L=0.5 nf=1 ad={0.29*tw} as={0.29*tw} pd={2*(tw+0.29)} ps={2*(tw+0.29)}
XM2 vdd g vss vss sky130_fd_pr__nfet_01v8 W={tw} L=0.5 nf=1 ad={0.29*tw} as={0.29*tw} pd={2*(tw+0.29)} ps={2*(tw+0.29)}
CWG g vss 3f
.ends inj_input

* retimer CML pair input with its wire
.subckt cml_input vdd vss inp inn nbias
XMA vdd inp s vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB vdd inn s vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT s nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWP inp vss 20f
CWN inn vss 20f
.ends cml_input

.param code=6
.param finj=800meg
.param amp=0.118
vdd vdd 0 {vdd}
xbias vdd 0 nbias bias_copy

* drive the trim code through 1k
vt0 tp0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 tp1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 tp2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 tp3 0 {vdd*floor(code/8)}
rt0 tp0 trim0 1k
rt1 tp1 trim1 1k
rt2 tp2 trim2 1k
rt3 tp3 trim3 1k

* 800 MHz tone through the preamp's output resistance
* 118 mV a side puts about 90 mV peak on the tail gate.
vsp sp 0 dc {vdd-0.55} sin({vdd-0.55} {amp} {finj})
vsn sn 0 dc {vdd-0.55} sin({vdd-0.55} {-amp} {finj})
rsp sp i1p 1.3k
rsn sn i1n 1.3k
cwip i1p 0 20f
cwin i1n 0 20f

* divider chain
xdiv1 vdd 0 i1p i1n a0p a0n a1p a1n a2p a2n a3p a3n trim0 trim1 trim2 trim3 nbias gurlock_div1
xdiv2 vdd 0 a0p a0n a2p a2n b0p b0n b1p b1n b2p b2n b3p b3n trim0 trim1 trim2 trim3 nbias gurlock_div2
xdiv3 vdd 0 b0p b0n b2p b2n c0p c0n c1p c1n c2p c2n c3p c3n trim0 trim1 trim2 trim3 nbias gurlock_div3

* div1 taps, dummies matching div2's injection input, retimer clock on every pair
xa1p vdd 0 a1p nbias inj_input tw=1.06
xa1n vdd 0 a1n nbias inj_input tw=1.06
xa3p vdd 0 a3p nbias inj_input tw=1.06
xa3n vdd 0 a3n nbias inj_input tw=1.06
xka0 vdd 0 a0p a0n nbias cml_input
xka1 vdd 0 a1p a1n nbias cml_input
xka2 vdd 0 a2p a2n nbias cml_input
xka3 vdd 0 a3p a3n nbias cml_input

* div2 taps, dummies matching div3's injection input
xb1p vdd 0 b1p nbias inj_input tw=0.53
xb1n vdd 0 b1n nbias inj_input tw=0.53
xb3p vdd 0 b3p nbias inj_input tw=0.53
xb3n vdd 0 b3n nbias inj_input tw=0.53

* div3 taps, retimer data on o0, dummies elsewhere
xkc0 vdd 0 c0p c0n nbias cml_input
xkc1 vdd 0 c1p c1n nbias cml_input
xkc2 vdd 0 c2p c2n nbias cml_input
xkc3 vdd 0 c3p c3n nbias cml_input

* start each ring from an imbalance on stage 0
.ic v(a0p)={vdd} v(a0n)={vdd-0.4}
.ic v(b0p)={vdd} v(b0n)={vdd-0.4}
.ic v(c0p)={vdd} v(c0n)={vdd-0.4}

.option method=gear

.control
set num_threads=1
let fnom = 800e6
let lockstop = 250n
let window = 50n
let stop = 350n
let cwindow = 100n
let lo = 0
let hi = 30
let lockdown = 0
let lockup = 0
let trimcode = 0

* trim div1 to 400 MHz free running by successive approximation
alterparam amp=0
let fcode = vector(16) * 0
foreach step 8 4 2 1 0 -1
  setplot const
  let trial = trimcode + $step
  if $step eq 0
    let trial = trimcode
  end
  if $step eq -1
    let trial = min(trimcode + 1, 15)
  end
  let known = fcode[trial]
  set trialkeep = "$&trial"
  if known eq 0
    alterparam code = $trialkeep
    reset
    save v(a0p) v(a0n)
    tran 10p 70n 0 20p
    rusage time
    let ring = v(a0p) - v(a0n)
    meas tran t1 when ring=0 rise=1 td=30n
    meas tran t2 when ring=0 rise=9 td=30n
    let fmhz = 8 / (t2 - t1) * 1e-6
    echo "trim_f_code{$trialkeep}_mhz = $&fmhz"
    set fkeep = "$&fmhz"
    setplot const
    let fcode[$trialkeep] = $fkeep
  end
  setplot const
  if $step > 0
    if fcode[$trialkeep] >= 400
      let trimcode = $trialkeep
    end
  end
end
setplot const
let upper = min(trimcode + 1, 15)
if abs(fcode[upper] - 400) < abs(fcode[trimcode] - 400)
  let trimcode = upper
end
let ftrim = fcode[trimcode]
echo "trim_code = $&trimcode"
echo "trim_f_mhz = $&ftrim"
set codekeep = "$&trimcode"
alterparam code = $codekeep
alterparam amp = 0.118

* bisect the div1 lock range on each side of 800 MHz
* Lock means the phase against the injection moves less than 1% of a cycle in the window.
foreach side -1 1
  setplot const
  let lo = 0
  let hi = 30
  foreach pass 1 2 3 4 5
    let offset = (lo + hi) / 2
    let fi = fnom * (1 + $side * offset / 100)
    set fikeep = "$&fi"
    set offkeep = "$&offset"
    alterparam finj = $fikeep
    reset
    save v(a0p) v(a0n) v(xdiv1.g0)
    tran 5p $&lockstop 0 5p
    rusage time
    let fi = $fikeep
    let offset = $offkeep
    let ring = v(a0p) - v(a0n)
    let fo = fi / 2
    let tstart = lockstop - window

*   unwrap the phase of each rising crossing against the injection
    let tr = vector(400) * 0
    meas tran tlast when ring=0 rise=last
    let k = 1
    let n = 0
    let tk = 0
    while tk < tlast
      meas tran tk when ring=0 rise=$&k td=$&tstart
      let tr[k-1] = tk
      let n = k
      let k = k + 1
      if k > 390
        break
      end
    end
    let phase = 0
    let pmin = 0
    let pmax = 0
    let j = 1
    while j < n
      let step = (tr[j] - tr[j-1]) * fo - 1
      let step = step - floor(step + 0.5)
      let phase = phase + step
      if phase < pmin
        let pmin = phase
      end
      if phase > pmax
        let pmax = phase
      end
      let j = j + 1
    end
    let wander = pmax - pmin
    let locked = 0
    if wander < 0.01
      let locked = 1
    end
    set lockkeep = "$&locked"
    set here = $curplot
    setplot const
    if $lockkeep
      let lo = $offkeep
    else
      let hi = $offkeep
    end
    setplot $here
    meas tran gmax max v(xdiv1.g0) from=$&tstart to=$&lockstop
    meas tran gmin min v(xdiv1.g0) from=$&tstart to=$&lockstop
    let gpk = 1000 * (gmax - gmin) / 2
    let sgn = $side
    let opct = sgn * offset
    echo "lock_run_offset_pct = $&opct"
    echo "lock_run_phase_wander_cycles = $&wander"
    echo "lock_run_locked = $&locked"
    echo "tail_gate_peak_mv = $&gpk"
  end
  setplot const
  if $side < 0
    let lockdown = lo
  else
    let lockup = lo
  end
end
setplot const
echo "div1_lock_low_pct = $&lockdown"
echo "div1_lock_high_pct = $&lockup"

* run the cascade at 800 MHz and check every ring against the injection over the last 100 ns
alterparam finj = 800e6
reset
save v(a0p) v(a0n) v(a1p) v(a1n) v(a2p) v(a2n) v(a3p) v(a3n) v(b0p) v(b0n) v(c0p) v(c0n)
tran 5p $&stop 0 5p
rusage time
let tstart = stop - cwindow
let div1 = v(a0p) - v(a0n)
let div2 = v(b0p) - v(b0n)
let div3 = v(c0p) - v(c0n)
let fdiv1 = 400e6
let fdiv2 = 200e6
let fdiv3 = 100e6
foreach ring div1 div2 div3
  let fo = f$ring
  let tr = vector(400) * 0
  meas tran tlast when $ring=0 rise=last
  let k = 1
  let n = 0
  let tk = 0
  while tk < tlast
    meas tran tk when $ring=0 rise=$&k td=$&tstart
    let tr[k-1] = tk
    let n = k
    let k = k + 1
    if k > 390
      break
    end
  end
  let phase = 0
  let pmin = 0
  let pmax = 0
  let j = 1
  while j < n
    let step = (tr[j] - tr[j-1]) * fo - 1
    let step = step - floor(step + 0.5)
    let phase = phase + step
    if phase < pmin
      let pmin = phase
    end
    if phase > pmax
      let pmax = phase
    end
    let j = j + 1
  end
  let wander = (pmax - pmin) / fo * 1e12
  let fmhz = (n - 1) / (tr[n-1] - tr[0]) * 1e-6
  echo "cascade_{$ring}_f_mhz = $&fmhz"
  echo "cascade_{$ring}_phase_wander_ps = $&wander"
end

* place the div1 tap edges after the div3 transitions, modulo 2.5 ns
meas tran t3rise when div3=0 rise=1 td=$&tstart
meas tran t3fall when div3=0 fall=1 td=$&tstart
foreach tap 0 1 2 3
  let tapp = v(a{$tap}p) - v(a{$tap}n)
  meas tran tp when tapp=0 rise=1 td=$&tstart
  meas tran tn when tapp=0 fall=1 td=$&tstart
  let dpr = (tp - t3rise) * 400e6
  let dpr = 2500 * (dpr - floor(dpr))
  let dnr = (tn - t3rise) * 400e6
  let dnr = 2500 * (dnr - floor(dnr))
  let dpf = (tp - t3fall) * 400e6
  let dpf = 2500 * (dpf - floor(dpf))
  let dnf = (tn - t3fall) * 400e6
  let dnf = 2500 * (dnf - floor(dnf))
  echo "tap_o{$tap}p_rise_after_div3_rise_ps = $&dpr"
  echo "tap_o{$tap}p_rise_after_div3_fall_ps = $&dpf"
  echo "tap_o{$tap}n_rise_after_div3_rise_ps = $&dnr"
  echo "tap_o{$tap}n_rise_after_div3_fall_ps = $&dnf"
end
.endc

.end
