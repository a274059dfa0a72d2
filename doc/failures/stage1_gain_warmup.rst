Stage-1 gain bench read before the stage bias had settled
=========================================================

Symptom
  With six periods of warm-up, stage1_gain read 1.523 at ss_hot with a deviation of 177 mV from
  its fit, on a sampler with dummies switched by P2 (own run on a copy of aaf514c, extracted core).
  Stage 1's output common mode started the 18 levels at 1.35 V and reached 0.90 V only after about
  seven of them. On the committed sampler the same bench at ss_hot gave 1.989, and its output common
  mode crept from 0.790 to 0.860 V over the levels (aaf514c, extracted core).

Cause
  ngspice found no operating point by gmin or source stepping in both runs and took the transient
  one, and the converter's DC point is not its switching average anyway. A run held at the first
  level for 800 ns at tt (own run, extracted core) showed stage 1's output common mode at 0.760 V
  after 70 ns, 0.8605 V after 250 ns and 0.8607 V from 310 ns on, with the arm replica's node Q and
  VCMI settling on the same scale. With a nodeset of the stage outputs the ss_hot run found a true
  operating point and still crept by 23 mV over the levels.

Fix
  The first level is held through 24 periods before the levels are read (760ee33). The unchanged
  sampler then gives 1.985, 2.013, 1.996 and 1.941 at tt, ss_cold, ss_hot and ff_hot, with the
  largest deviation from the fit under 0.8 mV at every corner (stage1_gain on 760ee33, extracted
  core). The bench takes 183 to 268 s of CPU a corner (make signoff on 433e149 and CI on 48aa343).
