Loop bench settled on a wrong operating point
=============================================

Symptom
  benches/amp_loop.sp gave margins that moved by up to 40 deg after small sizing changes, and the operating point showed plate B at 0.34 V against 0.69 V for VCMI at tt (schematic).

Cause
  Plate B floats in amplify. A 1 Tohm resistor to VCMI was weaker than the junction leakage of the plate-B switch, so the operating point was set by leakage and M2c sat in triode.

Fix
  The resistor is 1 Gohm, still far above the 8 Mohm of Cs at the 100 kHz start of the sweep. Every margin reported before the change was run again.
