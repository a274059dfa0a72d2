Whole-converter run over its time-out
=====================================

Symptom
  In the first `signoff run signoff/kenola.toml` with the drawn core extracted, adc_fft gave no value at any corner: ngspice had not finished after the bench's 45 minutes, so sndr, sndr_typical and power were not judged.

Cause
  Each corner's transient took 2980 to 3158 s of CPU on the own extracted netlist (ngspice's analysis time, `signoff sim signoff/kenola.toml adc_fft`), against about 1830 s on the first cut's schematic. At tt the 3155 s were 1768 s of device load, 894 s of factoring and 262 s of solving, over 89 600 time points of 15 ps on average, so the 20 ps step ceiling that the deck's print step set was not the limit.

Fix
  The time-out was first raised to 75 minutes. The deck then took two changes, each tried alone at tt on the extracted core (`signoff sim` of a copy of the deck, one corner a core):

  ============================================  ================  ===========  ========
  Deck                                          analysis time, s  time points  SNDR, dB
  ============================================  ================  ===========  ========
  as it was (Sparse solver, 20 ps ceiling)      3155              89 598       36.98
  50 ps ceiling                                 2920              not read     37.06
  100 ps ceiling                                2779              59 106       37.12
  KLU solver, 20 ps ceiling                     1932              89 613       36.98
  KLU solver and 100 ps ceiling (present deck)  1450              58 979       36.56
  ============================================  ================  ===========  ========

  The last row was run after the flash's input network changed, so its SNDR is not comparable with the others. KLU leaves the figures as they were and cuts factoring and solving by a factor of five. The 100 ps ceiling drops a third of the time points, most of them in the quiet part of each phase, and moved SNDR at tt by 0.14 dB. The present deck's corners take 1387 s (ff_hot) and 1450 s (tt) alone, so the time-out is 45 minutes. KLU is used in this deck only, because it breaks .noise.
