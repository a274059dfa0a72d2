Output common mode far from VCM
===============================

Symptom
  The output common mode settled at 1.06 V at tt in a transient with the fixed part of the R2 feed (M7a) sized from the first-cut currents (one kenola_mdac with its bias, schematic).

Cause
  The fixed part supplied almost all of the current that M6 draws, leaving the CMFB share near zero, and the CMFB gain of 0.4 mS could not move the rest.

Fix
  M7a is a cascoded copy of M1 sized for twice the M5 current less the CMFB share, and the NMOS bias branch that sets the M3 and level-shift currents is cascoded like the IBIAS diode, so both sides of the balance come from matched mirrors. The CMFB share was raised to 110 uA (three times its load). The output common mode is now 0.853 to 0.938 V over the corners.
