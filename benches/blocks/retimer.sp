* retimer and converter block bench
.include header.spice
.include ../../circuits/gurlock_retimer.spice
.include ../../circuits/gurlock_cml2cmos.spice
* clkbuf_4 and dfxtp_1 from the kit under PDK_ROOT, written beside the header
.include kit_cells.spice

.param dshift=0
.param dbase=3n

* supplies split by block
Vmain vdd 0 {vdd}
Vret vret 0 {vdd}
Vconv vconv 0 {vdd}
Vbuf vbuf 0 {vdd}

* bias copy
* 7k sets 0.1 mA into the diode at tt
XRbias vdd nbias 0 sky130_fd_pr__res_high_po W=0.69 L=13.74
XMbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* div3 output stage as data source
* 0.75 tail unit into 5.3k and 350 fF gives the ring's swing and edge at every corner
Vdgp dgp 0 pulse({vdd-0.7} {vdd} {dbase+dshift} 0.5n 0.5n 4.5n 10n)
Vdgn dgn 0 pulse({vdd} {vdd-0.7} {dbase+dshift} 0.5n 0.5n 4.5n 10n)
XRdp vdd dp 0 sky130_fd_pr__res_high_po W=0.69 L=10.14
XRdn vdd dn 0 sky130_fd_pr__res_high_po W=0.69 L=10.14
XMdp dn dgp dsrc 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdn dp dgn dsrc 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdt dsrc nbias 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Cdp dp 0 350f
Cdn dn 0 350f

* div1 tap as clock source
* a 400 MHz sine at the tap's levels through div1's load resistance, with the a1 wire estimate
.include div1_tap.inc
xtap vdd 0 ckp ckn nbias div1_tap
Cwckp ckp 0 20f
Cwckn ckn 0 20f

* blocks under test
Xret vret 0 dp dn ckp ckn qp qn nbias gurlock_retimer
Xconv vconv 0 qp qn clkin nbias vconv gurlock_cml2cmos

* output driver and its load
Xbuf clkin 0 0 vbuf vbuf clkout sky130_fd_sc_hd__clkbuf_4
Xff clkout 0 0 0 vbuf vbuf ffq sky130_fd_sc_hd__dfxtp_1
Cwire clkout 0 100f

.control
set num_threads=1
save dp dn ckp ckn qp qn clkin clkout vbuf i(Vret) i(Vconv)
* the clock pairs' gates
save xret.ckbp xret.ckbn

* align data crossing 1.25 ns before a rising clock crossing
tran 5p 30n 0 5p
let dd = v(dp)-v(dn)
let cd = v(ckp)-v(ckn)
let tdata = -1
let tclock = -1
meas tran tdata when dd=0 rise=2
meas tran tclock when cd=0 rise=1 td=$&tdata
let dcal = tclock - tdata - 1.25e-9
set dcal = $&dcal
alterparam dshift = $dcal
reset
* Save again after the reset, which drops a device's saved current.
save dp dn ckp ckn qp qn clkin clkout vbuf i(Vret) i(Vconv) xret.ckbp xret.ckbn

* run at nominal phase
tran 5p 100n 0 5p
let dd = v(dp)-v(dn)
let cd = v(ckp)-v(ckn)
let qd = v(qp)-v(qn)
let vmid = v(vbuf)[0]/2
let tstart = 50e-9

* measure clock to Q and clock to output
let cqsum = 0
let offsum = 0
let dlysum = 0
let k = 1
repeat 2
  let tdr = -1
  let tcr = -1
  let tqr = -1
  let txr = -1
  let tdf = -1
  let tcf = -1
  let tqf = -1
  meas tran tdr when dd=0 rise=$&k td=$&tstart
  meas tran tcr when cd=0 rise=1 td=$&tdr
  meas tran tqr when qd=0 cross=1 td=$&tdr
  meas tran txr when v(clkout)=$&vmid rise=1 td=$&tdr
  meas tran tdf when dd=0 fall=$&k td=$&tstart
  meas tran tcf when cd=0 rise=1 td=$&tdf
  meas tran tqf when qd=0 cross=1 td=$&tdf
  let cqsum = cqsum + tqr - tcr + tqf - tcf
  let offsum = offsum + tcr - tdr + tcf - tdf
  let dlysum = dlysum + txr - tcr
  let k = k + 1
end
let clk_to_q_ps = cqsum/4*1e12
let data_to_clock_ps = offsum/4*1e12
let delay_in_to_out_ps = dlysum/2*1e12

* measure duty and supply current over four whole periods
let thigh = 0
let tr1 = -1
let tr5 = -1
meas tran tr1 when v(clkin)=$&vmid rise=1 td=$&tstart
meas tran tr5 when v(clkin)=$&vmid rise=5 td=$&tstart
let k = 1
repeat 4
  let trk = -1
  let tfk = -1
  meas tran trk when v(clkin)=$&vmid rise=$&k td=$&tstart
  meas tran tfk when v(clkin)=$&vmid fall=1 td=$&trk
  let thigh = thigh + tfk - trk
  let k = k + 1
end
let duty_pct = 100*thigh/(tr5-tr1)
let iret = 0
let iconv = 0
meas tran iret avg i(Vret) from=$&tr1 to=$&tr5
meas tran iconv avg i(Vconv) from=$&tr1 to=$&tr5
let idd_retimer_ma = -iret*1e3
let idd_cml2cmos_ma = -iconv*1e3
* measure slope and clock to Q at the clock pairs' gates
let gd = v(xret.ckbp)-v(xret.ckbn)
let gslope = deriv(gd)
let slopesum = 0
let cqgsum = 0
let k = 1
repeat 4
  let tgr = -1
  let tgf = -1
  let srise = 0
  let sfall = 0
  let tq = -1
  meas tran tgr when gd=0 rise=$&k td=$&tstart
  meas tran tgf when gd=0 fall=1 td=$&tgr
  meas tran srise find gslope at=$&tgr
  meas tran sfall find gslope at=$&tgf
  let slopesum = slopesum + min(srise, -sfall)
  let k = k + 1
end
let gate_slope_v_per_ns = slopesum/4*1e-9

* take clock to Q from the gate crossing after each data crossing
let k = 1
repeat 2
  let tdr = -1
  let tgr = -1
  let tq = -1
  meas tran tdr when dd=0 rise=$&k td=$&tstart
  meas tran tgr when gd=0 rise=1 td=$&tdr
  meas tran tq when qd=0 cross=1 td=$&tdr
  let cqgsum = cqgsum + tq - tgr
  meas tran tdr when dd=0 fall=$&k td=$&tstart
  meas tran tgr when gd=0 rise=1 td=$&tdr
  meas tran tq when qd=0 cross=1 td=$&tdr
  let cqgsum = cqgsum + tq - tgr
  let k = k + 1
end
let gate_clk_to_q_ps = cqgsum/4*1e12

* measure slave high level
let qhigh = (v(qp)+v(qn)+abs(v(qp)-v(qn)))/2
let qhigh_avg = -1
meas tran qhigh_avg avg qhigh from=$&tr1 to=$&tr5
let q_high_below_vdd_v = v(vbuf)[0] - qhigh_avg
print clk_to_q_ps
print gate_clk_to_q_ps
print gate_slope_v_per_ns
print q_high_below_vdd_v
print duty_pct
print delay_in_to_out_ps
print idd_retimer_ma
print idd_cml2cmos_ma
print data_to_clock_ps

* note sampling edges for the phase search
let tref = -1
let tsr = -1
let tsf = -1
let tqr = -1
let tqf = -1
meas tran tref when dd=0 rise=2
meas tran tsr when cd=0 rise=1 td=$&tref
meas tran tqr when qd=0 cross=1 td=$&tref
let cqr = tqr - tsr
let tref = -1
meas tran tref when dd=0 fall=2
meas tran tsf when cd=0 rise=1 td=$&tref
meas tran tqf when qd=0 cross=1 td=$&tref
let cqf = tqf - tsf
set tsr = $&tsr
set tsf = $&tsf
set cqr = $&cqr
set cqf = $&cqf
set nominal = $&data_to_clock_ps
set offset_min = $nominal
set offset_max = $nominal

* bisect the data phase toward setup then hold failure
* A pass needs both Q edges within 0.3 ns of their nominal time on the nominal sampling edge.
foreach side 1 -1
  set good = 0
  let bad = 1.25e-9*$side
  set bad = $&bad
  repeat 5
    let trial = ($good + $bad)/2
    set trial = $&trial
    let shift = $dcal + trial
    alterparam dshift = $&shift
    reset
    tran 5p 32n 0 5p
    let dd = v(dp)-v(dn)
    let qd = v(qp)-v(qn)
    let tdr = -1
    let tdf = -1
    let tqr = -1
    let tqf = -1
    let tfrom = $tsr - 1.25e-9
    meas tran tdr when dd=0 rise=2
    meas tran tqr when qd=0 cross=1 td=$&tfrom
    let tfrom = $tsf - 1.25e-9
    meas tran tdf when dd=0 fall=2
    meas tran tqf when qd=0 cross=1 td=$&tfrom
    let pass = (abs(tqr - $tsr - $cqr) lt 0.3e-9) * (abs(tqf - $tsf - $cqf) lt 0.3e-9)
    let offr = ($tsr - tdr)*1e12
    let offf = ($tsf - tdf)*1e12
    echo "phase trial $trial offsets $&offr $&offf pass $&pass"
    if pass
      set good = $trial
      if $side gt 0
        let offset = min(offr, offf)
        set offset_min = $&offset
      else
        let offset = max(offr, offf)
        set offset_max = $&offset
      end
    else
      set bad = $trial
    end
  end
end
let retime_offset_min_ps = $offset_min
let retime_offset_max_ps = $offset_max
let retime_margin_ps = min($nominal - $offset_min, $offset_max - $nominal)

* report phase search
print retime_offset_min_ps
print retime_offset_max_ps
print retime_margin_ps
.endc

.end
