.subckt ldo_senscap VOUT SDN SUP
* about 0.4 pF each; top plate on the sense node, so the bottom-plate parasitic lands on VOUT
* A larger Cs loads VOUT through the low-impedance sense nodes at rest: 1 pF each cost
* 4.5 degrees at ss_cold, 0.3 mA, and 0.4 pF costs 1 degree.
xcdn SDN VOUT sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcup SUP VOUT sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends ldo_senscap
