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
  slot so that the string keeps its pitch. With that alone the stage gain was 2.024, 2.047, 2.034
  and 1.985 at tt, ss_cold, ss_hot and ff_hot (signoff/mdac.toml, extracted), but 2.052 at
  ss_cold in signoff/kenola.toml's mdac_gain, whose stage carries its real load, against the 2.05
  limit. Whole units leave no step between 1.167 and 1.25, and a finer trim (two units in parallel
  with a chain of four, Ra/Rb = 1.222) needs three more units a half in the string row. A 1 um
  cap_mim_m3_1 from each plate B to VSS, the kit's smallest MIM, was added instead, between the
  two plate-B switches. It takes 1.5 % off the gain (more than the 1.2 % of its area and
  perimeter terms, because its metal-4 run adds 1 fF of wiring), so the gain is centred low: 1.993,
  2.014, 2.002 and 1.957 in signoff/mdac.toml, and 2.019 at ss_cold and 1.958 at ff_hot in
  signoff/kenola.toml (make signoff on 270c34f, extracted core). The sign-off run gives every corner in
  the datasheet (Kenola datasheet, Electrical characteristics). Half of that capacitor would centre
  the gain, and the kit has no smaller MIM.
