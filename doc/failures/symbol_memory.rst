Stage 1 carried the previous symbol into H
==========================================

Symptom
  With stage 1's input gate closing on P2 and no reset, a full-scale symbol after a run of opposite symbols read 9.7 LSB short of the same symbol after a run of equal ones (benches/symbol_step.sp with MDAC1 on P2/P2B and the reset input of sub-ADC 1 tied low, schematic, tt). For PAM-4 this puts the lowest level on the decision threshold. A single-tone FFT showed only a small attenuation, because the memory is linear.

Cause
  Cs enters the sampling phase holding the previous sample, so H settles to (Csh x[n] + Cs x[n-1]) / (Csh + Cs).

Fix
  At the start of P2, P2R drives SELZ of stage 1 with PSE high, which ties plate A to VCM and plate B to VCMI. The input gate closes only on P2D, after P2R has fallen. H then settles to a fixed fraction of the sample, and the bench references VREFP and VREFN are scaled about VCM by that fraction. The row symbol_memory (symbol_step.memory_lsb, at most 0.5 LSB) holds it.

  Two later changes were needed to keep it. With a 570 ps P2R pulse, plate A kept about a fifth of the previous DAC level and the memory was 1.3 LSB at tt. The pulse was lengthened to 0.94 ns (1.2 ns at ss_hot). At ss_hot the plate-B switches, then standard nfet_01v8 of 4 um with VCMI at 0.8 V, left plate B 0.18 V apart after the reset and the memory at 4.2 LSB. They are now nfet_01v8_lvt of 6 um. The bench then gives 0.25 LSB at tt, 0.05 at ss_cold, 0.10 at ss_hot and 0.26 at ff_hot (schematic).

  The fraction is 0.93 to 0.95 over the corners (h_span_v of the same bench), not the 0.83 that charge sharing of Csh = 1 pF with Cs alone would give, because the input gate's channel charge stays on H (doc/failures/decide_sampler_injection.rst). The references are scaled by 0.955, the largest value, so that no corner clips.
