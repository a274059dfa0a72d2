Amplifier margin below 60 deg at ss_cold
========================================

Symptom
  amp_loop gives 69.2 deg at tt, 63.5 deg at ss_hot and 66.8 deg at ff_hot, but 53.3 deg for the differential loop at ss_cold (signoff run signoff/kenola.toml, schematic).

Cause
  The compensation at Y that keeps the residue settling at ff_hot is light, and at ss_cold the X pole moves down toward the crossover.

Fix
  Not yet met. Attempts (amp_loop and mdac_settle, schematic):

  ===================================================  ===================  =======================
  Change                                               ss_cold margin, deg  Settling error
  ===================================================  ===================  =======================
  Capacitor from Y to ground, 53 to 167 fF             55.2 to 56.9         tt 0.09 to 0.23 %
  Miller capacitor 14 um and Y capacitor 7 um squares  59.9                 tt 0.59 %, ss_hot 1.0 %
  R1 and R2 unit 1.1 to 1.0 kohm                       52 to 58.5           ff_hot 1.6 to 4.2 %
  ===================================================  ===================  =======================

  Margin and settling trade against each other through the Y capacitance. The class-AB return proposed for the settling miss would also allow more capacitance at Y.

Second revision
  The second revision of the stage core (doc/stage_core.rst) took the local loop's second pole up instead of adding capacitance at Y. Most of the capacitance at X was the drain of the M1 cascode, which had headroom to spare, so the cascode now runs at 2 uA/um (300 um in place of 700 um) with its gate and the replica moved to match. Runs of the second revision (amp_loop, schematic, smallest of both modes):

  ===============================================================  ============  ==================
  Change                                                           ss_cold, deg  other corners, deg
  ===============================================================  ============  ==================
  new return and output, Miller 12 um, Y 5 um, M5 and M6 at L 0.2  55.2          61.5 to 69.2
  Y capacitor 9 um square                                          58.1          59.3 to 69.3
  Miller capacitor 14 um square                                    60.5          62.9 to 72.6
  M1 cascode at 3 uA/um, Miller 12 um, Y 5 um                      67.9          71.7 to 77.7
  M5 and M6 at L 0.15, Miller 10 um                                61.6          69.2 to 74.6
  R1 and R2 from 500 ohm units, M1 cascode at 2 uA/um              60.5          65.5 to 69.9
  copy 14/13, cascode bias 0.05 V higher, Y 5 um                   58.7          66.7 to 72.8
  Y capacitor 8 um square                                          61.5          68.7 to 71.9
  the drawn core, extracted (present design)                       53.7          62.0 to 69.5
  ===============================================================  ============  ==================

  The schematic meets the row at every corner with the 8 um Y capacitor (61.5 deg at ss_cold), but the drawn core does not: about 127 fF of the drawn X node lies inside the device blocks and lowers the second pole (doc/failures/core_settling_extracted.rst). A Y capacitor of 10 um gave 55.8 deg on the extraction, and moving the wells of M2c and M4 off X gave 57.3 deg differential but 55.0 to 62.2 deg in common mode; neither was kept. A lead zero (2 kohm in series with a 7 um Miller capacitor) gave 45.7 deg in common mode at ss_cold and was not kept.

