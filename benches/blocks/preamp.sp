* gurlock_preamp block bench
.include header.spice
.include ../../circuits/gurlock_bias.spice
.include ../../circuits/gurlock_preamp.spice

* supply
Vsupply vdd 0 {vdd}

* board source
* two antiphase 800 MHz sines through 50 ohm into a 50 ohm shunt, 15 mV peak at each pin
Vcombp srcp 0 dc 0 sin(0 30m 800meg 0 0 0) ac 1
Vcombn srcn 0 dc 0 sin(0 30m 800meg 0 0 180) ac 1 180
Rsourcep srcp inp 50
Rsourcen srcn inn 50
Rshuntp inp 0 50
Rshuntn inn 0 50

* mode pins driven through 1k, as the trim pins are
Ven ensource 0 {vdd}
Vinjen injsource 0 {vdd}
Ren ensource en 1k
Rinjen injsource inj_en 1k

* blocks under test
Xbias vdd 0 nbias en gurlock_bias
Xpreamp vdd 0 inp inn outp outn nbias en inj_en gurlock_preamp

* div1 stage source nodes
* Held by a separate source so the stand-in tail currents stay out of idd_ma.
Vstage stage 0 0.85

* div1 injection port on outp
XCinjp outp injgatep sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XMinjp1 stage injgatep 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinjp2 stage injgatep 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinjp3 stage injgatep 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRfeedp nbias injgatep 0 sky130_fd_pr__res_high_po W=0.69 L=42
Cwoutp outp 0 20f
Cwinjp injgatep 0 5f

* div1 injection port on outn
XCinjn outn injgaten sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XMinjn1 stage injgaten 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinjn2 stage injgaten 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinjn3 stage injgaten 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRfeedn nbias injgaten 0 sky130_fd_pr__res_high_po W=0.69 L=42
Cwoutn outn 0 20f
Cwinjn injgaten 0 5f

* remaining tail gates on nbias
* 24 tail units for the div1 odd stages, div2, div3, retimer and converter
XMtails stage nbias 0 0 sky130_fd_pr__nfet_01v8 W=48 L=0.5 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
Cwnbias nbias 0 200f

.option method=gear
.control
set num_threads=1

* take bias point
op
let iref_ua = 1e6*@m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
let vtail_v = (v(xpreamp.sourcep) + v(xpreamp.sourcen))/2
let vpair_ds_v = v(outn) - v(xpreamp.sourcep)
let incm_v = v(xpreamp.cm)
let cmtop_v = v(xpreamp.cmtop)
echo "cmtop_v = $&cmtop_v"
echo "iref_ua = $&iref_ua"
echo "vtail_v = $&vtail_v"
echo "vpair_ds_v = $&vpair_ds_v"
echo "incm_v = $&incm_v"

* run settled sine
save vdd inp inn outp outn injgatep injgaten nbias Vsupply#branch
tran 2p 30n 0 2p
let vind = v(inp)-v(inn)
let voutd = v(outp)-v(outn)
meas tran vin_pp pp vind from=20n to=30n
meas tran vout_pp pp voutd from=20n to=30n
meas tran injp_pp pp v(injgatep) from=20n to=30n
meas tran injn_pp pp v(injgaten) from=20n to=30n
meas tran idd avg Vsupply#branch from=20n to=30n
meas tran outp_avg avg v(outp) from=20n to=30n
meas tran outn_avg avg v(outn) from=20n to=30n
meas tran nbias_avg avg v(nbias) from=20n to=30n
meas tran nbias_pp pp v(nbias) from=20n to=30n
let gain_tran = vout_pp / vin_pp
let gain_db_800 = 20*log10(gain_tran)
let inj_gate_mv = 1000*(injp_pp + injn_pp)/4
let idd_ma = -1000*idd
let vload_v = v(vdd)[0] - (outp_avg + outn_avg)/2
let outcm_v = (outp_avg + outn_avg)/2
let nbias_v = nbias_avg
let vin_mv = 1000*vin_pp/2
let nbias_ripple_mv = 1000*nbias_pp
set gain_tran_db = $&gain_db_800
set vout_on_pp = $&vout_pp
echo "vin_mv = $&vin_mv"
echo "gain_db_800 = $&gain_db_800"
echo "gain_800 = $&gain_tran"
echo "inj_gate_mv = $&inj_gate_mv"
echo "idd_ma = $&idd_ma"
echo "vload_v = $&vload_v"
echo "outcm_v = $&outcm_v"
echo "nbias_v = $&nbias_v"
echo "nbias_ripple_mv = $&nbias_ripple_mv"

* check linearity
linearize voutd
fourier 800meg voutd

* sweep gain curve
ac lin 5 760meg 840meg
let gain_ac = mag(v(outp,outn))/mag(v(inp,inn))
let gain_ac_db = 20*log10(gain_ac)
let gain_ac_db_780 = gain_ac_db[1]
let gain_ac_db_800 = gain_ac_db[2]
let gain_ac_db_820 = gain_ac_db[3]
let inj_ac = mag(v(injgatep))/mag(v(inp,inn))
let inj_ratio_800 = inj_ac[2]
let gain_ac_800 = gain_ac[2]
set gain_ac_800 = $&gain_ac_800
echo "gain_ac_db_780 = $&gain_ac_db_780"
echo "gain_ac_db_800 = $&gain_ac_db_800"
echo "gain_ac_db_820 = $&gain_ac_db_820"
echo "inj_ratio_800 = $&inj_ratio_800"
let compression_db = gain_ac_db_800 - $gain_tran_db
echo "compression_db = $&compression_db"

* take output noise at the tone
* Clear the save list first, because it would also drop the per-device noise vectors.
delete all
noise v(outp,outn) Vcombp lin 1 800meg 800meg 1
let onoise_nv = 1e9*onoise_spectrum
let innoise_pin_nv = onoise_nv / $gain_ac_800
let board_noise_pct = 100*(onoise_rsourcep^2 + onoise_rsourcen^2 + onoise_rshuntp^2 + onoise_rshuntn^2)/onoise_spectrum^2
echo "onoise_nv = $&onoise_nv"
echo "innoise_pin_nv = $&innoise_pin_nv"
echo "board_noise_pct = $&board_noise_pct"

* take the feedthrough with inj_en low and the tails off
alter Vinjen dc = 0
save inp inn outp outn xpreamp.tailgate Vsupply#branch
tran 2p 30n 0 2p
let voutd = v(outp)-v(outn)
meas tran vout_off_pp pp voutd from=20n to=30n
meas tran idd_off avg Vsupply#branch from=20n to=30n
meas tran tailgate_off avg v(xpreamp.tailgate) from=20n to=30n
let feedthrough_mv = 1000*vout_off_pp/2
let feedthrough_db = 20*log10(vout_off_pp/$vout_on_pp)
let idd_off_ma = -1000*idd_off
let tailgate_off_mv = 1000*tailgate_off
echo "feedthrough_mv = $&feedthrough_mv"
echo "feedthrough_db = $&feedthrough_db"
echo "idd_off_ma = $&idd_off_ma"
echo "tailgate_off_mv = $&tailgate_off_mv"
.endc
.end
