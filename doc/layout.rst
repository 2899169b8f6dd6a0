ldo_core layout
===============

The drawn core holds the transistors and resistors of ldo_erramp, ldo_comp and ldo_divider, 48 devices in all. Every capacitor and the pass device stay schematic, as the architecture plan (section Layout) asks. The core is about 70.7 um by 118.6 um (8387 um2 by signoff's area figure).

.. image:: ldo_core_layout.png

The picture is made from the built GDS by ``make layout-png`` (``layout/plot_layout.py``, KLayout in batch mode). Implant and marker layers are hidden in it.

How it is drawn
---------------

``layout/ldo_core.py`` writes ``build/gds/ldo_core.gds`` with klayout.db. It reads ``blocks/ldo_core.sp`` and the three leaf netlists, flattens ldo_core and takes the model, nets, W and L of every instance from them. The script holds only the placement plan, so a change of size needs no edit of the script.

- MOS devices are drawn as diffusion islands in rows. The gate fingers of an island are joined by a poly bar above the diffusion and contacted at its left end. Every source and drain strip carries a full column of contacts.
- Each MOS row has a tap strip above its gate bars, a p-tap for NMOS rows and an n-tap inside the well for PMOS rows, tied to VSS or VIN at both ends. nfet bodies are thus on VSS and pfet bodies on VIN.
- res_high_po units are horizontal bars with the kit's end structure, taken from the Magic device generator: two 0.19 um by 2 um contacts per end on a 1.41 um bar (one on a 0.69 um bar), NPC, PSDM and RPM around the bar, and the poly-resistor marker over exactly l, so Magic extracts the netlist's length.
- Above every row lies a routing channel. Each terminal rises in metal1 to a metal2 track of its net, and a net that appears in several channels is joined by a metal3 column. Tracks are packed per channel, and a track spans only the terminals it serves.
- Implant, well, LVTN, NPC and RPM gaps narrower than their spacing rule are filled.

Wide devices are split into fingers (xmtr into eight of 8 um, xmcg into eight of 5 um) or into separate islands (the sinks and the cascode mirror). netgen merges parallel devices before it compares sizes, so a device drawn in fingers or parts matches its single schematic instance. xry (150 um) is drawn as three series bars of 50 um, which netgen merges in the same way. Note that the extracted netlist then simulates three resistor heads for xry instead of one, about 1.5% more resistance under the common-gate bias.

Placement
---------

Rows from the bottom of the core:

========================  ==============================================================
Row                       Content
========================  ==============================================================
divider (7 rows)          dummy, xr3, xr1, xr4, xr2, xr5, dummy (A B A B A)
RCM (3 rows)              two dummies, xrcma beside xrcmb, two dummies
mirror resistor           xrsb
common-gate resistor      xry in three segments
pair, lower               dummy, xm1b3, xm1a3, xm1a4, xm1b4, dummy (BAAB)
pair, upper               dummy, xm1a1, xm1b1, xm1b2, xm1a2, dummy (ABBA)
sinks                     xm0, xm0r, xmtd, xmp1, xmrd, xmsr beside xmbr, xmsf and xmbf
                          halves interleaved
mirror                    xm4a and xm4b halves interleaved, xm5a and xm5b halves
                          interleaved, xmcgr, xmcg
PMOS bias                 xmrep, xmtr, xmp2, xmp3, xm2a and xm2b between dummies
second stage              dummy, xm3a1 to xm3b5 interleaved ABAB, dummy
========================  ==============================================================

The input pair is a common-centroid array over its two rows. The divider units take the order A B A B A, where A is one of the lower three units (xr3, xr4, xr5) and B one of the upper two (xr1, xr2). MOS dummies have gate, source and drain on their rail, and dummy resistors have both ends on VSS, so LVS drops them.

X and GATE are kept within three neighbouring rows. X reaches only the sinks and the mirror row (xmcg), and GATE only the mirror row (xm5a, xmcg) and the two PMOS rows. In the extracted netlist GATE has 60.1 fF of wiring capacitance, of which 17.7 fF is to VIN, and X has 23.1 fF (``signoff extract signoff/ldo_core.toml ldo_core``).

Changing the netlist
--------------------

Sizes follow the netlists with no edit. A device that is added to ldo_erramp, ldo_comp or ldo_divider must also be added to ``ROWS`` in the script, by its instance name, and to ``FINGERS`` or ``PARTS`` if it is to be split. The script stops with the names of every netlist device that is not placed and of every placed name that is not in the netlist. It also stops when a width does not split into its fingers on the 5 nm grid, when a finger would be under 0.42 um, when an instance carries m, when a body is not on the rail that the layout ties it to, and when a resistor is narrower than 0.69 um.

Building
--------

::

    make gds          # build/gds/ldo_core.gds, with $PYTHON_EXE (needs klayout.db)
    make layout-png   # doc/ldo_core_layout.png, with klayout -zz

The GDS is never committed. ``signoff/ldo_core.toml`` (kind analog) includes the locked limits, lists ldo_core with this layout and its four schematic files, and runs the tran bench. The other blocks of the regulator stay schematic and come from the bench's own include of ``blocks/ldo_all.sp``.

Results
-------

From ``signoff run signoff/ldo_core.toml``, on the layout of this commit:

=====================  ==========================================================  ========
Check                  Result                                                      Status
=====================  ==========================================================  ========
DRC                    no errors in the kit's KLayout deck or in Magic's full      pass
                       rules (antenna and density rules are not run)
LVS                    48 devices and 7 ports match                                pass
pex                    extracted with capacitance only                             pass
core_regulation        no value, see below                                         error
planted fault          dummy_gate_on_signal caught by LVS                          pass
=====================  ==========================================================  ========

The core_regulation row gets no value in that run. The tran bench probes ``v(xdut.xreg.xdrive.xcore.xamp.d1a)`` and ``xamp.tail`` for its records. signoff renames such probes to the flat names of the extracted core only when the drawn cell sits at the top of the deck, and here it sits four levels down, so ngspice stops with "no such vector" and the run is void. The same probes will fail in the models configuration once ldo_core gets its layout key there.

The figures below come from ``signoff sim signoff/ldo_core.toml tran --corner CORNER`` on the extracted core, in a copy of the project whose tran bench probes the extracted names ``xcore.xamp_d1a`` and ``xcore.xamp_tail``. Nothing else in the copy differs.

=======  ===================================  ========================
Corner   Output at 0.1, 1 and 10 mA           core_regulation (1.475 to 1.525 V)
=======  ===================================  ========================
tt       1.4968, 1.4955, 1.4919 V             met
ss_cold  1.4945, 1.4935, 1.4905 V             met
ff_hot   1.5055, 1.5000, 1.4952 V             met
=======  ===================================  ========================

The planted fault ``tests/faults/dummy_gate_on_signal.patch`` leaves every MOS dummy with the gate net of the device it copies. LVS then finds extra lvt devices on FB, CM and D1A.
