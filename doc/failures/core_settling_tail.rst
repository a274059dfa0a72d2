Residue settling tail of the reference amplifier
================================================

Symptom
  On the schematic of the reference amplifier, mdac_settle meets the 0.4 % of the specification at every corner, but the first compensation missed the aim of 0.2 % that leaves room for the drawn wiring. After the local loop had settled, the residue kept a tail of about 0.3 % with a time constant near 1.5 ns. At ss_hot the error was 0.35 % 4 ns after PA and 0.15 % 5.5 ns after it.

Cause
  Two parts. The local loop rang with the 6 by 6 um Miller capacitor (an overshoot of 1.7 % at ss_hot), and a common-mode tail with the time constant of the string centre, Rb/2 with the string-centre capacitor, reached the residue through the unequal currents of the two sides at full scale. The 3 pF string centre of attempts 3 and 10 gave the longest tail, and the fast CMFB of attempts 1 to 3 added its own. No single cause of the remaining tail was isolated.

Fix
  Attempt 11, a Miller capacitor of 6.5 by 6.5 um with the 26 by 26 um string centre, damped the ringing and met the row at every corner with 0.225 % at most, near the aim. amp_loop's reading at full-scale residue then gave 61.8 deg at ss_hot, so the present cells keep attempt 13, which trades part of the settling for margin: 0.259 % at most, met, but over the aim. Attempts (error_pct of own runs of benches/mdac_settle.sp, each on the cells as changed, schematic, in % at tt / ss_cold / ss_hot / ff_hot, "-" not run):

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
  10  as 8, string centre a 3 pF inverted NMOS                    0.297 / 0.152 / 0.575 / 0.401
  11  as 8, Miller 6.5 by 6.5 um (kept)                           0.224 / 0.123 / 0.225 / 0.184
  12  as 8, Miller 7 by 7 um                                      0.246 / 0.148 / 0.270 / 0.257
  13  as 12, M4 without cascode, CMFB pair at L 1 and 10 uA a     0.237 / 0.150 / 0.259 / 0.242
      side, its output device 40 um (kept)
  ==  ==========================================================  ==================================

  Attempt 2 left amp_loop's common-mode margin at 59.9 deg at ss_hot and 58.7 deg at ff_hot. Attempt 4 took cmfb_loop's damping at tt from 0.44 to 0.77. Attempt 6 gained nothing and was removed. Attempt 7 rang at ss_hot. Attempt 9 took the differential margin at ss_cold down to 62.3 deg, so the nulling resistor stays at L 1.5 um. Attempts 1 to 9 were judged by amp_loop's earlier ac fit. With amp_loop's closed-loop step (Common-mode margin of the local loop reads high in amp_loop), attempt 8 read 59.4 deg in common mode at ss_hot, attempt 10 at least 63.0 deg in both modes, attempt 11 at least 63.8 deg and attempt 12 at least 65.5 deg.

  At the crossings of the specification's ranges (make crossings on ab8058e, schematic) the present cells give 0.172, 0.227, 0.177 and 0.703 % at ss_cold_hv, ff_hot_lv, ss_cold_rclow and ff_hot_rchigh. The last, fast transistors at 1.89 V and 85 C with the passives high, misses 0.4 %. There the string and the string-centre capacitor are slow while the loop is fast, the case in which the string centre's tail showed most in attempts 3 and 10, so the tail is the likely cause. No attempt was made at that crossing yet, and it stands in the pending list.

