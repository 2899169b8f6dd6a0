.subckt ldo_reg VIN VOUT VREF EN VSS GATE
* split at GATE, where the loop bench breaks the loop
xdrive VIN VSS VREF EN VOUT GATE X ldo_drive
xccap VOUT VIN X ldo_ccap
xout VIN VSS GATE VOUT ldo_output
.ends ldo_reg
