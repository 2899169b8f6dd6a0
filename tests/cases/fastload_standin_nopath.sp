* stand-in ldo_reg for the fastload stand-ins with no path devices under it
.subckt standin_reg GATE VSS
rload GATE VSS 1meg
.ends standin_reg
