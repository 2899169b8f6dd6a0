.subckt ldo_slew VIN VSS VOUT GATE NBIAS SDN SUP

* BIAS
xmb1 PBS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one NBIAS unit, 5 uA
xmb2 PBS PBS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb1 VIN PBS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds PBS to VIN on a supply edge
* VBD sits one common-gate Vgs above VBS, so SDN rests at VBS, where its sink stays saturated
xmb3 VBD PBS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb4 VBD VBD VBS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb5 VBS VBS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb2 VSS VBD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ keeps SDN's swing off VBD

* FALLING OUTPUT
* Cs into the source of a common gate referred to VSS, so only VOUT drives it. Its drain
* current is mirrored 1:1 against a 10 uA sink, twice its 5 uA bias, and only the excess of
* Cs dVout/dt over 5 uA reaches TD.
xmcd DD VBD SDN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsd SDN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt, so DD keeps the common gate saturated at ss_cold, 1.75 V
xmdd DD DD VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdm TD DD VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtd1 TD NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtd2 TD NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1:20 into the pull-down; small lvt devices keep TD's charge, and so the onset, short
xmto TD TD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd QD TD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* GAIN SCHEDULE
* The pull-down current is split between GATE and VIN by a pair whose gates differ by
* nVt ln(Ipass/Iref), so GATE gets Iref/(Iref + Ipass) of it, with Iref near 0.24 mA. The
* path's own loop gain then falls as the pass gm rises, and it fades out well before 10 mA.
* VBP follows the pass through a 1/200 replica with no filter, as fast as the gate itself.
xms1 VBR PBS VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1.2 uA
xms2 VBR VBR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsw RS PBS VIN VIN sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ opens the replica in power-down
xms3 VBP GATE RS VIN sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xms4 VBP VBP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The diodes are longer than the pair, so QD sits low enough that the GATE side never
* conducts backwards at ss_cold, 10 mA. Not lvt, for the power-down leakage.
xmqa GATE VBR QD VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmqb VIN VBP QD VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* RISING OUTPUT
* Cs into an NMOS diode at 5 uA, so a rising VOUT raises its current. The copy pulls TU
* against 10 uA and a 1/1000 replica of the pass, so the pull-up waits for a steeper rise
* at heavy load, where the main loop is fast.
xmus SUP PBS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmud SUP SUP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmum TU SUP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmut1 TU PBS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmut2 TU PBS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmur TU GATE VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
* not lvt: TU rests only 70 mV below VIN, and an lvt pull-up leaked enough at ff_hot to pull the
* light-load output 46 mV low
xmuo TU TU VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpu GATE TU PS VIN sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PULL-UP LIMIT
* A 1/200 replica of the pass feeds the pull-up, so its drive falls with the pass current
* and it cannot turn the pass off below the lightest load. A 1/20 replica added 0.3 pF to
* GATE and cost 10 to 20 mV of the 1 us undershoot.
xmru PS GATE VIN VIN sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58

* POWER-DOWN
* NBIAS falls to VSS with EN, and PDN and ENP follow it. DD goes to VIN and the steering
* gates to VSS, because the lvt mirror and the pair otherwise leak 0.14 uA at ff_hot.
xmi1 PDN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2 PDN VSS VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tens of nA
xmi3 ENP PDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi4 ENP PDN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmo1 DD ENP VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo2 VBR PDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo3 VBP PDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ldo_slew
