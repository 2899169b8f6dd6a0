Design review
=============

The plan was reviewed before any design work, against the specification, by reading and hand arithmetic. A second review of the plan added three cases (S1 to S3), and a review of the first cut added four (R14 to R17). Two cases found while the model was built (M1 and M2) follow, then the findings of the review of the large-signal revision (T1, T2, T4, T5), of a review of the built path by a reviewer who read only the specification, the plan and the netlists (F1 to F3), and of the review of that path's waveforms and its supply immunity (U1 to U6, V1 to V7), which led to the present path, and of a review of the present path by a reviewer who read only the specification, the plan and its netlists and ran copies of the benches (P1 to P4). Cases Q1 to Q5 were found while the trim was built, by single bench runs on the schematic. The table keeps each finding, its severity, what we changed, and the run that covers it. Unless a run is named otherwise, the figures come from the sign-off run ``signoff run -j 5 signoff/ldo.toml`` of the commit that last changed this table, with ldo_core extracted from its layout and every other block on the schematic. That run's table and each bench's printout are in ``build/signoff/ldo/spec/``. The corners are tt, ss_cold, ff_hot and ff_hot_rchigh, the crossing that the sign-off keeps.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - FB on INN and VREF on INP make the loop positive, and the Cc path alone can make a loop bench show a plausible margin.
     - blocker
     - OUT rises with INP; ldo_core ties FB to INP and VREF to INN.
     - ``loop`` prints the loop phase at 1 kHz. It is -0.1 to -13.7 degrees at most loads and corners, so the main feedback is negative. At 1 and 3 mA at ss_cold, 3 mA at tt and 10 mA at ff_hot it reads -172 to -179 degrees. The three sink units in excess of the PMOS sources close a local loop (GATE, replica, sinks, common gate, GATE) whose gain is above one once GATE is broken, so the open loop has a real pole in the right half-plane. The closed loop puts that pole in the left half-plane, and the regulation, wake-up, start-up and undershoot rows and the ring-down record show no latch or growth. The regulation rows are met.
   * - R2
     - With A1 near 30 the first-stage pole falls at or below a 10 MHz crossover.
     - serious
     - A1 was cut further than planned, to about 1 at light load (RCM about 11 kOhm), which is what the 0.1 mA margin allows (S1). A load-tracking tail raises it at 10 mA.
     - pm and stability rows at every corner, worst 48.7 degrees (ff_hot_rchigh, 0.1 mA).
   * - R3
     - The common gate draws its current from GATE, so the second stage needs a standing imbalance in every sample.
     - serious
     - A copy of the common gate (xmcgb) holds a matched sink on BAL, the diode side of the second-stage mirror, at the Vds of the X sink. It carries the same fixed 5 uA and the same sixteen load-tracking units, and thirteen matched PMOS units return into GATE and BAL alike.
     - ``dc --samples 0``: offset at the amplifier input +3.1 mV at tt, +0.8 mV at ss_cold, +6.0 mV at ff_hot. vout row met over 30 samples (1.484 to 1.520 V). With the BAL sinks removed from a copy of ldo_comp, the output reads 1.61 to 1.94 V in ``tran`` on the schematic at the three corners, so the regulation rows catch a missing balance.
   * - R4
     - A 2 mm by 0.5 um pass has too little Vsd over Vdsat at ss_cold for gm ro of 10.
     - serious
     - Pass 4 mm by 0.25 um.
     - ``psr`` prints pass_vsd_v and pass_vdsat_v at 10 mA: the margin at 1.8 V is 0.150 V (tt), 0.168 V (ss_cold) and 0.134 V (ff_hot).
   * - R5
     - At ff_hot, 0.1 mA the pass needs little Vsg, and the second-stage pull-up may leave saturation.
     - minor
     - Pass Vsg is 0.56 V there. The second-stage unit was widened from W/L 1 to 2.5, because at W/L 1 the pull-up sat in triode.
     - Operating point at ff_hot, 0.1 mA, from a copy of the tran deck on the schematic: the gate-side PMOS has 0.57 V of Vsd against 0.27 V of Vdsat. The output still reads +10 mV there, which gives the load_shift miss in the pending list (see the design failures, section Load shift).
   * - R6
     - A start-up leg that turns off only once the bias runs stays on in power-down.
     - serious
     - EN low holds the start-up node low and the multiplier off.
     - ipd row at ff_hot, EN low: 0.054 uA.
   * - R7
     - FB is out of reach, and a break at FB leaves the Cc loop closed.
     - serious
     - The loop bench wires the leaves as ldo_reg does and breaks GATE with a two-sided probe.
     - pm and stability rows, with an ideal current-sink load at 0.1, 0.3, 1, 3 and 10 mA at every corner.
   * - R8
     - Wake-up overshoot makes a first-crossing measure report the rise time; an ideal sink drives a disabled output below ground.
     - serious
     - t_wake is the last exit from a 2% band about the final value, with a 1.5 kOhm load.
     - ``wakeup``: 1.13 to 2.45 us.
   * - R9
     - Pass gate capacitance larger than planned.
     - minor
     - Pass fixed at 4 mm by 0.25 um.
     - Cgg of the pass was 5.4 pF at 10 mA, tt, on the first cut (``psr --corner tt`` at 1.8 V with the operating point's cgg printed). The loadstep and wakeup rows are met.
   * - R10
     - The bias current cannot be probed, and 1 uA passes whether or not VOUT came up.
     - minor
     - The row is VOUT after a 100 us ramp with EN high; NBIAS is printed for the record.
     - startup row: 1.500 to 1.508 V.
   * - R11
     - Long pfet_01v8 loads at ss_cold push the lvt pair into triode.
     - blocker
     - pfet_01v8_lvt loads and second stage.
     - Operating point at ss_cold, 10 mA, from a copy of the tran deck on the schematic: the pair has 0.46 V of Vds against 0.10 V of Vdsat. The tran bench printed this once (pair_vds_v), but its probes of nets inside ldo_core void the run on the extracted core (a signoff finding, listed in the pending file), so the record stands on the schematic only.
   * - R12
     - Where the loop holds the gate, a capacitor to VIN loads the amplifier more than it helps.
     - serious
     - Kept at 2.5 pF. It costs little rejection at 1 MHz and slows the gate, and the undershoot at ff_hot_rchigh sets its upper bound.
     - ``make sweep`` (doc/records/psrcap_sweep.rst): ldo_psrcap from 0 to 20 pF at tt with the extracted core. The finding holds: rejection at 1 MHz falls from 39.6 dB without it to 35.1 dB at 20 pF, and the psr_gain_2m stretch row reads -1.03 dB at tt. The sweep keeps 2.5 pF and Cff at 1.1 pF with 3 degrees over the stability row for mismatch; with the row alone it would keep Cff at 1.6 pF, 45.7 degrees at the worst corner.
   * - R13
     - A fixed 10 uA common gate puts the crossover at 0.1 mA on the pass, Cc and common-gate resonance.
     - serious
     - The common gate runs a fixed 5 uA plus sixteen units of a 1/500 replica of the pass, up to 320 uA at 10 mA (R14).
     - pm and stability rows at every load; iq row 78.8 uA at tt.
   * - S1
     - With the planned gains the compensator cannot give 45 degrees at 0.1 mA.
     - serious
     - The case held: the first cut gave 15 degrees at 0.1 mA, tt. The main path is now cut at light load (a 5 uA tail and A1 near 1), and the common gate, which tracks the load, stays ahead of it (R14).
     - pm row, worst 48.7 degrees; psr_1m row, worst 34.9 dB.
   * - S2
     - No bench checks that power-down pulls the output low.
     - serious
     - The case held. The pd bench drops EN from regulation with no load and prints the discharge time and the final output. Two project rows judge them at every corner.
     - pulldown_time 0.34 to 0.43 us (bound 2 us) and pulldown_level below 0.012 mV. The planted fault that leaves the pull-down out is caught by the pulldown_time row.
   * - S3
     - The load-tracking current is not balanced and shifts the output at 10 mA.
     - serious
     - The case held. The replica current is mirrored into the BAL sinks as well as into the common-gate sinks, and into matched PMOS units on both sides.
     - ``tran`` on the schematic with the BAL sinks removed from a copy: the output reads 1.63 to 1.79 V at tt, 1.57 to 1.74 V at ss_cold and 1.61 to 1.94 V at ff_hot, so the regulation rows catch it.
   * - R14
     - With an ideal current-sink load the margin at 1 mA is 16 to 22 degrees. The crossover follows the pass gm over the gate capacitance, about nine times wider from 0.1 to 3 mA, while the Cc zero and the common-gate corner stay fixed.
     - blocker
     - The common-gate current tracks the pass current through a 1/500 replica, mirrored 1:16 into the X and BAL sinks, and thirteen matched PMOS units return most of it into GATE and BAL. Cc is 3 pF. The loop bench loads the regulator with an ideal current sink.
     - stability row at 0.1, 0.3, 1, 3 and 10 mA at every corner: worst 47.3 degrees (ss_cold, 0.3 mA), 54.4 to 59.1 degrees at tt. ``make mismatch`` (doc/records/mismatch.rst): 47.3 to 53.5 degrees at 0.1 mA over 30 samples at tt, and at least 52.3 degrees at the other loads. ``make crossings``: at least 48.5 degrees at seven crossings. ``make ringdown`` (doc/records/ringdown.rst): a 0.9 to 1.1 mA step with 20 ns edges at tt, ss_cold and ff_hot moves the output by 27 to 37 mV and rings at 3.8 to 4.9 MHz, with each swing about a hundredth of the one before, and settles within 1 mV in 118 to 190 ns (the step down included).
   * - R15
     - Cff lowers the common-gate corner near the light-load crossover, and restoring it with fixed common-gate current would break the iq row.
     - serious
     - The main path is cut at light load (a fixed 5 uA tail, A1 near 1), and two tracking tails restore it at 10 mA. Cff is 1.1 pF, set on the extracted core, where 1.7 pF left 45.1 degrees at ss_cold, 0.1 mA.
     - pm row at 0.1 mA, worst 48.7 degrees; iq row 78.8 uA at tt; vout row met over 30 samples.
   * - R16
     - The rejection at 1 MHz is what the loop makes of the supply path, and the loop gain is budgeted on a resistor load.
     - serious
     - The loop gain at 1 MHz, 10 mA is budgeted on the sink-loaded bench. Cff and the source ratio in ldo_comp both cancel part of the pass gds at the gate.
     - ``loop`` at 10 mA: loop_1meg_db 41.1 dB at tt, 38.2 to 42.8 dB over the corners. psr_1m row: worst 36.3 dB (ff_hot, 1.8 V), 38.2 dB at ss_cold and 40.9 dB at tt, 1.8 V. ``psr`` prints the rejection with Cff taken off VIN: Cff adds 1.9 to 12.1 dB at 1 MHz. ``make crossings`` (doc/records/crossings.rst): psr_1m at least 36.3 dB at seven crossings. ``make mismatch`` (doc/records/mismatch.rst): 38.1 to 43.8 dB over 30 samples at tt, 1.8 V.
   * - R17
     - The gate capacitance to nodes other than VIN is larger than planned, so the null of the gds sits mostly on it, and Cff set at one corner misses it at another.
     - serious
     - Cff is chosen at the worst corner with the extracted core in place. The rejection also rests on the count of the PMOS source units, which the layout keeps exact by drawing them and their diode as identical 4 um units.
     - psr rows at every corner on the extracted core (above). ``make sweep`` (doc/records/psrcap_sweep.rst) records Cff from 0 to 1.5 times its value. The model takes Cpg from the simulated open-loop gate-to-VIN ratio at each corner, so the wire, the pass overlap and the extracted GATE net are in it (0.93 to 1.30 pF, 0.09 to 0.13 of CG at 10 mA). model_psr row: 0.17 to 0.51 dB at every corner and supply. ``make model-record`` (doc/records/model.rst): within 0.7 dB at 1 MHz at 0.1, 1 and 10 mA, tt.
   * - M1
     - The psr bench fed its three copies of the regulator from one VREF node behind 10 kOhm. The pair couples VIN into that node, so the macro's figure carried the other copies' ripple.
     - minor
     - Each copy has its own reference and enable. The figure rose by 1.9 dB at tt, 1.8 V, so the bench had been pessimistic. The records that use the bench were run again.
     - psr_1m row (above); the model bench's own closed-loop copy agrees with the psr bench to the printed digit (40.889 dB at tt, 1.8 V).
   * - M2
     - At 10 mA the loop gain falls to 1.2 to 6.3 dB near 14 to 21 MHz and rises again before it crosses at 100 to 126 MHz, where the pm row reads it. The dip is a notch, a pair of lightly damped zeros. Near 20 MHz the main path through the amplifier and the Cc path through the common gate reach GATE 159 degrees apart and within 0.4 dB of each other (ss_cold). The closed loop rings next to the zeros whatever the margin at the crossover, and a step from 8 to 10 mA rang at 17 to 18 MHz and decayed by 0.575 a period at ss_cold.
     - serious
     - This row first judged the dip harmless from the margin at the crossover and the phase at the dip, which was wrong. The heavy-load tail in ldo_erramp is now mirrored 1:1 instead of 1:2. The main path is 4 to 5 dB lower from 13 to 20 MHz, so the two paths meet near 13 MHz, 142 degrees apart (design failures, section Ring at 10 mA). The loop bench prints the depth of the dip (dip_db), and the ring-down steps stay inside the load range.
     - ring_decay_up and ring_decay_down at every corner, 0.1, 1 and 10 mA: worst 0.170 and 0.116 (ss_cold, 10 mA, against 0.575 and 0.456 before), 0.084 or less elsewhere. ``loop`` at 10 mA: dip_db 2.64 dB at ss_cold, 1.97 dB at tt, 1.65 dB at ff_hot and 0.38 dB at ff_hot_rchigh (4.93, 3.39, 2.44 and 0.95 dB before), 0 at every lighter load, and pm_deg 54.0 to 61.3 degrees. The cost is in the design failures: psr_1m worst 34.7 dB (ff_hot, 1.8 V), and the vout row's least sample 1.4801 V.
   * - T1
     - Every corner, 0.1 to 10 mA in 100 ns. With no answer from the pass the 20 pF falls by t^2/2C, 150 mV at 7.8 ns, and by then Cc has moved the gate about 51 mV. The committed design fell to 0.83 V (626 mV at tt).
     - serious
     - ldo_slew adds a large-signal path into the gate. Its first form met the row in bursts and let the supply in (U1, U2), and the present form (U1 to U4) is smooth but weaker. The fastload bench steps the load with 100 ns edges and prints the drop at 5 and 10 ns and the gate's move at 8 ns.
     - fast_undershoot row missed: 458 to 577 mV over the four corners (523 mV at tt), in the pending list with the seven forms tried (design failures, section Large-signal path immune to the supply).
   * - T2
     - tt, 0.1 mA. A linear path big enough for the fast edge adds twice the Cc admittance at the 4.3 to 5.1 MHz crossover.
     - serious
     - Each side of ldo_slew holds its mirror copy (5 uA) against a 10 uA threshold, so its output device is off at rest. What remains at rest is the load of the sense capacitors on VOUT, so they are 0.4 pF each (V1).
     - stability and pm rows with the path in place: 48.2 degrees worst (ss_cold, 0.3 mA). ``make mismatch``: 49.26 to 55.41 degrees at 0.1 mA, tt over 30 samples. ``make path-loop`` compares the loop with and without the path (V1).
   * - T4
     - ff_hot and ff_hot_rchigh, 1.95 V. Untrimmed, the systematic part and the load shift leave too little for the random part.
     - serious
     - Sigma is budgeted at 4 mV. The contribution table is recorded (``make contributions``), and the resizing it calls for is not done yet.
     - vout_spread_light and vout_spread_full rows; load_shift row; both listed in the pending file where missed.
   * - T5
     - ff_hot, 1.95 V, 0.1 mA. Thirty samples give sigma within 0.78 to 1.21 of the truth, so a 3-sigma bound of 1.525 V passes by luck in about 12% of seed sets.
     - minor
     - The project's 3-sigma rows use 1.478 to 1.522 V, and ``make yield`` records 300 samples at tt, ss_cold and ff_hot, 1.75 and 1.95 V.
     - vout_spread rows; ``make yield`` ran once on the design before ldo_slew (1800 runs, mean plus 3 sigma 1.5277 V at ff_hot, 1.95 V, 0.1 mA); its record is not committed, because it must be run again on the final design.
   * - F1
     - 10 to 0.1 mA in 100 ns, every corner. The rising side of ldo_slew starts only about 90 ns into the edge, because TUP must swing from 1.68 to about 1.08 V before the pull-up conducts. It peaks at 33 uA at tt, and takes 22 mV off the overshoot.
     - blocker
     - The rising detector is now an NMOS diode on VSS against a 10 uA threshold, and its pull-up is fed by a 1/200 replica of the pass (U3). It still acts only in the last 10 ns of the edge, where the overshoot is set, and no pull-up tried moved the overshoot by more than 17 mV.
     - fast_overshoot row, missed (235 to 391 mV) and in the pending list.
   * - F2
     - tt, 0.1 mA, a 100 mV step on VIN with a 1 ns edge. SDN is a diode to VIN held to VOUT by 1 pF, so a fast VIN rise fires the falling side, and the output overshoots by 124 mV against 28 mV with the path disabled (39 against 28 mV with a 10 ns edge).
     - serious
     - Both detectors are referred to VSS (U1), and the linestep bench now covers line steps.
     - line_step row: 53.9 mV worst (ff_hot, 10 mA), 26 mV or less at 0.1 mA.
   * - F3
     - tt, 0.1 to 10 mA in 100 ns. After 60 mV of drop the pull-down carries 0.1 uA against the 150 uA budget, and before 150 mV of drop it has put 0.48 pC on the gate against 0.9 pC.
     - serious
     - Not met. The sense capacitors are now 0.4 pF (V1), so the path puts less charge on the gate than the first form.
     - fast_undershoot row, missed and in the pending list.
   * - U1
     - Every corner, a supply edge. The falling detector was a PMOS diode on VIN held to VOUT by 1 pF, so a rising supply fired it. At tt, 1.85 V a 100 mV, 1 ns step moved the output 126 mV at 0.1 mA (26 mV with the path removed), and a 100 mV sine at 100 MHz moved its mean by +296 mV at 0.1 mA and +264 mV at 1 mA (within 0.3 mV removed).
     - blocker
     - The falling detector is a common gate on SDN whose gate is biased from diodes on VSS, and the rising one an NMOS diode on SUP. The mirrors on VIN that follow are driven by currents.
     - line_step row: 53.9 mV worst over every corner and load (ff_hot, 10 mA). supply_immunity row: -0.97 mV worst at every corner, load and frequency.
   * - U2
     - tt, 0.1 to 10 mA in 100 ns. The first path's own loop crossed far above its mirror's poles once the pass current was high, so it fired in bursts: 9 turning points in the edge.
     - serious
     - The pull-down is split between GATE and VIN by an NMOS pair steered from a 1/200 replica of the pass, so GATE gets Iref/(Iref + Ipass) of it with Iref near 0.24 mA. The path's own loop gain falls as the pass gm rises.
     - fast_bursts row: 3 at tt, ss_cold and ff_hot_rchigh, where the output dips, recovers a few mV and dips again as the main amplifier lags the ramp, and 1 at ff_hot. The design with the path removed also reads 3. Missed, in the pending list.
   * - U3
     - tt and ff_hot, 10 to 0.1 mA in 100 ns. The first pull-up drove the gate past its final value, and the output fell 137 mV below its final level 150 ns after the overshoot.
     - serious
     - The pull-up is fed by a 1/200 replica of the pass, so its drive falls with the pass current. The falling detector now acts on that fall (TD rises while the output drops).
     - fast_undershoot reads both edges: the falling edge reads 70 to 135 mV against its final level.
   * - U4
     - ff_hot, 1.95 V, power-down. The first path raised the supply current from 0.055 to 1.02 uA.
     - minor
     - An inverter from NBIAS pulls the detector mirror's gate to VIN and the steering gates to VSS when EN is low, and the replica sits behind a switch gated by the bias.
     - ipd row: 0.136 uA at ff_hot (0.055 uA with the path removed, so the path adds 0.08 uA).
   * - U5
     - ss_cold, 10 mA. The loop gain dips near 21 MHz and a 20% load step rang with a decay of 0.55 a period.
     - serious
     - As M2.
     - ring_decay_up and ring_decay_down rows: 0.181 and 0.132 worst (ss_cold, 10 mA).
   * - U6
     - ff_hot_rchigh, fast_settle. The row was met at 0.998 us against 1 us.
     - minor
     - No change of its own.
     - fast_settle row: 0.979 us worst (ff_hot_rchigh, falling edge), 0.7 to 0.8 us at the other corners.
   * - V1
     - 0.1 mA, every corner, path at rest. A rest load of the path costs margin: the first path read 46.2 degrees worst against 48.7 degrees without it.
     - serious
     - The detectors' output devices are off at rest, so the load left is the sense capacitors on VOUT through their low-impedance nodes. With 1 pF each the margin at ss_cold, 0.3 mA fell by 4.5 degrees in a copy of the loop deck, and the stability row failed (44.5 degrees). They are 0.4 pF each.
     - stability row: 48.2 degrees worst (ss_cold, 0.3 mA). ``make path-loop`` (doc/records/path_loop.rst) reads a cost of up to 2.37 degrees (ff_hot_rchigh, 1 mA) and over 1 degree at four points, and a gain of up to 3.0 degrees elsewhere. The budget miss is in the pending list.
   * - V2
     - ff_hot, 0.1 to 10 mA in 100 ns. The gate charge needs Cc and the path together, and TRK is too slow to schedule the gain.
     - serious
     - The gain schedule comes from an unfiltered replica of the pass. The charge budget is not met: with 0.4 pF sense capacitors the path fires about 8 ns into the edge.
     - fast_undershoot row, missed (pending list); fastload's gate_8ns_mv.
   * - V3
     - tt and ff_hot, 10 to 0.1 mA in 100 ns. A differentiator stops when the slope ends, so the charge already on the gate carries it past the last decade.
     - serious
     - The pull-up's drive is bounded by the pass's own current through the replica that feeds it.
     - fast_undershoot and fast_overshoot over both excursions of each edge (U3).
   * - V4
     - 1 mA, every corner. The rectification was found at 1 mA, while the new rows were planned at 0.1 and 10 mA.
     - serious
     - line_step and supply_immunity run at 0.1, 1 and 10 mA.
     - line_step and supply_immunity rows (U1).
   * - V5
     - ss_cold and ff_hot. A 100 mV excursion about the corner's own supply leaves the supply range, and the ring-down steps left the load range.
     - serious
     - Both supply rows run at 1.85 V with each corner's process and temperature. The ring-down steps are 0.1 to 0.12, 0.9 to 1.1 and 8 to 10 mA.
     - line_step, supply_immunity, ring_decay rows.
   * - V6
     - 10 mA. The line-step budget of 50 mV was below the design without the path (49 to 52 mV).
     - minor
     - Budget 55 mV, row 60 mV.
     - line_step row: 53.9 mV worst (ff_hot, 10 mA). A copy of the design with the path removed read 51.3 mV at tt, 10 mA on the same bench.
   * - V7
     - ff_hot_rchigh. Reading each excursion against the final level alone would take the load shift off the undershoot.
     - minor
     - fastload reads each extreme against the larger of its distance from the level before the edge and from the final level.
     - fast_undershoot and fast_overshoot rows.
   * - P1
     - ff_hot and ff_hot_rchigh, 0.1 mA, path at rest. TU rested 85 mV below VIN and the lvt pull-up carried 1.6 to 2.2 uA into GATE, so the light-load output read 1.4556 to 1.4913 V over 30 samples at ff_hot (vout row missed) and the low-frequency loop gain fell by about 20 dB. Found by a review of the path that read only the specification, the plan and the netlists, and ran copies of the benches with the path in place and removed.
     - blocker
     - The pull-up and its diode are pfet_01v8.
     - vout row: 1.4812 to 1.5214 V. regulation row: 1.5124 V worst (ff_hot_rchigh). fast_settle: 0.979 us.
   * - P2
     - Every corner, 0.1 to 10 mA in 100 ns, same review. The pull-down needs Cs dV/dt above 5 uA (12.5 mV/ns on 0.4 pF), carries 0.05 uA or less at 60 mV of drop, peaks at 71 to 90 uA when the output is already about 260 mV down, and sends more of its charge to VIN than to GATE once the pass passes about 0.25 mA. The undershoot is 460 to 620 mV, against 500 to 700 mV with the path removed.
     - blocker
     - None within the plan's rules and the rest-margin budget (design failures, section Large-signal path immune to the supply).
     - fast_undershoot, fast_overshoot and fast_bursts rows, missed and in the pending list.
   * - P3
     - 0.1 to 10 mA in 1 us, and 0.1 to 1 and 1 to 10 mA in 100 ns, same review. The 1/20 replica feeding the pull-up (200 um) added about 0.3 pF to GATE, and the 1 us undershoot read 257.4 mV at ff_hot against 237.4 mV with the path removed.
     - serious
     - The replica is 1/200 (20 um). The pull-up barely conducts on the 100 ns edge with either size.
     - undershoot row: 239.3 mV worst (tt), against 246.4 mV with the 1/20 replica in the sign-off run before it.
   * - P4
     - Loop bench at the stability loads, same review. The path took 3.3 degrees at ff_hot, 1 mA, mostly through the leaking pull-up of P1.
     - minor
     - As P1 and V1.
     - ``make path-loop``: up to 2.37 degrees (ff_hot_rchigh, 1 mA), in the pending list; stability row met at 48.2 degrees.
   * - Q1
     - Every corner, trim in place. The plan's FB pole (about 88 MHz from 18 kOhm and 0.1 pF) left out the string's poly capacitance at the tap and five lvt switches in series at 0.9 V, about 20 kOhm um each at ss_cold. With the string and tree alone FB's pole was 12.8 MHz at tt, 1 mA.
     - blocker for the trim
     - Cfb (370 fF) with 25 kOhm in series from VOUT to FB (ldo_fbcap), switches of 0.75 um, one short bar a step (design failures, section Output trim). The margin that FB's lead costs leaves 45.1 degrees at ss_cold, 0.3 mA, code 0 in single runs on the extracted core.
     - trim bench at codes 0, 16 and 31: fb_pole rows. stability and stability_trim rows (codes 0 and 31).
   * - Q2
     - Every corner. The divider before the trim, read the same way (FB's lag at 5 MHz, 1 mA, on its extracted core, commit 5ef992e), gives a pole of 55.8, 48.5, 65.2 and 47.3 MHz at tt, ss_cold, ff_hot and ff_hot_rchigh, not 88 MHz.
     - minor
     - One fb_pole row for each corner, each held to that corner's figure.
     - fb_pole_tt, fb_pole_ss_cold, fb_pole_ff_hot and fb_pole_ff_hot_rchigh rows.
   * - Q3
     - Code 16. A string of 32 steps with 15 below code 16's tap cannot hold the 3/5 ratio, which needs 0.6 of the string below that tap, and the nearest tap misses it by 0.2 to 0.8 of a step (0.4 to 1.6 mV).
     - serious
     - 40 steps, code k tapping 40 - k steps above the lower units, so 24 of 40 sit below code 16. The nine steps under code 31 carry no tap.
     - trim bench: vout_code16_v against the untrimmed rows; the model's ratio at code 16 is exactly 2/3 (tests of the model).
   * - Q4
     - ff_hot and ff_hot_rchigh, code 0, and tt and ss_cold, code 31. With 2 mV steps the range is -31.5 to +30.6 mV, and the systematic offset (+3.7 mV at ff_hot_rchigh, -1.9 mV at ss_cold) leaves code 0 near 1.4722 V and code 31 near 1.5267 V.
     - serious
     - Steps of about 2.2 mV (one W 8.5, L 0.51 bar).
     - trim_range_low and trim_range_high rows, trim_step row (1 to 3 mV).
   * - Q5
     - Supply rejection. The on switches' gates sit at VIN, so their channel capacitance couples VIN into FB. On the schematic it moved the rejection at 1 MHz, 10 mA by +17.9 dB at tt and -2.7 dB at ss_cold, 1.8 V (58.6 against 40.7 dB, and 43.4 against 46.1 dB), and with the inverters on a quiet supply in a copy tt read 42.7 dB. The model has no such path, and its error grew from 0.07 to 2.3 dB at tt, and to 3.9 dB at tt, 1.8 V (59.6 against 55.7 dB) once Cfb was 370 fF, on the schematic. On the extracted core, which the row judges, the error is 1.10 dB at worst.
     - minor
     - None. The worst corner gained (ff_hot, 1.8 V: 39.7 against 35.2 dB), and the model row still holds.
     - psr_1m and model_psr rows.
   * - E1
     - Capacitance added on VOUT. Stability is shown with the macro's 20 pF alone; tens of pF more fall below 45 degrees in a loop run not repeated here.
     - minor
     - Datasheet and README: none may be added.
     - Documents only; no bench.
