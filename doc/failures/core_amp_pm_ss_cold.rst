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
