Design failures
===============

Each note says what failed, why, and what we changed. Figures are from single bench runs at the corner named, on the schematic, while designing.

Phase margin of 15 degrees at 0.1 mA
------------------------------------

The first cut (A1 near 2, a 10 uA common gate fed by a 30 uA second stage, a 10 pF Cc) crossed at 9 MHz with 15 degrees at 0.1 mA, tt. Above gm_cg/Cc the compensator path is a flat gm_cg instead of a differentiator, so the loop falls at 40 dB a decade through crossover. The common gate must be several times faster than the main path (0.6 A1 gm2). We cut A1 to 1.1 to 1.4, put the second stage in strong inversion so gm2 stays low, and raised the common gate to 40 uA in weak inversion. Cc was then swept, and 6 pF is the peak of the 0.1 mA margin.

A separate PMOS source for the common gate
------------------------------------------

To keep the common-gate current out of the second stage, we fed it from its own PMOS source. The source gave 26.8 uA against about 34 uA in the sink, because the two mirrors ran at different Vds, and VOUT rose by 57 mV at 10 mA. Any mismatch between a PMOS source and an NMOS sink lands on GATE, which A1 no longer suppresses. We went back to the second stage supplying the current, with a matched sink at BAL.

Second stage in triode at ff_hot, 0.1 mA
----------------------------------------

With a W/L 1 unit for the loads and second stage, the gate-side PMOS had a Vdsat of 0.52 to 0.74 V at ff_hot. At 0.1 mA the gate must rise to 1.39 V, which leaves it 0.56 V, so it sat at the edge of triode. VOUT read 1.531 V at 0.1 mA, and at 1.8 V the DC loop gain at 10 mA fell to 38 dB. The unit is now 10/4 (W/L 2.5). At ff_hot, 0.1 mA it has 85 mV over Vdsat. The output still reads +5.1 mV there, from that short headroom and from the X and BAL sinks, which differ by 0.9 uA at Vds of 0.47 and 0.75 V. This gives the load_shift miss. The beta multiplier gives 48% more current at ff_hot, which makes this worse.

Load-tracking tail
------------------

A tail that grows with the load raises A1, and the loop gain at 1 MHz, at 10 mA only. Three forms failed:

- A 4 um by 0.25 um copy of the pass ran at 1.1 V of Vsd against 0.3 V on the pass. Channel-length modulation turned supply ripple into tail current, and rejection at ff_hot, 1.8 V fell to 16.6 dB.
- A 2:1 and a 4:1 mirror of the tail starved the second stage and BAL at 10 mA, and VOUT fell to 1.39 V.
- PMOS halves into D1A and D1B were added to carry the extra tail current, so that the loads keep their current. A 1.7 uA excess in the halves lifted the first-stage common mode, so the second stage starved and BAL fell to 0.19 V. At 8/9 of the tail current, ss_cold still failed, with VOUT at 1.517 V at 10 mA.

We kept a 64/1 PMOS with a 1:1 mirror, which adds 6 to 10 uA at 10 mA, and dropped the rest.

Gate capacitor against rejection
--------------------------------

Rejection at 1 MHz falls as ldo_psrcap grows, from 28.7 dB with no capacitor to 27.0 dB at 10 pF (tt, 10 mA). The symmetrical second stage and the pass's own Cgs and gate-to-well capacitance already hold the gate on VIN to 0.1% in magnitude, so a capacitor to VIN has almost nothing to cancel. What it does do is lower the loop gain at 1 MHz. The stretch row for the gain at 2 MHz is missed. We keep 2 pF for the 0.1 mA margin.

Bias lock-up at ss_cold
-----------------------

The first start-up leg kicked current from PB into NBIAS, and at ss_cold the multiplier settled with both nodes near 0.6 V and 0.1 uA flowing. The pfet_01v8 mirror needs about 1.3 V of Vsg there. The kick now pulls PB to VSS, and the mirror was widened from 4/2 to 8/2.

Long sinks at X
---------------

To match the X and BAL sinks better, we made them 64/8. At ss_cold, X sat near 0.2 V and the long sink fell into triode, so VOUT rose to 1.533 V at 0.1 mA. The sinks are back at 32/4, and X was raised with a larger bias resistor (70 kOhm).

Budgets missed
--------------

The budgets of the architecture plan are aims, and these first-cut figures miss them. The specification's limits are all met, and the plan's budgets are unchanged.

.. list-table::
   :header-rows: 1

   * - Budget
     - Aim
     - Reached
   * - Quiescent current at 0.1 mA, tt
     - about 120 uA
     - 176 uA (the common gate and second stage run 40 and 50 uA)
   * - Phase margin at tt
     - 55 degrees
     - 49.1 degrees at 0.1 mA, 55.5 degrees at 10 mA
   * - Rejection at 1 MHz
     - 31 dB at tt, 27 dB elsewhere
     - 28.3 dB at tt, 25.9 dB at ff_hot, 1.8 V
   * - Loop gain at 1 MHz, 10 mA, tt
     - 26 dB
     - 31.3 dB (met)
   * - Systematic output error
     - 5 mV
     - -7.7 mV at 10 mA, tt
   * - Load and line error
     - 3 mV
     - -4.7 mV at tt, -10.2 mV at ff_hot
   * - First stage gain A1
     - near 8
     - 1.1 to 1.4 (gm1 RCM from the operating point)
   * - Bias current at ff_hot
     - about 12 uA
     - 15.6 uA

Phase margin with a current-sink load
-------------------------------------

The pm row is judged with resistor loads. With an ideal current sink, the output conductance at 10 mA is only the pass's gds. The crossover then moves to about 70 MHz, and the margin falls to 34.6 to 37.4 degrees at 10 mA. It is 45 to 49 degrees at 0.1 mA. This stands open in the pending list.
