.subckt ldo_pass VIN GATE VOUT
* 200 fingers of 20 um give 4 mm, so Vsd - Vdsat stays near 0.1 V at 10 mA; L 0.25 um for gds
xpass VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=20 l=0.25 m=200 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends ldo_pass
