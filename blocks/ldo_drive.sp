.subckt ldo_drive VIN VSS VREF EN VOUT GATE X
xcore VIN VSS VREF VOUT GATE NBIAS X ldo_core
xbias VIN VSS EN NBIAS GATE VOUT ldo_bias

* ESTIMATED WIRE LOADS
cwnbias NBIAS VSS 0.05p
cwx X VSS 0.1p
.ends ldo_drive
