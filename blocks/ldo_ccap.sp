.subckt ldo_ccap VOUT VIN X
* Cc, VOUT into the common-gate source
* about 3 pF: smaller lifts the 10 mA margin, larger the 0.1 mA one and the undershoot
xcc VOUT X sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* Cff, VIN into the same node, about 1.1 pF
* Set on the extracted core. The 13/16 source ratio in ldo_comp already cancels most of the
* pass gds, and 1.7 pF left 45 degrees at ss_cold, 0.1 mA.
xcff VIN X sky130_fd_pr__cap_mim_m3_1 w=23 l=23
.ends ldo_ccap
