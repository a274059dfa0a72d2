M1 output resistance moved the gain at ss_hot
=============================================

Symptom
  With M1 and its cascode in pfet_01v8_lvt, the ratio of output to X swing was 2.064 at ss_hot against 2.016 at ff_hot (DC sweep of the amplifier, schematic).

Cause
  The cascoded lvt source gave only about 11 kohm at ss_hot (gm ro of 5 to 7 a device), so R1/ro1 reached 3 to 5 %.

Fix
  M1 and its cascode are pfet_01v8 at L 0.5 um (gm ro 60 to 90 for the cascode), and the output-to-X ratio now stays within 2.00 +/- 0.01 over the corners. The VBPC diode sets M1 at 0.17 V of vsd.
