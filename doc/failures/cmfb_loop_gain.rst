CMFB loop gain under 10 at ff_hot
=================================

Symptom
  With the CMFB broken at the gate of its output device (make loop-check, schematic), its loop gain at 10 Hz was 17.9 dB at ff_hot, under the factor of 10 that the output common mode needs, and 20.2 to 24.6 dB at the other corners.

Cause
  The common-mode gain from Ic to the output is only Ra/2, about 580 ohm, so the gain must come ahead of Ic. The pair at L 0.5 um with 20 uA a side and the lvt mirror load at L 1 um gave too little output resistance at node A, least at ff_hot, and the 20 um output device too little transconductance.

Fix
  The pair went to 8/1 um at 10 uA a side, the load to 16/2 um and the output device to 40/1 um. The loop gain is now 28.5, 30.8, 26.4 and 23.5 dB at tt, ss_cold, ss_hot and ff_hot, with 85 to 90 deg of margin and a crossover of 2.9 to 8.5 MHz (make loop-check on the final cells, schematic).
