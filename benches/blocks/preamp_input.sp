* gurlock_preamp input impedance at 800 MHz
.include header.spice
.include ../../circuits/gurlock_bias.spice
.include ../../circuits/gurlock_preamp.spice

* supply and mode pins, both high
Vsupply vdd 0 {vdd}
Ven ensource 0 {vdd}
Vinjen injsource 0 {vdd}
Ren ensource en 1k
Rinjen injsource inj_en 1k

* differential test source at the pins, 1 V between them, pins at the board's 0 V
Vtestp inp 0 dc 0 ac 0.5
Vtestn inn 0 dc 0 ac 0.5 180

* blocks under test
Xbias vdd 0 nbias en gurlock_bias
Xpreamp vdd 0 inp inn outp outn nbias en inj_en gurlock_preamp

* div1 injection ports on the outputs, as in the preamp bench
Vstage stage 0 0.85
XCinjp outp injgatep sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XMinjp1 stage injgatep 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinjp2 stage injgatep 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinjp3 stage injgatep 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRfeedp nbias injgatep 0 sky130_fd_pr__res_high_po W=0.69 L=42
XCinjn outn injgaten sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XMinjn1 stage injgaten 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinjn2 stage injgaten 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinjn3 stage injgaten 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRfeedn nbias injgaten 0 sky130_fd_pr__res_high_po W=0.69 L=42
XMtails stage nbias 0 0 sky130_fd_pr__nfet_01v8 W=48 L=0.5 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54

.control
set num_threads=1

* small-signal admittance between the pins at 800 MHz
ac lin 1 800meg 800meg
let current = -i(vtestp)
let admittance = current / (v(inp) - v(inn))
let zin_ohm = mag(1 / admittance)
let rin_ohm = 1 / real(admittance)
let cin_ff = 1e15 * imag(admittance) / (2 * pi * 800e6)
echo "zin_ohm = $&zin_ohm"
echo "rin_parallel_ohm = $&rin_ohm"
echo "cin_parallel_ff = $&cin_ff"
quit
.endc
.end
