.subckt ldo VIN VOUT VREF EN VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
xreg VIN VOUT VREF EN VSS GATE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ldo_reg
xpsr GATE VIN ldo_psrcap
.ends ldo
