* stand-in ldo for the fastload bench, a burst and a second excursion after the 0.1 to 10 mA edge
.subckt ldo VIN VOUT VREF EN VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
vgate GATE VSS 1
xreg GATE VSS standin_reg
vout VOUT VSS pwl(0 1.505 12u 1.505
+ 12.02u 1.33 12.04u 1.45 12.05u 1.443 12.08u 1.48 12.085u 1.477 12.13u 1.52 12.16u 1.5 12.4u 1.6 13u 1.498
+ 20u 1.498 20.04u 1.6 20.045u 1.597 20.08u 1.7 20.4u 1.45 21u 1.506)
.ends ldo
