.subckt ldo_drive VIN VSS VREF EN VOUT GATE X TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
xcore VIN VSS VREF VOUT GATE NBIAS X SDN SUP FB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ldo_core
xbias VIN VSS EN NBIAS GATE VOUT ldo_bias
xsense VOUT SDN SUP ldo_senscap
xfbcap VOUT FB VSS ldo_fbcap

* ESTIMATED WIRE LOADS
cwnbias NBIAS VSS 0.05p
cwx X VSS 0.1p
cwsdn SDN VSS 0.02p
cwsup SUP VSS 0.02p
cwfb FB VSS 0.005p
.ends ldo_drive
