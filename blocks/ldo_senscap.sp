.subckt ldo_senscap VOUT SDN SUP
* about 1 pF each; top plate on the sense node, so the bottom-plate parasitic lands on VOUT
xcdn SDN VOUT sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcup SUP VOUT sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends ldo_senscap
