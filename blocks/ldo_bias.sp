.subckt ldo_bias VIN VSS EN NBIAS GATE VOUT

* ENABLE BUFFERS
* L 0.5 for low leakage
xinv1n ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1p ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2n ENBUF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2p ENBUF ENB VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BETA MULTIPLIER
xm1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the 2/2 unit others mirror

* K = 4 units
xm2a PB NBIAS NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2b PB NBIAS NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2c PB NBIAS NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2d PB NBIAS NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr NR VSS VSS sky130_fd_pr__res_high_po w=1.41 l=75.5 $ 17.7 kOhm, 5 uA at tt

* PMOS mirror
* pfet_01v8 needs about 1.3 V Vsg at ss_cold, so the mirror is made wide
* to leave the K units some Vds at 1.75 V.
xm3 PB PB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 NBIAS PB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* START-UP
* about 0.5 uA pull-up; three in series because the models stop at L 8
xsu1 START ENB PULLUP1 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu2 PULLUP1 ENB PULLUP2 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu3 PULLUP2 ENB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu4 START NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wins over pull-up at ss_cold
xsu5 START ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds START low

* The kick pulls PB to VSS. A kick from PB into NBIAS locks up at ss_cold
* with both nodes near 0.6 V and the mirror below threshold.
xsu6 PB START VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ limits kick to tens of uA

* POWER-DOWN SWITCHES
xpdp PB ENBUF VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, PB to VIN
xpdn NBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, NBIAS to VSS
xpdg GATE ENBUF VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast on 10 pF, 15 nA off
xpdo VOUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 kOhm, 8 mV at 2 uA
.ends ldo_bias
