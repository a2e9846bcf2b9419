* gurlock_preamp 800 MHz input amplifier
.subckt gurlock_preamp vdd vss inp inn outp outn nbias en inj_en

* mode inverters
* long channels keep their leakage with en low under a nanoampere at ff_hot
XM20 enb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM21 enb en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM22 injb inj_en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM23 injb inj_en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input coupling
* 5 pF so the pair's gate and Miller load cost 5 to 8% of the pin signal
* bottom plates on the pins, where the 50 ohm board shunt absorbs their parasitic
XC1 gatep inp sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XC2 gaten inn sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* input common mode
* a diode plus offset keeps the gates tracking nbias, about 0.1 V above it
* en low opens the branch at its top and pulls the gates to vss, so the pair stays off
* The switch's long channel cuts its off leakage at ff_hot from 1.7 uA to about 2 nA. Its 14 mV
* drop at W=40 is returned by R1, 0.5 um shorter, so the gates sit where they did without it.
XM24 cmtop enb vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=42.32 ps=62.48
XM28 cm enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1 cmtop cm vss sky130_fd_pr__res_high_po W=0.69 L=20.5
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
* Twelve 101 ohm units in parallel, gm Rs / 2 of 0.043 at tt, widen the input range and keep the
* gain at 800 MHz against the drawn pair's output wiring. They carry no DC current.
* L=0.52 because the kit's generator draws a 0.5 um unit's body under the 0.35 um poly minimum.
XR10 sourcep sourcen vss sky130_fd_pr__res_high_po W=5.73 L=0.52
XR11 sourcep sourcen vss sky130_fd_pr__res_high_po W=5.73 L=0.52
XR12 sourcep sourcen vss sky130_fd_pr__res_high_po W=5.73 L=0.52
XR13 sourcep sourcen vss sky130_fd_pr__res_high_po W=5.73 L=0.52
XR14 sourcep sourcen vss sky130_fd_pr__res_high_po W=5.73 L=0.52
XR15 sourcep sourcen vss sky130_fd_pr__res_high_po W=5.73 L=0.52
XR16 sourcep sourcen vss sky130_fd_pr__res_high_po W=5.73 L=0.52
XR17 sourcep sourcen vss sky130_fd_pr__res_high_po W=5.73 L=0.52
XR18 sourcep sourcen vss sky130_fd_pr__res_high_po W=5.73 L=0.52
XR19 sourcep sourcen vss sky130_fd_pr__res_high_po W=5.73 L=0.52
XR20 sourcep sourcen vss sky130_fd_pr__res_high_po W=5.73 L=0.52
XR21 sourcep sourcen vss sky130_fd_pr__res_high_po W=5.73 L=0.52

* tail gate switches
* inj_en low pulls the tail gates to vss, so the rings run free while the comb runs
* a transmission gate, because the nfet alone is off where nbias sits 1.05 V high at ss_cold
XM25 tailgate inj_en nbias vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM29 tailgate injb nbias vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM26 tailgate injb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail halves
* 7.5 tail units a side in 2.5 um fingers, 0.68 mA a side at tt
XM4 sourcep tailgate vss vss sky130_fd_pr__nfet_01v8 W=15 L=0.5 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XM5 sourcen tailgate vss vss sky130_fd_pr__nfet_01v8 W=15 L=0.5 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32

* loads
* about 1.3k, 0.89 V drop at tt and 1.09 V at ff_hot_high, the highest of every corner
XR8 vdd outn vss sky130_fd_pr__res_high_po W=1.41 L=4.5
XR9 vdd outp vss sky130_fd_pr__res_high_po W=1.41 L=4.5

* output short
* inj_en low shorts the outputs, so the pair's gate-drain feedthrough leaves div1 no injection
* W=12 takes the feedthrough to -54 dB of the injection for 0.07 dB of gain at tt
XM27 outp inj_en outn vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends gurlock_preamp
