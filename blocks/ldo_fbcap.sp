.subckt ldo_fbcap VOUT FB
* Cfb across the upper divider, about 200 fF
* With the trim tree between the tap and the pair, FB would lag VOUT by its own 18 kOhm against
* the pair's gate. Cfb over the pair's 120 fF or so matches the 3/5 ratio, so FB follows VOUT
* through the capacitors at high frequency and the tree only sets the low-frequency level.
xcfb VOUT FB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends ldo_fbcap
