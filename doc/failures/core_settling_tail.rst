Residue settling tail of the reference amplifier
================================================

Symptom
  On the schematic of the reference amplifier, mdac_settle meets the 0.4 % of the specification at every corner, but not the aim of 0.2 % that leaves room for the drawn wiring. After the local loop has settled, the residue keeps a tail of about 0.3 % with a time constant near 1.5 ns. At ss_hot the error is 0.35 % 4 ns after PA and 0.15 % 5.5 ns after it.

Cause
  Not found. With the string centre on an inverted NMOS a slow common-mode tail reached the residue (attempt 3), and slowing the CMFB took the error at ss_hot from 0.94 to 0.23 % (attempt 4). The tail that is left changed little with the nulling resistor or the string-centre capacitor (attempts 5, 8 and 9).

Fix
  Not yet met for the aim. The row is met on the schematic at every corner, and the present cells keep attempt 8. Attempts (error_pct of own runs of benches/mdac_settle.sp, each on the cells as changed, schematic, in % at tt / ss_cold / ss_hot / ff_hot, "-" not run):

  ==  ==========================================================  ==================================
  No  Change                                                      Error, %
  ==  ==========================================================  ==================================
  1   Miller 9 by 9 um, nulling resistor L 0.7 um, string-centre  0.90 / - / - / - (time constant
      MIM 20 by 20 um                                             near 0.8 ns, amp_loop 79 deg)
  2   Miller 6 by 6 um                                            0.35 / 0.18 / 0.30 / 0.30
  3   string-centre capacitor a 3 pF inverted NMOS                0.45 / 0.24 / 0.94 / 0.60
  4   CMFB pole capacitor 200 fF to 1.7 pF                        0.33 / - / 0.23 / 0.24
  5   nulling resistor L 1.5 um, string-centre MIM 20 by 20 um    0.285 / - / 0.194 / 0.237
  6   200 fF from X to the level shift's gate node                0.30 / - / - / 0.41
  7   string-centre MIM 8 by 8 um                                 0.25 / - / 0.79 / -
  8   string-centre MIM 26 by 26 um (kept)                        0.237 / 0.126 / 0.352 / 0.179
  9   nulling resistor L 2.2 um                                   0.237 / 0.110 / 0.340 / 0.185
  ==  ==========================================================  ==================================

  Attempt 2 left amp_loop's common-mode margin at 59.9 deg at ss_hot and 58.7 deg at ff_hot. Attempt 4 took cmfb_loop's damping at tt from 0.44 to 0.77. Attempt 6 gained nothing and was removed. Attempt 7 rang at ss_hot. With attempt 8, amp_loop gives at least 66.4 deg in both modes at every corner. Attempt 9 took the differential margin at ss_cold down to 62.3 deg, so the nulling resistor stays at L 1.5 um.
