* wiring of a small ring, 10 fF to vss a node and 2 fF across each pair
.subckt ring vdd vss o0p o0n o1p o1n o2p o2n o3p o3n
Cw0 o0p vss 1e-14
Cw1 o0n vss 1e-14
Cw2 o1p vss 1e-14
Cw3 o1n vss 1e-14
Cw4 o2p vss 1e-14
Cw5 o2n vss 1e-14
Cw6 o3p vss 1e-14
Cw7 o3n vss 1e-14
Cw8 o0p o0n 2e-15
Cw9 o1n o1p 2e-15
Cw10 o2p o2n 2e-15
Cw11 o3p o3n 2e-15
Cw12 o0p o1p 4e-15
.ends ring
