* gurlock_div1 400 MHz divider

.subckt gurlock_div1 vdd vss injp injn o0p o0n o1p o1n o2p o2n o3p o3n trim0 trim1 trim2 trim3 nbias

* stage 0, crossed input closes the ring
* 1.33k loads for 0.4 V swing at 0.3 mA
XRL0p0 vdd o0p vss sky130_fd_pr__res_high_po W=1.41 L=4.6
XRL0n0 vdd o0n vss sky130_fd_pr__res_high_po W=1.41 L=4.6
* W=10 for loop gain, a narrower pair loses swing at 400 MHz
XMA0 o0n o3n s0 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB0 o0p o3p s0 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* three tail devices at 0.3 mA a stage
XMT00 s0 g0 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT01 s0 g0 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT02 s0 g0 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 150 fF coupling and 20k feed on every tail gate
XCI0 injp g0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XRF0 nbias g0 vss sky130_fd_pr__res_high_po W=0.69 L=41

* stage 1
XRL1p0 vdd o1p vss sky130_fd_pr__res_high_po W=1.41 L=4.6
XRL1n0 vdd o1n vss sky130_fd_pr__res_high_po W=1.41 L=4.6
XMA1 o1n o0p s1 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB1 o1p o0n s1 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT10 s1 g1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT11 s1 g1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT12 s1 g1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCI1 vss g1 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XRF1 nbias g1 vss sky130_fd_pr__res_high_po W=0.69 L=41

* stage 2
XRL2p0 vdd o2p vss sky130_fd_pr__res_high_po W=1.41 L=4.6
XRL2n0 vdd o2n vss sky130_fd_pr__res_high_po W=1.41 L=4.6
XMA2 o2n o1p s2 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB2 o2p o1n s2 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT20 s2 g2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT21 s2 g2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT22 s2 g2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCI2 injn g2 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XRF2 nbias g2 vss sky130_fd_pr__res_high_po W=0.69 L=41

* stage 3
XRL3p0 vdd o3p vss sky130_fd_pr__res_high_po W=1.41 L=4.6
XRL3n0 vdd o3n vss sky130_fd_pr__res_high_po W=1.41 L=4.6
XMA3 o3n o2p s3 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB3 o3p o2n s3 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT30 s3 g3 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT31 s3 g3 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT32 s3 g3 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCI3 vss g3 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XRF3 nbias g3 vss sky130_fd_pr__res_high_po W=0.69 L=41

* fixed node load in nfet gate oxide
* A MIM here grows 13% at cap high and shrinks 13% at cap low, which moves the
* ring more than the bank can trim. Gate oxide moves under 1% over the corners.
XMF0p vss o0p vss vss sky130_fd_pr__nfet_01v8 W=19 L=1.5 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58
XMF0n vss o0n vss vss sky130_fd_pr__nfet_01v8 W=19 L=1.5 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58
XMF1p vss o1p vss vss sky130_fd_pr__nfet_01v8 W=19 L=1.5 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58
XMF1n vss o1n vss vss sky130_fd_pr__nfet_01v8 W=19 L=1.5 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58
XMF2p vss o2p vss vss sky130_fd_pr__nfet_01v8 W=19 L=1.5 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58
XMF2n vss o2n vss vss sky130_fd_pr__nfet_01v8 W=19 L=1.5 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58
XMF3p vss o3p vss vss sky130_fd_pr__nfet_01v8 W=19 L=1.5 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58
XMF3n vss o3n vss vss sky130_fd_pr__nfet_01v8 W=19 L=1.5 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58

* trim0 bank, 1 unit a node
* 10.9 fF unit, 3.5% of the code 0 node
* 0.5 um of switch a unit keeps the off residual near 1 fF
XCT00p0 o0p t00p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS00p t00p trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCT00n0 o0n t00n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS00n t00n trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCT01p0 o1p t01p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS01p t01p trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCT01n0 o1n t01n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS01n t01n trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCT02p0 o2p t02p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS02p t02p trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCT02n0 o2n t02n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS02n t02n trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCT03p0 o3p t03p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS03p t03p trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCT03n0 o3n t03n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS03n t03n trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* trim1 bank, 2 units a node
XCT10p0 o0p t10p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT10p1 o0p t10p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS10p t10p trim1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT10n0 o0n t10n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT10n1 o0n t10n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS10n t10n trim1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT11p0 o1p t11p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT11p1 o1p t11p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS11p t11p trim1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT11n0 o1n t11n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT11n1 o1n t11n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS11n t11n trim1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT12p0 o2p t12p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT12p1 o2p t12p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS12p t12p trim1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT12n0 o2n t12n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT12n1 o2n t12n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS12n t12n trim1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT13p0 o3p t13p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT13p1 o3p t13p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS13p t13p trim1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT13n0 o3n t13n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT13n1 o3n t13n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS13n t13n trim1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim2 bank, 4 units a node
XCT20p0 o0p t20p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT20p1 o0p t20p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT20p2 o0p t20p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT20p3 o0p t20p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS20p t20p trim2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCT20n0 o0n t20n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT20n1 o0n t20n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT20n2 o0n t20n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT20n3 o0n t20n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS20n t20n trim2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCT21p0 o1p t21p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT21p1 o1p t21p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT21p2 o1p t21p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT21p3 o1p t21p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS21p t21p trim2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCT21n0 o1n t21n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT21n1 o1n t21n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT21n2 o1n t21n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT21n3 o1n t21n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS21n t21n trim2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCT22p0 o2p t22p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT22p1 o2p t22p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT22p2 o2p t22p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT22p3 o2p t22p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS22p t22p trim2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCT22n0 o2n t22n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT22n1 o2n t22n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT22n2 o2n t22n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT22n3 o2n t22n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS22n t22n trim2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCT23p0 o3p t23p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT23p1 o3p t23p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT23p2 o3p t23p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT23p3 o3p t23p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS23p t23p trim2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCT23n0 o3n t23n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT23n1 o3n t23n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT23n2 o3n t23n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT23n3 o3n t23n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS23n t23n trim2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim3 bank, 8 units a node
XCT30p0 o0p t30p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT30p1 o0p t30p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT30p2 o0p t30p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT30p3 o0p t30p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT30p4 o0p t30p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT30p5 o0p t30p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT30p6 o0p t30p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT30p7 o0p t30p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS30p t30p trim3 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCT30n0 o0n t30n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT30n1 o0n t30n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT30n2 o0n t30n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT30n3 o0n t30n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT30n4 o0n t30n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT30n5 o0n t30n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT30n6 o0n t30n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT30n7 o0n t30n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS30n t30n trim3 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCT31p0 o1p t31p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT31p1 o1p t31p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT31p2 o1p t31p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT31p3 o1p t31p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT31p4 o1p t31p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT31p5 o1p t31p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT31p6 o1p t31p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT31p7 o1p t31p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS31p t31p trim3 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCT31n0 o1n t31n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT31n1 o1n t31n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT31n2 o1n t31n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT31n3 o1n t31n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT31n4 o1n t31n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT31n5 o1n t31n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT31n6 o1n t31n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT31n7 o1n t31n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS31n t31n trim3 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCT32p0 o2p t32p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT32p1 o2p t32p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT32p2 o2p t32p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT32p3 o2p t32p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT32p4 o2p t32p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT32p5 o2p t32p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT32p6 o2p t32p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT32p7 o2p t32p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS32p t32p trim3 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCT32n0 o2n t32n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT32n1 o2n t32n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT32n2 o2n t32n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT32n3 o2n t32n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT32n4 o2n t32n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT32n5 o2n t32n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT32n6 o2n t32n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT32n7 o2n t32n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS32n t32n trim3 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCT33p0 o3p t33p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT33p1 o3p t33p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT33p2 o3p t33p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT33p3 o3p t33p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT33p4 o3p t33p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT33p5 o3p t33p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT33p6 o3p t33p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT33p7 o3p t33p sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS33p t33p trim3 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCT33n0 o3n t33n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT33n1 o3n t33n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT33n2 o3n t33n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT33n3 o3n t33n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT33n4 o3n t33n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT33n5 o3n t33n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT33n6 o3n t33n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XCT33n7 o3n t33n sky130_fd_pr__cap_mim_m3_1 W=2.18 L=2.18
XMS33n t33n trim3 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
CWO0p o0p vss 10f
CWO0n o0n vss 10f
CWS0 s0 vss 3f
CWG0 g0 vss 3f
CWO1p o1p vss 10f
CWO1n o1n vss 10f
CWS1 s1 vss 3f
CWG1 g1 vss 3f
CWO2p o2p vss 10f
CWO2n o2n vss 10f
CWS2 s2 vss 3f
CWG2 g2 vss 3f
CWO3p o3p vss 10f
CWO3n o3n vss 10f
CWS3 s3 vss 3f
CWG3 g3 vss 3f
CWT00p t00p vss 0.5f
CWT00n t00n vss 0.5f
CWT01p t01p vss 0.5f
CWT01n t01n vss 0.5f
CWT02p t02p vss 0.5f
CWT02n t02n vss 0.5f
CWT03p t03p vss 0.5f
CWT03n t03n vss 0.5f
CWT10p t10p vss 1f
CWT10n t10n vss 1f
CWT11p t11p vss 1f
CWT11n t11n vss 1f
CWT12p t12p vss 1f
CWT12n t12n vss 1f
CWT13p t13p vss 1f
CWT13n t13n vss 1f
CWT20p t20p vss 2f
CWT20n t20n vss 2f
CWT21p t21p vss 2f
CWT21n t21n vss 2f
CWT22p t22p vss 2f
CWT22n t22n vss 2f
CWT23p t23p vss 2f
CWT23n t23n vss 2f
CWT30p t30p vss 4f
CWT30n t30n vss 4f
CWT31p t31p vss 4f
CWT31n t31n vss 4f
CWT32p t32p vss 4f
CWT32n t32n vss 4f
CWT33p t33p vss 4f
CWT33n t33n vss 4f
.ends gurlock_div1
