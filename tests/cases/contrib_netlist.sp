* The cells of bench contrib
* ldo_core
.subckt ldo_erramp VIN VSS INP INN OUT NBIAS BAL TRK
xm1a1 D1A INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1a2 D1A INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b1 D1B INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b2 D1B INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt
+ w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm0 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2a D1A CM VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2b D1B CM VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrcma D1A CM VSS sky130_fd_pr__res_high_po w=1.41 l=47
xrcmb D1B CM VSS sky130_fd_pr__res_high_po w=1.41 l=47
xm3a1 OUT D1A VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a2 OUT D1A VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a3 OUT D1A VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b1 BAL D1B VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b2 BAL D1B VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b3 BAL D1B VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrsb BAL MG VSS sky130_fd_pr__res_high_po w=1.41 l=25
xm5b MG BAL CB VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm5a OUT BAL CA VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm4b CB MG VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4a CA MG VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends ldo_erramp

.subckt ldo_comp VIN VSS X INJ NBIAS BAL TRK
xmcg INJ VCG X VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmsf X NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one NBIAS unit
xmcgb BAL VCG XB VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmbf XB NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsr1 X TRK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsr2 X TRK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbr1 XB TRK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbr2 XB TRK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa1 SA PT VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa2 SA PT VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmca INJ VCP SA VIN sky130_fd_pr__pfet_01v8 w=52 l=0.5 ad=15.08 as=15.08 pd=104.6 ps=104.6
xmpb1 SB PT VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb2 SB PT VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcb BAL VCP SB VIN sky130_fd_pr__pfet_01v8 w=52 l=0.5 ad=15.08 as=15.08 pd=104.6 ps=104.6
.ends ldo_comp

.subckt ldo_divider VIN TOP FB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
xr1 TOP N1 VSS sky130_fd_pr__res_high_po w=1.41 l=65
xr2 N1 S40 VSS sky130_fd_pr__res_high_po w=1.41 l=65
xs40 S40 S1 VSS sky130_fd_pr__res_high_po w=8.5 l=0.5
xs1 S1 S0 VSS sky130_fd_pr__res_high_po w=8.5 l=0.5
xr3 S0 N3 VSS sky130_fd_pr__res_high_po w=1.41 l=65
xr4 N3 N4 VSS sky130_fd_pr__res_high_po w=1.41 l=65
xr5 N4 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=65
xw4_0 S1 TRIM4 FB VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
.ends ldo_divider
