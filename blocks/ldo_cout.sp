.subckt ldo_cout VOUT VSS
* four 50 um plates make 20 pF at 2 fF/um2
xc1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends ldo_cout
