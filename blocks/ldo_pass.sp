.subckt ldo_pass VIN GATE VOUT
* 200 fingers of 20 um give 4 mm, so Vsd is 0.13 V or more above Vdsat at 10 mA and 1.8 V;
* L 0.25 um for gds, and a longer L starves the gate drive at ss_cold
xpass VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=20 l=0.25 m=200 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends ldo_pass
