MDAC core layout
================

The MDAC stage core (cell ``kenola_mdac``, with the residue amplifier, the CMFB and the stage bias
inside it) is drawn by hand in four scripts under layout/, one a block, and written flat to
``build/layout/kenola_mdac.gds`` by ``make layout``. Every device group has its coordinates in
its script and every wire is a straight metal segment between points written there, so the
drawing changes only where a script is edited. The device primitives (MOS finger rows after the
kit's generators, res_high_po units, cap_mim_m3_1 units) are in layout/draw.py, and the placement
and wiring helpers in layout/hand.py.

.. image:: mdac_layout.png

The picture is made by ``make layout-png`` from the GDS (layout only, no simulation).

==================  ==========================  ===============  ==========
Block               Script                      Size (um)        Area (um2)
==================  ==========================  ===============  ==========
stage core          layout/kenola_mdac.py       137.0 x 193.7    26,533
residue amplifier   layout/kenola_amp.py        133.4 x 83.8     11,176
stage bias          layout/kenola_stagebias.py  64.1 x 47.1      3,019
CMFB                layout/kenola_cmfb.py       63.2 x 24.9      1,575
==================  ==========================  ===============  ==========

The outlines are those that each script prints when it is run (make layout on d77868d, layout
only).

The core is 33 % larger than the plan's 20,000 um2. Most of the excess is the switch banks'
drops to the bus, which leave the corners beside the Cs array empty, and the gap of links over
the amplifier.

Floorplan
---------

From the bottom up the core holds the bus of references and clocks, the Cs array with the plate-A
switch banks on both sides and the plate-B switches under it, the residue amplifier, a gap of
links, and the stage bias (left) beside the CMFB (right). The p half is left of the vertical axis
and the n half mirrors it on the right, in every block.

The bus is a set of metal-2 lines under the core (VSS, VREFP, VREFN, VCM, VCMI, INP and INN on one
split line, PS, PSB, PSE, SELP, SELPB, SELZ, SELZB, SELN, SELNB), 0.8 um apart. Every switch
reaches its gate and source line by a metal-3 drop.

Over the amplifier, each net between the amplifier and the cells above it has one metal-2 line,
reached by metal-3 risers from the amplifier's top pins and drops from the cells' bottom pins:
OUTP and OUTN to the CMFB, IBIAS, VBN, VBNC, VBP and VBPC from the stage bias, VCM, VCMI, VSS and
VDD. XC runs in metal 4 from the amplifier's string-centre capacitor to the CMFB. VCM and VCMI
climb from their bus lines in metal 3 outside the amplifier's edges.

Matching
--------

- Cs: 24 units of 4.85 um (50 fF) in a 6 by 4 grid, 2 um apart. The eight active units are the
  2 by 2 block of each half, inside a ring of 16 dummies whose plates are tied together and to
  VSS. Each half's active units share one metal-3 bottom plate (plate A) and one metal-4 sheet
  (plate B). Plate A leaves the array in metal 2 through the gap between its rows, because metal
  3 must keep 1.34 um from a dummy's capm; plate B leaves in metal 4 through the gaps of the top
  and bottom dummy rows.
- Plate-B trim: one 1 um cap_mim_m3_1 square a side (the kit's smallest) from plate B to VSS,
  between the two plate-B switches, its top plate taken in metal 4 to the switch drain's riser.
  Both share one metal-3 bottom plate on VSS.
- String: the Rb, Ra and trim units are res_high_po_5p73 units of 7.6 um in one row a half, in one
  orientation at a 7.13 um pitch, from the axis outwards Rb, Rb, a shorted unit on X, the two trim
  units, Ra, Ra, and a dummy tied to VSS at the outer end. The p row mirrors the n row, so the
  centroid of all Rb units and that of all Ra and trim units lie on the axis, and the gain
  (R2/R1 over both halves) is first-order free of a gradient across the core. The shorted unit
  keeps the pitch of the row where the trim group lost a unit.
- Follower: M2 and M2c of a half are one stacked diffusion (X contact, IN gate, D, K gate, Y
  contact), on one n-well on X, with D contacted once a column and tied lightly in metal 2 so that
  LVS sees two devices. The two halves' islands stand mirrored on either side of the axis. They
  are not interdigitated with each other, because each well is on its own X: finger by finger the
  wells cannot alternate, and split islands in ABBA order would double the well edge on X, which
  is already over its wiring budget.
- M1a, M1b, M1c and M4 of a half stand in one row at the top, mirrored about the axis. M3, M3c, M5,
  M7 and M7s and the Miller capacitor mirror their counterparts in the same way.
- Stage bias: the seven Ra replica units are the string's unit, in one row with a dummy at each
  end; the three devices on IBIAS stand side by side in one orientation; xma and xmac are split in
  halves mirrored about the cell's centre; the error amplifier's pair is mirrored about one axis.
- CMFB: the averaging resistors lie along x, the sense pair is drawn ABBA and its mirror load
  mirrored.

Design rules worth knowing
--------------------------

Two rules of the kit shaped the drawing: no li, metal 1, poly, diffusion, tap or n-well may lie
under a capm (KLayout capm.10), so no MIM stands over a device, and metal 3 that is not part of a
MIM's own plate keeps 1.34 um from the capm edge (Magic capm.11). Metal 2 under a capm must
enclose it by 0.14 um, and metal 3 and 4 wider than 3 um need 0.4 um spacing.

Wiring against its budget
-------------------------

``make wiring`` prints each critical node's capacitance in Magic's extraction of the drawn core
(every capacitor on the net, to ground and to every other net, except a plate's coupling to its
own other plate, which adds to Cs), against the plan's budget. From ``make wiring`` on d77868d
(extracted layout; the largest parts are read from the same netlist):

==================  =======  =======  ======  ======================================================
Node                p side   n side   Budget  Largest parts (p side)
==================  =======  =======  ======  ======================================================
plate B (BP, BN)    18.1     18.1     3       VSS 8.7, X 5.4, VCMI 1.1, Y 1.1
plate A (AP, AN)    25.6     25.6     30      VSS 10.6, VREFP, VREFN, VCM and INP 2.8 each
X, with its wells   85.0     84.1     60      VSS 40.2 (the follower's well, about 27), S1 12.4, VBPC 7.5
Y                   31.6     31.6     30      VSS 7.5, X 6.6, Z 5.0, K 4.1
OUT                 41.3     40.4     50      VSS 24.3, VDD 6.4, IBIAS 3.6
==================  =======  =======  ======  ======================================================

Plate A and OUT are within their budgets and Y is 1.6 fF over. Plate B and X cannot meet theirs
with the present devices, so those two budgets of the plan are wrong for this amplifier. On plate
B, 5.4 fF is the follower's own sideways coupling from its X source columns to its IN gates (3.8
fF of it from the local interconnect alone), and the gate poly bar, its pad and the metal-4 run
add about 2.5 fF, so 3 fF is below what M2 at 160 um brings by itself. The trim capacitor's own
metal-4 run adds 1 fF; the trim capacitor itself is a device and is not counted here. On X, the follower's
226 um2 well is about 27 fF at the deck's 120 aF/um2, and M1c, 270 um wide with its drain on X,
brings 25 fF of coupling to S1, VBPC and VSS; reaching 60 fF needs other device sizes or another
well assignment, not wiring. The gain is trimmed for the plate-B divider that the drawing has
(Ra/Rb = 1.25 and the plate-B trim capacitors), and the settling and margin rows are judged on
the extracted core, which carries all of it.

The drawn straps of M1c's drain, the stack's Y columns, M3c's drain and source and the drains of
M5 and M4 are local interconnect with short metal-1 stubs, which took 26 fF off X and 16 fF off
OUT (extractions of the amplifier alone, failure note "Wiring of X, Y and plate B over the plan's
budgets"). Each of these is in series with a current-source output or a cascode, where tens of ohms do
not matter, but wire resistance is not extracted (parasitics "c"), so that series resistance is
an estimate, not a simulated figure.

Extracted netlist
-----------------

``make extracted`` runs ``signoff extract layout/magic.toml kenola_mdac`` (Magic, as sign-off
runs it) and reduces the result with layout/extracted.py: the parallel fingers of each device
group become one device with its nf, couplings under 1 fF between two signal nets are lumped to
VSS at both ends, and every coupling of plate B is kept. The result,
``build/layout/kenola_mdac.extracted.spice``, is the netlist that signoff/kenola.toml,
signoff/mdac.toml, benches/crossings.toml and benches/converter_runs.toml simulate for every
instance of kenola_mdac. On d77868d (make extracted) it has 318 fingers as 68 devices and 555
capacitors (2188 fF) as 238.

The planted layout fault of signoff/mdac.toml (tests/faults/layout_dropped_via.patch) stops the
via stack on each plate-B switch's drain at metal 3, so the switches lose plate B, and LVS must
fail.

Run time
--------

On the first trial extraction (the drawn core with its stage bias still a schematic), mdac_gain
took 24 s of CPU at tt, and the whole-converter corner at tt was stopped after 31 minutes of CPU
in ngspice's transient operating point (failure note "Whole-converter run stalled in its operating
point"). On the full drawing the whole-converter corners took 561, 591, 524 and 545 s of CPU at
tt, ss_cold, ss_hot and ff_hot (ngspice's analysis time in make signoff on 433e149, with every core
busy).
