* stand-in ldo for the immunity bench, a sine with a known offset from 5 us
.param offset={freq > 5e7 ? 0.012 : -0.007}
.subckt ldo VIN VOUT VREF EN VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
vsine VOUT shifted sin(0 0.2 {freq} 5u)
vshift shifted VSS pwl(0 1.5 5u 1.5 6.5u {1.5 + offset})
.ends ldo
