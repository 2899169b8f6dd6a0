* ldo_core, extracted by Magic
.subckt ldo_core VIN VSS VREF VOUT GATE NBIAS X
.ends
