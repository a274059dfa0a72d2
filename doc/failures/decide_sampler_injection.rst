Sampler hold node carries the input gate's charge
=================================================

Symptom
  In hold, the differential voltage on HP and HN is 1.12 to 1.15 times the input sampled at P1E falling, and their common mode sits 36 mV (ss_cold) to 121 mV (ff_hot) above it. The transfer bends by about 3 mV at full scale at ss_cold and 1 mV at tt (schematic, 80 fF on each hold node, clock generator on the sampler).

Cause
  H is read as a voltage with the bottom plate back at VSS, so the charge that the input gate leaves on H when it opens stays on H. The pfet_01v8_lvt half of the gate (160 um at l 0.35, set by the resistance spread at ss_cold) carries most of it, and its channel charge grows with the input level. Bottom-plate sampling removes only the charge that reaches Csh through the floating plate.

Fix
  None in this cut. The gain is linear to about -44 dB at ss_cold and moves by about 3 % over the corners, so the scaling of VREFP and VREFN at the top level must include it together with the charge sharing into MDAC1's Cs (about 0.82 for Csh = 1 pF). A smaller pmos raises the resistance spread and then allows only a smaller Csh, so the ratio of charge to capacitance stays about the same.
