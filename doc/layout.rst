ldo_core layout
===============

The drawn core holds the transistors and resistors of ldo_erramp, ldo_comp and ldo_divider, 60 devices in all. Every capacitor and the pass device stay schematic, as the architecture plan (section Layout) asks. The core is about 76.7 um by 122.3 um (9378 um2 by signoff's area figure).

.. image:: ldo_core_layout.png

The picture is made from the built GDS by ``make layout-png`` (``layout/plot_layout.py``, KLayout in batch mode). Implant and marker layers are hidden in it.

How it is drawn
---------------

``layout/ldo_core.py`` writes ``build/gds/ldo_core.gds`` with klayout.db. It reads ``blocks/ldo_core.sp`` and the three leaf netlists, flattens ldo_core and takes the model, nets, W and L of every instance from them. The script holds only the placement plan, so a change of size needs no edit of the script.

- MOS devices are drawn as diffusion islands in rows. The gate fingers of an island are joined by a poly bar above the diffusion and contacted at its left end. Every source and drain strip carries a full column of contacts.
- Each MOS row has a tap strip above its gate bars, a p-tap for NMOS rows and an n-tap inside the well for PMOS rows, tied to VSS or VIN at both ends. nfet bodies are thus on VSS and pfet bodies on VIN.
- res_high_po units are horizontal bars with the kit's end structure, taken from the Magic device generator: two 0.19 um by 2 um contacts per end on a 1.41 um bar (one on a 0.69 um bar), NPC, PSDM and RPM around the bar, and the poly-resistor marker over exactly l, so Magic extracts the netlist's length.
- All bars of a resistor row share one RPM height. Bars of 0.69 um and 1.41 um can then sit in one row, and the filled gap between their RPM boxes is never narrower than the RPM width rule.
- Above every row lies a routing channel. Each terminal rises in metal1 to a metal2 track of its net, and a net that appears in several channels is joined by a metal3 column. Tracks are packed per channel, and a track spans only the terminals it serves.
- Implant, well, LVTN, NPC and RPM gaps narrower than their spacing rule are filled.

Wide devices are split into fingers in one diffusion or into separate islands, and long resistors into series bars:

======================================  ==========================================
Device                                  Drawn as
======================================  ==========================================
xmtr                                    five fingers of 12.8 um
xmpa, xmpb, xmca, xmcb                  two islands, each of three 12 um fingers
xmcg, xmcgb                             ten fingers of 8 um
xmsr, xmbr                              two islands, each of four 8 um fingers
xmlim                                   two fingers of 8 um
xmsf, xmbf, xm4a, xm4b, xm5a, xm5b      two islands of half the width
xry                                     three bars of 50 um
xrrf                                    five bars of 30 um
xrcma, xrcmb                            two bars of 23.5 um
======================================  ==========================================

netgen merges parallel devices and series resistors before it compares sizes, so a device drawn in parts matches its single schematic instance. Note that every extra bar adds one resistor head to the extracted netlist. In the kit's model a head is about 221 Ohm on a 1.41 um bar and 409 Ohm on a 0.69 um bar, so xry reads about 1.2% high and each RCM resistor about 2% high.

Finger width
------------

The kit's MOS models change bin at 7 um of width, and every wide device of the schematic lies in that widest bin. The script stops when a finger of such a device would fall below 7 um. Inside the bin the finger width still matters, because the load-tracking balance set by xmtr, the matched PMOS sources and the sinks moves with it, and the rejection at 1 MHz follows that balance. The fingers are therefore as wide as their rows allow. PMOS fingers stay under 14.3 um, because the row's only n-tap lies above the gates and LU.3 asks for every p-diffusion to be within 15 um of an n-tap. The halves of xmsf, xmbf and the cascode mirror fall in a narrower bin than the whole devices, which moved the tran outputs by 0.3 mV or less at tt, measured with a copy of the script that leaves them whole.

``signoff sim signoff/ldo.toml psr --corner ff_hot`` gives 28.4 dB at 1.8 V with the fingers above. With 8 um fingers on xmtr and 9 um fingers on the PMOS sources and cascodes, as first drawn for this netlist, the same run gave 25.96 dB, and with ``--schematic`` it gives 33.5 dB. Fingers of 16 and 18 um gave 30.4 dB, but they need a second n-tap below the PMOS row.

Placement
---------

Rows from the bottom of the core:

==============================  ==============================================================
Row                             Content
==============================  ==============================================================
divider (7 rows)                dummy, xr3, xr1, xr4, xr2, xr5, dummy (A B A B A)
RCM (3 rows)                    xrcma.1 beside xrcmb.1, xrcmb.2 beside xrcma.2, two dummies
filter (3 rows)                 xrsb beside xrrf.1, then xrrf.2 to xrrf.5 two to a row
common-gate resistor (3 rows)   xry in three bars
pair, lower                     xm4a and xm4b halves interleaved, dummy, xm1b3, xm1a3, xm1a4,
                                xm1b4, dummy (BAAB), xm0, xm0r, xm0t, xmtd
pair, upper                     xm5a and xm5b halves interleaved, dummy, xm1a1, xm1b1, xm1b2,
                                xm1a2, dummy (ABBA), xmp1, xmpn, xmcn
common gate                     xmcgr, xmcg beside xmcgb, xmrd, xmsr and xmbr halves
                                interleaved, xmsf and xmbf halves interleaved
PMOS sources                    xmtr, xmrep, xmlim, xmp2, xmp3, xmcd, xmca and xmcb halves
                                interleaved, xmpa and xmpb halves interleaved, xmpd
second stage                    dummy, xm3a1 to xm3b3 interleaved ABAB, xm2a, xm2b, xm3a4 to
                                xm3b5 interleaved ABAB, dummy
==============================  ==============================================================

The input pair is a common-centroid array over its two rows. The divider units take the order A B A B A, where A is one of the lower three units (xr3, xr4, xr5) and B one of the upper two (xr1, xr2). The two RCM resistors are crossed over two rows, and the divider's upper dummy lies below them. The first-stage loads xm2a and xm2b have the size of a second-stage unit, so they sit in the middle of that array and need no dummies of their own. MOS dummies have gate, source and drain on their rail, and dummy resistors have both ends on VSS, so LVS drops them.

Each small diode sits next to the devices it biases: xmcgr by the common gates, xmrd by the sinks, xmcd by the cascodes, xmpd by the PMOS sources, xmtd by xm0t, and xmp2 by xmp3 and xmlim. The tail devices share the lower pair row with the pair.

X stays in the channel of the common-gate row and needs no metal3 column. GATE reaches the upper pair row (xm5a), the common-gate row and the two PMOS rows. In the extracted netlist GATE has 87.1 fF of wiring capacitance, of which 20.9 fF is to VIN and 10.5 fF to X, and X has 41.3 fF (``signoff extract signoff/ldo_core.toml ldo_core``, the sum of the wiring capacitors on each net).

Changing the netlist
--------------------

Sizes follow the netlists with no edit. A device that is added to ldo_erramp, ldo_comp or ldo_divider must also be added to ``ROWS`` in the script, by its instance name, and to ``FINGERS`` or ``PARTS`` if it is to be split. The script stops with the names of every netlist device that is not placed and of every placed name that is not in the netlist. It also stops in these cases:

- a width does not split into its fingers on the 5 nm grid, or a finger would be under 0.42 um
- a device of 7 um or more would get fingers under 7 um
- an instance carries m
- a body is not on the rail that the layout ties it to
- a resistor is too narrow for its end contacts

LU.3 is not checked by the script. DRC finds a PMOS finger that is too tall for its row's tap.

Building
--------

::

    make gds          # build/gds/ldo_core.gds, with $PYTHON_EXE (needs klayout.db)
    make layout-png   # doc/ldo_core_layout.png, with klayout -zz
    make              # the GDS, then both sign-offs
    make test         # what CI runs: the GDS, validate and run both configurations, signoff/pending

The GDS is never committed. ``signoff/ldo_core.toml`` (kind analog) includes the locked limits, lists ldo_core with this layout and its four schematic files, and runs the tran bench. The other blocks of the regulator stay schematic and come from the bench's own include of ``blocks/ldo_all.sp``. In ``signoff/ldo.toml`` ldo_core has the same layout key, so every bench of the regulator runs on the extracted core.

Results
-------

From ``signoff run -j 3 signoff/ldo_core.toml`` on the layout of this commit, which took 9.7 s:

=====================  ==========================================================  ========
Check                  Result                                                      Status
=====================  ==========================================================  ========
DRC                    no errors in the kit's KLayout deck or in Magic's full      pass
                       rules (antenna and density rules are not run)
LVS                    60 devices and 7 ports match                                pass
pex                    857.7 fF of wiring, capacitance only                        pass
core_regulation        met at every corner, see below                              pass
planted fault          dummy_gate_on_signal caught by LVS                          pass
=====================  ==========================================================  ========

=======  ===================================  ================  ==================================
Corner   Output at 0.1, 1 and 10 mA           load_shift_mv     core_regulation (1.475 to 1.525 V)
=======  ===================================  ================  ==================================
tt       1.5055, 1.5024, 1.4961 V             -9.4              met
ss_cold  1.5012, 1.4995, 1.4946 V             -6.6              met
ff_hot   1.5108, 1.5072, 1.4989 V             -11.9             met
=======  ===================================  ================  ==================================

The planted fault ``tests/faults/dummy_gate_on_signal.patch`` leaves every MOS dummy with the gate net of the device it copies. LVS then finds extra lvt devices on FB and D1A.

The regulator on the extracted core
-----------------------------------

These figures come from ``signoff sim -j 3 signoff/ldo.toml BENCH --corner tt``, and from the same command with ``--schematic``:

===========================================  ========================  ========================
Figure at tt                                 Schematic                 Extracted core
===========================================  ========================  ========================
tran vout_v at 0.1, 1 and 10 mA              1.5059, 1.5028, 1.4976 V  1.5055, 1.5024, 1.4961 V
tran load_shift_mv                           -8.4                      -9.4
loop pm_deg at 0.1, 0.3, 1, 3 and 10 mA      50.4, 55.6, 55.4, 55.0,   48.2, 55.0, 58.0, 56.4,
                                             59.4                      59.0
psr psr_1meg_db at 1.8 and 1.95 V            38.3, 44.2                32.2, 42.2
===========================================  ========================  ========================

The whole ``signoff run signoff/ldo.toml`` was not run while drawing. Each of its benches was run with ``signoff sim -j 3`` at each corner on the extracted core, and no locked row was missed apart from load_shift and the stretch rows listed in ``signoff/pending`` (model_psr has no bench yet). The closest rows are the 0.1 mA phase margin at ff_hot (46.7 degrees against 45) and the 1 MHz rejection at ff_hot, 1.8 V (28.4 dB against 25). Of the 2.2 degrees that the 0.1 mA margin loses at tt, about 0.5 degrees is wiring capacitance and 0.6 degrees the extra resistor heads, measured on copies of the extracted netlist without its wiring capacitors and of the script with unsplit resistors.

Tool findings
-------------

- tool: signoff renames inner-net probes to the extracted names only when the drawn cell is at the top of the deck. In the tran bench ldo_core sits four levels down (``xdut.xreg.xdrive.xcore``), and the probes ``v(xdut.xreg.xdrive.xcore.xamp.d1a)`` and ``xamp.tail`` were passed on as written, while the extracted netlist names those nets ``xamp_d1a`` and ``xamp_tail``. ngspice stopped with "no such vector as 'v(xdut.xreg.xdrive.xcore.xamp.d1a)'" and the run gave no value. The record of the pair's Vds was therefore removed from the bench. The probe of ``xcore.fb`` in the dc bench still works, because FB is a net of ldo_core itself and keeps its name.
- tool: ``signoff sim signoff/ldo.toml`` labels every row "met on the schematic" or "missed on the schematic" although ldo_core then runs from its extracted netlist. The run's ``cells.spice`` holds "ldo_core, extracted by Magic", the closing line lists only the other five cells as schematic, and the figures equal those of ``signoff sim signoff/ldo_core.toml tran``.
