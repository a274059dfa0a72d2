Common-mode X loop rang
=======================

Symptom
  The common-mode response at X peaked with a damping ratio of 0.2 to 0.35 (about 30 deg of margin) while the differential loop had 70 to 80 deg (benches/amp_loop.sp, schematic, tt).

Cause
  R1 carries no common-mode current, so the common-mode loop X -> M2 -> Y -> M5 -> X has two high-impedance nodes. A capacitor from Y to ground made it worse. A 3 pF capacitor on the centre of R1 damped it but gave a 0.8 ns common-mode tail that leaked into the residue through the output stage (1.4 to 5 % settling error).

Fix
  A capacitor from each Y to the centre of R1 gives the common-mode loop Miller compensation through the R1 halves, while the differential loop sees it as a plain capacitor to a virtual ground. With 295 fF the common-mode margin is 66 to 82 deg over the corners.
