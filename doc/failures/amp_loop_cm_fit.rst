Common-mode margin of the local loop reads high in amp_loop
===========================================================

Symptom
  The broken-loop check of the local loop (doc/loop_check.rst, `make loop-check`, schematic) gives a common-mode margin of 52.1 deg at tt and 51.2 deg at ss_cold, where amp_loop's second-order fit gives 79.7 and 81.7 deg. The differential margins agree within 3 deg (66.0 against 69.2 at tt, 54.4 against 53.3 at ss_cold). The closed-loop common-mode step at X in the same deck undershoots by a third of its peak at tt and a fifth at ss_cold, which a loop of 76 deg or more cannot do. So the common-mode loop of the first cut also misses the 60 deg of amp_stability, at tt and at ss_cold.

Cause
  The broken common-mode loop has a pole in the right half plane near 5 kHz (its phase rises to +90 deg as its magnitude falls), and the closed-loop common-mode response at X has a slow tail beside its resonance. The -3 dB points that amp_loop's fit takes around the peak are widened by that tail, so the fitted damping, and the margin, read high. Extra poles of the cascodes and the level shift, which no two-pole fit sees, add to it.

Fix
  amp_loop now reads both margins from the closed-loop step at X, the ratio of the first undershoot to the first peak after a 5 uA current step, in common mode and then differentially, which needs no broken net and so runs on an extracted core as well. On the reference amplifier the ac fit read 70.3 and 70.1 deg in common mode at tt and ss_cold where the broken loop gave 63.2 and 64.1 deg, 6 to 7 deg apart. With the step reading and the present compensation, `make loop-check` (schematic) gives:

  ===========================  =============  =============
  Margin, deg                  tt             ss_cold
  ===========================  =============  =============
  broken loop, differential    67.4           66.0
  amp_loop, differential       68.9           69.8
  broken loop, common mode     65.7           65.2
  amp_loop, common mode        66.7           68.8
  ===========================  =============  =============

  The two readings agree within 4 deg in both modes at both corners. A response with no undershoot is printed as 76.3 deg, the margin of zeta = 1, which is a lower bound.
