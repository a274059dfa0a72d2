Flash outer thresholds moved out by a third
===========================================

Symptom
  With the residue fed through 1.1 kohm and 260 fF (the stage output) and the references straight from VREFP and VREFN, the +0.25 V comparator of the flash switched at +0.34 V (schematic, tt). At 0 V it was right. The sub-ADC, whose references come from a decoupled ladder tap, was within 10 mV.

Cause
  When the tail of the StrongARM opens, the four input devices draw their channel charge from their gates. Three comparators pull the residue lines down by about 100 mV while stiff references stay put, so the signal pair loses drive against the reference pair and every nonzero threshold grows by the ratio of their transconductances.

Fix
  Each flash input, signal and reference alike, sits behind 0.4 ns of res_high_po and cap_mim_m3_1 with 67 fF for every gate on the node (2 kohm and 200 fF on a residue line, 3 kohm and 133 fF on a reference). All four inputs then droop alike and the comparison stays symmetric at the threshold. benches/subadc.sp gives +246, -1 and -248 mV at tt and within 5 mV of that at the other three corners. The sub-ADC keeps its 250 fF tap capacitors for the same reason. The isolation was later shortened to 1.46 kohm on every line and the middle comparator given residue taps of its own, because the residue lines settled too slowly from the reset kick (failure note "Outer flash comparators above their offset budget").
