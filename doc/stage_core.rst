Stage core
==========

The stage core (``kenola_mdac``) holds the sampling capacitors, the input, DAC and plate-B switches, the residue amplifier (``kenola_amp``), its CMFB (``kenola_cmfb``) and its local bias (``kenola_stagebias``). The residue amplifier is that of the reference design (Galhardo, Goes, Paulino, "Low-Power 6-bit 1-GS/s Two-Channel Pipeline ADC with Open-Loop Amplification using Amplifiers with Local-Feedback", Section III.A and Fig. 5). A PMOS follower M2 copies plate B onto X, and the common-source device M5 drives the output itself. The resistor string from the output back to X closes the local loop, so the follower's current stays constant and the gain is a ratio of resistors with no current copy in it.

The core is drawn by hand (the MDAC core layout), and every figure of this manual that names the extracted core comes from its own extracted netlist (``make extracted``), which holds the wiring that Magic finds in the drawing. Figures marked schematic are of the cells alone, with no wiring.

MDAC
----

Cs is four 50 fF cap_mim_m3_1 units a side (4.85 by 4.85 um), with the capm plate on plate B, the follower's gate. In sampling, plate A follows the previous stage's output through an lvt transmission gate (nfet 6 um at L 0.15, pfet 12 um at L 0.35, well on the signal side), and plate B is held at VCMI by an lvt NMOS switch that opens first on PSE. In amplify, plate A is switched to VREFP, VCM or VREFN by transmission gates of the same size, and plate B floats. The plate-B switches are nfet_01v8_lvt at 6 um, because VCMI sits high at ss_hot, where a standard-threshold switch reset plate B too slowly.

==========================  ==========================================================
Net                         Use
==========================  ==========================================================
INP, INN                    amplifier inputs, plates B (BP, BN) inside kenola_mdac
OUTP, OUTN                  stage outputs, ends of the string
XP, XN, XC                  follower sources and string centre
VBI                         gate of every fixed PMOS source, the IBIAS diode
VBP                         gate of M1b, driven by the arm replica's error amplifier
VBPC, VBN, VBNC             PMOS cascode gate, NMOS sink gate, NMOS cascode gate
VCMI                        plate-B reset level from the VCMI replica
VCM                         0.9 V reference of the output common mode
==========================  ==========================================================

Residue amplifier
-----------------

The two halves are identical. The table sets their devices side by side.

=========  ===========  ===================  ==========  ==  ===============================================
Device     Instances    Type                 W/L (um)    nf  Function
=========  ===========  ===================  ==========  ==  ===============================================
M1a        xm1ap/an     pfet_01v8            346/0.5     8   fixed share into X, gate on the IBIAS diode
M1b        xm1bp/bn     pfet_01v8_lvt        320/0.5     8   arm share into X, gate VBP
M1c        xm1cp/cn     pfet_01v8            270/0.5     6   cascode shared by M1a and M1b, gate VBPC
M2         xm2p/n       pfet_01v8_lvt        160/0.35    8   follower, gate on plate B, source and bulk on X
M2c        xm2cp/cn     pfet_01v8_lvt        160/0.35    8   drain cascode, gate K, drain Y, bulk on X
RK         xrkp/kn      res_high_po_0p69     L 5.24          level shift from X to the source of M7
M7         xm7p/n       pfet_01v8_lvt        26/0.35     2   diode of the level shift on K, bulk on X
M7s        xm7sp/sn     nfet_01v8_lvt        40/1        4   level-shift sink, gate VBN
M3         xm3p/n       nfet_01v8_lvt        125/1       4   sink at Y, gate VBN
M3c        xm3cp/cn     nfet_01v8_lvt        44/0.35     2   cascode of M3, gate VBNC
M5         xm5p/n       nfet_01v8_lvt        120/0.15    8   common source, gate Y, drain OUT
M4         xm4p/n       pfet_01v8            67/0.5      2   output source, gate VBI, no cascode
=========  ===========  ===================  ==========  ==  ===============================================

M2's bulk is tied to X, so its gate sees no body effect. M2c takes its gate from X through RK and the diode M7, which carry 82 uA, twice M2c's density, so that K follows X quickly against the 23 fF of wiring that the drawing puts on it (failure note "Residue settling of the drawn reference amplifier"). K therefore sits about 0.22 V plus one Vsg of M7 under X and follows it, and M2 keeps a fixed Vsd of about 0.22 V plus the difference of the two Vsg over the whole swing. The cascode is needed because pfet_01v8_lvt alone reaches a gm ro of only 18 to 21 at L 0.35 to 0.5 um (failure note "Follower gain short and spread over corners"). M5 is at minimum length to keep the gate capacitance at Y small.

The current into X has two parts on a shared cascode M1c. M1a is a fixed copy of the IBIAS diode, sized for I2 plus the level-shift current less half of Ic. M1b is three times the arm replica in the stage bias, so it gives the standing current of the arm Ra, (X - VCM)/Ra. M1b, its replica and the error amplifier's loads are pfet_01v8_lvt, because a standard device needs about 1 V of gate drive at these densities and left the error amplifier no room (failure note "Arm replica starved by standard-threshold PMOS"). M4 supplies the output's standing current, and M5 takes M4's current plus the arm current.

Resistor string
---------------

The string runs OUTP, Ra, XP, Rb, XC, Rb, XN, Ra, OUTN. Every element is one res_high_po_5p73 unit of L 7.6 um, about 500 ohm. Rb is two units in series. Ra is two units in series with a trim group of two units in parallel, so Ra/Rb = 1.25. The follower puts the input across R1 = 2 Rb, the loop returns the same current through the whole string R2 = 2 Ra + 2 Rb, and the gain is

  vod / vx = R2 / R1 = 1 + Ra/Rb = 2.25

The nominal shortfall of about 11 % on the extracted core is taken up by the trim group. Most of it is the plate-B divider with the 18 fF of wiring that the drawing puts on plate B and the plate-B trim capacitors, and the rest the amplifier's own loss (amp_dc's gain_dc, schematic). A trim group of k identical units adds one unit divided by k to Ra, so the gain is centred in steps finer than a whole unit while every element stays the same unit. The step from three units (1.949 at tt, below the limit) to two (2.024) is 3.8 %, and two alone reached 2.052 at ss_cold (mdac_gain on the extracted core, own runs of signoff/mdac.toml and signoff/kenola.toml), so a 1 um cap_mim_m3_1 from each plate B to VSS (xctp, xctn in kenola_mdac) takes 1.5 % off the gain (the same benches at tt and ff_hot). It is a MIM like Cs, so the divider it adds follows Cs over the corners (failure note "Stage gain of the drawn core below its limit"). A full-scale input of 0.125 V a side at X drives 125 uA through R1.

Compensation
------------

OUT is a high-impedance node whose only DC path is the string, so its pole lies inside the local loop. Each side has a Miller capacitor from OUT to Y, a cap_mim_m3_1 of 7 by 7 um (about 103 fF by the kit's area and perimeter terms), in series with a nulling resistor of res_high_po_0p35 at L 1.5 um (about 2.3 kohm). The Miller capacitor splits the poles at Y and OUT, and the resistor moves the right-half-plane zero of M5.

The string centre XC carries a cap_mim_m3_1 of 26 by 26 um (about 1.37 pF) to VSS. XC is a common-mode ground above about 150 MHz, so near the crossover the common-mode local loop sees the same feedback factor as the differential loop. Without it the common-mode loop has twice the differential feedback factor, because the two Rb then lead to no ground. The sizes were set by mdac_settle and amp_loop at every corner (failure note "Residue settling tail of the reference amplifier").

Wiring
------

The cells carry no wiring capacitors. Every bench that holds a stage simulates the drawn core's own extracted netlist, and ``make wiring`` prints each critical node's extracted capacitance against the plan's budget (the MDAC core layout, Wiring against its budget). make wiring on d77868d (extracted layout) gives plate B 18.1 fF (budget 3), plate A 25.6 fF (30), X 85.0 fF (60), Y 31.6 fF (30) and OUT 41.3 fF (50) on the p side.

Operating point
---------------

One half at tt and 1.8 V. Values marked as design are the sizing targets of the cells and are not simulated figures.

=========================================  ========================  ================================================
Quantity                                   Value                     Source
=========================================  ========================  ================================================
M1a, I2 + ILS - Ic/2                       266 uA                    design, from the 20 uA IBIAS diode
M1b, (X - VCM)/Ra                          about 267 uA              design, three times the arm replica
M2 and M3                                  near 245 uA               amp_dc before the step, schematic
level shift (RK, M7, M7s)                  82 uA                     design, M7s at the 2 uA/um of the VBN diode
M4                                         60 uA                     design
M5, I4 + arm current                       about 330 uA              design
Ic into XC                                 50 uA                     design, at balance
CMFB pair                                  20 uA a side              design
XR                                         1.19 V                    own operating point of kenola_stagebias, schematic
Q against XR                               within 3 to 4 mV          own operating point of kenola_stagebias, schematic
VBP                                        near 1.2 V (0.93 V at     own operating points of kenola_stagebias,
                                           ss_cold)                  schematic
M2 Vsd                                     about 0.27 V              design, drop across RK and the Vsg of M7 over M2c's
=========================================  ========================  ================================================

amp_dc prints the lowest M5 current at full scale against its standing current (return_low_ratio, own row return_current at least 0.5), the least headroom of the M1, M2, M3, M4 and M5 stacks, the gain from its DC points, Ic at idle and at both full-scale inputs, and M2's lowest current through a 50 ps full-scale step of plate B (make signoff on 270c34f, amp_dc, schematic of kenola_amp):

=====================================  =======  =======  =======  =======
Figure                                 tt       ss_cold  ss_hot   ff_hot
=====================================  =======  =======  =======  =======
M5 standing current, uA                306.2    275.1    247.5    343.9
M5 lowest at full scale / standing     0.568    0.560    0.541    0.567
least headroom, V                      0.053    0.046    -0.019   0.011
amplifier gain from plate B            2.222    2.233    2.221    2.215
Ic idle, uA                            58.0     64.6     36.4     35.1
Ic at either full-scale input, uA      58.6     64.1     37.7     35.5
M2 lowest in the step, uA              99.3     80.4     106.9    108.8
M2 lowest in the step / idle           0.408    0.335    0.436    0.444
=====================================  =======  =======  =======  =======

The least headroom at ss_hot lies in the M1 stack, 19 mV into the linear region, since M1a carries the doubled level-shift current; at tt the stacks keep 53 mV. Ic runs 35 to 65 uA against the 50 uA aimed at, and it moves by under 2 uA between idle and full scale, so the CMFB keeps room to correct in both directions. The sign-off run holds the return_current row.

Results
-------

make signoff on 433e149 (signoff/kenola.toml, extracted core) and the broken loops of make loop-check on the same drawing. The datasheet holds every row.

====================================  ==================================  ======================  ===============================
Figure                                tt / ss_cold / ss_hot / ff_hot      Limit                   Run
====================================  ==================================  ======================  ===============================
stage gain                            1.995 / 2.019 / 2.006 / 1.958       1.95 to 2.05            mdac_gain, gain
residue error 4 ns after PA, %        0.123 / 0.010 / 0.234 / 0.169       0.4 (residue_settling)  mdac_settle, error_pct
local loop margin, least, deg         66.0 / 68.4 / 66.0 / 61.1           60 (amp_stability)      amp_loop, phase_margin_deg
local loop, broken at M5, deg         67.6 / 64.7 / - / -                 none                    make loop-check, least mode
CMFB, broken, deg                     86.8 / 83.1 / - / -                 none                    make loop-check
CMFB margin, ac fit, deg              66.2 / 56.9 / 64.8 / 75.8           45 (cmfb_stability)     cmfb_loop
arm replica margin, deg               71.3 / 60.4 / 70.6 / 68.2           45 (replica_stability)  bias_loop, replica_pm_deg
start-up, us                          0.023 / 0.031 / 0.035 / 0.051       5 (startup)             mdac_startup
output common-mode shift, mV          1.23 / 2.66 / 1.48 / 2.40           25 (own row cm_shift)   mdac_gain, cm_shift_mv
stage supply current, mA              1.50 / 1.44 / 1.34 / 1.58           none                    mdac_gain, stage_supply_ma
====================================  ==================================  ======================  ===============================

The broken loops were run at tt and ss_cold only, as the plan holds them against amp_loop.
