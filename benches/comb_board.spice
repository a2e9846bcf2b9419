* comb board band-pass
* Three capacitively coupled 800 MHz resonators, 0.5 dB Chebyshev over 6.5%, 8 nH
* inductors with 0.15 ohm loss (unloaded Q near 270, a ceramic resonator), ending in the
* 50 ohm shunt at the pin. One copy feeds each side of the differential pin pair.
.subckt comb_bandpass src pin
* source impedance
Rsource src a 50

* resonators and couplings
C01 a n1 0.9189p
L1 n1 x1 8n
Rloss1 x1 0 0.15
C1 n1 0 3.8319p
C12 n1 n2 0.2430p
L2 n2 x2 8n
Rloss2 x2 0 0.15
C2 n2 0 4.4612p
C23 n2 n3 0.2430p
L3 n3 x3 8n
Rloss3 x3 0 0.15
C3 n3 0 3.8319p
C34 n3 pin 0.9189p

* shunt at the pin
Rshunt pin 0 50
.ends comb_bandpass
