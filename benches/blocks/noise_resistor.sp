* res_high_po thermal noise check
.include header.spice

* div1 load unit, one end grounded through the drive source
Vdrive drive 0 dc 0 ac 1
XRtest drive out 0 sky130_fd_pr__res_high_po W=1.41 L=4.6
Rtap out 0 1e12

* equal unit into a 0 V ammeter for its resistance
Vbias bias 0 dc 1m
XRcopy bias sense 0 sky130_fd_pr__res_high_po W=1.41 L=4.6
Vsense sense 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* take the resistance at 1 mV
op
let res_ohm = 1m / i(Vsense)
let kelvin = 273.15 + @r.xrtest.rbody[temp]
set res_ohm = $&res_ohm
set kelvin = $&kelvin
echo "res_ohm = $&res_ohm"
echo "res_temp_c = $&@r.xrtest.rbody[temp]"

* compare open-circuit noise with 4kTR at 1, 10 and 100 MHz
noise v(out) Vdrive dec 1 1meg 100meg 1
setplot previous
wrdata noise_resistor.txt all
let expected_nv = 1e9*sqrt(4*1.380649e-23*$kelvin*$res_ohm)
let noise_nv = 1e9*onoise_spectrum[0]
let noise_nv_100meg = 1e9*onoise_spectrum[2]
let noise_ratio = noise_nv / expected_nv
let noise_error_pct = 100*(noise_nv - expected_nv)/expected_nv
let body_pct = 100*onoise_r.xrtest.rbody[0]^2 / onoise_spectrum[0]^2
echo "res_expected_nv = $&expected_nv"
echo "res_noise_nv = $&noise_nv"
echo "res_noise_nv_100meg = $&noise_nv_100meg"
echo "res_noise_ratio = $&noise_ratio"
echo "res_noise_error_pct = $&noise_error_pct"
echo "res_body_pct = $&body_pct"
.endc
.end
