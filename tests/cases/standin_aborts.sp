* stand-in ldo whose run stops at t_abort, where a node loses its solution
.subckt ldo VIN VOUT VREF EN VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
vout VOUT VSS 1.5
vgate GATE VSS 1
vstep step VSS pwl(0 0 {t_abort} 0 {t_abort + 10n} 1m)
blost lost VSS i = v(lost)*v(lost) + v(step)
rlost lost VSS 1k
.ends ldo
