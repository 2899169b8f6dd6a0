.subckt ldo_core VIN VSS VREF VOUT GATE NBIAS X SDN SUP FB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
* FB on INP: OUT rises with INP and the pass inverts
xamp VIN VSS FB VREF GATE NBIAS BAL TRK ldo_erramp
xcomp VIN VSS X GATE NBIAS BAL TRK ldo_comp
xdiv VIN VOUT FB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ldo_divider
xslew VIN VSS VOUT GATE NBIAS SDN SUP ldo_slew
.ends ldo_core
