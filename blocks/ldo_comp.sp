.subckt ldo_comp VIN VSS X INJ NBIAS BAL TRK

* COMMON GATE
* source at X, drain into the pass gate
xmcg INJ VCG X VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmsf X NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one NBIAS unit, 5 uA

* BAL SIDE
* A copy of the common gate holds the BAL sinks at the Vds of the X sinks,
* so the two sides match at every load.
xmcgb BAL VCG XB VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmbf XB NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LOAD-TRACKING CURRENT
* 1/500 of the pass, held to 20 uA or less by the limiter, mirrored 1:16 into both sinks
xmrep RL INJ VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlim RD PB RL VIN sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrd RD RD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* filtered, so the tracking follows the load and not the loop at GATE
xrrf RD TRK VSS sky130_fd_pr__res_high_po w=0.69 l=150
xmsr X TRK VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.6 ps=128.6
xmbr XB TRK VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.6 ps=128.6

* MATCHED PMOS SOURCES
* 9/8 of the sink current back into GATE and BAL, so the second stage supplies only
* the fixed part. Less than the sinks would make a negative conductance at GATE,
* which latches the gate low. The cascodes hold both sources at one Vsd, because
* GATE and BAL sit up to 0.7 V apart.
xmpn PT TRK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd PT PT VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcn VCP TRK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcd VCP VCP VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 1/4 of the diode, for the cascodes' headroom
xmpa SA PT VIN VIN sky130_fd_pr__pfet_01v8 w=72 l=1 ad=20.88 as=20.88 pd=144.6 ps=144.6
xmca INJ VCP SA VIN sky130_fd_pr__pfet_01v8 w=72 l=0.5 ad=20.88 as=20.88 pd=144.6 ps=144.6
xmpb SB PT VIN VIN sky130_fd_pr__pfet_01v8 w=72 l=1 ad=20.88 as=20.88 pd=144.6 ps=144.6
xmcb BAL VCP SB VIN sky130_fd_pr__pfet_01v8 w=72 l=0.5 ad=20.88 as=20.88 pd=144.6 ps=144.6

* LOCAL PMOS BIAS
xmp1 PB NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 PB PB VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CG GATE BIAS
xmp3 VCG PB VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one sixteenth of the CG at the same density, over 70 kOhm
xmcgr VCG VCG Y VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xry Y VSS VSS sky130_fd_pr__res_high_po w=0.69 l=150
.ends ldo_comp
