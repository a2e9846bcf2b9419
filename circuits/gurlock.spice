* gurlock clock recovery top

* dummy of a divider injection input
* Matches the MIM, feed and three tail gates behind the next ring's injp, so every ring node
* carries one. The tail gates sit over a grounded channel, so the dummy draws no current.
.subckt gurlock_injection_dummy vdd vss in nbias width=1.06
XC1 in gate sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XR1 nbias gate vss sky130_fd_pr__res_high_po W=0.69 L=41
XM1 vss gate vss vss sky130_fd_pr__nfet_01v8 W={width} L=0.5 nf=1 ad={0.29*width} as={0.29*width} pd={2*(width+0.29)} ps={2*(width+0.29)}
XM2 vss gate vss vss sky130_fd_pr__nfet_01v8 W={width} L=0.5 nf=1 ad={0.29*width} as={0.29*width} pd={2*(width+0.29)} ps={2*(width+0.29)}
XM3 vss gate vss vss sky130_fd_pr__nfet_01v8 W={width} L=0.5 nf=1 ad={0.29*width} as={0.29*width} pd={2*(width+0.29)} ps={2*(width+0.29)}
Cw1 gate vss 3f
.ends gurlock_injection_dummy

* dummy of the retimer clock input
* The clock buffer pair's gates as MOS capacitors over a grounded channel, which draw no current.
.subckt gurlock_clock_dummy vdd vss inp inn nbias
XMpa vss inp vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpb vss inp vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpc vss inp vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpd vss inp vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMna vss inn vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnb vss inn vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnc vss inn vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnd vss inn vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwp inp vss 20f
Cwn inn vss 20f
.ends gurlock_clock_dummy

* dummy of the retimer data input
.subckt gurlock_data_dummy vdd vss inp inn nbias
* data pair gates as MOS capacitors, which draw no current
XMp vss inp vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMn vss inn vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Cwp inp vss 20f
Cwn inn vss 20f
.ends gurlock_data_dummy

.subckt gurlock vdd vss inp inn trim0 trim1 trim2 trim3 en inj_en clk_out

* bias and preamp
xbias vdd vss nbias en gurlock_bias
xpreamp vdd vss inp inn injp injn nbias en inj_en gurlock_preamp

* divider chain
xdiv1 vdd vss injp injn a0p a0n a1p a1n a2p a2n a3p a3n trim0 trim1 trim2 trim3 nbias gurlock_div1
xdiv2 vdd vss a0p a0n a2p a2n b0p b0n b1p b1n b2p b2n b3p b3n trim0 trim1 trim2 trim3 nbias gurlock_div2
xdiv3 vdd vss b0p b0n b2p b2n c0p c0n c1p c1n c2p c2n c3p c3n trim0 trim1 trim2 trim3 nbias gurlock_div3

* retimer clock from the div1 tap whose opposite edge meets each div3 transition
* a0n leads a1n by one stage, which makes up the clock buffer's delay of about 200 ps
xretimer vdd vss c0p c0n a0n a0p qp qn nbias gurlock_retimer

* converter and output buffer
xconverter vdd vss qp qn cmos nbias en gurlock_cml2cmos
xbuffer cmos vss vss vdd vdd clk_out sky130_fd_sc_hd__clkbuf_4

* div1 dummies, so all eight nodes match the two that feed div2 and the pair that clocks the retimer
xd1a1p vdd vss a1p nbias gurlock_injection_dummy
xd1a1n vdd vss a1n nbias gurlock_injection_dummy
xd1a3p vdd vss a3p nbias gurlock_injection_dummy
xd1a3n vdd vss a3n nbias gurlock_injection_dummy
xd1k1 vdd vss a1p a1n nbias gurlock_clock_dummy
xd1k2 vdd vss a2p a2n nbias gurlock_clock_dummy
xd1k3 vdd vss a3p a3n nbias gurlock_clock_dummy

* div2 dummies
xd2b1p vdd vss b1p nbias gurlock_injection_dummy width=0.53
xd2b1n vdd vss b1n nbias gurlock_injection_dummy width=0.53
xd2b3p vdd vss b3p nbias gurlock_injection_dummy width=0.53
xd2b3n vdd vss b3n nbias gurlock_injection_dummy width=0.53

* div3 dummies
xd3c1 vdd vss c1p c1n nbias gurlock_data_dummy
xd3c2 vdd vss c2p c2n nbias gurlock_data_dummy
xd3c3 vdd vss c3p c3n nbias gurlock_data_dummy

* wire estimates between blocks
* a0 to the retimer clock carries the 20 fF that each clock dummy puts on the other div1 pairs
Cwinjp injp vss 20f
Cwinjn injn vss 20f
Cwa0p a0p vss 20f
Cwa0n a0n vss 20f
Cwc0p c0p vss 20f
Cwc0n c0n vss 20f
* the retimer's outputs run to the converter, which the retimer's schematic carried until drawn
Cwqp qp vss 30f
Cwqn qn vss 30f
* the converter's output wire to the clkbuf_4, which its schematic carried until it was drawn
Cwcmos cmos vss 25f
Cwnbias nbias vss 200f
.ends gurlock
