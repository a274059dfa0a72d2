Comparator clock too close behind PSE at ff_hot
===============================================

Symptom
  With a symmetric 8/16 clock inverter in the sub-ADC, the comparator clock rose 37.7 ps after PSE fell at ff_hot (benches/clkgen_gaps.sp, schematic), against the 40 ps the edge order asks for.

Cause
  One inverter stage is only about 35 ps at ff_hot with a 90 fF load.

Fix
  The pull-up was weakened to 10 um (15 um in the flash), which slows only the rising edge that starts an evaluation. The gap is now 47 ps at ff_hot and 56 ps at tt, and the comparator still decides in 147 ps at tt. A three-inverter clock gave 99 ps at ff_hot and 119 ps at tt and was dropped because it ate into the decision window.
