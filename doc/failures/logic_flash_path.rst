The flash path of the alignment logic had little setup slack
============================================================

Symptom
  The first routed kenola_align had 0.32 ns of setup slack at the slow corner with the 5 % derate (logic_flow), on the half-cycle path from the flash capture at CLK falling to d at CLK rising.

Cause
  The flash count was added to the stages' sum in a full 6-bit addition after the falling-edge capture, and ORFS's adder map put it at the head of a hard-mapped carry chain.

Fix
  The stages' part, which is even, is formed at half weight a cycle earlier, and the flash count enters as a full adder's sum and carry, so the half cycle holds only an incrementer. ORFS's adder map is left out (flow/config.mk). The slow corner's setup slack rose to 1.45 ns; the worst slack is now hold, 0.313 ns slow and 0.099 ns fast (doc/logic.rst).
