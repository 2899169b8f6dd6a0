.subckt ldo_comp VIN VSS X INJ NBIAS BAL

* common gate into the pass gate; weak inversion at 40 uA for about 1 mS
xmcg INJ VCG X VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* fixed part, W/L eight times the NBIAS unit for 40 uA; L 4 so X and BAL sinks match
xmsf X NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* LOAD-TRACKING PART
* 1/8000 of the pass
xmrep RD INJ VIN VIN sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrd RD RD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsr X RD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MATCHED SINK AT BAL
* the second stage supplies both parts through GATE, so its diode side sinks the same
xmbf BAL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmbr BAL RD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LOCAL PMOS BIAS
xmp1 PB NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 PB PB VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CG GATE BIAS
xmp3 VCG PB VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one eighth of the CG at the same density, over 70 kOhm, puts X at 0.24 to 0.46 V
xmcgr VCG VCG Y VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xry Y VSS VSS sky130_fd_pr__res_high_po w=0.69 l=150
.ends ldo_comp
