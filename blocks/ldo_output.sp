.subckt ldo_output VIN VSS GATE VOUT
xpass VIN GATE VOUT ldo_pass
xcout VOUT VSS ldo_cout

* ESTIMATED WIRE LOADS
cwgate GATE VSS 0.3p
cwvout VOUT VSS 0.5p
.ends ldo_output
