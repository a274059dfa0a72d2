X window too narrow at ss_hot
=============================

Symptom
  With the VCMI replica holding X at VCM plus a resistor drop, mdac_gain showed M1's cascode 0.045 V into triode at ss_hot and M2's drain cascode at the edge at ff_hot, at the residue extremes (schematic).

Cause
  Between VDD and VSS the M1 pair, the 0.25 V swing of X, M2, M2c and the gate of M5 need about 1.7 V at ss_hot. The resistor drop also followed the resistor corner, so X was highest where the supply was lowest.

Fix
  M1 and its cascode were widened to 700 um for 0.12 V of vdsat, VBPC was set for 0.17 V on M1, and the replica node is held by a divider at about VCM + 0.35 (VDD - VCM), so X rises with the supply. Every headroom in mdac_gain is now at least 0.01 V (0.011 V for M2c at ss_hot).
