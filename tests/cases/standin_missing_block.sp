* stand-in ldo that instantiates a block which is not there
.subckt ldo VIN VOUT VREF EN VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
vout VOUT VSS 1.5
xbias VIN VSS EN ldo_missing
.ends ldo
