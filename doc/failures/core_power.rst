Stage current above the plan
============================

Symptom
  One stage drew 3.0 mA at tt (operating point of one kenola_mdac with its bias), 22 mW for four stages, against the specification's 22 mW for the whole converter.

Cause
  Residue settling at the hot corners needed M5 at about 470 uA, and an NMOS sink on the R2 centre that cancelled the follower and level-shift currents spent another 0.5 mA.

Fix
  The sink was removed (see the output common-mode note), and the M3 and level-shift currents went back to 80 and 40 uA. One stage now draws 2.30 mA at tt (4.1 mW), against the 1.7 mA of the plan's power table, so four stages take 16.5 mW and leave 5.5 mW for the rest.
