Internal nets shorted to ports by case
======================================

Symptom
  The reset pulse of the clock generator lasted the whole of P2, and the flash ignored its input resistors.

Cause
  ngspice folds case, so an internal net named p2r was the port P2R, and the internal nets inp and inn of the flash were its ports INP and INN.

Fix
  Internal nets were renamed (p2ba, p2bb, sigp, locp and so on). A new internal net must not repeat a port name in any case.
