amp_dc printed a gain of -4 and a common-mode shift of 2000 mV
==============================================================

Symptom
  The rewritten amp_dc printed gain_dc = -4 and cm_shift_amp_mv = 2000 at every corner, while its device currents were right (own runs of benches/amp_dc.sp, schematic).

Cause
  The deck's .save kept only the follower currents for its transient, and the saves apply to the operating points too, so v(outp) and v(outn) did not exist there. ngspice reported the invalid expressions and left the vectors at their initial values 0, 1 and 2. The gain also divided by half the input span.

Fix
  The .save lists v(outp) and v(outn), and the gain divides by the whole span between the two full-scale inputs. The deck then prints a gain of 2.121 to 2.130 and a shift under 0.1 mV. signoff voids a run with an ngspice error, so the row would not have passed on the broken deck.
