Design failures
===============

Each note says what failed, why, and what we changed. Figures are from single bench runs (``signoff sim signoff/ldo.toml BENCH --corner C``) at the corner named, on the schematic, while designing. The notes of the first cut come first. Its sizes have since moved, and the blocks hold the present ones.

First cut
---------

Phase margin of 15 degrees at 0.1 mA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut (A1 near 2, a 10 uA common gate fed by a 30 uA second stage, a 10 pF Cc) crossed at 9 MHz with 15 degrees at 0.1 mA, tt. Above gm_cg/Cc the compensator path is a flat gm_cg instead of a differentiator, so the loop falls at 40 dB a decade through crossover. The common gate must be several times faster than the main path (0.6 A1 gm2). We cut A1 to 1.1 to 1.4, put the second stage in strong inversion so gm2 stays low, and raised the common gate to 40 uA in weak inversion. Cc was then swept, and 6 pF is the peak of the 0.1 mA margin.

A separate PMOS source for the common gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To keep the common-gate current out of the second stage, we fed it from its own PMOS source. The source gave 26.8 uA against about 34 uA in the sink, because the two mirrors ran at different Vds, and VOUT rose by 57 mV at 10 mA. Any mismatch between a PMOS source and an NMOS sink lands on GATE, which A1 no longer suppresses. We went back to the second stage supplying the current, with a matched sink at BAL.

Second stage in triode at ff_hot, 0.1 mA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a W/L 1 unit for the loads and second stage, the gate-side PMOS had a Vdsat of 0.52 to 0.74 V at ff_hot. At 0.1 mA the gate must rise to 1.39 V, which leaves it 0.56 V, so it sat at the edge of triode. VOUT read 1.531 V at 0.1 mA, and at 1.8 V the DC loop gain at 10 mA fell to 38 dB. The unit is now 10/4 (W/L 2.5). At ff_hot, 0.1 mA it has 85 mV over Vdsat. The output still reads +5.1 mV there, from that short headroom and from the X and BAL sinks, which differ by 0.9 uA at Vds of 0.47 and 0.75 V. This gives the load_shift miss. The beta multiplier gives 48% more current at ff_hot, which makes this worse.

Load-tracking tail
~~~~~~~~~~~~~~~~~~

A tail that grows with the load raises A1, and the loop gain at 1 MHz, at 10 mA only. Three forms failed:

- A 4 um by 0.25 um copy of the pass ran at 1.1 V of Vsd against 0.3 V on the pass. Channel-length modulation turned supply ripple into tail current, and rejection at ff_hot, 1.8 V fell to 16.6 dB.
- A 2:1 and a 4:1 mirror of the tail starved the second stage and BAL at 10 mA, and VOUT fell to 1.39 V.
- PMOS halves into D1A and D1B were added to carry the extra tail current, so that the loads keep their current. A 1.7 uA excess in the halves lifted the first-stage common mode, so the second stage starved and BAL fell to 0.19 V. At 8/9 of the tail current, ss_cold still failed, with VOUT at 1.517 V at 10 mA.

We kept a 64/1 PMOS with a 1:1 mirror, which adds 6 to 10 uA at 10 mA, and dropped the rest.

Gate capacitor against rejection
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Rejection at 1 MHz falls as ldo_psrcap grows, from 28.7 dB with no capacitor to 27.0 dB at 10 pF (tt, 10 mA). The symmetrical second stage and the pass's own Cgs and gate-to-well capacitance already hold the gate on VIN to 0.1% in magnitude, so a capacitor to VIN has almost nothing to cancel. What it does do is lower the loop gain at 1 MHz. The stretch row for the gain at 2 MHz is missed. We keep 2 pF for the 0.1 mA margin.

Bias lock-up at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~

The first start-up leg kicked current from PB into NBIAS, and at ss_cold the multiplier settled with both nodes near 0.6 V and 0.1 uA flowing. The pfet_01v8 mirror needs about 1.3 V of Vsg there. The kick now pulls PB to VSS, and the mirror was widened from 4/2 to 8/2.

Long sinks at X
~~~~~~~~~~~~~~~

To match the X and BAL sinks better, we made them 64/8. At ss_cold, X sat near 0.2 V and the long sink fell into triode, so VOUT rose to 1.533 V at 0.1 mA. The sinks are back at 32/4, and X was raised with a larger bias resistor (70 kOhm).

Re-compensation for a current-sink load
---------------------------------------

Fixed common-gate corner
~~~~~~~~~~~~~~~~~~~~~~~~

With an ideal current-sink load and Cff in place, the first cut had 9 to 13 degrees at 1 mA. The crossover follows the pass gm over the gate capacitance, which grows about nine times from 0.1 to 3 mA, while the Cc zero and the common-gate corner stay where they are. No single Cc or common-gate current covers that span. The common-gate current now tracks the load through a 1/500 replica of the pass.

Smaller Cc alone
~~~~~~~~~~~~~~~~

Cutting Cc lifted the 10 mA margin but cost the 0.1 mA margin, because the light-load crossover then ran into the common-gate corner. Light loads need a low main-path Gm, and heavy loads a high one. The tail now has a fixed 5 uA and two load-dependent parts.

Tracking tail at mid loads
~~~~~~~~~~~~~~~~~~~~~~~~~~

With the second stage supplying the tracking common-gate current, and the tail tracking the load with it, the main-path Gm rose at mid loads as fast as the common-gate corner. At ss_cold the margin at 1 and 3 mA fell to 7 to 35 degrees. The replica part of the tail is now 1/16 of the common-gate tracking current, and the larger part comes from a 64/1 copy of the pass with a higher threshold, which adds almost nothing below 1 mA.

PMOS sources under the sinks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Matched PMOS sources return the tracking current into GATE and BAL, so the second stage supplies only the fixed part. At 7/8 of the sink current the sources left a net negative conductance at GATE, and the gate latched at 0.25 V. They now give 9/8 of the sinks.

PMOS sources without cascodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

GATE and BAL sit up to 0.7 V apart, so unmatched Vsd on the two PMOS sources gave a current difference that the loop read as offset, and VOUT fell to 1.42 V at 10 mA. Each source now has a PMOS cascode biased from its own diode.

Too much heavy-load tail
~~~~~~~~~~~~~~~~~~~~~~~~

With the heavy-load tail mirrored 1:4, the second-stage mirror carried about 90 uA at 10 mA. BAL rose to 1.5 V and the output read 1.28 to 1.45 V at 10 mA. The mirror resistor went from 60 to 25 um and the tail mirror to 1:2.

RCM too short
~~~~~~~~~~~~~

With RCM at 27 um the light-load output spread over 30 mismatch samples was -3 to +16 mV at FB, because the low A1 left the second-stage mismatch unsuppressed. RCM is now 47 um (about 11 kOhm).

Gate capacitor against undershoot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An 8 pF ldo_psrcap gave the best rejection at 5 MHz, but the undershoot of the 0.1 to 10 mA step was 420 mV at tt. At light load the amplifier swings the second stage by only about 13 uA a side, so the gate slews slowly and the rest of the charge comes through Cc. With 0 pF it was 176 mV, and with 2 pF 234 mV, but 2 pF left 43.9 degrees at ss_cold, 0.3 mA. We cut Cff from 2.0 to 1.7 pF, which gave that load 45.8 degrees, and took a 3 pF gate capacitor, with 255 mV at tt. The corner crossings then showed 302 mV at ff, 85 C, 1.95 V with the passives high. The capacitor is now 2.5 pF, which gives 238 mV at tt, 207 mV at ss_cold and 281 mV at that crossing, and at least 47.3 degrees at every load and corner. The crossing is kept as a corner of the sign-off.

A comparator that pulls the gate down once FB is 45 mV low was also tried. It turned on about 40 ns into the step, after the output had already fallen, and changed the undershoot by 3 mV, so it was dropped. Within those 40 ns only Cc into the common gate moves the gate, and a larger Cc costs margin at every load (down to 38 degrees at ss_cold, 0.3 mA with a 45 um Cc).

Rejection lost on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawn core read 6 to 9 dB less rejection at 1 MHz than the schematic (28.4 dB against 33.5 dB at ff_hot, 1.8 V). The tracking sinks and PMOS sources were single wide instances in the schematic and 8 to 12 um fingers in the layout, while their diodes were 4 um wide, so the mirror ratios moved with the finger width inside the kit's widest model bin. The rejection follows that ratio closely, because the difference between the sources and the sinks is a conductance from GATE to VIN of (sources - sinks) times the replica gm. With the schematic's 72 um sources swept from 60 to 78 um, the rejection at ff_hot went from 39.6 to 22.9 dB. The sinks and sources are now 4/1 units, the size of their diodes, so the ratio is a count of identical devices in the schematic and in the layout alike. Sixteen source units against sixteen sinks gave 24.8 dB at ff_hot, thirteen give 38.7 dB on the schematic and 34.9 dB on the extracted core with Cff at 1.1 pF. Ten units starve the second stage at ff_hot, 10 mA (VOUT 1.573 V), and eleven already lift it by 7 mV.

Load shift
~~~~~~~~~~

Before the changes below the output fell by 8.4 mV from 0.1 to 10 mA at tt and 11.9 mV at ff_hot on the schematic, against the project's 8 mV. The sign-off run named in the README now reads -6.8 mV at tt, -8.7 mV at ff_hot and -10.5 mV at ff_hot_rchigh on the extracted core. Most of it is a light-load offset. At 0.1 mA the gate sits 0.3 to 0.6 V above BAL, so the two second-stage halves run at different Vsd, and A1 near 1 does not suppress the current difference. We tried these changes, on the schematic:

- RCM from 27 to 47 um raised A1 and narrowed the spread, but the systematic part stays.
- The mirror resistor from 60 to 25 um lowered BAL at 10 mA, which helped the heavy-load end only.
- PMOS cascodes on the second stage were not tried: they would equalise the Vsd, but at ff_hot, 0.1 mA the gate-side half has only about 0.56 V to VIN, which two devices in saturation do not fit.
- The second stage at W/L 4 (16/4) for more headroom, with RCM at 47 or 37 um: the shift grew to -11.5 and -14.4 mV at ff_hot, and the 0.1 mA margin fell to 34 and 41 degrees.
- The mirror resistor at 18 or 35 um: -10.5 and -9.8 mV at ff_hot.
- The mirror's lower devices at 12/2 instead of 6/1: the light-load output at ff_hot rose by 3 mV.
- The mirror's cascodes at 12/0.5 instead of 6/0.5, kept: at ff_hot, 0.1 mA the mirror carries 10 uA and sat in triode (84 mV of Vds against 150 mV of Vdsat), where the two halves follow their 3 mV Vds difference. The wider cascodes give it 107 mV, cut the light-load output at ff_hot by 2.5 mV and the highest vout sample from 1.5247 to 1.5195 V. The mirror still sits at the edge of triode there.

The split of the offset came from operating points of copies of the blocks on the schematic at ff_hot, 1.95 V, 0.1 mA, with ideal sources forcing one pair of nodes at a time. The output read +11.6 mV as built, +5.3 mV with the BAL half of the second stage forced to GATE's Vsd, +8.2 mV with the mirror's lower devices forced to equal Vds, and +1.9 mV with both. The offset was then removed at both places, with these steps on the same copies:

- lvt mirror cascodes raise CA and CB by 0.1 V, so the lower devices leave triode: +9.0 mV at ff_hot.
- A BAL-side PMOS cascode whose gate follows GATE one lvt Vgs down (an NMOS follower) holds B3 near GATE: +4.8, +0.8 and -1.6 mV at ff_hot, tt and ss_cold. After a falling 100 ns edge, though, GATE rises to VIN, the follower lifts the cascode's gate and chokes the BAL half, and the dip after the overshoot fell from 1.404 to 1.285 V at tt (fastload on the schematic).
- The cascode's gate from a fixed stack instead (one pass Vsg at the lightest load's density below VIN, less one cascode Vsg) puts B3 where GATE rests at light load, +1.4 mV at ff_hot. At ff_hot, 10 mA the BAL half then kept 0.38 V of Vsd against 0.45 V of Vdsat and the output fell by 22.5 mV.
- Both cascodes in parallel, kept. B3 sits one Vsg above the lower of the two gates, so it follows GATE over the load range and stops at the light-load level when GATE rises to VIN.
- The PMOS sources sat at the edge of triode at light load (87 mV of Vsd). Their cascode bias diode at an eighth of the diode's W/L instead of a quarter gives them about 0.15 V.

On the schematic this leaves +3.5, +0.2 and -1.2 mV at 0.1 mA and -0.6, -1.4 and -1.7 mV at 10 mA at ff_hot, tt and ss_cold, and the supply moves the light-load output at tt by 0.5 mV from 1.75 to 1.95 V instead of 2.7 mV. The sign-off figures are in the README.

Matching groups
~~~~~~~~~~~~~~~

The contribution record named the second stage, the mirror's lower devices and the input pair at 0.1 mA, and the tracking sinks and PMOS sources at 10 mA. Each group grows in units of its own size, as strings of two units where the current must stay. These steps were tried on the same copies, with the loop bench at ff_hot, 0.1 mA for the margin:

- The second stage and its loads in pfet_01v8 (5.86 mV um against 10.89 for the lvt device) would halve their share. At ss_cold, 1.75 V, 10 mA the loads then need 1.47 V of Vsg, D1 falls to 0.28 V and crushes the pair, the rejection at 1 MHz at ss_cold fell from 42.4 to 21.6 dB, and the margin at ff_hot, 0.1 mA from 50.4 to 44.7 degrees. Dropped.
- The mirror's lower devices as four parallel 6/1 units halve their sigma, but the units fall into weak inversion, where the current error per mV of threshold is highest, and the group's gain to the output doubled (1.8 to 3.7). Two strings of two units keep the unit's W/L and read 2.5 mV instead of 3.4 mV.
- The X and BAL fixed sinks as two strings of two 4/4 units add drain capacitance at X, the common gate's source, and cost 1.5 degrees at ff_hot, 0.1 mA. Dropped.
- Eight input-pair units a side load FB and cost 5 degrees there (45.0 degrees). Dropped.
- RCM at 60 um raises A1 and divides every group after the pair, but the margin fell to 41.8 degrees. Dropped.
- The tracking family (diode, sinks, the sources' mirror and the tail replica) and the PMOS sources as 8/2 units quarter the mismatch at 10 mA (5.5 to 4.2 mV of sigma at ff_hot in the contrib bench), but they hold four times the gate capacitance. With the 150 um filter resistor the dip after a falling 100 ns edge fell from 1.425 to 1.329 V at tt. With 75 um, in the sign-off run, the output took 1.21 to 1.76 us at ff_hot and ff_hot_rchigh to settle within 1 mV after the falling edge, against the project's 1 us, because at light load the diode carries only 0.2 uA to discharge those gates. The larger PMOS sources also let the rising edge's recovery overshoot by 130 mV more at tt on the schematic. Dropped: both families stay 4/1 units.
- The first-stage loads as two strings of two 10/4 units a side, kept.

The input pair and the second stage stay at their size, because both load a node inside the loop (FB and D1), and the tracking family stays small for its speed, so the random part stays above the plan's 4 mV at 0.1 mA and at 10 mA (section Untrimmed spread at 0.1 mA).

Large-signal path at the gate
-----------------------------

The review's 100 ns step (0.1 to 10 mA and back) pulled the output down by 626 mV at tt, because at light load only Cc through the common gate moves the gate in the first 20 ns. The notes below come from single fastload runs at tt on the schematic core (``signoff sim signoff/ldo.toml fastload --corner tt --schematic``), unless a corner is named.

Level detectors with a long coupling time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two detectors AC-coupled from VOUT (1 pF, about 1 MOhm to a matched diode) drove a pull-down and a pull-up on the gate. The rising-output detector also fires while the output rises at start-up, so the gate was held at VIN and the output never came up (-0.79 V at 12 us). With the coupling time cut to 10 to 20 ns, both detectors fired as relays with 0.5 to 2 mA outputs and chattered at 8 to 10 ns a period, with the output swinging from 0.9 to 1.7 V. A relay from VOUT into the gate adds a loop whose gain at 10 mA, where the pass gm is near 60 mS, crosses far above the 120 MHz crossover of the regulator.

Window comparators on FB
~~~~~~~~~~~~~~~~~~~~~~~~

A pair on FB and VREF with 2:1 current ratios made a window of about 25 mV at FB, and the two outputs pulled the gate down and up. The output then sat in a 250 ns limit cycle of 1.35 to 1.80 V at 0.1 mA. A path proportional to the output level acts on the gate as a second integrator, so with the pass and the 20 pF it leaves the loop with no phase. The path must follow the derivative of the output, as Cc does.

Dead-zoned differentiators on VIN
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each sense capacitor (1 pF) drives a diode biased at 10 uA, whose mirror copy is held against a threshold sink of 15 uA, so the path is dead at rest and its excess current is mirrored ten times into the gate. The first cut (0.5 pF, pfet_01v8 diodes of 4/0.5) fired only 9 to 10 ns into the edge, because the diode sat in moderate inversion and SDN followed VOUT in voltage mode with little current gain. Wider diodes (20/0.5, weak inversion) and 1 pF brought the undershoot to 225 mV. A gain of twenty at the output rang at 100 MHz once the pass current was high. The rising detector fired on the recovery from each undershoot, so a hold-off now blocks each side for about 30 ns after the other fires. lvt output devices, which need less swing on TDN, gave 167 to 194 mV of undershoot at the four corners on the extracted core. The overshoot stayed at 204 to 294 mV. A pull-up of twice the width or pfet_01v8_lvt output devices made the falling side chatter at ff_hot (345 mV and a latch at 1.24 V). This path was replaced, for the reasons in the next section.

Untrimmed spread at 0.1 mA
~~~~~~~~~~~~~~~~~~~~~~~~~~

Over 30 samples, mean plus 3 sigma at 0.1 mA was 1.5268 V at tt, 1.95 V, against the project's 1.522 V. With the offset removed and the loads and the mirror enlarged (sections Load shift and Matching groups), the sign-off run named in the README reads 1.5117 V and the worst mean minus 3 sigma 1.4856 V, so vout_spread_light and vout_spread_full are met at every corner at 1.75 and 1.95 V.

The plan's 4 mV of sigma is not reached. The contribution record (``make contributions``) gives 4.89 to 5.52 mV at 0.1 mA, where the second stage (2.66 to 3.20 mV), the mirror (2.10 to 2.57 mV) and the input pair (2.27 mV) lead, and 4.04 to 6.55 mV at 10 mA, where the tracking sinks (up to 4.45 mV) and the PMOS sources (up to 3.84 mV) lead. The 10 mA figure was 5.49 mV in the record before the heavy-load tail was mirrored 1:1. Each of the leading groups loads a node inside the loop or slows the tracking when it grows, as the steps above show, so the spread is left at this size. The yield record (``make yield``) gives the 300-sample bounds.

Large-signal path immune to the supply
--------------------------------------

The first path met the 100 ns undershoot row only by firing in bursts, and its falling detector was a PMOS diode on VIN held to VOUT by 1 pF, so the supply fired it. In ``signoff sim`` runs of the linestep and immunity benches at tt, 1.85 V, a 100 mV, 1 ns supply step moved the output 126 mV at 0.1 mA (26 mV with the path removed), and a 100 mV sine at 100 MHz moved its mean by +296 mV at 0.1 mA and +264 mV at 1 mA (-0.2 to +0.1 mV removed). The fastload bench counted 9 turning points in the 0.1 to 10 mA edge at tt. The notes below come from single runs of copies of the fastload, loop, iq and pd decks on the extracted core, with each variant of ldo_slew in a copy of the netlist. Fastload is at tt, the loop at ss_cold, 0.3 mA, where the margin is smallest, and pd at ff_hot, 1.95 V.

Common gate on VSS with a fixed threshold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The falling detector became a common gate referred to VSS (Cs into its source, its gate biased from a diode on VSS), and the rising one an NMOS diode, each mirrored against a threshold of twice its bias into a pull-down or a pull-up. No VIN step reaches them. The first cut used pfet_01v8 for the detector's mirror, whose threshold left the common gate 30 mV of Vds, so it never acted as a common gate (517 mV undershoot). With lvt mirrors and a gain of ten it fired 6 ns into the edge, because TD must swing 0.4 V on 60 fF before the pull-down conducts. With small lvt devices on TD, 1 pF sense capacitors and no limit on the drive, the undershoot was 203 mV but the output turned 7 times in the edge. A gain of twenty gave 202 mV with 9 turns and a 197 mV overshoot inside the rising edge. Each burst overdrives the pass above the load, the output rises, the detector stops, and the load catches up again, 15 to 17 ns later.

A drive limit from a pair on GATE
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A PMOS pair compared GATE with a diode-connected replica of the pass and limited the pull-down to Iref/(Iref + Ipass) of about 300 uA, so the drive fell as the pass current rose. The undershoot was 366 mV with 5 turns. Lower limits (about 150 uA) gave 457 to 473 mV and still 5 turns, because the bursts come from the delay of the detector, not from the size of the drive.

The replica in the threshold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 1/200 replica of the pass, added to each threshold, stopped the path above about 2 mA. The response had 3 turns but the undershoot was 407 mV at 43 ns. Between 1 and 4 mA the main amplifier moves the gate by about 1.7 mV/ns (about 20 uA into 12 pF), which is just below what the 100 ns ramp needs, so the pass falls behind the load once the path stops.

Gain schedule by current steering, kept
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pull-down current is split between GATE and VIN by an NMOS pair whose gates differ by nVt ln(Ipass/Iref), so GATE gets Iref/(Iref + Ipass) of it and the path's own loop gain falls as the pass gm rises. With Iref near 0.24 mA the output dipped once (1 turn) and reached 432 mV. Iref of 1 mA gave 338 mV with 5 turns, and 0.5 mA with 2 pF sense capacitors 308 mV, also with 5 turns. The first pair sat on diodes stacked on a common node that also carried the replica current, so its common source rose above GATE at heavy load and the GATE-side device conducted backwards into the gate. The output fell to -1.4 V under the load sink. The diodes are now separate and longer than the pair, so the common source sits 0.3 to 0.5 V below GATE. Hold capacitors on the pair's gates gave 413 mV with 3 turns, without them 463 mV with 1 turn, and they were left out.

Sense capacitance against the rest margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each sense capacitor loads VOUT through a low-impedance node at rest. With 1 pF each the margin at ss_cold, 0.3 mA fell from 51.7 to 47.2 degrees in the copy of the loop deck, and to 44.5 degrees in ``signoff sim`` of the loop bench, below the 45-degree row. The cost was 1.8 degrees at 0.5 pF each and 1.0 degree at 0.4 pF. We took 0.4 pF, which reads 48.0 degrees in ``signoff sim`` of the loop bench (48.2 degrees in the sign-off run with the 1:1 heavy-load tail). ``make path-loop`` still reads a cost of up to 2.37 degrees (ff_hot_rchigh, 1 mA), over the plan's 1 degree at four points, which would need about 0.25 pF. We kept 0.4 pF, and the undershoot rose to about 530 mV at tt. A smaller dead zone, to keep the threshold in mV/ns with the smaller Cs, was tried with mirror ratios of 6:5 and 3:2 and with bias units of half the size. Channel-length modulation and the unequal units closed a dead zone each time, so the path conducted at rest. The output sat 2.6 to 40 mV off, and with the half units the margin fell to 42.6 degrees.

A level pair
~~~~~~~~~~~~

An NMOS pair compared VOUT with VOUT through 200 kOhm and 1 pF, and fed its currents into the two detectors, so that a slow droop would add drive where the derivative has none. It cost 31 uA of quiescent current (147 uA at tt), the margin at ss_cold, 0.3 mA fell to 34.8 degrees, and the undershoot was 477 mV.

Power-down leakage
~~~~~~~~~~~~~~~~~~

With lvt steering devices the supply current in power-down was 1.60 uA at ff_hot, against 0.055 uA with the path removed. The pair (from GATE, pulled to VIN) and the replica (83 nA) leaked, and the lvt detector mirror leaked through its floating diode node. The pair is now nfet_01v8, the replica sits behind a switch gated by the bias, and an inverter from NBIAS pulls the mirror's gate to VIN and the pair's gates to VSS when EN is low. The supply current is 0.137 uA there.

The first sign-off run of this path read the output 46 mV low at 0.1 mA at ff_hot_rchigh (1.4659 V), and the vout, regulation, startup and load_shift rows failed there. TU rests about 70 mV below VIN, and at 85 C the lvt pull-up leaked several microamperes into the gate, more than the amplifier's light-load drive can absorb. The pull-up and its diode are now pfet_01v8, and a copy of the output-level deck read 1.5123 V there (1.5110 V with the path removed).

A review of the path with the design before that change also found that the 1/20 pass replica feeding the pull-up (200 um by 0.25 um, about 0.3 pF on GATE) made moderate edges worse. The 1 us undershoot read 244.6 mV at tt and 257.4 mV at ff_hot, against 233.1 and 237.4 mV with the path removed, and 236.5 mV at tt with only that replica's gate moved to VIN. The pull-up barely conducts on the 100 ns edge, so the replica is now 1/200 (20 um).

What the path does not reach
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every form that met the 200 mV undershoot row did it by bursts, and every smooth form left 300 to 530 mV at tt. A derivative path delivers a charge proportional to the droop, and its gain is bounded by its own loop once the pass current is above 1 mA, while the main amplifier at light load moves the gate only slowly. The overshoot of the falling edge is set in its last 10 ns, when the pass must lose its last decade of current, and none of these pull-ups changed it by more than 17 mV. fast_undershoot, fast_overshoot, fast_settle (at ff_hot_rchigh) and fast_bursts stay in the pending list with their figures.

Ring at 10 mA
-------------

The ring-down rows hold the decay of a load step of a fifth of the load. With the step at 8 to 10 mA, ss_cold read 0.575 for the second dip and 0.456 for the second peak, against 0.3, and the loop gain at 10 mA dipped by 4.9 dB near 21 MHz before it crossed at 111 MHz with 57 degrees. The design before ldo_slew rang the same way, so the path did not cause it. The notes below come from loop and ringdown decks run at ss_cold, 10 mA, on the extracted core, with each change made in a copy of the netlist.

Two paths in opposite phase
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each path from VOUT to GATE was broken in turn in a copy of the loop bench, by feeding the divider or Cc from VOUT through a large inductor with a large capacitor to ground, so the operating point stays put and the loop gain holds one path. At 20 MHz the main path through the amplifier gives 11.9 dB at 157 degrees and the Cc path through the common gate 12.3 dB at -44 degrees. They are 159 degrees apart and within 0.4 dB of each other, so their sum is 3.3 dB. This is a pair of lightly damped zeros, and the closed loop rings next to them, at 17 to 18 MHz. The main path lags this far because its Cc zero (its transconductance over Cc) sat well above the first-stage pole near 11 MHz. At ss_cold the 1:2 heavy-load tail gave 25 uA of the 36 uA tail at 10 mA, a larger share than at tt or ff_hot.

The heavy-load tail is now mirrored 1:1, by a copy of its diode. The main path is 4 to 5 dB lower from 13 to 20 MHz, so the two paths meet near 13 MHz, 142 degrees apart. The decay is 0.170 up and 0.116 down at ss_cold, 10 mA, and the dip 2.6 dB. A 1.5:1 mirror left 0.36 and 0.26. The change acts at heavy load only, and it has a price there. The loop gain at 1 MHz, 10 mA falls from 41.1 to 37.7 dB at tt, and the rejection at 1 MHz from 36.2 to 34.7 dB at its worst corner (ff_hot, 1.8 V). The output's sigma at 10 mA over 30 samples rises from 4.1 to 5.6 mV (tt, 1.75 V, schematic), because the mismatch of the tracking sinks and the PMOS sources is referred to the input through the lower transconductance. The overshoot of the 100 ns edge rises from 294 to 306 mV at ff_hot, while the load shift at ff_hot_rchigh improves from -10.6 to -9.6 mV. The output noise at 10 mA, tt rises from 674 to 931 nV/rtHz at 1 kHz and from 69.5 to 95.2 uV rms from 10 Hz to 100 kHz (``make noise``). A copy of the noise deck on the core before this change read 674 nV/rtHz with and without ldo_slew, so the rise comes from the lower tail current at 10 mA, not from the path.

A larger Cc
~~~~~~~~~~~

A 4.05 pF Cc with the 1:2 tail lifted the Cc path above the main one and gave 0.297 and 0.215, but the margin at 10 mA fell from 57.3 to 48.8 degrees. With the 1:1 tail, 3.36 pF cost the 0.3 mA margin at ss_cold (43.2 degrees), because the crossover rises with Cc while the common-gate corner falls.

A lower common-gate corner
~~~~~~~~~~~~~~~~~~~~~~~~~~

A resistor in series with Cc (ideal, in a copy) adds to the common gate's input resistance and lowers its corner at every load. At 1.2 kOhm the dip was gone and the margin at 10 mA was 60 degrees, but the decay stayed at 0.40 and 0.33 and the 0.3 mA margin fell to 38.6 degrees. A 1 pF capacitor from X to ground gave 0.51 and 0.40 and 40.2 degrees at 0.3 mA. Capping the tracking current at 10 uA, which lowers the common-gate current and its corner at heavy load alone, cut the dip to 1.6 dB and left 0.44 and 0.33. The depth of the dip alone does not set the ring, so the rows judge the step itself.

A bypass on the common gate's bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

VCG has no capacitance of its own and sits behind about 70 kOhm, so it follows BAL and GATE through the overlap capacitance of the two common gates. A 2 pF capacitor from VCG to ground (ideal, in a copy) made the loop cross at 17 MHz with 20 degrees. That motion is part of the compensation, so the node must not be bypassed, and its extracted capacitance (43 fF) is worth 1 dB of the dip.

Output trim
-----------

FB's lag from the string and the tree
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first trim had only the string and a tree of minimum lvt switches between the tap and the pair. FB then lagged VOUT like a pole at 12.8 MHz at tt, 1 mA, against 75.9 MHz for the divider before the trim, both on the schematic. The string adds its poly capacitance at the tap's 18 kOhm (about 90 fF with one W 8.5, L 0.51 bar a step, and 320 fF with three W 5.73, L 2.3 bars), and the string alone gave 41 MHz. Each switch passes 0.9 V with at most 0.85 V of gate drive, so an lvt switch is about 20 kOhm um at ss_cold with its body on VSS, and five of them sit in series with the pair's gate. FB is now also fed from VOUT through Cfb in ldo_fbcap, and the steps are single short bars.

A flat Cfb
~~~~~~~~~~

With 200 fF alone from VOUT to FB, FB followed VOUT within 1 degree at 5 MHz, but the margin at ss_cold fell from 47.3 to 43.3 degrees at 1 mA and to 44.7 degrees at 0.3 mA. At those loads the loop crosses at 10 to 30 MHz, where the divider before the trim already lagged by 15 to 25 degrees, and a flat FB lifted the amplifier's path there against the Cc path. A resistor in series with Cfb gives that path a pole of its own. With 250 fF and 0.42 um switches, 20, 26 and 30 kOhm gave 46.1, 46.9 and 47.4 degrees at ss_cold, 1 mA, and more resistance lags FB further at ss_cold and ff_hot_rchigh, where the resistors are high (FB's pole fell to 57 MHz at ss_cold with 35 kOhm).

Switch width
~~~~~~~~~~~~

The switches set how much of FB comes through the tree and how much through Cfb. With 0.42 um switches and 30 kOhm the stability at code 0 read 44.8 degrees at ss_cold, 0.3 mA. With 1.5 um switches that load had 47.7 degrees, but the tap path, with the string's capacitance, took over at the fast corners and FB's pole fell to 47, 51 and 39 MHz at tt, ff_hot and ff_hot_rchigh, below the divider before the trim. The switches are 0.75 um. With 40 kOhm, on the schematic FB's pole was 72.6 to 86.5, 57.2 to 65.6, 78.7 to 88.9 and 54.4 to 58.5 MHz at tt, ss_cold, ff_hot and ff_hot_rchigh, and the margin at code 0 at least 46.1 degrees (ss_cold, 0.3 mA). The extracted core needs more Cfb (section FB's pole on the extracted core).

FB's pole on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 250 fF and 40 kOhm, the first sign-off run of the drawn trim read FB's pole at 39.7, 39.6, 41.9 and 32.5 MHz at tt, ss_cold, ff_hot and ff_hot_rchigh, below the divider before the trim (55.8, 48.5, 65.2 and 47.3 MHz). The drawn taps carry 161 fF of wiring, mostly their heads, and the tree's nodes 91 fF, so the tap lags more than on the schematic. Single runs of trim, loop and ringdown on the extracted core then gave, for Cfb and its resistor:

- 310 fF, 20 kOhm: 59.3 MHz at ff_hot, short of its 65.2 MHz.
- 340 fF, 25 kOhm: 63.6 MHz at ff_hot, short.
- 365 fF, 30 kOhm: ring_decay_up 0.301 at ss_cold, 10 mA, over its 0.3.
- 420 fF, 25 kOhm: 44.7 degrees at ss_cold, 0.3 mA, code 0, under the stability_trim row.
- 365 fF, 20 kOhm: 44.6 degrees at that load.

More Cfb moves FB's pole up, most at ff_hot where the tap path leads, and costs margin at ss_cold, where the loop at 0.3 mA leans on FB's lag. More resistance lags FB at ss_cold and lengthens the 10 mA ring there. The ldo_fbcap kept, 370 fF with 25 kOhm, meets every row in those runs, with 45.1 degrees at ss_cold, 0.3 mA, code 0 and 80.8 MHz at ss_cold, 71.5 MHz at ff_hot.

A step too short for Magic
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first steps were 0.5 um long, and Magic flagged every step and both string dummies under P+ poly.1a (xhrpoly under 0.35 um), so the core failed DRC. Magic's xhrpoly stops 80 nm short of the marker at each contact, and the kit's own Magic generator gives the same error for a 0.5 um bar and none from 0.51 um. The steps are now 0.51 um, and the layout script refuses a shorter step in a chain.

Trimmed output at ff_hot_rchigh
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The vout_trimmed row is missed on one sample of 30 at ff_hot_rchigh. The first trim (0.42 um switches, Cfb alone) read 1.5106 V there on the schematic, the present one 1.5110 V on the schematic (both sample 23) and 1.5134 V on the extracted core (sample 1, whose draw differs). In sample 1 the code is found 0.45 mV above 1.5 V, the load span at 27 C is 7.9 mV, so the light-load output sits 4 mV above the centre, it rises 3.2 mV at 85 C, and then 5.8 mV from 1.75 to 1.95 V at 0.1 mA, where FB's offset moves 3.5 mV. Held 20 us longer, the output moves by 2 uV, so the figure is settled. Without mismatch the light-load line step at ff_hot_rchigh is 0.9 mV and the rise from 27 to 85 C 2.2 mV. At 85 C, 0.1 mA the BAL-side cascodes leave B3 138 mV below GATE (54 mV at 27 C). Widening the cascodes' follower xmfs from 1/1 to 4/1 brought B3 to 83 mV below GATE and lowered the light-load output by 0.4 to 0.6 mV, but left its rise with temperature at 2.3 mV, so it was not kept. The line step under mismatch was not split further.

Loop phase on the wrong branch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_cold, 10 mA the loop's phase at 1 kHz sits near 180 degrees, from the right-half-plane pole of design review R1. Cfb moved it from -179.4 to +179.8 degrees, cph kept that branch over the whole sweep, and pm_deg read 416 degrees. The loop bench now moves a first point above zero down by 360 degrees, and the margin reads 56.3 degrees.

Benches and the model
---------------------

Copies of the regulator sharing a reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The psr bench compared three copies of the regulator, all with AC on their supplies, but fed them from one VREF node behind 10 kOhm and one EN node. The input pair couples VIN into VREF, so each copy saw the ripple of all three at its reference, and the macro read 39.0 dB at tt, 1.8 V instead of 40.9 dB on the extracted core. The model bench showed it first, because its own closed-loop copy read 1.9 dB more than the psr bench. Every copy now has its own reference and enable. The bench had been pessimistic, so no row was met through it. The records that use the psr bench (crossings, mismatch, capacitor sweep) were run again, and the sweep keeps the same capacitors.

Model fixtures with VIN behind 0.5 ohm
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In single model bench runs on the extracted core, the first model read 0.7 to 2.2 dB more rejection than the transistors (2.2 dB at ff_hot_rchigh, 1.95 V). Its fixtures for the gate admittance, the amplifier and the common gate took VIN as AC ground, but VIN sat behind the bench's 0.5 ohm, and the pass current of each fixture moved it. In the common-gate fixture that moved the gate by 5 % of its response to Cff, so the fitted Cff share was 5 % high and the numerator came out too small. Those fixtures now hold VIN on 1 F as well, and the model agrees within 0.17 to 0.51 dB at every corner.

Budgets missed
--------------

The budgets of the architecture plan are aims. These are the ones that the present design misses, from the sign-off run named in the README and from the operating points named in the design review. The specification's limits that they serve are met, except the project's load_shift bound.

.. list-table::
   :header-rows: 1

   * - Budget
     - Aim
     - Reached
   * - Cancellation by Cff at 1 MHz, 10 mA
     - 7 dB at every corner and supply
     - 1.9 dB at ss_cold and 5.4 dB at ff_hot, 1.8 V, up to 12.1 dB elsewhere. The count of PMOS source units cancels the rest, and the rejection is 36.3 dB or more.
   * - Undershoot, tt
     - 150 mV
     - 233 mV (271.9 mV at ff_hot_rchigh against the 300 mV limit)
   * - Output error
     - 4 sigma random 14 mV, systematic 5 mV, load and line 3 mV
     - sigma about 5.5 mV at the output over 30 samples, systematic +10 mV at ff_hot, 0.1 mA, load shift -10.5 mV at ff_hot_rchigh
   * - First-stage loads
     - W L of 100 um2 or more each
     - 40 um2 (10/4). A larger load at the same W/L moves the second stage's current ratio and the first-stage pole, and was not tried.
   * - Common-gate corner over the Cc zero
     - r of 13 or more at each load
     - not measured as a ratio; the stability row holds 48.7 degrees or more at every load and corner

