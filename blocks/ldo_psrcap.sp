.subckt ldo_psrcap GATE VIN
* 2 pF, top plate on the gate so its bottom-plate parasitic lands on VIN
* Larger values cost rejection here, since the loop already holds the gate on VIN.
xc1 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends ldo_psrcap
