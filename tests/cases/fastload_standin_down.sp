* stand-in ldo for the fastload bench, a burst and a second excursion after the 10 to 0.1 mA edge
.subckt ldo VIN VOUT VREF EN VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
vgate GATE VSS 1
xreg GATE VSS standin_reg
vout VOUT VSS pwl(0 1.498 12u 1.498
+ 12.02u 1.44 12.025u 1.443 12.05u 1.4 12.4u 1.75 13u 1.505
+ 20u 1.505 20.03u 1.6 20.05u 1.56 20.06u 1.567 20.08u 1.53 20.15u 1.45 20.17u 1.47 20.3u 1.3 21u 1.497)
.ends ldo
