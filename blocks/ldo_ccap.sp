.subckt ldo_ccap VOUT VIN X
* Cc, VOUT into the common-gate source
* about 3 pF: smaller lifts the 10 mA margin, larger the 0.1 mA one and the undershoot
xcc VOUT X sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* Cff, VIN into the same node; about 1.7 pF to null the pass gds at the gate
* set at ff_hot, the worst corner for rejection; 32 um cost 2 to 3 degrees at ss_cold 0.3 mA
xcff VIN X sky130_fd_pr__cap_mim_m3_1 w=29 l=29
.ends ldo_ccap
