MDAC core layout
================

This drawing is of the previous amplifier, with the M5 to M6 copy into R2. The reference
amplifier's schematic has devices that the script has no place for (M1a and M1b, the trim
group, the Miller and string-centre capacitors, the arm replica and the new CMFB), so ``make
layout`` stops on it, and signoff/mdac.toml has no layout to judge until the core is redrawn by
hand for the new amplifier. The rest of this manual describes the previous drawing.

The MDAC stage core (cell ``kenola_mdac``, with the amplifier, CMFB and stage bias inside it) is
drawn flat by ``layout/kenola_mdac.py``, which gdstk runs through ``make layout`` to write
``build/layout/kenola_mdac.gds``. Device sizes and nets are read from cells/kenola_mdac.spice,
cells/kenola_amp.spice, cells/kenola_cmfb.spice and cells/kenola_stagebias.spice, so a change of
size or of a net there needs no change of the script. Only new or removed devices need a line in
the placement tables.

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
P                 p-side transmission-gate PMOS, stage-bias and replica PMOS, VCMI MIM,
                  M8c, M8b, M8a, M1, M1c, the Miller MIM (CC) and the Y MIM (CY), M4,
                  M2c, M2, plate-B switch, Cs array, then the n half mirrored from the
                  plate-B switch to M8c, CMFB loads and their cascodes, the CMFB MIM,
                  n-side transmission-gate PMOS
N                 p-side transmission-gate NMOS, stage-bias NMOS and resistors, M4s, M6c,
                  M6, M5, M3, M3c, M5c, RK, the R1 and R2 row, the n half mirrored, CMFB
                  tail and pair, n-side transmission-gate NMOS
================  ======================================================================

Each PMOS sits in the n-well of its own bulk net. Blocks that share a bulk net abut and share a
well, so M2, M2c and M4 of one half stand in one well on X, and every transmission-gate PMOS has a
well of its own on its signal side.

The devices on X (M1c, M4, M2c and M2 above the channel, M5c and RK below it) stand next to the
R1 units' X ends, and the devices on Y (M3c and the gates of M5 and M6 below, CC, CY and M2c above)
stand within 52 um of each other, so the tracks of X and Y are 67 um and 52 um long. The Miller
MIMs stand next to M1c, so the XC track (105 um) is little longer than the 70 um that the R1
centre taps of both halves need.

M5 and M6 of one half are drawn side by side in one orientation with fingers of one width (12 and
13 fingers of 20 um), so the copy ratio is a count of identical fingers. Their cascodes M5c and M6c
are drawn the same way (12 and 13 fingers of 4 um).

The R1 and R2 units are res_high_po_5p73 units (5.73 um by 7.6 um, all in one orientation) in one
row with a dummy at each end. On each side the two R2 units stand between the two pairs of R1
units, so the R2 pair and the R1 quad share one centroid. Dummies have both ends and their body on
VSS.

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
four lanes, Y and XC one, and long bars of other nets two.

The switch clocks (PS, PSB, PSE and the six SEL lines) have their tracks at the channel's edges,
next to the supply tracks: those of row N at the lower edge and those of row P at the upper edge.
A 0.4 um VSS track runs the full width between each clock group and the analog tracks and is tied
to the VSS joins at both channel ends, so no analog track runs beside a clock track.

Plate B (BP, BN) takes no track. A metal-4 strap runs straight from the Cs column's metal-4 plate
across the plate-B switch to the follower's gate pad, and a via stack drops it to the switch
drain and the gate pad. The plate-B switch is drawn with a bare drain: its drain bar is as long as
the diffusion and it has no tap column beside the drain.

The drawn fingers are fewer and wider than in the first cut's schematic, and the schematic's nf now
follows them, so that the schematic and the extraction bias alike (a device's current depends a
little on its finger width). Netgen merges the parallel fingers for LVS.

==============================  ==============
Device                          Drawn fingers
==============================  ==============
M1 (each of two)                14 of 53 um
M1c (each of two)               6 of 50 um
M8a (each of two)               10 of 51.6 um
M8c (each of two)               3 of 40 um
M5, M6 (each of two)            12, 13 of 20 um
M5c, M6c (each of two)          12, 13 of 4 um
M2, M2c (each of four)          4 of 20 um
M3 (each of two)                2 of 20 um
M4 (each of two)                2 of 18 um
CMFB tail                       2 of 15 um
every other transistor          1
==============================  ==============

Results
-------

========================================  ==============================================
Figure                                    Value
========================================  ==============================================
cell size                                 383 um wide, 69981 um2 (sign-off's area figure)
transistors drawn                         69, as 244 fingers
Magic's extraction                        244 MOS, 20 res_high_po (2 of them dummies),
                                          18 MIM (4 of them dummies), 865 capacitors
own extracted netlist                     69 MOS, 20 res_high_po, 18 MIM, 278 capacitors
DRC                                       zero errors, KLayout deck and Magic
LVS                                       match
========================================  ==============================================

DRC, LVS, the extraction check, the planted layout fault (tests/faults/layout_dropped_via.patch,
caught by LVS) and the stage gain on the own extracted netlist come from ``signoff run
signoff/mdac.toml``, which gives SIGNOFF PASS. Its gain bench (benches/mdac_gain_core.sp) holds
drawn cores only: the stage bias is a bench sink of 20 uA and the next sub-ADC is its input
capacitance.

=======  ======
Corner   Gain
=======  ======
tt       1.987
ss_cold  1.980
ss_hot   1.994
ff_hot   1.963
=======  ======

Own extracted netlist
---------------------

Magic's extraction, as sign-off runs it, writes one device for each drawn finger, which makes the
core several times slower to simulate than its schematic. ``make extracted`` therefore writes the
netlist that sign-off simulates (the ``extracted`` key of kenola_mdac in signoff/mdac.toml and
signoff/kenola.toml). It takes Magic's extraction through layout/magic.toml, a configuration that
names the GDS only, and ``layout/extracted.py`` then makes one device with its nf of each group of
parallel fingers of one size (summing ad, as, pd and ps). Every coupling under 1 fF between two
signal nets is lumped into one capacitor to VSS on each of its nets, except those of BP and BN,
which stay whole because the gain depends directly on their coupling to each other. Net names stay
Magic's, so net probes reach the same nets. Sign-off's pex check matches this netlist against the
schematic and checks that it holds at least half of Magic's capacitance. It holds 4110 fF against
Magic's 3978 fF in 276 capacitors, because a lumped coupling is counted at both of its nets.

Plate B
-------

Each fF on the follower gate lowers the gain by about 0.46 %, and the wiring budget is 3 fF a side.
The extracted wiring capacitance on the plate-B nets, from Magic's extraction of this layout
(``make extracted``, build/layout/kenola_mdac.magic.spice), is given below in fF. The MIM units
themselves are devices and are not counted.

=====================  =====  =====
Other net              BP     BN
=====================  =====  =====
own plate A            12.83  12.83
VSS                    3.30   3.30
follower drain (D)     2.79   2.81
follower source (X)    2.76   2.76
VCMI                   1.08   1.07
other plate B          0.44   0.44
PSE                    0.23   0.23
total                  23.49  23.59
=====================  =====  =====

The part to plate A adds to Cs and does not divide the gain. D and X follow the gate, so their
share is mostly bootstrapped. The remaining 5.05 fF a side (VSS, VCMI, the other plate and PSE) is
still above the 3 fF budget; the first cut had 5.43 fF. The bare drain took 0.37 fF to VSS away.

Two other placements were extracted and set aside. With the plate-B switch standing on the
follower, out of the strap's path, and the follower next to the Cs column, the total was 5.56 fF
(VSS 3.43, VCMI 1.17, PSE 0.46, other plate 0.44), because the switch's lanes then cross the
follower's gate strap. A narrow dummy strip between the Cs columns took only 0.03 fF away. A
trial extraction without any connection from the switch to the strap put 1.06 fF to VCMI, 0.51 fF
to VSS and 0.19 fF to PSE on the switch drain alone, most of it between the drain and source
metal-1 columns of the single 6 um finger, so this part stays as long as the switch is one finger
of 6 um. The rest to VSS (about 2.4 fF) lies in the Cs array and its strap to the follower.

Inner nodes of the amplifier
----------------------------

The capacitance of the amplifier's inner nets, summed over every capacitor that Magic's extraction
(``make extracted``, build/layout/kenola_mdac.magic.spice) puts on the net, is given below in fF
for the p half (the n half is within 4 fF of it). The device part is a Magic extraction, with the
same script, of the placed blocks with their labels but without lanes, tracks and joins, so it
holds the metal, the local interconnect and the n-wells inside the device blocks. The wiring is
the total less the device part. Device junctions are parameters of the transistors and are not
counted in either.

==========  =========  =========  ======  ==============  ============
Net         Total,     Total,     Device  Wiring, before  Wiring, now
            before     now        part
==========  =========  =========  ======  ==============  ============
X (XP)      191.6      187.3      127.5   64.1            59.8
X (XN)      190.9      188.9      127.4   63.4            61.4
Y (YP)      90.2       88.1       52.4    37.8            35.7
Y (YN)      95.3       91.4       52.4    42.9            39.0
XC          103.4      78.7       33.3    70.2            45.4
sp          169.0      169.3      150.4   18.6            18.8
s8p         128.1      128.3      103.2   24.8            25.1
s6p         82.3       82.5       63.6    18.8            18.9
==========  =========  =========  ======  ==============  ============

Most of X lies in its own devices. The device part is 52 fF to VSS (the X well of M2, M2c and M4
and the drain metal of M1c and M5c), 28.5 fF to sp and 11 fF to VBPC inside M1c (its drain and
source columns run side by side over the full 50 um finger width), and 15 fF to DP inside M2. Of
the wiring, 17 fF is to VSS and the rest is spread over the nets that X's lanes cross. The XC
track was shortened from 236 um to 105 um, which took its coupling to VCM from 22 fF to 10 fF.

The plate-B nets carry 5.1 fF a side that the follower does not bootstrap, as before, and 4.8 fF
of it is already in the device part (the Cs array with its dummies, the metal-4 strap and the
plate-B switch), so the channel placement does not reach it.

Benches on the extracted core (own netlist, signoff/kenola.toml, kenola_bias and the comparator
as schematics), before on the placement of the previous revision and now on the present one:

=================================  ===============  ===============
Bench, corner                      Before           Now
=================================  ===============  ===============
mdac_settle, tt (residue error)    1.7 %            1.71 %
amp_loop, ss_cold (differential)   56.0 deg         55.7 deg
amp_loop, ss_cold (common mode)    not recorded     69.8 deg
=================================  ===============  ===============

The wiring that the placement removed (4 fF at X, 2 to 4 fF at Y, 25 fF at XC) moves neither
figure, so the slower settling on the extraction comes from the device part of X and Y, which the
schematic does not carry, more than from the routing.

Channel coupling
----------------

The largest couplings from a switch clock to an analog net, from the same extraction, in fF:

=========================  ==============  ==============
Pair                       Without shield  With shield
=========================  ==============  ==============
SELZ to VBN                29.85           0.57
IBIAS to PSB               21.18           0.51
OUTP to PS                 0.15            0.15
largest remaining pair     2.50            2.12 (SELZB to VCM)
every clock to analog net  123.4           69.5
=========================  ==============  ==============

The remaining couplings are at the transmission gates, where a clock's lane meets the gate's own
signal nets.

Simulation time
---------------

CPU times are the user time of ``signoff sim CONFIG BENCH --corner tt`` (one ngspice thread) on
this machine, with up to three runs side by side. mdac_gain holds two stages (the stage and its
load stage). The ratio is against the schematic's time.

==========================================  ===========  =====  ======
Netlist of kenola_mdac in mdac_gain         CPU time, s  Ratio  Gain
==========================================  ===========  =====  ======
schematic (``--schematic``)                 109          1.00   2.0104
Magic's extraction                          513          4.69   1.9690
own netlist, couplings under 0.1 fF lumped  163          1.49   1.9688
own netlist, under 1 fF, BP and BN whole    112          1.03   1.9690
==========================================  ===========  =====  ======

Merging the 252 fingers into 69 devices, with 678 capacitors left, took the time from 513 s to
163 s, and lumping the couplings under 1 fF, with 276 capacitors left, took it to 112 s without
moving the gain. The last row is the netlist that ``make extracted`` writes. Lumping under 1 fF with BP and BN lumped
too moved the gain to 1.9728, which is why those two nets stay whole.

Benches on the extracted core of the placement of the previous revision at tt (own netlist,
signoff/kenola.toml, kenola_bias and the comparator as schematics), not rerun on the present one:

=============  ===========================================  ===========
Bench          Figures                                       CPU time, s
=============  ===========================================  ===========
mdac_gain      gain 1.9690, largest deviation 0.070 %,      112
               common-mode shift 7.6 mV
amp_loop       phase margin 68.9 deg (differential),        19
               71.7 deg (common mode)
cmfb_loop      phase margin 56.0 deg                         17
mdac_settle    residue error 1.66 % (limit 0.4 %)            125
=============  ===========================================  ===========

Net probes and injections on inner nets (xdut.xamp.xp, xdut.bp) reach the extracted nets, which
sign-off renames (xdut.xamp_xp). The gain on the extraction is 2.1 % under the schematic's, mostly
from the plate-B wiring above. The settling miss is described in the note on residue settling on
the extracted core.
