Residue settling misses at ss_hot and ff_hot
============================================

Symptom
  mdac_settle gives 0.14 % at tt, 0.14 % at ss_cold and 0.06 % at ss_hot, but 1.84 % at ff_hot against the specification's 0.4 % (signoff run signoff/kenola.toml, schematic). Earlier states of the stage, in the table below, also missed at ss_hot.

Cause
  At ff_hot, the side whose M5 current falls to about 100 uA at full scale loses most of its loop gain (gm5 R1 below 1), and its Y node then settles slowly. Plate B follows X through Cgs of M2, which stretches the tail further: with the gate driven from an ideal source the same case settled to 1.4 %, against 8.3 % with the floating plate.

Fix
  Not yet met. Attempts, all but the last run before the sampler and sub-ADC joined mdac_settle:

  ====================================================================  ============  ==========
  Change                                                                tt, %         ff_hot, %
  ====================================================================  ============  ==========
  M2 80 um at L 0.5 um, M5 160 um at L 0.3 um (starting point)          0.60          not run
  M2 at L 0.35 um, widths 48, 80 and 120 um                             0.40 to 0.01  4.7 to 8.4
  Level-shift current 40 to 100 uA, M1 at 480 uA                        1.75          9.8
  Drain cascode with a fixed gate from the replica (gain fell to 1.65)  1.86          0.45
  M1 at 650 uA so that M5 sits at 480 uA                                0.22          1.21
  Power cut to 2.3 mA a stage, M5 at 470 uA (present design)            0.09          4.40
  Present design, with kenola_sampler and kenola_subadc in the bench    0.056         2.19
  ====================================================================  ============  ==========

  The next step is a class-AB return for M5, so that its low-current side keeps its gm, or a lower R2 with M5 current to match.
