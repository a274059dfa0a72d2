Stage core, second revision
===========================

The second revision changes the output side of the residue amplifier and the CMFB, and rebalances R1, R2 and the return current. The input side (M1 and its cascode, the follower M2 with its drain cascode and level shift, M3 and its cascode, the return M5 and its cascode, the VCMI replica and the local bias) keeps the first cut's topology. The first cut's figures quoted here are from its DC operating points with the amplifier input held at VCMI and at VCMI +/- 0.125 V a side (schematic, an own design run of kenola_mdac in amplify).

Output side
-----------

In the first cut, the two R2 met at T, which a fixed PMOS M7a (830 uA) and a CMFB-driven PMOS M7b (110 uA) fed. Two source-coupled pairs sensed OUTP and OUTN against VCM. The output common mode moved by -121 mV at ss_cold and +106 mV at ff_hot between idle and a full-scale residue, because the sense pairs left their linear range and the CMFB held only 12 % of the common-mode current. T also had to stay under VDD less the M7 stack, which capped R2 I6 near 0.47 V.

In the revision, each output has its own cascoded PMOS source M8 (M8a on VBP, a fixed share, and M8b on CMC, the CMFB share, both into one cascode M8c on VBPC). M8 supplies the standing current of M6, so R2 carries only the signal current and T carries no DC current. T is then the resistive midpoint of the two outputs, that is the output common mode itself, and the CMFB senses T.

The CMFB is one NMOS source-coupled pair (lvt), T against VCM, with a tail from VBN. The drain on the VCM side is the diode CMC, which M8b mirrors, and the drain on the T side has a matching diode to VDD. When T rises, the VCM-side current falls, CMC rises and M8b gives less current, so the output common mode falls. Because T carries no differential swing, the pair sees only the common-mode error, and the sense stays linear at any residue. The budgets:

====================================================  ===========================================
Item                                                  Budget
====================================================  ===========================================
share of the output common-mode current on CMC        at least 60 %
CMFB loop gain at idle and at full-scale residue      at least 100
CMFB phase margin (cmfb_loop)                         at least 45 deg at every corner
output common-mode shift, idle to full-scale residue  printed by mdac_gain, bounded by an own row
M8 output resistance against R2 (gain error)          at most 0.3 %
====================================================  ===========================================

Headroom at 1.71 V: the output spans VCM +/- 0.25 V a side, so M8 and M8c share 0.56 V at the top of the swing and M6 and M6c share 0.65 V at the bottom.

Return and R1, R2
-----------------

The return M5 carries I5 = I1 - I2 - ILS - i, where i = vid / (2 R1) is the signal current through R1. With a 1:1 copy into R2, the full-scale signal current is i = 0.25 V / R2, and the low side of M5 keeps I5 - i. In the first cut (R2 = 1.0 kohm, I5 = 470 uA) the low side fell to 214 uA at tt and 176 uA at ff_hot (37 %), where gm5 R1 is 1.3 and the inner loop's unity-gain frequency, roughly gm2 gm5 R1 / CY, falls by the same factor. The residue then settles with a time constant near 0.75 ns.

With T free of DC current, R2 is no longer bound by the headroom of T, so R2 is raised to 1.2 to 1.25 kohm and R1 with it, which lowers i to 200 to 210 uA (225 to 230 uA with resistors low). The low side then keeps at least half of its standing current at every corner, against the budget of a third. The output pole R2 CL rises from 0.27 ns to about 0.33 ns at tt and 0.42 ns at ss_hot, inside the settling time constant of 0.65 ns.

The copy M5 to M6 and the resistor units are sized together for a gain sigma of at most 0.7 % over 20 fixed-seed draws. The resistor units of R1 and R2 are of one unit type with at least four times the first cut's area per resistor, which brings their share from about 0.5 % to about 0.25 %. M5 and M6 run at a lower gm/ID than the first cut's 21 with more area, so their share falls from about 0.8 % to about 0.55 %.

Compensation
------------

The local loop keeps its Miller capacitors from each Y to the R1 centre tap. They are resized for at least 60 deg in both modes at every corner with the higher R1, which lowers the pole at X.

Power
-----

The output branch carries the same 2 x 470 uA, now from M8 at the outputs in place of M7 at T. The CMFB tail stays at 40 uA. The stage stays near 2.3 mA, and the converter at or under 20 mW at tt.

Benches
-------

=============================  ====================================================================================================
Bench                          What it shows
=============================  ====================================================================================================
mdac_gain                      gain, largest deviation, output common-mode shift at full-scale residue (ports and nets only)
amp_dc (kenola_amp schematic)  lowest return current at full scale, headroom of M1, M2, M6 and M8 stacks (device probes, schematic)
amp_loop                       local loop margin, both modes
cmfb_loop                      CMFB margin
mdac_settle                    stage-1 residue error 4 ns into hold
=============================  ====================================================================================================

As built
--------

The review of this plan (doc/design_review.rst, S1 to S6) changed it before the first simulation of the revised circuit, and the runs then moved several sizes. The circuit in cells/ differs from the plan above as follows.

==================  =======================  ============================================================================
Item                Plan                     As built
==================  =======================  ============================================================================
CMFB share          at least 60 %            17 % (M8b, about 85 of 510 uA), ratio 3 to a cascoded diode
sense               pair, T against VCM      one pair, T against VCM, 60 uA tail, 290 fF from T to CMC
output cascode M8c  gate VBPC                120 um at L 0.35, gate VBPO 0.12 V under VBPC
R2                  1.2 to 1.25 kohm         1.0 kohm, two 500 ohm units of 5.73 by 7.6 um in series
R1 half             scaled with R2           500 ohm, two by two units
gain set by         R2/R1                    R2/R1 = 2 from one unit, and the copy M6/M5 = 13/12
M5, M6              lower gm/ID, more area   12 and 13 fingers of 20 um at L 0.15 (gm/ID about 19)
M1, M1 cascode      unchanged (700 um each)  742 um in 14 fingers, and 300 um at 2 uA/um for a higher pole at X
Y capacitors        resized                  10 um Miller square to the R1 centre tap, 8 um square to VSS
stage bias          inside kenola_mdac       its own subcircuit, kenola_stagebias, with VBPO, cascode gates 0.05 V higher
fingers             as the first cut         the schematic's nf follows the drawn core
==================  =======================  ============================================================================

The L 0.2 copy of the plan was tried and given up, because the gate area of M5 and M6 is most of the capacitance at Y and slowed the residue at ss_hot and ff_hot (doc/failures/core_settling_ff_hot.rst). The gain sigma therefore rests on the larger resistor units alone.
