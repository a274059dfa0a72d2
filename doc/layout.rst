MDAC core layout
================

The MDAC stage core (cell ``kenola_mdac``, with the amplifier and CMFB inside it) is drawn flat by
``layout/kenola_mdac.py``, which gdstk runs through ``make layout`` to write
``build/layout/kenola_mdac.gds``. Device sizes and nets are read from cells/kenola_mdac.spice,
cells/kenola_amp.spice and cells/kenola_cmfb.spice, so a change of size or of a net there needs no
change of the script. Only new or removed devices need a line in the placement tables.

.. image:: mdac_layout.png

The picture is made by ``make layout-png`` from the GDS of this script (layout only, no simulation).

Placement
---------

Every device is a block drawn by ``layout/draw.py`` after the kit's generators: MOS fingers with a
source bar below, a drain bar above the poly gate bar and a gate pad on metal 1 at the gate bar's
end, a bulk tap strip below and a tap column on each side (latch-up rule LU.3), res_high_po units
with their slotted contacts and cap_mim_m3_1 units whose capm plate is taken up to metal 4.

Blocks stand in two rows that face one routing channel. The tables ``ROW_P`` (above the channel)
and ``ROW_N`` (below it) in ``layout/kenola_mdac.py`` give their order. The p half lies left of the
centre and the n half mirrors it on the right.

================  ======================================================================
Row               Contents, left to right
================  ======================================================================
P                 p-side transmission-gate PMOS, bias and replica PMOS, VCMI and
                  compensation MIMs, M1 and its cascode, M4, M2c, M2, plate-B switch, Cs
                  array, then the n half mirrored, M7a, M7ac, M7b, CMFB loads
N                 p-side transmission-gate NMOS, bias NMOS and resistors, M4s, RK, M3c,
                  M3, M5c, M5, M6, M6c, the R1 and R2 row, the n half mirrored, CMFB pairs
                  and tails, n-side transmission-gate NMOS
================  ======================================================================

Each PMOS sits in the n-well of its own bulk net. Blocks that share a bulk net abut and share a
well, so M2, M2c and M4 of one half stand in one well on X, and every transmission-gate PMOS has a
well of its own on its signal side.

The R1 and R2 units are one res_high_po_2p85 unit (2.85 um by 7.6 um, all in one orientation) in
one row with a dummy at each end. On each side the R2 unit stands at the centroid of the ten R1
units of that side (two single units and the series chain of eight). Dummies have both ends and
their body on VSS.

The eight Cs units (4.85 um square) stand in two columns beside the two followers, one column a
side, with a dummy unit above and below each column. The active units of a column share one
metal-3 bottom plate (AP or AN), and their capm plates share one metal-4 plate. Dummy plates are
tied to VSS through a metal-3 strip between the columns.

Routing
-------

Every terminal bar is reached by a metal-2 lane that runs straight from it into the channel, where
each net has a metal-3 track of its own, only as long as its lanes span. Lanes of one net may
stack, lanes of different nets keep 0.3 um apart, and a lane is only placed where no lane of the
other row that reaches past its track stands. Nets of row N lie low in the channel and those of
row P high, which leaves few such crossings. VSS and VDD have a 2 um track at each edge of the
channel, joined at both channel ends, so supply lanes stay short. Supply terminals take up to
four lanes and long bars of other nets two.

Plate B (BP, BN) takes no track. A metal-4 strap runs straight from the Cs column's metal-4 plate
across the plate-B switch to the follower's gate pad, and a via stack drops it to the switch
drain and the gate pad.

The fingers are fewer and wider than in the schematic, with each device's total width and length
kept, so that the extraction stays small. Netgen merges the parallel fingers for LVS.

==============================  =================  ==============
Device                          Schematic nf       Drawn fingers
==============================  =================  ==============
M1, M1c (each of four)          70                 14 of 50 um
M7a, M7ac                       98                 20 of 49 um
M5, M6 (each of four)           26                 5 of 52 um
M2, M2c (each of four)          8                  4 of 20 um
M5c, M6c (each of four)         6                  2 of 30 um
M3 (each of two)                4                  2 of 20 um
M4 (each of two)                1                  2 of 18 um
M7b                             6                  3 of 15 um
every other transistor          1 or 2             1
==============================  =================  ==============

Results
-------

========================================  ==============================================
Figure                                    Value
========================================  ==============================================
cell size                                 373 um by 179 um (66733 um2)
transistors drawn                         67, as 195 fingers
extracted devices                         195 MOS, 29 res_high_po, 17 MIM (4 of them
                                          dummies with both plates on VSS)
DRC                                       zero errors, KLayout deck and Magic
LVS                                       match
========================================  ==============================================

DRC and LVS come from ``signoff run signoff/mdac.toml --only drc,lvs`` (logs in
build/signoff/mdac/). The planted layout fault (tests/faults/layout_dropped_via.patch) is caught by
LVS in ``signoff run signoff/mdac.toml --only faults``.

Plate B
-------

Each fF on the follower gate lowers the gain by about 0.46 %, and the wiring budget is 3 fF a side.
The extracted wiring capacitance on the plate-B nets, from ``signoff extract signoff/mdac.toml
kenola_mdac`` (build/extracted/kenola_mdac.spice), is given below in fF. The MIM units themselves
are devices and are not counted.

=====================  =====  =====
Other net              BP     BN
=====================  =====  =====
own plate A            12.81  12.81
VSS                    3.67   3.66
follower drain (D)     2.79   2.81
follower source (X)    2.77   2.77
VCMI                   1.10   1.09
other plate B          0.44   0.44
PSE                    0.22   0.23
total                  23.85  23.95
=====================  =====  =====

The part to plate A (metal-4 plate over the gaps of the bottom plate, and capm fringe) adds to Cs
and does not divide the gain. D and X follow the gate, so their share is mostly bootstrapped. The
remaining 5.5 fF a side (VSS, VCMI, the other plate and PSE) is above the 3 fF budget. A trial
extraction without the strap left 1.2 fF to VSS and the 0.44 fF between the plates, which come from
the array and its dummies, and a trial without the plate-B switch in the strap's path took 1.8 fF
to VSS and all of VCMI away, so the switch's drain wiring is the largest part to cut next.

Simulation time
---------------

``signoff sim signoff/mdac.toml mdac_gain --corner tt`` holds two stages (the stage and its load
stage). Its CPU time (user time of the command, one thread) is 124 s with ``--schematic`` and 458 s
on the extraction. The bench stops on the extraction because its headroom probes (@m vectors) do not
exist there, so it prints no gain figure. A straight-line fit of the residues that the same run
prints gives 1.991 at tt, against 2.005 on the schematic without wire-load estimates.
