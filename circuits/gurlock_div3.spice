* gurlock_div3 100 MHz divider

* delay stage
.subckt gurlock_div3_stage vdd vss inp inn outp outn inj nbias
* 5.33k loads for 0.4 V swing at 75 uA
XRLp0 vdd lp1 vss sky130_fd_pr__res_high_po W=1.41 L=4.6
XRLp1 lp1 lp2 vss sky130_fd_pr__res_high_po W=1.41 L=4.6
XRLp2 lp2 lp3 vss sky130_fd_pr__res_high_po W=1.41 L=4.6
XRLp3 lp3 outp vss sky130_fd_pr__res_high_po W=1.41 L=4.6
XRLn0 vdd ln1 vss sky130_fd_pr__res_high_po W=1.41 L=4.6
XRLn1 ln1 ln2 vss sky130_fd_pr__res_high_po W=1.41 L=4.6
XRLn2 ln2 ln3 vss sky130_fd_pr__res_high_po W=1.41 L=4.6
XRLn3 ln3 outn vss sky130_fd_pr__res_high_po W=1.41 L=4.6
* W=10 for loop gain, a narrower pair loses swing at 100 MHz
* L=0.18 for the drain conductance, as in div1 and div2: at ff, 1.62 V, 125 C, low res the
* lock range grows from -28/+28% to -30/+32%
XMA outn inp s vss sky130_fd_pr__nfet_01v8 W=10 L=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB outp inn s vss sky130_fd_pr__nfet_01v8 W=10 L=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* three tail units at 75 uA, W=0.53 for a quarter unit at narrow width
XMT0 s g vss vss sky130_fd_pr__nfet_01v8 W=0.53 L=0.5 nf=1 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
XMT1 s g vss vss sky130_fd_pr__nfet_01v8 W=0.53 L=0.5 nf=1 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
XMT2 s g vss vss sky130_fd_pr__nfet_01v8 W=0.53 L=0.5 nf=1 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
* 150 fF coupling and 20k feed on the tail gate
XCI inj g sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XRF nbias g vss sky130_fd_pr__res_high_po W=0.69 L=41

* wire estimates
CWOp outp vss 10f
CWOn outn vss 10f
CWS s vss 3f
CWG g vss 3f
.ends gurlock_div3_stage

* node load, fixed and switched
.subckt gurlock_div3_bank vss node trim0 trim1 trim2 trim3
* fixed part in nfet gate oxide
* A MIM here grows 13% at cap high and shrinks 13% at cap low, which moves the
* ring more than the bank can trim. Gate oxide moves under 1% over the corners.
* 19.04 um. div1's fixed part went from 16.16 to 15 um to lift code 0 at ss, 1.62 V, 125 C,
* and the same 1.16 um comes off here, so every ring keeps one trim law.
XMF vss node vss vss sky130_fd_pr__nfet_01v8 W=19.04 L=1.5 nf=1 ad=5.5216 as=5.5216 pd=38.66 ps=38.66

* trim0, 1 unit
* 10.3 fF, about 3.5% of the code 0 node, with 9.3 fF units of 2 um square on the other bits.
* The sizes are div1's, where drawn wiring couples 3 to 7 fF onto the other bits' switch
* nodes, so every ring keeps the same trim law.
* 0.5 um of switch a unit keeps the off residual near 1 fF
XCT00 node t0 sky130_fd_pr__cap_mim_m3_1 W=2.12 L=2.12
XMS0 t0 trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* trim1, 2 units
XCT10 node t1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCT11 node t1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XMS1 t1 trim1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim2, 4 units
XCT20 node t2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCT21 node t2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCT22 node t2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCT23 node t2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XMS2 t2 trim2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim3, 8 units
XCT30 node t3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCT31 node t3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCT32 node t3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCT33 node t3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCT34 node t3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCT35 node t3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCT36 node t3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCT37 node t3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XMS3 t3 trim3 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
CWT0 t0 vss 0.5f
CWT1 t1 vss 1f
CWT2 t2 vss 2f
CWT3 t3 vss 4f
.ends gurlock_div3_bank

.subckt gurlock_div3 vdd vss injp injn injqp injqn o0p o0n o1p o1n o2p o2n o3p o3n trim0 trim1 trim2 trim3 nbias

* ring, crossed into stage 0
* injp and injn on the tails of stages 0 and 2, which switch half an injection period apart.
* Stages 1 and 3 switch a quarter injection period later, so they take the source ring's
* quadrature tap (injqp, injqn): four injected tails lock over about twice the range of two.
xstage0 vdd vss o3n o3p o0p o0n injp nbias gurlock_div3_stage
xstage1 vdd vss o0p o0n o1p o1n injqp nbias gurlock_div3_stage
xstage2 vdd vss o1p o1n o2p o2n injn nbias gurlock_div3_stage
xstage3 vdd vss o2p o2n o3p o3n injqn nbias gurlock_div3_stage

* trim banks, one a ring node
xbank0p vss o0p trim0 trim1 trim2 trim3 gurlock_div3_bank
xbank0n vss o0n trim0 trim1 trim2 trim3 gurlock_div3_bank
xbank1p vss o1p trim0 trim1 trim2 trim3 gurlock_div3_bank
xbank1n vss o1n trim0 trim1 trim2 trim3 gurlock_div3_bank
xbank2p vss o2p trim0 trim1 trim2 trim3 gurlock_div3_bank
xbank2n vss o2n trim0 trim1 trim2 trim3 gurlock_div3_bank
xbank3p vss o3p trim0 trim1 trim2 trim3 gurlock_div3_bank
xbank3n vss o3n trim0 trim1 trim2 trim3 gurlock_div3_bank
.ends gurlock_div3
