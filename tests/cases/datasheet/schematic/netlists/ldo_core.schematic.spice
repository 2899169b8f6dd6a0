* ldo_core
.subckt ldo_core VIN VSS VREF VOUT GATE NBIAS X
.ends
