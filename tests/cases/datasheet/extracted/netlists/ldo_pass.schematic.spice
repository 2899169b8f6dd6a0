* ldo_pass
.subckt ldo_pass VIN GATE VOUT
.ends
