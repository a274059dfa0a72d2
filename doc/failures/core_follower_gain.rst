Follower gain short and spread over corners
===========================================

Symptom
  With M2 alone (pfet_01v8_lvt, L 0.5 um, weak inversion) the DC follower gain X/INP was 0.936 at tt, 0.943 at ss_cold and 0.928 at ff_hot, and the settled stage gain spread from 1.68 to 1.78 over the corners (amplifier DC sweep and a 50 ns amplify phase, schematic).

Cause
  pfet_01v8_lvt reaches a gm ro of only 18 to 21 at L 0.5 um and 45 to 60 at L 1 um in the kit's tables, far from 150, and longer devices load plate B with a Cgs larger than Cs. A drain cascode with its gate on plate B left M2 in triode, because M2c needs a lower threshold than M2 and no such device exists.

Fix
  M2c takes its gate from X through a level shift (a resistor and a diode-connected copy of M2c fed by a sink), so M2's source and drain move together. The follower gain is now 0.98 to 0.99, and the nominal shortfall is absorbed by R1 (R2/R1 = 2.125).
