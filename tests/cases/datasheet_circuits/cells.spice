* cells with known device areas

.subckt unit a b width=2
XM1 a b a a sky130_fd_pr__nfet_01v8 W={width} L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1 a b a sky130_fd_pr__res_high_po W=0.69 L=10
XC1 a b sky130_fd_pr__cap_mim_m3_1 W=10 L=4
Cw1 a b 5f
.ends unit

.subckt pair a b
xfirst a b unit
xsecond a b unit width=4 m=2
xbuffer a b b a a clk sky130_fd_sc_hd__clkbuf_4
.ends pair

.subckt broken a b
XM1 a b a a sky130_fd_pr__nfet_01v8 W={depth} L=0.5
.ends broken
