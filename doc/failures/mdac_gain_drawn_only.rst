Drawn-core gain judged with schematic cells in the bench
========================================================

Symptom
  `signoff run signoff/mdac.toml` failed the stage_gain row with "kenola_bias, kenola_comparator has no layout yet; met on the schematic", although the gain on the extracted core was inside its limits.

Cause
  A configuration of kind analog judges its rows on extracted netlists only, and mdac_gain also holds the bias block and the next sub-ADC, which are not drawn.

Fix
  signoff/mdac.toml runs benches/mdac_gain_core.sp, the same bench with the stage bias taken from bench sinks of 20 uA and the next sub-ADC replaced by its input capacitance (40 fF a line). Its first run read a gain near zero, because the bench sources pushed current into IBIAS instead of drawing it as the bias legs do; with the sinks the row passes at every corner (SIGNOFF PASS).
