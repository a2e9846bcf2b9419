* converter duty bench

* supplies and enable
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* retimer slave output stage
* Two 1.6k loads under the shared resistor and a tail of two and a half units, as in
* circuits/gurlock_retimer.spice, give the retimer's swing, common mode and load resistance.
XRss vdd slave_top 0 sky130_fd_pr__res_high_po W=1.41 L=4.1
XRn slave_top qn 0 sky130_fd_pr__res_high_po W=1.41 L=5.75
XRp slave_top qp 0 sky130_fd_pr__res_high_po W=1.41 L=5.75
XMn qn gatep tail 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp qp gaten tail 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMt tail nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* hold pair, slave wiring and the wire to the converter on each output
Cqn qn 0 50f
Cqp qp 0 50f

* tail reference, the bias block's branch without its enable switch
* The bias block's resistor is 0.3 um shorter to make up that switch's drop.
XRbias vdd nbias 0 sky130_fd_pr__res_high_po W=0.69 L=13.5
XMbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slave gate drive, 100 MHz
* 0.3 ns edges give the output step in about 0.24 ns, as in benches/blocks/cml2cmos.sp. Both
* gates start at the crossing, so the operating point puts the coupled gates at the square's mean.
Vgp gatep 0 pwl(0 {vdd-0.3} 2.15n {vdd-0.3} 2.3n {vdd} 7n {vdd} 7.3n {vdd-0.6} 12n {vdd-0.6} 12.3n {vdd}) r=2.3n
Vgn gaten 0 pwl(0 {vdd-0.3} 2.15n {vdd-0.3} 2.3n {vdd-0.6} 7n {vdd-0.6} 7.3n {vdd} 12n {vdd} 12.3n {vdd-0.6})

* converter, clkbuf_4 and the top cell's load
* 25 fF is the wire from the converter to the clkbuf_4 in the top cell.
Xconv vdd 0 qp qn clkin nbias en gurlock_cml2cmos
Cclkin clkin 0 25f
Xbuf clkin 0 0 vdd vdd clkout sky130_fd_sc_hd__clkbuf_4
Xff clkout 0 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
Cclkout clkout 0 100f

.control
set num_threads=1
save clkin vdd
tran 2p 60n 0 5p

* A failed measure keeps its old value, so each starts from -1 and any bad one ends the run
* with exit code 1 before the figure is printed.
let bad = 0
let vmid = v(vdd)[0]/2
let tstart = 10e-9
let thigh = 0
let tr1 = -1
let tr5 = -1
meas tran tr1 when v(clkin)=$&vmid rise=1 td=$&tstart
meas tran tr5 when v(clkin)=$&vmid rise=5 td=$&tstart
let bad = bad + (tr1 lt 0) + (tr5 le tr1)

* measure the high time of four whole periods at half the supply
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
if bad gt 0
  echo "converter: $&bad measures failed"
  quit 1
end
let duty_pct = 100*thigh/(tr5-tr1)
print duty_pct
.endc

.end
