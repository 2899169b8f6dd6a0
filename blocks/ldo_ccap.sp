.subckt ldo_ccap VOUT VIN X
* Cc, VOUT into the common-gate source
xcc VOUT X sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* Cff, VIN into the same node; about 2 pF to null the pass gds at the gate
xcff VIN X sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends ldo_ccap
