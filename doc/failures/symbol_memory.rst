Stage 1 carried the previous symbol into H
==========================================

Symptom
  With stage 1's input gate closing on P2 and no reset, a full-scale symbol after a run of opposite symbols read 9.7 LSB short of the same symbol after a run of equal ones (benches/symbol_step.sp with MDAC1 on P2/P2B and the reset input of sub-ADC 1 tied low, schematic, tt). For PAM-4 this puts the lowest level on the decision threshold. A single-tone FFT showed only a small attenuation, because the memory is linear.

Cause
  Cs enters the sampling phase holding the previous sample, so H settles to (Csh x[n] + Cs x[n-1]) / (Csh + Cs).

Fix
  At the start of P2, P2R drives SELZ of stage 1 with PSE high, which ties plate A to VCM and plate B to VCMI. The input gate closes only on P2D, after P2R has fallen. H then settles to a fixed fraction Csh / (Csh + Cs + Cp) of the sample, and the bench references VREFP and VREFN are scaled about VCM by the same fraction (0.905 for Csh = 2 pF). The row symbol_memory (symbol_step.memory_lsb, at most 0.5 LSB) holds it. With the fix the same bench gives 0.21 LSB at tt (schematic).
