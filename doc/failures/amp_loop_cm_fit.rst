Common-mode margin of the local loop reads high in amp_loop
===========================================================

Symptom
  The broken-loop check of the local loop (doc/loop_check.rst, `make loop-check`, schematic) gives a common-mode margin of 52.1 deg at tt and 51.2 deg at ss_cold, where amp_loop's second-order fit gives 79.7 and 81.7 deg. The differential margins agree within 3 deg (66.0 against 69.2 at tt, 54.4 against 53.3 at ss_cold). The closed-loop common-mode step at X in the same deck undershoots by a third of its peak at tt and a fifth at ss_cold, which a loop of 76 deg or more cannot do. So the common-mode loop of the first cut also misses the 60 deg of amp_stability, at tt and at ss_cold.

Cause
  The broken common-mode loop has a pole in the right half plane near 5 kHz (its phase rises to +90 deg as its magnitude falls), and the closed-loop common-mode response at X has a slow tail beside its resonance. The -3 dB points that amp_loop's fit takes around the peak are widened by that tail, so the fitted damping, and the margin, read high. Extra poles of the cascodes and the level shift, which no two-pole fit sees, add to it.

Fix
  amp_loop now reads both margins from the closed-loop step at X, the ratio of the first undershoot to the first peak after a 5 uA current step, in common mode and then differentially, which needs no broken net and so runs on an extracted core as well. On the reference amplifier the ac fit read 70.3 and 70.1 deg in common mode at tt and ss_cold where the broken loop gave 63.2 and 64.1 deg, 6 to 7 deg apart. With the step reading and the present compensation, `make loop-check` (schematic) gives:

  ===========================  ======  =======  ======  ======
  Margin, deg                  tt      ss_cold  ss_hot  ff_hot
  ===========================  ======  =======  ======  ======
  broken loop, differential    68.1    65.6     67.7    78.4
  amp_loop, differential       69.0    69.9     68.9    67.4
  broken loop, common mode     67.0    65.0     64.4    74.0
  amp_loop, common mode        67.2    69.3     67.6    63.5
  ===========================  ======  =======  ======  ======

  The step is read against the straight line through its levels 5 and 8.9 ns after the step, and a 1 uF capacitor on the CMFB's node A holds Ic still in both decks, because the CMFB's slow motion had taken the undershoot out of the common-mode step at ss_cold (76.3 deg read against 65.0 deg broken). amp_loop also repeats both steps at full-scale residue and prints the least of the four readings as its row figure.

  The two readings agree within 4.3 deg in both modes at tt, ss_cold and ss_hot, and at ff_hot amp_loop reads about 11 deg below the broken loop, on the safe side. A settled response with no undershoot is printed as 76.3 deg, the margin of zeta = 1, a lower bound, and one that has not settled as 0 deg.
