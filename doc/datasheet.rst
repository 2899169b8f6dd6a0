cosrail-ldo datasheet
=====================

cosrail-ldo is a capacitor-less low-dropout regulator, a hard macro on SKY130 that makes 1.5 V at up to 10 mA from a 1.8 V rail. It feeds the clock and analog domain of a microcontroller whose digital core shares the rail, so supply rejection at 1 MHz is its main figure. The load capacitor (20 pF of MIM) is inside the macro, and the 0.9 V reference comes from outside.

The pass device is a 4 mm pfet_01v8. Its gate is held on VIN by the loop, by a capacitor from the gate to VIN (ldo_psrcap), and by Cff, which injects VIN into the source of the compensator's common-gate stage so that the gate moves slightly more than VIN and cancels most of the pass gds (gate-node cancellation). The error amplifier, the compensator, the divider with its trim and the large-signal path (ldo_core) are drawn and extracted. The pass device, the capacitors and the bias generator are schematic with estimated wire loads.

.. code-block:: text

      VIN ──┬─────────────┬─────────────────────┬────────────────┐
            │             │                ldo_psrcap       ldo_pass
        ldo_bias     ldo_erramp  OUT ───────────┴──── GATE ──────┤
        EN ─┤        FB ── INP      BAL ── ldo_comp INJ ── GATE  ├── VOUT ── ldo_cout (20 pF)
            │      VREF ── INN                 │ X               │
            │NBIAS ────┘              ldo_ccap: Cc from VOUT,    │
            │                         Cff from VIN into X        │
            │           ldo_divider: VOUT to FB through the trim ┤
            │           string and tree, TRIM4..0 ── inverters   │
            │           ldo_fbcap: Cfb from VOUT to FB ──────────┘
            └─ start-up, gate pull-up and VOUT pull-down, released by EN

Pins
----

=====  =========  ===============================================================
Pin    Direction  Function
=====  =========  ===============================================================
VIN    supply     input supply, 1.75 to 1.95 V
VOUT   output     regulated 1.5 V, pulled low in power-down
VREF   input      0.9 V reference, high impedance (a 10 kOhm source is assumed)
EN     input      enable, 1.8 V CMOS level on the VIN rail, high to regulate
TRIM4  input      trim code, MSB, static 1.8 V CMOS level on the VIN rail
TRIM3  input      trim code
TRIM2  input      trim code
TRIM1  input      trim code
TRIM0  input      trim code, LSB
VSS    ground
=====  =========  ===============================================================

Code 16 (TRIM4 high, the others low) is the untrimmed output, and every untrimmed figure below is taken at it. The code is held outside the macro, in the microcontroller's always-on register, whose reset value is 16.

Operating conditions
--------------------

======================  =====================================================================================
Condition               Range
======================  =====================================================================================
Supply at VIN           1.75 to 1.95 V, through 0.5 ohm
Temperature             -40 to 85 C
Load current            0.1 to 10 mA (stability shown with an ideal current sink)
Reference               0.9 V through 10 kOhm
External capacitance    none, and none may be added: the stability rows hold with the macro's own 20 pF alone
======================  =====================================================================================

Electrical characteristics
--------------------------

Every row of the specification is held at the sign-off corners tt (1.8 V, 27 C), ss_cold (1.75 V, -40 C, passives high), ff_hot (1.95 V, 85 C, passives low) and ff_hot_rchigh (1.95 V, 85 C, passives high), with ldo_core from its extracted layout and the other blocks from their schematics. signoff labels such a row "on the schematic" because blocks of its netlist have no layout, so the netlist column is taken from the run's netlists. The output voltage runs 30 fixed-seed mismatch samples at every corner. The table below and its last paragraph are generated from the sign-off run by ``make datasheet`` (scripts/datasheet.py).

.. include:: datasheet/characteristics.rst

The following figures are records rather than rows. Each is on the extracted core. The noise, mismatch and model records were run on the design with the trim. The yield, crossing and immunity records were run before the trim was added (each record names its commit) and have not been run again.

- Output noise at 10 mA, tt: 909 nV/rtHz at 1 kHz, 146 nV/rtHz at 100 kHz and 93.5 uV rms from 10 Hz to 100 kHz, of which the 10 kOhm reference source gives 6.8 uV (``make noise``, doc/records/noise.rst).
- Mismatch at tt over 30 samples: rejection at 1 MHz, 10 mA, 44.7 to 54.9 dB at 1.8 V, and phase margin at 0.1 mA 48.2 to 55.2 degrees with a sigma of 1.8 degrees (``make mismatch``, doc/records/mismatch.rst).
- Untrimmed output over 300 mismatch samples at tt, ss_cold and ff_hot, 1.75 and 1.95 V: sigma 4.9 to 5.5 mV at 0.1 mA and 4.2 to 6.9 mV at 10 mA, mean plus and minus 3 sigma within 1.4788 to 1.5205 V, and none of 3600 values outside 1.475 to 1.525 V; mean plus and minus 4 sigma leaves that range only at ff_hot, 10 mA (``make yield``, doc/records/yield.rst).
- Seven corner crossings (slow and cold with low passives, fast and hot at 1.75 V, tt at -40 C and 85 C, sf and fs): rejection at 1 MHz 35.5 dB or more and phase margin 49.7 degrees or more (``make crossings``, doc/records/crossings.rst).
- The small-signal model agrees with the transistors within 0.84 dB at 1 MHz at 0.1, 1 and 10 mA, and within 5.4 dB from 10 kHz to 10 MHz (``make model-record``, doc/records/model.rst).
- Supply immunity at tt, 1 mA, 1.85 V: a sine of 0.322 to 0.420 V at the supply pin moves the output's mean by 10 mV from 1 to 10 MHz, from 30 MHz up 0.5 V moves it by less than 10 mV, and 0.5 V moves it by less than 100 mV at every frequency from 1 MHz to 1 GHz (``make immunity``, doc/records/immunity.rst).

Typical curves
--------------

The curves are drawn by ``make datasheet`` from the run folders of the same sign-off run, at tt, and the noise density from the noise record. The supply immunity curve is drawn by its own record. Each caption names its run.

.. image:: datasheet/psr.png

Supply rejection of the macro, without ldo_psrcap, and with Cff returned to a quiet copy of VIN. The gate capacitor costs about 1.5 dB near 2 MHz, because the loop and the source ratio of the compensator already hold the gate on VIN, while Cff adds 8.5 dB at 1 MHz.

.. image:: datasheet/immunity.png

Amplitude of a sine at the supply pin that moves the output's mean by 10 mV and by 100 mV, at tt, 1 mA and 1.85 V, found by bisection from 0 to 0.5 V by ``make immunity`` (each point is ``signoff sim signoff/ldo.toml immunity --corner tt`` at its frequency and amplitude, doc/records/immunity.rst). The mean moves by 10 mV at 0.420 V at 1 MHz and at 0.322 V at 10 MHz, amplitudes that already take the supply outside 1.75 to 1.95 V. From 30 MHz up, 0.5 V moves it by less than 10 mV, and no frequency reaches the 0.1 V at which the immunity paper (Modeling and simulation of LDO regulator susceptibility to conducted electromagnetic interference, Section II.D) counts a failure. The 1 GHz point depends on the time step, since twice the steps read 18.4 mV at 0.5 V against 5.2 mV.

.. image:: datasheet/loop.png

Loop gain and phase with an ideal current-sink load at 0.1, 1 and 10 mA. At 10 mA the gain dips to 5.7 dB near 16 MHz, with the phase at -64 degrees, before it crosses at 115 MHz.

.. image:: datasheet/noise.png

.. image:: datasheet/loadstep.png

Load step from 0.1 to 10 mA and back, with 1 us edges.

.. image:: datasheet/fastload.png

Load step from 0.1 to 10 mA and back with 100 ns edges, about each edge, from the same sign-off run as the table (``signoff run signoff/ldo.toml`` in build/signoff/ldo). The lowest panel is ldo_slew's current into GATE, the drain current of its pull-up (xmpu) less that of the GATE-side device of its pull-down (xmqa), as the fastload bench saves them. A negative current pulls the gate down. The gate charge of the path's pass replicas (xms3, xmur, xmru) and the share of the pull-down steered to VIN (xmqb) are not included. After the rising edge the pull-down sinks more than 10 uA only from 9 to 16 ns, with a peak of 71 uA, and the output falls by 523 mV. After the falling edge the pull-up does not conduct (its current stays below 1 pA), and the output rises by 281 mV. The picture was drawn while ldo_slew was still schematic. Now that it is drawn in ldo_core, its devices have no names in the extracted netlist, and ``make datasheet`` takes the lowest panel from a schematic run of the same bench (``make fastload-path``, which runs ``signoff sim signoff/ldo.toml fastload --corner tt --schematic --at path=1``) and says so in the caption. In that run at tt the pull-down's peak is 71.2 uA, as before.

.. image:: datasheet/wakeup.png

Wake-up from EN at 1.5 kOhm (1 mA).

.. image:: datasheet/pd.png

Power-down discharge after EN falls, with no load.

.. image:: datasheet/startup.png

Start-up from a 100 us supply ramp with EN high.

Trim
----

The output is trimmed by the divider's tap. A string of 40 equal steps sits between the divider's upper and lower units, and a tree of 62 lvt switches, driven by the TRIM pins through inverters on VIN, takes FB from one of 32 taps. No divider current flows in a switch. Each code moves the output by about 2.2 mV. FB is also fed from VOUT through Cfb (ldo_fbcap), because five switches in series would otherwise lag it behind VOUT.

At tt, 1 mA, the output at selected codes is (``make trim-record``, which runs ``signoff sim signoff/ldo.toml trim --corner tt`` on the extracted core, doc/records/trim.rst, with every code and the model beside it):

====  ==========
Code  Output (V)
====  ==========
0     1.4656
8     1.4824
16    1.4997
24    1.5173
31    1.5331
====  ==========

The steps run from 2.083 to 2.273 mV there, and from 2.03 to 2.31 mV over every corner in the sign-off run. A code change moves the output by at most 5.8 mV beyond its old and new levels (ff_hot), for about 0.3 us, from the charge of the switches' gates.

The code is found on each mismatch sample as a production test would, at 27 C and 1.8 V, as the code that brings the mean of the outputs at 0.1 and 10 mA nearest 1.5 V. The trimmed output is then read at 0.1 and 10 mA, 1.75 and 1.95 V and the corner's temperature (the trimsearch bench in the sign-off run, 30 samples at each corner):

=============  ===================  ==========================  ==================
Corner         Trimmed mean (V)     Trimmed sigma (mV)          Trimmed worst (V)
=============  ===================  ==========================  ==================
tt             1.5001               2.25                        1.5064
ss_cold        1.4997               2.22                        1.4941
ff_hot         1.5010               3.21                        1.5074
ff_hot_rchigh  1.5014               3.31                        1.5134
=============  ===================  ==========================  ==================

The untrimmed output of the same samples has a sigma of 4.0 to 5.3 mV at tt, ss_cold and ff_hot. The trimmed output holds 1.490 to 1.510 V at tt, ss_cold and ff_hot, and misses it at ff_hot_rchigh, where one sample reads 1.5134 V at 0.1 mA, 1.95 V. Its light-load output rises 5.8 mV from 1.75 to 1.95 V at 85 C, against 1.2 mV for the mean sample (open items).

Layout
------

.. image:: ldo_core_layout.png

The drawn core, with the large-signal path and the trim, is 121.7 um by 177.1 um (21562 um2 by signoff's area figure) with 294 devices, clean in Magic DRC and matched by netgen LVS (``signoff run signoff/ldo_core.toml``, doc/layout.rst). The capacitors (Cout 20 pF, Cc 3 pF, Cff 1.1 pF, ldo_psrcap 2.5 pF and Cfb 0.37 pF, about 13,500 um2 of MIM) and Cfb's series resistor and the pass device are not drawn.

Open items
----------

- The 100 ns load edges are not met: the output falls by up to 581 mV and rises by up to 381 mV (ff_hot_rchigh), against the project's 200 mV, and the rising edge turns 3 times at tt against 2. The large-signal path keeps the supply out of the output, and the forms that met the edges did it in bursts (design failures, section Large-signal path immune to the supply).
- The untrimmed sigma is 4.9 to 5.5 mV at 0.1 mA and up to 6.6 mV at 10 mA in the contribution record, against the plan's 4 mV, and the systematic output reaches +3.7 mV at ff_hot_rchigh, 0.1 mA, against its 3 mV. The project's spread and load-shift rows are met.
- The stretch row for the gate capacitor (10 dB gained at 2 MHz) is missed, at -0.4 dB.
- The pair's drain voltage is checked on the schematic only, because probes inside the drawn core void a run.
- The trimmed output misses 1.490 to 1.510 V at ff_hot_rchigh on one of 30 samples (1.5134 V). The plan's split of the trimmed error is missed in its load span under mismatch (sigma up to 4.2 mV against 3 mV), its light-load line step (up to 5.8 mV against 1 mV) and its rise with temperature (up to 3.2 mV against 3 mV).
- The margin at ss_cold, 0.3 mA is 46.1 degrees at code 16 and 45.1 degrees at code 0. Cfb, which keeps FB's lag within the pre-trim divider's, takes about 2.5 degrees there.
- The macro is specified to 10 mA.
