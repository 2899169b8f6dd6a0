.subckt ldo_drive VIN VSS VREF EN VOUT GATE X
xcore VIN VSS VREF VOUT GATE NBIAS X SDN SUP ldo_core
xbias VIN VSS EN NBIAS GATE VOUT ldo_bias
xsense VOUT SDN SUP ldo_senscap

* ESTIMATED WIRE LOADS
cwnbias NBIAS VSS 0.05p
cwx X VSS 0.1p
cwsdn SDN VSS 0.02p
cwsup SUP VSS 0.02p
.ends ldo_drive
