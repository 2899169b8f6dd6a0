.subckt ldo_erramp VIN VSS INP INN OUT NBIAS BAL TRK

* INPUT PAIR
* four 4/2 units a side, 32 um2 each side; weak inversion for gm
xm1a1 D1A INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1a2 D1A INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1a3 D1A INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1a4 D1A INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b1 D1B INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b2 D1B INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b3 D1B INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b4 D1B INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fixed tail, one NBIAS unit for 5 uA
xm0 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LOAD-TRACKING TAIL
* the replica current 1:1, a sixteenth of the common-gate's tracking current
xm0r TAIL TRK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* HEAVY-LOAD TAIL
* A 64/1 copy of the pass has a higher threshold, so it adds almost nothing below
* 1 mA and 6 to 12 uA at 10 mA, mirrored 1:1. It lifts the loop gain at 1 MHz where the
* rejection is judged, and leaves the margin at light and mid loads. L is 1 um, not the
* pass's 0.25 um: a short copy at 1 V of Vsd turned supply ripple into tail current.
xmtr TR OUT VIN VIN sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmtd TR TR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* A copy of xmtd. At 1:2 the main path at 10 mA kept its gain far above the first-stage
* pole, met the Cc path in opposite phase near 20 MHz, and the output rang there.
xm0t TAIL TR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LOADS AND RCM
* lvt so the pair keeps its Vds at ss_cold. Each load is two strings of two 10/4 units,
* the W/L of one unit with four times its area, for matching.
xm2a1 D1A CM LA1 VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2a2 LA1 CM VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2a3 D1A CM LA2 VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2a4 LA2 CM VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2b1 D1B CM LB1 VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2b2 LB1 CM VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2b3 D1B CM LB2 VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2b4 LB2 CM VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 11 kOhm each, so A1 = gm1 RCM stays near 1 at light load; a higher A1 costs the
* 0.1 mA phase margin, because the common gate cannot outrun the main path
xrcma D1A CM VSS sky130_fd_pr__res_high_po w=1.41 l=47
xrcmb D1B CM VSS sky130_fd_pr__res_high_po w=1.41 l=47

* SECOND STAGE
* five load units a side, about 19 uA a side at 0.1 mA, ff_hot; strong inversion keeps
* gm2 low, and W/L 2.5 leaves 0.27 V of Vdsat against 0.57 V of Vsd there
xm3a1 OUT D1A VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a2 OUT D1A VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a3 OUT D1A VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a4 OUT D1A VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a5 OUT D1A VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* The BAL half drains into B3, which xm6b below holds where GATE rests at light load.
xm3b1 B3 D1B VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b2 B3 D1B VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b3 B3 D1B VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b4 B3 D1B VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b5 B3 D1B VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* SELF-BIASED CASCODE MIRROR
* BAL is its input, where the compensator's matched sink lands. The cascodes are lvt, so
* CA and CB sit 0.2 V up and the lower devices stay saturated at 10 uA; in triode the two
* halves followed their Vds difference, 3 mV of the light-load output at ff_hot.
xrsb BAL MG VSS sky130_fd_pr__res_high_po w=1.41 l=25
xm5b MG BAL CB VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm5a OUT BAL CA VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* two strings of two 6/1 units a side: the unit's W/L, so the inversion level and the
* mirror pole stay close, with four times the area
xm4a1 CA MG MA1 VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4a2 MA1 MG VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4a3 CA MG MA2 VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4a4 MA2 MG VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4b1 CB MG MB1 VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4b2 MB1 MG VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4b3 CB MG MB2 VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4b4 MB2 MG VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* BAL-SIDE CASCODES
* At light load GATE sits up to 0.7 V above BAL, and the halves' Vsd difference read as
* +6 mV at the output at ff_hot, 0.1 mA. Two cascodes in parallel hold B3 one lvt Vsg above
* the lower of their gates. VC follows GATE one lvt Vgs down, so B3 tracks GATE over the load
* range. VR sits one pass Vsg at the lightest load's density below VIN, less one cascode Vsg,
* so B3 stops where GATE rests at light load. Without VR the BAL half was choked when GATE
* rose to VIN after a falling load edge, and the dip that follows doubled.
xmfs VIN OUT VC VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfc VC NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 uA
xm6b BAL VC B3 VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmr1 R R VIN VIN sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1/100 of the pass at 1 uA, 0.1 mA's density
xmr2 R R VIN VIN sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmr3 VR VR R VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the cascodes' density
xmfb VR NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6c BAL VR B3 VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends ldo_erramp
