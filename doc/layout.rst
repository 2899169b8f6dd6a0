ldo_core layout
===============

The drawn core holds the transistors and resistors of ldo_erramp, ldo_comp, ldo_divider with its trim and the large-signal path ldo_slew, 294 devices in all. Every capacitor and the pass device stay schematic, as the architecture plan (section Layout) asks, so the path's sense capacitors stay in ldo_senscap and reach the core at its ports SDN and SUP, and Cfb stays in ldo_fbcap and reaches it at FB. The core is about 121.7 um wide and 177.1 um tall (21562 um2 by signoff's area figure). Before the trim was drawn it was 114.6 by 152.6 um (17481 um2), and before the path was drawn 100.9 by 116.2 um (11721 um2).

.. image:: ldo_core_layout.png

The picture is made from the built GDS by ``make layout-png`` (``layout/plot_layout.py``, KLayout in batch mode). Implant and marker layers are hidden in it.

How it is drawn
---------------

``layout/ldo_core.py`` writes ``build/gds/ldo_core.gds`` with klayout.db. It reads ``blocks/ldo_core.sp`` and the four leaf netlists, flattens ldo_core and takes the model, nets, W and L of every instance from them. The script holds only the placement plan, so a change of size needs no edit of the script.

- MOS devices are drawn as diffusion islands in rows. The gate fingers of an island are joined by a poly bar above the diffusion and contacted at its left end. Every source and drain strip carries a full column of contacts.
- Unit devices of one size and gate net can share one island, a finger each. Neighbours then share a source or drain strip, and the script orients each unit so that the shared strip carries a net of both.
- Two devices of one size with different gates can share one island of two fingers on their common strip. The left finger is contacted at the left end as usual, and the right finger's gate bar turns right to a contact of its own.
- Each MOS row has a tap strip above its gate bars, a p-tap for NMOS rows and an n-tap inside the well for PMOS rows, tied to VSS or VIN at both ends. nfet bodies are thus on VSS and pfet bodies on VIN.
- res_high_po units are horizontal bars with the kit's end structure, taken from the Magic device generator: two 0.19 um by 2 um contacts per end on a 1.41 um bar (one on a 0.69 um bar), NPC, PSDM and RPM around the bar, and the poly-resistor marker over exactly l, so Magic extracts the netlist's length.
- Resistors in series can form one bar, a chain whose neighbouring steps share a head. A shared head is 2.16 um of poly between two markers, with the 2 um contacts 80 nm from each marker, so that the contacts of neighbouring heads keep the 0.51 um of licon.2c. A head carries a pin only where its net leaves the chain.
- All bars of a resistor row share one RPM height. Bars of 0.69 um and 1.41 um can then sit in one row, and the filled gap between their RPM boxes is never narrower than the RPM width rule.
- Above every row lies a routing channel. Each terminal rises in metal1 to a metal2 track of its net, and a net that appears in several channels is joined by a metal3 column. Tracks are packed per channel, and a track spans only the terminals it serves. The switch tree's sources and drains are the exception: they drop into the channel below their row (section Trim).
- Implant, well, LVTN, NPC and RPM gaps narrower than their spacing rule are filled.

Wide devices are split into fingers in one diffusion or into separate islands, and long resistors into series bars:

======================================  ==========================================
Device                                  Drawn as
======================================  ==========================================
xmtr                                    five fingers of 12.8 um
xmca, xmcb                              two islands, each of two 13 um fingers
xmcg, xmcgb                             ten fingers of 8 um
xmsr1 to xmsr16, xmbr1 to xmbr16        two shared islands of 16 fingers of 4 um
xmpa1 to xmpa13, xmpb1 to xmpb13        two shared islands of 13 fingers of 4 um
xmlim                                   two fingers of 8 um
xmsf, xmbf                              two islands of half the width
xry                                     three bars of 50 um
xrrf                                    five bars of 30 um
xrcma, xrcmb                            two bars of 23.5 um
xslew.xmqa, xslew.xmqb                  two islands, each of two 10 um fingers
xslew.xmpd, xmsw, xms3, xmru            two fingers of 10 um
xmr1, xmr2                              two fingers of 10 um
======================================  ==========================================

netgen merges parallel devices and series resistors before it compares sizes, so a device drawn in parts matches its single schematic instance. Note that every extra bar adds one resistor head to the extracted netlist. In the kit's model a head is about 221 Ohm on a 1.41 um bar and 409 Ohm on a 0.69 um bar, so xry reads about 1.2% high and each RCM resistor about 2% high.

Finger width
------------

The kit's MOS models change bin at 7 um of width, and every wide device of the schematic lies in that widest bin. The script stops when a finger of such a device would fall below 7 um. Inside the bin the finger width still matters, because the load-tracking balance set by xmtr moves with it, and the rejection at 1 MHz follows that balance. The fingers are therefore as wide as their rows allow. PMOS fingers stay under 14.3 um, because the row's only n-tap lies above the gates and LU.3 asks for every p-diffusion to be within 15 um of an n-tap. The halves of xmsf and xmbf fall in a narrower bin than the whole devices, which moved the tran outputs by 0.3 mV or less at tt, measured with a copy of the script that leaves them whole.

The load-tracking sinks and the matched PMOS sources are separate 4/1 instances in the netlist, each the size of its diode (xmrd for the sinks, xmpd for the sources). The mirror ratios are then counts of identical devices, 16 sinks and 13 sources a side against one diode, and hold in every model bin. The ratio, and with it the rejection at 1 MHz, holds only while every unit has the width of its diode, so each unit is drawn as one 4 um finger. The 7 um rule does not apply to them, because each one is a 4 um instance. On the earlier netlist, where the sinks and sources were single wide devices, wider fingers on xmtr, the sources and the cascodes moved the rejection at ff_hot, 1.8 V, from 25.96 dB to 28.4 dB, against 33.5 dB on the schematic.

Placement
---------

Rows from the bottom of the core:

==============================  ==============================================================
Row                             Content
==============================  ==============================================================
common-gate resistor (3 rows)   xry.1 to xry.3, each beside one of xrrf.1 to xrrf.3
filter                          xrrf.4 beside xrrf.5
divider (7 rows)                dummy, xr3, xr1, xr4, xr2, xr5, dummy (A B A B A), with the RCM
                                column beside them: dummy, xrcma.1, xrcmb.1, xrcmb.2, xrcma.2,
                                dummy (A B B A), and xrsb beside the upper divider dummy
trim string                     dummy step, the chain xs40 to xs1 (S40 at the left, S0 at the
                                right), dummy step
switch tree                     the 31 pairs of xw switches in order, root pair xw4_0 with
                                xw4_1 in the middle
pair, lower                     the mirror's strings of two, xm4a1-2, xm4b1-2, xm4b3-4, xm4a3-4
                                (A B B A), dummy, xm1b3, xm1a3, xm1a4, xm1b4, dummy (BAAB), xm0,
                                xm0r, xm0t, xmtd
pair, upper                     xm5a beside xm5b, dummy, xm1a1, xm1b1, xm1b2,
                                xm1a2, dummy (ABBA), xmp1, xmpn, xmcn, the follower xmfs with
                                its sink xmfc, and xmfb
common gate                     xmcgr, xmcgb beside xmcg, eight sinks a side (AABBBBAA twice),
                                xmrd, eight sinks a side (AABBBBAA twice), xmsf and xmbf halves
                                interleaved
PMOS sources                    xmtr, xmrep, xmlim, xmca and xmcb halves interleaved, xmcd,
                                seven A and six B sources, xmpd, six A and seven B sources,
                                xmp2, xmp3
second stage                    dummy, xm3a1 to xm3b3 interleaved ABAB, the load strings
                                xm2a1-2, xm2b1-2, xm2b3-4, xm2a3-4 (A B B A), xm3a4 to xm3b5
                                interleaved ABAB, dummy, the BAL-side cascodes xm6b and xm6c,
                                and their bias stack xmr3, xmr1, xmr2
path, PMOS                      xmsw, xms3, xmru, xmur, xmuo, xmpu, xmdd with xmdm, xmus with
                                xmut1 and xmut2, xmb3 with xmb2, xcb1, xms1, xmo1, xmi4, xmi2,
                                then xip0 with xbp0 to xip4 with xbp4
path, NMOS                      xmqa and xmqb halves ABBA, xms2, xms4, xmo2 with xmo3, xmpd,
                                xmto, xmsd with xmtd1, xmtd2 and xmb1, xmcd, xmb4, xmb5, xcb2,
                                xmud with xmum, xmi1, xmi3, then xin0 with xbn0 to xin4 with
                                xbn4
==============================  ==============================================================

The input pair is a common-centroid array over its two rows. The divider units take the order A B A B A, where A is one of the lower three units (xr3, xr4, xr5) and B one of the upper two (xr1, xr2). The RCM resistors stand in a column of single bars beside the divider, in the order A B B A between two dummies. Every row of 1.41 um bars is then about as wide as the MOS rows, and the rows of 0.69 um bars carry the common-gate resistor and the filter side by side. The first-stage loads are strings of two units of the second stage's size, so they sit in the middle of that array, A B B A, and need no dummies of their own. The mirror's lower devices are strings of two as well, A B B A in the lower pair row. Each string is one island whose middle strip is the node between its units. MOS dummies have gate, source and drain on their rail, and dummy resistors have both ends on VSS, so LVS drops them.

The tracking units share diffusion. Two units on one drain strip belong to the same side, so each island pairs its units around the drain strips. The sinks form A B B A in pairs on both sides of xmrd, so their X and BAL halves have a common centroid and sit side by side in the row. Thirteen sources a side cannot form a common centroid in one row, so the pairs alternate with a lone unit at each end of the array. The centroids of the two sides then lie 0.37 um apart, along an array of 37 um. Sharing the strips makes both arrays little more than half as long as with one island per unit.

Each small diode sits next to the devices it biases: xmcgr by the common gates, xmrd between the two sink islands, xmpd between the two source islands, xmcd by the cascodes (both of ldo_comp), xmtd by xm0t, and xmp2 by xmp3. xmlim sits beside xmrep to keep RL short. With xmlim at the far end of the PMOS row, RL carried 10 fF more wiring and the margin at ss_cold, 0.3 mA, was 0.6 degrees lower (``signoff sim signoff/ldo.toml loop --corner ss_cold -j 3``). The tail devices share the lower pair row with the pair.

X stays in the channel of the common-gate row and needs no metal3 column. GATE reaches the upper pair row (xm5a), the common-gate row, the two PMOS rows and both rows of the path. In the extracted netlist GATE has 122.2 fF of wiring capacitance, of which 22.5 fF is to VIN, 9.4 fF to X, 9.5 fF to the path's QD and 11.0 fF to BAL, and X has 46.7 fF (``signoff extract signoff/ldo_core.toml ldo_core``, the sum of the wiring capacitors on each net). Before the trim was drawn they were 121.6 fF and 45.7 fF. With the path drawn and before the BAL-side cascodes and the larger mirror were added, the same sums were 106.4 fF for GATE and 43.2 fF for X, and before the path was drawn 81.6 fF for GATE, 17.9 fF of it to VIN, and 43.1 fF for X. With one island per unit in two long rows, as the units were first drawn, they were 79.5 fF and 72.7 fF.

Large-signal path
-----------------

ldo_slew takes the two rows at the top of the core, above the second stage, so that its PMOS row lies next to the other PMOS rows on GATE and its pass replicas stay close to GATE's column. The rows below are placed as before. ldo_slew and ldo_comp both have an xmpd and an xmcd, so the plan names every device of the path with its instance (``xslew.xmpd``), and a bare name means a device outside the path.

Matched devices share one diffusion where they have one size and one gate net, and stand side by side where they do not:

- The mirror xmdd and xmdm share one diffusion, with VIN on the middle strip.
- The NBIAS sinks form one island, xmsd, xmtd1, xmtd2 and xmb1, so the two threshold sinks of the falling side lie next to the bias of its common gate.
- The PBS sources form two islands side by side, xmus with the two threshold sources xmut1 and xmut2, and xmb3 with the diode xmb2.
- The rising side's diode xmud and its copy xmum share one diffusion.
- The steering pair xmqa and xmqb have different gates, so each is split into two islands of two fingers, placed A B B A.
- The 1:20 pair xmto and xmpd, the common gates xmcd and xmb4, the diodes xms2 and xms4, and the pull-up xmpu with its diode xmuo stand side by side.
- The pass replicas xms3, xmru and xmur stand together at the left end of the PMOS row, beside the replica switch xmsw.

The 20 um devices and the 40 um steering pair are drawn in 10 um fingers, which Magic extracts as separate 10 um devices. These stay in the kit's widest model bin, as do the pass's 20 um fingers that the replicas copy. xmto stays one 1 um finger, so the 1:20 pair keeps the bins of the schematic. The path's rows have no dummies. Outside the core, SDN and SUP keep their 20 fF wire loads in ldo_drive, and the extraction adds 8.2 fF on SDN and 13.3 fF on SUP.

Trim
----

The string, the switch tree and the code inverters of ldo_divider take two new rows at the top of the divider's rows and the right ends of the path's two rows. The rows of the amplifier, the compensator and the path keep their devices and their order, and the rows from the input pair up move up by the height of the two new rows.

- The string is one chain of forty steps on shared heads, S40 at the left end and S0 at the right, between two dummy steps 1 um away whose ends are both on VSS. At w 8.5 um and l 0.51 um a step takes 2.67 um of the bar, and the chain's row sets the core's width.
- The switch tree stands in the row above the string, drawn in order. Each pair of switches shares the node that they feed on its middle strip, with BITN gating the left finger and BIT the right one, and stands between the two subtrees that feed it. A tree node then spans only its own subtree. The 31 pairs stand at the pitch of the chain, each centred on one of the 31 steps from xs40 to xs10, so every leaf pair stands on the step between its two taps, and each leaf's outer strip lies within 0.9 um of its tap. FB is the middle strip of the root pair, xw4_0 with xw4_1, one row below the input pair.
- The inverters stand at the right ends of the path's rows, one pair of fingers a bit in each row (xip with xbp on VIN, xin with xbn on VSS). TRIM0 to TRIM4 are labelled there, at the top of the core.

The tree and the inverters have no dummies. No divider current flows in a switch, and neither the switches nor the inverters are matched to anything.

The tree's sources and drains are wired in the string's channel below the tree, together with the taps, and only its gates rise into the tree's own channel, where the ten code lines and VSS run. A tap is then one short metal2 track between its head and its switch, and no tap or tree node needs a column. In the string's channel the taps, the tree nodes and FB take the lowest tracks, and VSS follows after a spare track. The string's channel has 9 tracks and the tree's 11. The trim's own nets choose their metal3 columns after every other net, so that the other rows keep their columns, and each code line rises by its inverter. FB rises by the input pair, 27 um left of the root pair, so that its run lies in the string's channel and not beside the pair's other nets. S0 rises at the left edge of the core by xr3, so that its run of 114 um also lies in the string's channel. Its column first stood by the string's end, and S0's track in the divider's channel then ran beside D1A with 4.6 fF between them.

Wiring capacitance of the trim's nets, the sum of the extracted wiring capacitors on each net (``signoff extract signoff/ldo_core.toml ldo_core``):

======================  ==========  ==================  ==========================
Nets                    Wiring      To the code lines   Largest
======================  ==========  ==================  ==========================
FB                      28.7 fF     0.52 fF
30 tree nodes           90.9 fF     0.75 fF             T4_0, 7.2 fF
32 tapped string nodes  161.0 fF    0.63 fF             S40, 17.9 fF
S0                      23.9 fF     0.01 fF
======================  ==========  ==================  ==========================

No tap, tree node or FB couples to VOUT or VIN by more than 0.2 fF. FB's figure includes its run to the input pair's gates, where it keeps the 6.0 fF to TAIL, 1.7 fF to VREF and 1.5 fF to GATE that it had before the trim was drawn. Before the trim FB carried 33.4 fF, with the divider's tap on it. Most of a tap's figure is its head, and S40 runs 61 um in the divider's channel to xr2, beside N1 (6.3 fF). FB's 0.52 fF to the code lines is where its column crosses six of them in the tree's channel.

The code lines matter because half of them sit at VIN in any code, so a code line beside a tree node or FB carries the supply into the feedback. In a first placement the tree's sources and drains rose into the tree's channel, beside the code lines and under their gate contacts, the code lines coupled 29 fF into the taps, the tree nodes and FB, and psr_1m at tt, 1.8 V, read 42.13 dB (``signoff sim signoff/ldo.toml psr --corner tt -j 2``). Moving those capacitors to VSS in the extracted netlist gave 47.43 dB. This what-if ran in a scratch copy of the project, whose ldo_core cell took the edited netlist through its ``extracted`` key. The present routing gives 47.46 dB, and moving its remaining 1.9 fF to VSS in the same way gives 48.13 dB. An earlier placement also stood the tree at the chain's left end instead of on its steps, and its leaves lay up to 5.3 um from their taps rather than 0.9 um.

Changing the netlist
--------------------

Sizes follow the netlists with no edit. A device that is added to ldo_erramp, ldo_comp, ldo_divider or ldo_slew must also be added to ``ROWS`` in the script, by its instance name (with ``xslew.`` in front for ldo_slew), and to ``FINGERS`` or ``PARTS`` if it is to be split. A list of names inside a row is one shared island, and ``interleave`` writes such a list from a pattern of A and B. A tuple of two names is a pair of fingers with their own gates, and a list of resistors is a chain. ``tree`` writes the switch tree's pairs in order from the names xw{level}_{index}, and ``STEPS`` lists the string from S40 to S0. The script stops with the names of every netlist device that is not placed and of every placed name that is not in the netlist. It also stops in these cases:

- a width does not split into its fingers on the 5 nm grid, or a finger would be under 0.42 um
- a device of 7 um or more would get fingers under 7 um
- an instance carries m
- a body is not on the rail that the layout ties it to
- a resistor is too narrow for its end contacts
- units of a shared island differ in model, size or gate net, are split or dummies, or two neighbours have no source or drain net in common
- the two units of a pair differ in model or size, or share no source or drain net, or both
- the steps of a chain differ in model or width, do not follow one another in series, or are shorter than 0.51 um, which Magic's poly.1a needs
- an island of a row that stands on a chain is wider than the step under it, or the row has more islands than the chain has steps
- a stub that drops into a channel would meet a stub that rises into it

LU.3 is not checked by the script. DRC finds a PMOS finger that is too tall for its row's tap.

Building
--------

::

    make gds          # build/gds/ldo_core.gds, with $PYTHON_EXE (needs klayout.db)
    make layout-png   # doc/ldo_core_layout.png, with klayout -zz
    make              # the GDS, then both sign-offs
    make test         # what CI runs: the GDS, validate and run both configurations, signoff/pending

The GDS is never committed. ``signoff/ldo_core.toml`` (kind analog) includes the locked limits, lists ldo_core with this layout and its five schematic files, and runs the tran bench. The other blocks of the regulator stay schematic and come from the bench's own include of ``blocks/ldo_all.sp``. In ``signoff/ldo.toml`` ldo_core has the same layout key, so every bench of the regulator runs on the extracted core.

Results
-------

From ``signoff run -j 2 signoff/ldo_core.toml`` on the layout of this commit, which ended SIGNOFF FAIL on DRC alone:

=====================  ==========================================================  ========
Check                  Result                                                      Status
=====================  ==========================================================  ========
DRC                    Magic: 42 of P+ poly.1a, the 40 string steps and their two  fail
                       dummies (section Trim); no other error in the kit's
                       KLayout deck or in Magic's full rules (antenna and density
                       rules are not run)
LVS                    294 devices and 15 ports match                              pass
pex                    2014.2 fF of wiring, capacitance only                       pass
core_regulation        met at every corner, see below                              pass
planted fault          dummy_gate_on_signal caught by LVS                          pass
=====================  ==========================================================  ========

=======  ===================================  ================  ==================================
Corner   Output at 0.1, 1 and 10 mA           load_shift_mv     core_regulation (1.475 to 1.525 V)
=======  ===================================  ================  ==================================
tt       1.5003, 1.4997, 1.4986 V             -1.7              met
ss_cold  1.4988, 1.4984, 1.4982 V             -0.6              met
ff_hot   1.5035, 1.5014, 1.4996 V             -3.9              met
=======  ===================================  ================  ==================================

The planted fault ``tests/faults/dummy_gate_on_signal.patch`` leaves every MOS dummy with the gate net of the device it copies. LVS then finds extra lvt devices on FB and D1A.

The regulator on the extracted core
-----------------------------------

Every row of ``signoff/ldo.toml`` runs on the extracted core, and the README gives the figures of the sign-off run named there. While the units were first drawn as one island each in two long rows, the loop and psr benches gave the same margins and rejection within 0.6 degrees and 0.2 dB as the compact layout (``signoff sim signoff/ldo.toml BENCH -j 3`` at ss_cold and ff_hot). With every wiring capacitor removed from both extracted netlists, the margins of the two layouts were within 0.3 degrees of each other, so the rest comes from the wiring.

With the trim drawn, the dc, loop and psr benches ran at tt on the extracted core and on the schematic of the same commit (``signoff sim signoff/ldo.toml BENCH --corner tt -j 2``, then with ``--schematic --out DIR``). The rows and records:

=====================================  ======================  ======================
Row (figure)                           Extracted core          Schematic
=====================================  ======================  ======================
vout, 120 values                       1.4858 to 1.5107 V      1.4871 to 1.5104 V
vout_spread_light, 1.75 V              1.4836 to 1.5179 V      1.4841 to 1.5159 V
vout_spread_light, 1.95 V              1.4844 to 1.5181 V      1.4848 to 1.5159 V
vout_spread_full, 1.75 V               1.4827 to 1.5122 V      1.4809 to 1.5170 V
vout_spread_full, 1.95 V               1.4828 to 1.5135 V      1.4810 to 1.5185 V
pm, 0.1 mA                             53.04 deg               53.97 deg
stability, 0.3 mA                      57.35 deg               56.35 deg
stability, 1 mA                        54.80 deg               49.89 deg
stability, 3 mA                        56.91 deg               53.62 deg
pm, 10 mA                              59.92 deg               59.15 deg
loop_1meg_db, 10 mA (record)           38.63 dB                38.25 dB
dip_db, 10 mA (record)                 0.50 dB at 15.8 MHz     none
psr_1m, 1.8 V                          47.46 dB                55.46 dB
psr_1m, 1.95 V                         49.07 dB                66.30 dB
psr_gain_2m                            -0.22 dB                -1.95 dB
cff_gain_1meg_db, 1.8 V (record)       10.86 dB                21.46 dB
=====================================  ======================  ======================

Every row is met on both but psr_gain_2m, the stretch row that stands in ``signoff/pending``. The spread rows give mean minus and plus 3 sigma over 30 samples. Three extractions that differed only in the trim's placement and routing gave means of 1.5003, 1.5014 and 1.5007 V and sigmas of 5.1 to 5.7 mV at 0.1 mA and 1.75 V on the same bench, so differences of that size between the two columns are the scatter of thirty samples whose mismatch draws follow the extracted netlist. The extracted core has 3 to 5 degrees more margin at 1 and 3 mA than the schematic, whose wire loads are estimates, and this was not traced.

The rejection at 1 MHz is set by how well Cff cancels at the gate (architecture plan, section Supply rejection). On the schematic it cancels deeply, and the extracted core's wiring moves the null, as it did before the trim was built, when psr_1m at tt, 1.8 V, read 39.79 dB on the extracted core (table below). Of the 8 dB between the two columns here, 0.7 dB is the code lines' coupling that remains (section Trim), and the rest was not split further.

Every bench of ``signoff/ldo.toml`` but contrib ran once at tt with the path drawn, and once on commit 0d6b417, where ldo_slew was still a schematic block beside the drawn core (``signoff sim signoff/ldo.toml BENCHES --corner tt -j 2 --out DIR``, the older commit from an export of its tree). contrib perturbs schematic instances and runs only with ``--schematic``, so it was not run. The rows at tt:

=====================================  ===============  ===============  ==========================
Row (figure)                           ldo_slew         ldo_slew drawn   Change
                                       schematic
=====================================  ===============  ===============  ==========================
fast_undershoot, rising edge           522.6 mV         538.2 mV         +15.6 mV (+3.0%)
fast_undershoot, falling edge          101.3 mV         100.2 mV         -1.1 mV
fast_overshoot, falling edge           280.9 mV         281.1 mV         +0.2 mV
fast_bursts, rising edge               3                3
fast_settle                            0.737 us         0.728 us         -1.3%
undershoot, 1 us edges                 239.3 mV         240.9 mV         +0.7%
line_step, worst of 12                 52.04 mV         52.06 mV         +0.04%
supply_immunity, worst of 6            -0.895 mV        -0.903 mV        -0.01 mV
ipd (ivin_ua)                          0.0354 uA        0.0355 uA        +0.1%
iq (ignd_ua)                           115.87 uA        115.91 uA        +0.04%
pm, 0.1 mA                             52.80 deg        52.95 deg        +0.16 deg
stability, 0.3 mA                      57.27 deg        56.94 deg        -0.33 deg
psr_1m, 1.8 V                          39.78 dB         39.79 dB         +0.01 dB
psr_5meg_db, 1.95 V (record)           22.15 dB         21.46 dB         -0.69 dB
psr_gain_2m                            -1.505 dB        -1.419 dB        +0.09 dB
load_shift                             -5.655 mV        -5.648 mV
wakeup                                 1.316 us         1.361 us         +3.5%
ring_decay_up, 10 mA                   0.1015           0.0984           -3.0%
ring_decay_down, 10 mA                 0.0871           0.0836           -4.1%
model_psr, 1.8 V                       0.174 dB         0.139 dB         -0.035 dB
vout_spread_light, 1.95 V              1.5264 V         1.5247 V         -1.7 mV
vout_spread_full, 1.75 V               1.4786 V         1.4839 V         +5.4 mV
=====================================  ===============  ===============  ==========================

The drawn path loses 15.6 mV of the rising edge's undershoot, with nearly the same drop at 5 and 10 ns (50.5 and 193.2 mV against 50.5 and 192.8 mV), so the difference arises later in the edge, while the path conducts. The likely cause is the wiring that the path's nodes now carry, with 25 fF more on GATE. It was not traced further. The 30-sample rows moved more than the rest: the sigma of the output at 10 mA fell from 6.5 to 4.8 mV at 1.75 V, while the tran bench's outputs without mismatch are equal to 0.1 mV. The path's devices now sit inside the extracted core, so each sample likely draws other mismatch values for the same devices, and thirty samples estimate sigma only to within 0.78 to 1.21 of its value. This was not checked with more samples.

Tool findings
-------------

- tool: signoff renames inner-net probes to the extracted names only when the drawn cell is at the top of the deck. In the tran bench ldo_core sits four levels down (``xdut.xreg.xdrive.xcore``), and the probes ``v(xdut.xreg.xdrive.xcore.xamp.d1a)`` and ``xamp.tail`` were passed on as written, while the extracted netlist names those nets ``xamp_d1a`` and ``xamp_tail``. ngspice stopped with "no such vector as 'v(xdut.xreg.xdrive.xcore.xamp.d1a)'" and the run gave no value. The record of the pair's Vds was therefore removed from the bench. The probe of ``xcore.fb`` in the dc bench still works, because FB is a net of ldo_core itself and keeps its name.
- tool: ``signoff sim signoff/ldo.toml`` labels every row "met on the schematic" or "missed on the schematic" although ldo_core then runs from its extracted netlist. The run's ``cells.spice`` holds "ldo_core, extracted by Magic", the closing line lists only the other five cells as schematic, and the figures equal those of ``signoff sim signoff/ldo_core.toml tran``.
