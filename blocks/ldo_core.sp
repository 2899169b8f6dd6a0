.subckt ldo_core VIN VSS VREF VOUT GATE NBIAS X
* FB on INP: OUT rises with INP and the pass inverts
xamp VIN VSS FB VREF GATE NBIAS BAL TRK ldo_erramp
xcomp VIN VSS X GATE NBIAS BAL TRK ldo_comp
xdiv VOUT FB VSS ldo_divider
.ends ldo_core
