* gurlock_bias tail reference
.subckt gurlock_bias vdd vss nbias

* reference branch
* 0.1 mA at tt into the tail unit diode
XR1 vdd nbias vss sky130_fd_pr__res_high_po W=0.69 L=13.5
XM1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias decoupling
* 1 pF keeps injection kickback through the tail gates off the shared line
XC1 nbias vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* wire estimates
Cw1 nbias vss 5f

.ends gurlock_bias
