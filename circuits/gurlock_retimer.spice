* gurlock_retimer CML flip-flop

.subckt gurlock_retimer vdd vss dp dn ckp ckn qp qn nbias

* couple clock onto shifted gate bias
* Shift the clock down because a clock pair at the data common mode leaves the tails no headroom at ss_cold.
XCcp ckgp ckp sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3
XCcn ckgn ckn sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3
* 40k against 57 fF corners at 70 MHz, well under the 400 MHz clock
XRgp ckgp ckbias vss sky130_fd_pr__res_high_po W=0.35 L=39
XRgn ckgn ckbias vss sky130_fd_pr__res_high_po W=0.35 L=39

* set clock bias one Vgs above tail node
* Rs over Rt holds the tail nodes near 0.5 V at tt and 0.35 V at ss_cold, just above the tails' saturation voltage.
XRbt vdd ckbias vss sky130_fd_pr__res_high_po W=0.69 L=18
XMb ckbias ckbias bsrc vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRbs bsrc vss vss sky130_fd_pr__res_high_po W=0.69 L=21.8

* master latch, transparent while clock low
* Clock devices on the hold side are twice as wide, so each latch closes before the other opens on a slow clock.
* 2.0k for 0.4 V swing at 0.2 mA
XRm1 vdd mn vss sky130_fd_pr__res_high_po W=1.41 L=7.5
XRm2 vdd mp vss sky130_fd_pr__res_high_po W=1.41 L=7.5
XMd1 mn dp ms1 vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMd2 mp dn ms1 vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Widen the hold pairs, because at ff, 1.62 V and 125 C the swing falls to 0.28 V and the tenth of the tail
* left in the tracking pair walks a W=4 latch over before the clock edge. Keep the master at W=7, because its
* hold pair still carries a third of the tail while tracking and a wider one costs setup at ss.
XMh1 mn mp ms2 vss sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMh2 mp mn ms2 vss sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMc1 ms1 ckgn mt vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2 ms2 ckgp mt vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* two tail units
XMt1 mt nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* slave latch, transparent while clock high
* 1.6k for 0.4 V swing at 0.25 mA
XRs1 vdd qn vss sky130_fd_pr__res_high_po W=1.41 L=5.75
XRs2 vdd qp vss sky130_fd_pr__res_high_po W=1.41 L=5.75
XMs1 qn mp ss1 vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMs2 qp mn ss1 vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* hold pair widened as in the master
XMk1 qn qp ss2 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMk2 qp qn ss2 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMc3 ss1 ckgp st vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc4 ss2 ckgn st vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* two and a half tail units
XMt2 st nbias vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* wire estimates
Cwgp ckgp vss 5f
Cwgn ckgn vss 5f
Cwcb ckbias vss 2f
Cwmn mn vss 5f
Cwmp mp vss 5f
Cwms1 ms1 vss 2f
Cwms2 ms2 vss 2f
Cwmt mt vss 2f
Cwss1 ss1 vss 2f
Cwss2 ss2 vss 2f
Cwst st vss 2f
Cwqn qn vss 20f
Cwqp qp vss 20f

.ends gurlock_retimer
