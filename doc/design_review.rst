Design review
=============

The plan was reviewed before any design work, against the specification, by reading and hand arithmetic. A second review of the plan added three cases (S1 to S3). The table keeps each finding, its severity, what we changed, and the run that covers it. Unless a run is named otherwise, it is ``signoff sim signoff/ldo.toml BENCH`` on the schematic, on 2026-12-24, with the blocks as committed.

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
     - ``loop`` prints the loop phase at 1 kHz: -0.2 to -2.5 degrees at every corner and both loads, so the feedback is negative. The regulation rows are met.
   * - R2
     - With A1 near 30 the first-stage pole falls at or below a 10 MHz crossover.
     - serious
     - A1 was cut further than planned, to 1.1 to 1.4 (RCM about 6.5 kOhm), which is what the 0.1 mA margin allows (S1).
     - pm row at every corner, worst 47.2 degrees (ss_cold, 0.1 mA).
   * - R3
     - The common gate draws its current from GATE, so the second stage needs a standing imbalance in every sample.
     - serious
     - A matched sink at BAL, the diode side of the second-stage mirror, carries the same fixed current (40 uA, L 4 um) and the same load-tracking part.
     - ``dc --samples 0``: offset at the amplifier input -1.8 mV at tt, -2.8 mV at ss_cold, +3.4 mV at ff_hot. vout row met over 30 samples (1.482 to 1.514 V).
   * - R4
     - A 2 mm by 0.5 um pass has too little Vsd over Vdsat at ss_cold for gm ro of 10.
     - serious
     - Pass 4 mm by 0.25 um.
     - ``psr`` prints pass_vsd_v and pass_vdsat_v at 10 mA: the margin at 1.8 V is 0.156 V (tt), 0.174 V (ss_cold) and 0.141 V (ff_hot).
   * - R5
     - At ff_hot, 0.1 mA the pass needs little Vsg, and the second-stage pull-up may leave saturation.
     - minor
     - Pass Vsg is 0.56 V there. The second-stage unit was widened from W/L 1 to 2.5, because at W/L 1 the pull-up sat in triode.
     - ``loop`` operating point at ff_hot, 0.1 mA: 85 mV over Vdsat on the gate-side PMOS, and +5.1 mV at the output. That light-load offset gives the load_shift miss in the pending list.
   * - R6
     - A start-up leg that turns off only once the bias runs stays on in power-down.
     - serious
     - EN low holds the start-up node low and the multiplier off.
     - ipd row at ff_hot, EN low: 0.023 uA.
   * - R7
     - FB is out of reach, and a break at FB leaves the Cc loop closed.
     - serious
     - The loop bench wires the leaves as ldo_reg does and breaks GATE with a two-sided probe.
     - pm row at 0.1 and 10 mA at every corner.
   * - R8
     - Wake-up overshoot makes a first-crossing measure report the rise time; an ideal sink drives a disabled output below ground.
     - serious
     - t_wake is the last exit from a 2% band about the final value, with a 1.5 kOhm load.
     - ``wakeup``: 0.35 to 0.55 us, with 0 to 0.5 mV of overshoot.
   * - R9
     - Pass gate capacitance larger than planned.
     - minor
     - Pass fixed at 4 mm by 0.25 um.
     - Cgg of the pass is 5.4 pF at 10 mA, tt (``psr --corner tt`` at 1.8 V with the operating point's cgg printed); loadstep and wakeup rows met.
   * - R10
     - The bias current cannot be probed, and 1 uA passes whether or not VOUT came up.
     - minor
     - The row is VOUT after a 100 us ramp with EN high; NBIAS is printed for the record.
     - startup row: 1.494 to 1.500 V.
   * - R11
     - Long pfet_01v8 loads at ss_cold push the lvt pair into triode.
     - blocker
     - pfet_01v8_lvt loads and second stage.
     - ``tran`` printed pair_vds_v at 10 mA on the schematic: 0.44 V at ss_cold, 1.75 V. The record was dropped from the bench once ldo_core was drawn.
   * - R12
     - Where the loop holds the gate, a capacitor to VIN loads the amplifier more than it helps.
     - serious
     - Kept at 2 pF, which lifts the 0.1 mA margin from 47.0 to 49.1 degrees at tt.
     - ``psr --corner tt`` at 10 mA with ldo_psrcap at 0.2, 2, 4 and 10 pF: 28.7, 28.3, 28.0 and 27.0 dB at 1 MHz, 23.3, 22.9, 22.5 and 21.4 dB at 2 MHz, against 28.7 and 23.3 dB without it. The finding holds.
   * - R13
     - A fixed 10 uA common gate puts the crossover at 0.1 mA on the pass, Cc and common-gate resonance.
     - serious
     - The common gate runs 40 uA; a 1/8000 replica adds 2.3 to 3.4 uA at 10 mA.
     - pm row at both loads; iq row 176 uA at tt.
   * - S1
     - With the planned gains the compensator cannot give 45 degrees at 0.1 mA.
     - serious
     - The case held: the first cut gave 15 degrees at 0.1 mA, tt. The common gate now runs 40 uA in weak inversion (1.0 to 1.2 mS), the second stage runs in strong inversion (low gm2), and A1 is 1.1 to 1.4. A load-tracking tail raises A1 at 10 mA only.
     - pm row, worst 47.2 degrees; psr_1m row, worst 25.9 dB.
   * - S2
     - No bench checks that power-down pulls the output low.
     - serious
     - The case held. The pd bench drops EN from regulation with no load and prints the discharge time and the final output. Two project rows judge them at every corner.
     - pulldown_time 0.38 to 0.43 us (bound 2 us) and pulldown_level below 0.02 mV. The planted fault that leaves the pull-down out gives 4.6 to 7.1 us and is caught.
   * - S3
     - The load-tracking current is not balanced and shifts the output at 10 mA.
     - serious
     - The case held. The replica current is mirrored into the BAL sink as well as into the common-gate sink.
     - ``tran`` with the BAL copy of the replica sink removed: the output at 10 mA moves by +9.5 mV (tt), +6.4 mV (ss_cold) and +11.6 mV (ff_hot). No row catches this, because it offsets the finite-gain droop that the load_shift row bounds.
