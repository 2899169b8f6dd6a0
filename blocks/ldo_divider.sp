.subckt ldo_divider TOP FB VSS
* five equal units, two over three, so VOUT = 5/3 VREF
* w 1.41 l 65: 15 kOhm and 92 um2 each, ratio sigma well under 0.4 %
xr1 TOP N1 VSS sky130_fd_pr__res_high_po w=1.41 l=65
xr2 N1 FB VSS sky130_fd_pr__res_high_po w=1.41 l=65
xr3 FB N3 VSS sky130_fd_pr__res_high_po w=1.41 l=65
xr4 N3 N4 VSS sky130_fd_pr__res_high_po w=1.41 l=65
xr5 N4 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=65
.ends ldo_divider
