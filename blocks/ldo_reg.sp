.subckt ldo_reg VIN VOUT VREF EN VSS GATE
xcore VIN VSS VREF VOUT GATE NBIAS ldo_core
xpass VIN GATE VOUT ldo_pass
xbias VIN VSS EN NBIAS GATE VOUT ldo_bias
xcout VOUT VSS ldo_cout

* ESTIMATED WIRE LOADS
* until the floorplan gives better numbers
cwgate GATE VSS 0.3p
cwvout VOUT VSS 0.5p
cwnbias NBIAS VSS 0.05p
.ends ldo_reg
