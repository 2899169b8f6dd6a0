.subckt ldo_fbcap VOUT FB VSS
* FB's high-frequency path, Cfb and its series resistor
* The trim tree puts about 130 kOhm (ss_cold) between the tap and FB, and the string and the
* tree's wiring load the tap, so FB is fed from VOUT through Cfb, about 370 fF. Less Cfb lags FB
* behind the divider before the trim at ff_hot on the extracted core, and more costs margin at
* ss_cold, 0.3 mA.
* The 25 kOhm gives this path a pole of its own: a flat path lifted the amplifier's gain near
* 25 MHz and cost 3 to 4 degrees at 0.3 and 1 mA, and 30 kOhm or more lengthened the 10 mA ring
* at ss_cold past the ring_decay_up row.
xrfb FB FBC VSS sky130_fd_pr__res_high_po w=0.69 l=54
xcfb VOUT FBC sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
.ends ldo_fbcap
