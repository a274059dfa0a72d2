Outer flash comparators above their offset budget
=================================================

Symptom
  flash_offset over 20 fixed-seed mismatch samples at tt (schematic, `signoff sim signoff/kenola.toml flash_offset --samples 20`) gives a threshold sigma of 10.6 mV at +0.25 V and 11.9 mV at -0.25 V, against 10 mV, so three sigma about the mean reaches -32.9 and +35.9 mV against +/-30 mV. The middle comparator has 6.5 mV, and the sub-ADC comparators 6.3 and 7.0 mV.

Cause
  Not yet analysed. The outer comparators differ from the middle one only in their reference pair, whose gates sit 0.25 V apart (VREFP and VREFN) where the middle one has both at VCM. The input pair then works against a reference pair with unequal currents, and the likely cause is that the mismatch of the pairs is referred to the input with more gain there.

Fix
  Not made. The comparator is shared by the sub-ADCs and the flash, which meet their budgets. A larger input and reference pair in the flash alone is the first candidate. It must keep the comparator decision within 350 ps at ss_cold.
