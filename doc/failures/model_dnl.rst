DNL of the model over 40 mismatch draws
=======================================

Symptom
  The dnl row (model.dnl_lsb at most 0.5 LSB in each of 40 fixed-seed mismatch samples at tt) misses in 3 of the 40 in make signoff: 0.592 LSB in sample 1, 0.557 LSB in sample 12 and 0.510 LSB in sample 7. The other 37 lie between 0.047 and 0.43 LSB, no code is missing in any, and the nominal tt run gives 0.135 LSB (extracted core, doc/model.rst). An earlier run with an eight-step threshold search gave 0.601, 0.578 and 0.49 LSB in the same three samples.

Cause
  Stage 1's gain. Sample 1 has a stage-1 gain of 2.071 and sample 12 one of 1.920, 3.8 % above and below the nominal 1.995. A stage-1 gain error d widens or narrows the codes at stage 1's two transitions by 16 d LSB in all, 0.6 LSB here, and the amplifier's own offset in those draws (-13 and -40 mV at its output) puts nearly all of it into one code. Taken alone in the model, sample 1's stage 1 gives 0.46 LSB and sample 12's 0.68 LSB. The stage-1 carry of plate A's last DAC level (-0.16 LSB at tt) shifts H at the same transitions and adds or takes away about 0.15 LSB. The comparator thresholds add under 0.03 LSB.

  The model's stage gains spread with a sigma/mean of 1.30 % over its 160 stage draws, as mdac_gain's 1.29 % on the extracted core. The spread is the open row gain_sigma (doc/failures/gain_sigma.rst), whose budget of 0.7 % keeps the worst of 40 draws near 0.3 LSB from stage 1.

Fix
  Meeting gain_sigma's budget. At 0.7 % the worst of 40 draws is near 1.8 % off nominal, about 0.3 LSB from stage 1, and with the carry added still under 0.5 LSB. Sample 7, with a stage-1 gain 2.8 % high, gives 0.51 LSB. The attempts on the M5 to M6 copy in doc/failures/gain_sigma.rst show that the present topology trades that spread against settling at ff_hot. A smaller carry would add some margin. It is 0.16 LSB at tt and 0.003 LSB at ss_cold, and a longer stage-1 reset lowered it before (doc/failures/symbol_memory.rst).

Attempts
  1. A longer stage-1 reset, to take the carry out. The model's front deck was run at tt with P2R held 1.54 ns in place of 0.94 ns and P2D 0.6 ns later (a copy of the deck outside the project, the clock generator unchanged). H after an amplify phase at VREFP and at VREFN moved by 0.05 mV, so the carry stayed at -0.16 LSB. The reset is complete at 0.94 ns, and the carry comes from another path between plate A's DAC level and H, which was not found. The clock generator was left as it was.

  The carry is about a quarter of the miss. The rest is the stage-1 gain spread, whose three attempts are recorded with the gain_sigma row, so a fix of this row is a fix of that one.
