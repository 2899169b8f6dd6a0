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
* lvt so the pair keeps its Vds at ss_cold; 40 um2 for matching
xm2a D1A CM VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2b D1B CM VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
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
xm3b1 BAL D1B VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b2 BAL D1B VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b3 BAL D1B VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b4 BAL D1B VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b5 BAL D1B VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* self-biased cascode mirror; BAL is its input, where the compensator's matched sink lands
* The cascodes are twice as wide as the mirror, so their lower Vgs leaves xm4a/xm4b more Vds.
* At 10 uA the mirror still sits at the edge of triode, where the halves follow their Vds
* difference. The wider cascodes cut that error by a quarter, 2.5 mV at the output at ff_hot, 0.1 mA.
xrsb BAL MG VSS sky130_fd_pr__res_high_po w=1.41 l=25
xm5b MG BAL CB VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm5a OUT BAL CA VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm4b CB MG VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4a CA MG VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends ldo_erramp
