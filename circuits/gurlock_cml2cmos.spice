* gurlock_cml2cmos CML to CMOS converter

.subckt gurlock_cml2cmos vdd vss inp inn out nbias en

* coupling capacitors
* The met3 bottom plate faces the input, whose CML load drives its substrate capacitance. 0.5 pF
* keeps the gate swing within 0.85 of the input's against the inverters' 100 fF gate load.
XCa ga inp sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XCb gb inn sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* self-bias resistors
* About 50 kohm on 0.5 pF gives 25 ns, which settles the gates within the trim's 30 ns free-run
* start and droops a 5 ns half period by under a fifth of the gate swing.
XRa ya ga vss sky130_fd_pr__res_high_po W=0.35 L=50
XRb yb gb vss sky130_fd_pr__res_high_po W=0.35 L=50

* self-biased inverters
* The gate swings only 0.19 V past the trip point, so the output slews on about the class-A
* current. W=10.8 at L=0.3 gives fast edges with about 3 mV of trip offset, and longer channels
* were slower and spread more.
XMna ya ga vss vss sky130_fd_pr__nfet_01v8 W=10.8 L=0.3 nf=1 ad=3.13 as=3.13 pd=22.18 ps=22.18
XMpa ya ga top vdd sky130_fd_pr__pfet_01v8 W=27 L=0.3 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMnb yb gb vss vss sky130_fd_pr__nfet_01v8 W=10.8 L=0.3 nf=1 ad=3.13 as=3.13 pd=22.18 ps=22.18
XMpb yb gb top vdd sky130_fd_pr__pfet_01v8 W=27 L=0.3 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58

* cut the class-A current with en low
* W=16 keeps the header's drop small against the pfets' overdrive at ss_cold.
XMhead top enb vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMen enb en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMep enb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* pull the inverter outputs to 0 V with en low
* With the header off nothing else defines ya and yb, and a level near the next stage's threshold
* would draw current there.
XMoffa ya enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMoffb yb enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* restore rail levels
XM2na za ya vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2pa za ya vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2nb zb yb vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2pb zb yb vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* hold the two sides complementary
* At ss_cold a side's pfet-driven edge lags the other's nfet-driven one, and this pair pulls it
* along, which keeps the duty above 45%. At about a quarter of the stage above it does not latch.
* With en low both sides sit high, so the foot switch stops the pair from fighting.
XMxna zb za foot vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMxpa zb za vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMxnb za zb foot vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMxpb za zb vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMfoot foot en vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* output inverter and its dummy
* The dummy keeps the two sides' loads equal.
XMon out zb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMop out zb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn dummy za vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp dummy za vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends gurlock_cml2cmos
