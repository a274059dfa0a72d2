Isolated code errors at the fs corner
=====================================

Symptom
  At fs, 1.71 V and 85 C with nominal passives, a corner outside the sign-off set that no row
  holds, the whole converter gives 21.7 dB SNDR (adc_fft on a copy of 433e149 with that corner
  added, extracted core). Against a fitted sine the rms error is 1.7 LSB, and single codes are
  wrong by 4 to 17 LSB. code_mismatches is 0, so the logic agrees with the
  correction reference on the same raw bits. The same corner with passives low gives 35.1 dB with
  an rms error of 0.37 LSB, and stage1_gain gives 1.954 at the nominal-passive corner.

Cause
  Not traced. Before the sampler's dummies the same runs gave 20.4 dB (nominal passives) and
  24.1 dB (passives low), so the errors do not come from H's common mode.

Fix
  None. The skewed corners are not in the specification's corner set, and no run covers them.
