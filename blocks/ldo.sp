.subckt ldo VIN VOUT VREF EN VSS
xreg VIN VOUT VREF EN VSS GATE ldo_reg
xpsr GATE VIN ldo_psrcap
.ends ldo
