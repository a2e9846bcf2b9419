* converter block bench
.include header.spice
.include ../../circuits/gurlock_bias.spice
.include ../../circuits/gurlock_cml2cmos.spice
* clkbuf_4 and dfxtp_1 from the kit under PDK_ROOT, written beside the header
.include kit_cells.spice

* shared resistor length and whether the slave has it, the time en switches and whether it rises
.param shift_length=3.9
.param shifted=0
.param en_time=1
.param en_rise=0

* supplies split by block
Vmain vdd 0 {vdd}
Vbias vbias 0 {vdd}
Vconv vconv 0 {vdd}
Vbuf vbuf 0 {vdd}

* enable pin
Ven en 0 pwl(0 {vdd*(1-en_rise)} {en_time} {vdd*(1-en_rise)} {en_time+100p} {vdd*en_rise})

* bias, mismatch off
* The draw stays in the converter, so the seeds give its share of the delay spread alone.
.subckt quiet_bias vdd vss nbias en
.param mismatch_factor=0
Xbias vdd vss nbias en gurlock_bias
.ends quiet_bias

* slave latch output replica, mismatch off
* 1.6k loads on two and a half tail units give the slave's swing. Their top is vdd, or with
* shifted=1 a shared resistor that carries the whole tail and sets the high level about 0.3 V
* below vdd.
.subckt slave_replica vdd vss gatep gaten outp outn nbias top
.param mismatch_factor=0
XRn top outn vss sky130_fd_pr__res_high_po W=1.41 L=5.75
XRp top outp vss sky130_fd_pr__res_high_po W=1.41 L=5.75
XMn outn gatep tail vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp outp gaten tail vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMt tail nbias vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* the slave's hold pair and its wire estimate on each output
Cn outn vss 40f
Cp outp vss 40f
Ct top vss 5f
.ends slave_replica

* shared resistor, mismatch off
.subckt shift_resistor vdd top vss
.param mismatch_factor=0
XRshift vdd top vss sky130_fd_pr__res_high_po W=1.41 L={shift_length}
.ends shift_resistor

* output driver and its load, mismatch off
.subckt output_load in out vdd vss
.param mismatch_factor=0
Xbuf in vss vss vdd vdd out sky130_fd_sc_hd__clkbuf_4
Xff out vss vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
Cwire out vss 100f
.ends output_load

* replica gate drive, 100 MHz
* 0.3 ns edges give the 0.2 V output step in about 0.24 ns, as the retimer bench's slave does at tt.
* Start both gates at the crossing level, so that the operating point puts the converter's coupled
* nodes at the square's mean, where they settle. Vgp is also the noise runs' input.
Vgp gatep 0 dc {vdd-0.3} ac 1 pwl(0 {vdd-0.3} 2.15n {vdd-0.3} 2.3n {vdd} 7n {vdd} 7.3n {vdd-0.6} 12n {vdd-0.6} 12.3n {vdd}) r=2.3n
Vgn gaten 0 pwl(0 {vdd-0.3} 2.15n {vdd-0.3} 2.3n {vdd-0.6} 7n {vdd-0.6} 7.3n {vdd} 12n {vdd} 12.3n {vdd-0.6}) r=2.3n

* blocks
Xbias vbias 0 nbias en quiet_bias
Xslave vdd 0 gatep gaten inp inn nbias slavetop slave_replica
Xshift vdd slavetop 0 shift_resistor
* short the shared resistor with shifted=0
Rshort vdd slavetop {shifted > 0.5 ? 1e12 : 1e-3}
Xconv vconv 0 inp inn clkin nbias en gurlock_cml2cmos
Xload clkin clkout vbuf 0 output_load

.control
set num_threads=1
save inp inn clkin clkout nbias vbuf i(Vbias) i(Vconv) xconv.ga xconv.gb

* A failed measure keeps its old value, so each starts from -1 and a count of bad ones ends
* the run with exit code 1. Vectors stay in their analysis's plot, so the count and the slope pass
* from one analysis to the next as variables.
set badcount = 0
set slope_g = -1

* run with en high at both input levels
* Level 0 has the loads at vdd, as the retimer has them today. Level 1 adds the shared resistor.
foreach level 0 1
  alterparam shifted = $level
  reset
  tran 2p 60n 0 5p
  let bad = $badcount
  let din = v(inp)-v(inn)
  let vmid = v(vbuf)[0]/2
  let tstart = 10e-9

  * measure delay from input crossing to clkbuf_4 output
  let risesum = 0
  let fallsum = 0
  let k = 1
  repeat 4
    let tir = -1
    let tor = -1
    let tif = -1
    let tof = -1
    meas tran tir when din=0 rise=$&k td=$&tstart
    meas tran tor when v(clkout)=$&vmid rise=1 td=$&tir
    meas tran tif when din=0 fall=$&k td=$&tstart
    meas tran tof when v(clkout)=$&vmid fall=1 td=$&tif
    let bad = bad + (tir lt 0) + (tor lt tir) + (tif lt 0) + (tof lt tif)
    let risesum = risesum + tor - tir
    let fallsum = fallsum + tof - tif
    let k = k + 1
  end
  let delay_ps = risesum/4*1e12
  let delay_fall_ps = fallsum/4*1e12

  * measure duty at clkbuf_4 input and supply current over four whole periods
  let thigh = 0
  let tr1 = -1
  let tr5 = -1
  meas tran tr1 when v(clkin)=$&vmid rise=1 td=$&tstart
  meas tran tr5 when v(clkin)=$&vmid rise=5 td=$&tstart
  let bad = bad + (tr1 lt 0) + (tr5 le tr1)
  let k = 1
  repeat 4
    let trk = -1
    let tfk = -1
    meas tran trk when v(clkin)=$&vmid rise=$&k td=$&tstart
    meas tran tfk when v(clkin)=$&vmid fall=1 td=$&trk
    let bad = bad + (trk lt 0) + (tfk lt trk)
    let thigh = thigh + tfk - trk
    let k = k + 1
  end
  let duty_pct = 100*thigh/(tr5-tr1)
  let iconv = 1
  let ibias = 1
  meas tran iconv avg i(Vconv) from=$&tr1 to=$&tr5
  meas tran ibias avg i(Vbias) from=$&tr1 to=$&tr5
  let bad = bad + (iconv ge 0) + (ibias ge 0)
  let idd_converter_ua = -iconv*1e6
  let power_converter_mw = -iconv*v(vbuf)[0]*1e3
  let idd_bias_ua = -ibias*1e6

  * take input levels late in each half period
  * inp is high from about 2.3 to 7.3 ns of each period, so 6.5 ns and 11.5 ns sit on settled halves.
  let thi = 56.5e-9
  let tlo = 51.5e-9
  let vinp_hi = -1
  let vinp_lo = -1
  meas tran vinp_hi find v(inp) at=$&thi
  meas tran vinp_lo find v(inp) at=$&tlo
  let bad = bad + (vinp_hi lt 0) + (vinp_lo lt 0)
  let input_high_below_vdd_mv = (v(vbuf)[0] - vinp_hi)*1e3
  let input_swing_mv = (vinp_hi - vinp_lo)*1e3

  * take the slope at the first inverters' gates at their crossing for the noise estimate
  let dg = v(xconv.ga) - v(xconv.gb)
  let slope = deriv(dg)
  let tcross = -1
  let gslope = -1
  meas tran tcross when dg=0 rise=2 td=$&tstart
  meas tran gslope find slope at=$&tcross
  let bad = bad + (tcross lt 0) + (gslope le 0)

  set badcount = "$&bad"
  let lv = $level
  if lv eq 0
    let slope_g_v_per_ns = gslope*1e-9
    set slope_g = "$&slope_g_v_per_ns"
    print duty_pct
    print delay_ps
    print delay_fall_ps
    print idd_converter_ua
    print power_converter_mw
    print input_high_below_vdd_mv
    print input_swing_mv
    print idd_bias_ua
  else
    let shifted_duty_pct = duty_pct
    let shifted_delay_ps = delay_ps
    let shifted_delay_fall_ps = delay_fall_ps
    let shifted_power_converter_mw = power_converter_mw
    let shifted_input_high_below_vdd_mv = input_high_below_vdd_mv
    print shifted_duty_pct
    print shifted_delay_ps
    print shifted_delay_fall_ps
    print shifted_power_converter_mw
    print shifted_input_high_below_vdd_mv
  end
end

* run with en falling at 20 ns
* Run 2 us, so that the floating nodes have leaked down, and average over the last ten periods.
alterparam shifted = 0
alterparam en_time = 20n
reset
tran 1n 2u 0 50p
let bad = $badcount
let vlate = -1
let vlatein = -1
let vnbias = -1
let istandby_conv = 1
let istandby_bias = 1
meas tran vlate max v(clkout) from=100n to=2u
meas tran vlatein max v(clkin) from=100n to=2u
meas tran vnbias find v(nbias) at=2u
meas tran istandby_conv avg i(Vconv) from=1.9u to=2u
meas tran istandby_bias avg i(Vbias) from=1.9u to=2u
let bad = bad + (vlate lt -0.1) + (vlatein lt -0.1) + (vnbias lt -0.1)
let bad = bad + (istandby_conv eq 1) + (istandby_bias eq 1)
let standby_clk_out_max_mv = vlate*1e3
let standby_converter_out_max_mv = vlatein*1e3
let standby_nbias_mv = vnbias*1e3
let standby_converter_na = -istandby_conv*1e9
let standby_bias_na = -istandby_bias*1e9
let standby_na = standby_converter_na + standby_bias_na
print standby_clk_out_max_mv
print standby_converter_out_max_mv
print standby_nbias_mv
print standby_converter_na
print standby_bias_na
print standby_na
set badcount = "$&bad"

* run with en rising at 20 ns from standby
* Take duty and delay over four periods that start 200 ns after en rises.
alterparam en_rise = 1
reset
tran 10p 265n 0 10p
let bad = $badcount
let vmid = v(vbuf)[0]/2
let din = v(inp)-v(inn)
let twake = 220e-9
let tfirst = -1
meas tran tfirst when v(clkin)=$&vmid rise=1 td=20n
let bad = bad + (tfirst lt 0)
let risesum = 0
let thigh = 0
let k = 1
repeat 4
  let tir = -1
  let tor = -1
  let trk = -1
  let tfk = -1
  meas tran tir when din=0 rise=$&k td=$&twake
  meas tran tor when v(clkout)=$&vmid rise=1 td=$&tir
  meas tran trk when v(clkin)=$&vmid rise=$&k td=$&twake
  meas tran tfk when v(clkin)=$&vmid fall=1 td=$&trk
  let bad = bad + (tir lt 0) + (tor lt tir) + (trk lt 0) + (tfk lt trk)
  let risesum = risesum + tor - tir
  let thigh = thigh + tfk - trk
  let k = k + 1
end
let tr1 = -1
let tr5 = -1
meas tran tr1 when v(clkin)=$&vmid rise=1 td=$&twake
meas tran tr5 when v(clkin)=$&vmid rise=5 td=$&twake
let bad = bad + (tr1 lt 0) + (tr5 le tr1)
let wake_first_edge_ns = (tfirst - 20e-9)*1e9
let wake_duty_pct = 100*thigh/(tr5-tr1)
let wake_delay_ps = risesum/4*1e12
print wake_first_edge_ns
print wake_duty_pct
print wake_delay_ps
set badcount = "$&bad"

* The converter's noise is estimated by the model's noise decks (benches/blocks/noise_output.sp),
* which name its devices by instance and so run on its extraction too.
let bad = $badcount

* end with exit code 1 when a measure failed
if bad gt 0
  echo "cml2cmos: $&bad measures failed"
  quit 1
end
.endc

.end
