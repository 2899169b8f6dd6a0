.subckt ldo_reg VIN VOUT VREF EN VSS GATE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
* split at GATE, where the loop bench breaks the loop
xdrive VIN VSS VREF EN VOUT GATE X TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ldo_drive
xccap VOUT VIN X ldo_ccap
xout VIN VSS GATE VOUT ldo_output
.ends ldo_reg
