* Typed out by scripts/divider.py. Edit the script, not this file.
.subckt ldo_divider VIN TOP FB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* MAIN UNITS
* five equal units, two over three, so VOUT = 5/3 VREF at code 16
* w 1.41 l 65: 15 kOhm and 92 um2 each, ratio sigma well under 0.4 %
xr1 TOP N1 VSS sky130_fd_pr__res_high_po w=1.41 l=65
xr2 N1 S40 VSS sky130_fd_pr__res_high_po w=1.41 l=65
xr3 S0 N3 VSS sky130_fd_pr__res_high_po w=1.41 l=65
xr4 N3 N4 VSS sky130_fd_pr__res_high_po w=1.41 l=65
xr5 N4 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=65

* TRIM STRING
* 40 steps of about 68 ohm, 2.2 mV at the output. Code k taps S(40-k), so code 16 has
* 24 of the 40 steps below it and keeps the 3/5 ratio exactly; the nine steps under
* code 31's tap exist for that. One short, wide bar a step is the least poly for 68 ohm,
* and the string's capacitance sits at FB's 18 kOhm.
xs40 S40 S39 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs39 S39 S38 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs38 S38 S37 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs37 S37 S36 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs36 S36 S35 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs35 S35 S34 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs34 S34 S33 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs33 S33 S32 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs32 S32 S31 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs31 S31 S30 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs30 S30 S29 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs29 S29 S28 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs28 S28 S27 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs27 S27 S26 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs26 S26 S25 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs25 S25 S24 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs24 S24 S23 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs23 S23 S22 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs22 S22 S21 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs21 S21 S20 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs20 S20 S19 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs19 S19 S18 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs18 S18 S17 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs17 S17 S16 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs16 S16 S15 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs15 S15 S14 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs14 S14 S13 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs13 S13 S12 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs12 S12 S11 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs11 S11 S10 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs10 S10 S9 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs9 S9 S8 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs8 S8 S7 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs7 S7 S6 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs6 S6 S5 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs5 S5 S4 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs4 S4 S3 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs3 S3 S2 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs2 S2 S1 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51
xs1 S1 S0 VSS sky130_fd_pr__res_high_po w=8.5 l=0.51

* SWITCH TREE
* Bit 0 picks between neighbouring taps, bit 4 drives FB. No divider current flows in a
* switch. With FB at 0.9 V an lvt switch is about 26 kOhm at ss_cold, so Cfb (ldo_fbcap)
* carries FB at high frequency. W 0.75 sets how FB's lag splits between the two paths:
* 0.42 um cost 1 to 2 degrees at 0.3 mA, ss_cold, and from 1.5 um the string's own
* capacitance lagged FB past the pre-trim divider at tt and ff_hot.
xw0_0 S40 BITN0 T1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_1 S39 BIT0 T1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_2 S38 BITN0 T1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_3 S37 BIT0 T1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_4 S36 BITN0 T1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_5 S35 BIT0 T1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_6 S34 BITN0 T1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_7 S33 BIT0 T1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_8 S32 BITN0 T1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_9 S31 BIT0 T1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_10 S30 BITN0 T1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_11 S29 BIT0 T1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_12 S28 BITN0 T1_6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_13 S27 BIT0 T1_6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_14 S26 BITN0 T1_7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_15 S25 BIT0 T1_7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_16 S24 BITN0 T1_8 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_17 S23 BIT0 T1_8 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_18 S22 BITN0 T1_9 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_19 S21 BIT0 T1_9 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_20 S20 BITN0 T1_10 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_21 S19 BIT0 T1_10 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_22 S18 BITN0 T1_11 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_23 S17 BIT0 T1_11 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_24 S16 BITN0 T1_12 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_25 S15 BIT0 T1_12 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_26 S14 BITN0 T1_13 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_27 S13 BIT0 T1_13 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_28 S12 BITN0 T1_14 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_29 S11 BIT0 T1_14 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_30 S10 BITN0 T1_15 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw0_31 S9 BIT0 T1_15 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw1_0 T1_0 BITN1 T2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw1_1 T1_1 BIT1 T2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw1_2 T1_2 BITN1 T2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw1_3 T1_3 BIT1 T2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw1_4 T1_4 BITN1 T2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw1_5 T1_5 BIT1 T2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw1_6 T1_6 BITN1 T2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw1_7 T1_7 BIT1 T2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw1_8 T1_8 BITN1 T2_4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw1_9 T1_9 BIT1 T2_4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw1_10 T1_10 BITN1 T2_5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw1_11 T1_11 BIT1 T2_5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw1_12 T1_12 BITN1 T2_6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw1_13 T1_13 BIT1 T2_6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw1_14 T1_14 BITN1 T2_7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw1_15 T1_15 BIT1 T2_7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw2_0 T2_0 BITN2 T3_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw2_1 T2_1 BIT2 T3_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw2_2 T2_2 BITN2 T3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw2_3 T2_3 BIT2 T3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw2_4 T2_4 BITN2 T3_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw2_5 T2_5 BIT2 T3_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw2_6 T2_6 BITN2 T3_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw2_7 T2_7 BIT2 T3_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw3_0 T3_0 BITN3 T4_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw3_1 T3_1 BIT3 T4_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw3_2 T3_2 BITN3 T4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw3_3 T3_3 BIT3 T4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw4_0 T4_0 BITN4 FB VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xw4_1 T4_1 BIT4 FB VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08

* CODE INVERTERS
* on VIN, like EN; the pin sees one small gate
xin0 BITN0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip0 BITN0 TRIM0 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbn0 BIT0 BITN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp0 BIT0 BITN0 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin1 BITN1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip1 BITN1 TRIM1 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbn1 BIT1 BITN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp1 BIT1 BITN1 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin2 BITN2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip2 BITN2 TRIM2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbn2 BIT2 BITN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp2 BIT2 BITN2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin3 BITN3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip3 BITN3 TRIM3 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbn3 BIT3 BITN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp3 BIT3 BITN3 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin4 BITN4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip4 BITN4 TRIM4 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbn4 BIT4 BITN4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp4 BIT4 BITN4 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends ldo_divider
