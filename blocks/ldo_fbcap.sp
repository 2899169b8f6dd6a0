.subckt ldo_fbcap VOUT FB VSS
* FB's high-frequency path, Cfb and its series resistor
* The trim tree puts about 130 kOhm (ss_cold) between the tap and FB, so FB is fed from VOUT
* through Cfb, about 250 fF against the pair's gate. The 40 kOhm keeps this path's own pole near
* 50 MHz: a flat path lifted the amplifier's gain near 25 MHz and cost 3 to 4 degrees at 0.3 and
* 1 mA, and more resistance lags FB past the pre-trim divider at ss_cold.
xrfb FB FBC VSS sky130_fd_pr__res_high_po w=0.69 l=86.5
xcfb VOUT FBC sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
.ends ldo_fbcap
