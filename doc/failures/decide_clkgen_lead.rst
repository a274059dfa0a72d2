First clock generator: lead and non-overlap far too long
========================================================

Symptom
  The first cut gave an early lead of 510 ps and a non-overlap of 1.2 ns at tt with the phase loads of the converter (benches/clkgen_gaps.sp, schematic).

Cause
  The lead delay sat in the path of both edges of the main phases, so it added to the non-overlap, and the delay chains ended on the large first stages of the drivers.

Fix
  Each main phase is now the NAND of the latch output and its delayed copy. It rises with the latch and only its fall waits for the delayed copy, so the lead no longer adds to the non-overlap. The drivers are tapered by about three. At tt the lead is 166 and 180 ps and the non-overlap 243 and 311 ps, at ff_hot at least 152 ps and 211 ps (make clkgen-gaps, doc/clkgen_gaps.rst).
