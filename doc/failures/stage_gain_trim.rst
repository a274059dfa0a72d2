Stage gain of the drawn core below its limit
============================================

Symptom
  With the trim group of three units (Ra/Rb = 1.167), mdac_gain on the extracted core gave 1.949
  at tt against the specification's 1.95 to 2.05 (``signoff sim signoff/mdac.toml mdac_gain
  --corner tt``), where the schematic without wiring had given 1.999 to 2.016 over the corners.

Cause
  Plate B carries 17 fF in the drawing against the 3 fF that the trim was set for, and 5 fF of it
  couples to X, whose share follows the follower's gain over the corners. The divider Cs/(Cs + Cp)
  and the loop's shortfall together leave 0.90 of the ideal 1 + Ra/Rb at tt.

Fix
  The trim group is two units in parallel (Ra/Rb = 1.25), with a unit shorted on X in the third
  slot so that the string keeps its pitch. The stage gain is then 2.024, 2.047, 2.034 and 1.985 at
  tt, ss_cold, ss_hot and ff_hot (signoff/mdac.toml, extracted), met, but with only 0.003 of room
  at ss_cold, because the corner spread of the drawn core is 3.1 % against 2.4 % on the schematic.
  Whole units leave no step between 1.167 and 1.25. A finer trim, two units in parallel with a
  chain of four (Ra/Rb = 1.222, about 2.021 at ss_cold and 1.961 at ff_hot by scaling these
  runs), needs three more units a half in the string row, and was not drawn.
