* gurlock_retimer CML flip-flop

.subckt gurlock_retimer vdd vss dp dn ckp ckn qp qn nbias

* clock buffer, DC-coupled from the div1 tap
* Drop both loads 0.27 V at tt through one shared resistor, so the clock pairs' tails keep at
* least 0.35 V at ss_cold while a clock is high and the low level turns the idle side off.
XRbs vdd buffer_top vss sky130_fd_pr__res_high_po W=1.41 L=2.05
* 1.9k for 0.7 V of swing at 0.39 mA, which turns the idle clock devices fully off
XRb1 buffer_top ckbn vss sky130_fd_pr__res_high_po W=1.41 L=7.35
XRb2 buffer_top ckbp vss sky130_fd_pr__res_high_po W=1.41 L=7.35
* pair in four fingers a side for a common-centroid layout
XMb1a ckbn ckp buffer_tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb1b ckbn ckp buffer_tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb1c ckbn ckp buffer_tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb1d ckbn ckp buffer_tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb2a ckbp ckn buffer_tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb2b ckbp ckn buffer_tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb2c ckbp ckn buffer_tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb2d ckbp ckn buffer_tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four tail units, whose edge rate over the gates' capacitance sets the buffer's share of the jitter
XMbt1 buffer_tail nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbt4 buffer_tail nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbt2 buffer_tail nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbt3 buffer_tail nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* master latch, transparent while clock low
* Clock devices on the hold side are twice as wide, so each latch closes before the other opens on a slow clock.
* 2.0k for 0.4 V swing at 0.2 mA
XRm1 vdd mn vss sky130_fd_pr__res_high_po W=1.41 L=7.5
XRm2 vdd mp vss sky130_fd_pr__res_high_po W=1.41 L=7.5
XMd1 mn dp ms1 vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMd2 mp dn ms1 vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* W=7 holds at the 0.28 V swing of ff, 1.62 V, 125 C, and a wider pair costs setup at ss
XMh1 mn mp ms2 vss sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMh2 mp mn ms2 vss sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* clock pair at L=0.3 and twice the width for half the offset, one instance a finger
XMc1a ms1 ckbn mt vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc1b ms1 ckbn mt vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2a ms2 ckbp mt vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2b ms2 ckbp mt vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2c ms2 ckbp mt vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2d ms2 ckbp mt vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two tail units
XMt1 mt nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* slave latch, transparent while clock high
* Drop both loads about 0.3 V at tt through one shared resistor. The AC-coupled converter does not
* need the lower level, and the resistor stays as the block was drawn and signed off.
XRss vdd slave_top vss sky130_fd_pr__res_high_po W=1.41 L=4.1
* 1.6k for 0.4 V swing at 0.25 mA
XRs1 slave_top qn vss sky130_fd_pr__res_high_po W=1.41 L=5.75
XRs2 slave_top qp vss sky130_fd_pr__res_high_po W=1.41 L=5.75
XMs1 qn mp ss1 vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMs2 qp mn ss1 vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* hold pair W=10, widened for the swing of ff, 1.62 V, 125 C as in the master
XMk1 qn qp ss2 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMk2 qp qn ss2 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* clock pair as in the master
XMc3a ss1 ckbp st vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc3b ss1 ckbp st vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc4a ss2 ckbn st vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc4b ss2 ckbn st vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc4c ss2 ckbn st vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc4d ss2 ckbn st vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two and a half tail units
XMt2 st nbias vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends gurlock_retimer
