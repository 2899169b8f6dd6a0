.subckt ldo_psrcap GATE VIN
* about 3 pF, top plate on the gate so its bottom-plate parasitic lands on VIN
* Larger values gain rejection at 5 MHz but slow the gate: 8 pF gave 420 mV of undershoot at tt.
xc1 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=39 l=39
.ends ldo_psrcap
