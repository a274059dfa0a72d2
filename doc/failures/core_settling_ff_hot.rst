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

Second revision
  The second revision keeps the low side of M5 at 41 % of its standing current at ff_hot and 49 to 56 % elsewhere (amp_dc.return_low_ratio), against 37 % in the first cut, but the residue still settles slowly at ff_hot. Runs of the second revision (mdac_settle, schematic, error at 4 ns in %):

  ==========================================================================  =====  =======  ======  ======
  Change                                                                      tt     ss_cold  ss_hot  ff_hot
  ==========================================================================  =====  =======  ======  ======
  R2 1.1 kohm, M5 and M6 at L 0.2, Miller 12 um and Y 9 um squares            0.054  0.34     0.73    2.57
  M1 cascode at 3 uA/um, Y 5 um square                                        0.46   0.51     1.61    3.25
  M5 and M6 at L 0.15, Miller 10 um square                                    0.21   0.42     1.19    1.67
  R2 1.0 kohm, M1 cascode at 2 uA/um                                          0.047  0.26     0.65    2.05
  level shift at 80 uA and M2c 40 um                                          0.16   0.31     0.81    3.30
  copy 12/11 of smaller M5 and M6, Miller 10 um, Y 5 um                       0.005  0.20     0.50    1.05
  copy 14/13, cascode bias 0.05 V higher, Y 5 um                              0.054  0.20     0.68    1.10
  as above with Y 8 um, for the margin at ss_cold                             0.081  0.22     0.66    2.20
  copy 13/12, nf of the drawn core, extracted core (present design)           1.32   1.61     2.91    4.07
  ==========================================================================  =====  =======  ======  ======

  Two design runs located the slow part. With plate B driven from a source in place of Cs (a step of 0.25 V differential, an own copy of amp_loop), X reaches 77 % of its step 1 ns after it at ff_hot against 95 % at tt, so the local loop itself is about twice as slow at ff_hot, where gm2 and gm5 are lowest and R1 is 13 % low. The output lags X by about 0.4 ns, which is R2 CL with the M8c drain added to the load. The loop's unity gain spreads by about three between ss_cold and ff_hot (gm of two weakly inverted devices and R1 all move the same way), so a compensation that holds 60 deg at ss_cold leaves the loop overdamped and slow at ff_hot. A source-follower level shift for M2c, which takes the charge of M2c's gate from the supply instead of from X, was also tried on a copy and left M2 in triode at ss_cold (gain 1.36), so it was not kept.

  The row stays in signoff/pending. The next change of circuit is a bias of M2 and M5 whose gm does not fall with temperature (a PTAT share in the stage bias), so that the loop's unity gain spreads less between ss_cold and ff_hot.

