* stand-in ldo for the linestep bench, a known excursion after each supply edge
.subckt ldo VIN VOUT VREF EN VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
vout VOUT VSS pwl(0 1.5 5u 1.5 5.02u 1.53 5.1u 1.48 5.3u 1.504
+ 6.5u 1.504 6.52u 1.514 6.6u 1.479 6.8u 1.497
+ 8u 1.497 8.03u 1.485 8.1u 1.504 8.3u 1.502
+ 9.5u 1.502 9.52u 1.494 9.6u 1.542 9.8u 1.5)
.ends ldo
