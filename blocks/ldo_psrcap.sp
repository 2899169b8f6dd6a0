.subckt ldo_psrcap GATE VIN
* about 2.5 pF, top plate on the gate so its bottom-plate parasitic lands on VIN
* Larger values gain rejection at 5 MHz but slow the gate. 3 pF gave 302 mV of undershoot
* at ff, 85 C, 1.95 V with the passives high, and 8 pF gave 420 mV at tt.
xc1 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=35 l=35
.ends ldo_psrcap
