* gurlock_preamp 800 MHz input amplifier
.subckt gurlock_preamp vdd vss inp inn outp outn nbias

* input coupling
* 5 pF so the pair's gate and Miller load cost 5 to 8% of the pin signal
* bottom plates on the pins, where the 50 ohm board shunt absorbs their parasitic
XC1 gatep inp sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XC2 gaten inn sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* input common mode
* a diode plus offset keeps the gates tracking nbias, about 0.1 V above it
XR1 vdd cm vss sky130_fd_pr__res_high_po W=0.69 L=21
XR2 cm cmdiode vss sky130_fd_pr__res_high_po W=0.69 L=3
XM1 cmdiode cmdiode vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate bias feeds
* 20k each keeps the pins high impedance on the multi-drop comb
XR3 cm gatep vss sky130_fd_pr__res_high_po W=0.35 L=19
XR4 cm gaten vss sky130_fd_pr__res_high_po W=0.35 L=19

* input pair
* W=98 L=0.25 in 7 um fingers, whose model bin has a lower threshold and leaves the tail 15 mV more
XM2 outn gatep sourcep vss sky130_fd_pr__nfet_01v8 W=98 L=0.25 nf=14 ad=14.21 as=16.24 pd=102.06 ps=116.64
XM3 outp gaten sourcen vss sky130_fd_pr__nfet_01v8 W=98 L=0.25 nf=14 ad=14.21 as=16.24 pd=102.06 ps=116.64

* source degeneration
* Four 101 ohm units in parallel (25 ohm at tt, 29 ohm at ss_hot_rc) carry no DC current. They set
* the gain partly by the ratio of two res_high_po and widen the input range before compression.
* div1's floor at ss_hot_rc is +7.2% against the +9.5% that this gain gives there, so where div1's
* range follows the gain, the gain may fall by a quarter, which gm Rs / 2 of about 0.4 would
* take. It is held at 0.09 there (0.13 at tt), which costs 8% of the gain and keeps div1's margin.
XR10 sourcep sourcen vss sky130_fd_pr__res_high_po W=5.73 L=0.5
XR11 sourcep sourcen vss sky130_fd_pr__res_high_po W=5.73 L=0.5
XR12 sourcep sourcen vss sky130_fd_pr__res_high_po W=5.73 L=0.5
XR13 sourcep sourcen vss sky130_fd_pr__res_high_po W=5.73 L=0.5

* tail halves
* 7.5 tail units a side in 2.5 um fingers
XM4 sourcep nbias vss vss sky130_fd_pr__nfet_01v8 W=15 L=0.5 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XM5 sourcen nbias vss vss sky130_fd_pr__nfet_01v8 W=15 L=0.5 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32

* loads
* about 1.3k, 0.89 V drop at tt and 1.09 V at ff_hot_high, the highest of every corner
XR8 vdd outn vss sky130_fd_pr__res_high_po W=1.41 L=4.5
XR9 vdd outp vss sky130_fd_pr__res_high_po W=1.41 L=4.5

* wire estimates
Cw1 gatep vss 5f
Cw2 gaten vss 5f
Cw3 cm vss 5f
Cw4 cmdiode vss 2f
Cw5 sourcep vss 5f
Cw6 sourcen vss 5f
Cw7 outp vss 5f
Cw8 outn vss 5f

.ends gurlock_preamp
