Crossings of the specification's ranges
=======================================

Each block's shortest bench runs once at the crossings that the specification's ranges allow,
outside CI: the slow process at the high supply and cold, the fast process at the low supply and
hot, and the passives against the transistors. The MDAC core is its schematic with the drawn
budgets of its wiring, as signoff/kenola.toml simulates it while the core is redrawn, and every
other block is a schematic with junction areas. The amp_loop figures are its closed-loop step
reading, which the broken-loop check (doc/loop_check.rst) compares with a loop broken on the
schematic.

=============  =======  ==========  ===============  ========================
corner         process  supply (V)  temperature (C)  resistors and capacitors
=============  =======  ==========  ===============  ========================
ss_cold_hv     ss       1.89        -40              high
ff_hot_lv      ff       1.71        85               low
ss_cold_rclow  ss       1.71        -40              low
ff_hot_rchigh  ff       1.89        85               high
=============  =======  ==========  ===============  ========================

At these crossings:

- mdac_settle: Stage-1 residue error 4 ns into hold, of its final value, extracted core (at most 0.4 %) is 0.70314 % at worst, at ff_hot_rchigh, missed on the schematic. The figure table gives every corner.

mdac_gain
---------

===============  ==========  =========  =============  =============
figure           ss_cold_hv  ff_hot_lv  ss_cold_rclow  ff_hot_rchigh
===============  ==========  =========  =============  =============
gain             2.029       1.955      1.964          2.018
max_dev_pct      0.04072     0.04675    0.05248        0.04247
cm_out_v         0.9001      0.8936     0.8984         0.8954
cm_shift_mv      0.691       0.8317     0.5159         1.787
stage_supply_ma  1.443       1.41       1.539          1.336
===============  ==========  =========  =============  =============

Sign-off rows of this bench, as signoff judged them at these corners:

==========================================  ===========================  ======  ====  =========  ====================
row                                         limit                        worst   unit  where      status
==========================================  ===========================  ======  ====  =========  ====================
MDAC stage gain, untrimmed, extracted core  at least 1.95, at most 2.05  1.9555        ff_hot_lv  met on the schematic
==========================================  ===========================  ======  ====  =========  ====================

amp_loop
--------

======================  ==========  =========  =============  =============
figure                  ss_cold_hv  ff_hot_lv  ss_cold_rclow  ff_hot_rchigh
======================  ==========  =========  =============  =============
undershoot_cm           0.0148      0.07633    0.06503        0.03526
undershoot_diff         0.01302     0.03512    0.01952        0.02498
pm_diff_deg             70.27       66.66      69.08          68.18
pm_cm_deg               69.93       61.34      62.72          66.64
pm_diff_full_scale_deg  69.81       64.93      68.08          66.99
pm_cm_full_scale_deg    69.43       60.29      61.04          63.7
phase_margin_deg        69.43       60.29      61.04          63.7
======================  ==========  =========  =============  =============

Sign-off rows of this bench, as signoff judged them at these corners:

==================================================  ===========  ======  ====  =========  ====================
row                                                 limit        worst   unit  where      status
==================================================  ===========  ======  ====  =========  ====================
Phase margin of the residue amplifier's local loop  at least 60  60.286  deg   ff_hot_lv  met on the schematic
==================================================  ===========  ======  ====  =========  ====================

cmfb_loop
---------

================  ==========  =========  =============  =============
figure            ss_cold_hv  ff_hot_lv  ss_cold_rclow  ff_hot_rchigh
================  ==========  =========  =============  =============
out_cm_v          0.9028      0.9015     0.9037         0.9007
cm_f0_mhz         113.3       68.44      111            67.55
cm_dc_gain        0.9971      0.9927     0.9964         0.994
cm_zeta           0.6342      1.016      0.7512         0.8638
phase_margin_deg  61.38       76.74      67.71          72.3
================  ==========  =========  =============  =============

Sign-off rows of this bench, as signoff judged them at these corners:

=============================================  ===========  =====  ====  ==========  ====================
row                                            limit        worst  unit  where       status
=============================================  ===========  =====  ====  ==========  ====================
Phase margin of the common-mode feedback loop  at least 45  61.38  deg   ss_cold_hv  met on the schematic
=============================================  ===========  =====  ====  ==========  ====================

mdac_settle
-----------

=============  ==========  =========  =============  =============
figure         ss_cold_hv  ff_hot_lv  ss_cold_rclow  ff_hot_rchigh
=============  ==========  =========  =============  =============
final_neg_v    -0.4229     -0.3063    -0.4523        -0.3272
final_pos_v    0.4229      0.3063     0.4523         0.3272
error_neg_pct  0.1723      0.2274     0.1772         0.7031
error_pos_pct  0.1723      0.2274     0.1772         0.7031
error_pct      0.1723      0.2274     0.1772         0.7031
=============  ==========  =========  =============  =============

Sign-off rows of this bench, as signoff judged them at these corners:

========================================================================  ===========  =======  ====  =============  =======================
row                                                                       limit        worst    unit  where          status
========================================================================  ===========  =======  ====  =============  =======================
Stage-1 residue error 4 ns into hold, of its final value, extracted core  at most 0.4  0.70314  %     ff_hot_rchigh  missed on the schematic
========================================================================  ===========  =======  ====  =============  =======================

mdac_startup
------------

==============  ==========  =========  =============  =============
figure          ss_cold_hv  ff_hot_lv  ss_cold_rclow  ff_hot_rchigh
==============  ==========  =========  =============  =============
final_out_cm_v  0.9028      0.9015     0.9037         0.9007
settle_us       0.013       0.055      0.013          0.047
==============  ==========  =========  =============  =============

Sign-off rows of this bench, as signoff judged them at these corners:

=================================================================================================  =========  =====  ====  =========  ====================
row                                                                                                limit      worst  unit  where      status
=================================================================================================  =========  =====  ====  =========  ====================
Time for a stage and its bias to reach the operating point after the supply and bias current ramp  at most 5  0.055  us    ff_hot_lv  met on the schematic
=================================================================================================  =========  =====  ====  =========  ====================

comparator
----------

===========  ==========  =========  =============  =============
figure       ss_cold_hv  ff_hot_lv  ss_cold_rclow  ff_hot_rchigh
===========  ==========  =========  =============  =============
decide_ps    160.5       134.9      195.5          117.4
sign_errors  0           0          0              0
===========  ==========  =========  =============  =============

subadc
------

==============  ==========  =========  =============  =============
figure          ss_cold_hv  ff_hot_lv  ss_cold_rclow  ff_hot_rchigh
==============  ==========  =========  =============  =============
th_hi_mv        128.4       116.4      116.9          127.6
th_lo_mv        -127.6      -118.6     -116.8         -127.1
th_b2_mv        247.4       249        254.2          246.3
th_b1_mv        -1.257      -1.244     -1.215         -1.277
th_b0_mv        -247        -251.4     -253.5         -246
double_selects  0           0          0              0
==============  ==========  =========  =============  =============

sampler_ron
-----------

==============  ==========  =========  =============  =============
figure          ss_cold_hv  ff_hot_lv  ss_cold_rclow  ff_hot_rchigh
==============  ==========  =========  =============  =============
ron_065_ohm     32.61       36.88      47.35          30.45
ron_090_ohm     41.51       43.4       80.36          32.83
ron_115_ohm     46.9        42.76      47.43          37.23
ron_max_ohm     50.69       45.96      80.36          37.23
ron_spread_ohm  18.08       9.077      33.01          6.787
==============  ==========  =========  =============  =============

clkgen_gaps
-----------

===============================  ==========  =========  =============  =============
figure                           ss_cold_hv  ff_hot_lv  ss_cold_rclow  ff_hot_rchigh
===============================  ==========  =========  =============  =============
p1_ck_after_pse_ps               60.78       52.89      74.31          47.2
p1_prev_sel_fall_after_ck_ps     250.6       247.5      310.6          215.1
p1_lead_ps                       167.1       173.2      202.6          152.2
p1_nonoverlap_ps                 246.8       242.4      304.4          211.2
p1_sel_rise_after_pa_ps          97.87       92.19      119.6          80.32
p1_prev_sel_margin_ps            102.6       115.2      122.1          101.1
p1e_rise_after_p1_ps             116.7       118.2      142.4          103.8
p2_ck_after_pse_ps               62.64       54.51      76.74          48.49
flash_ck_after_pse_ps            81.42       72.26      98.83          64.99
p2_prev_sel_fall_after_ck_ps     265.7       253.7      331.7          218.9
flash_prev_sel_fall_after_ck_ps  273.1       255.1      347.3          216.7
p2_lead_ps                       186.2       183.3      228.8          159.2
p2_nonoverlap_ps                 323         302.6      397.8          265.9
p2_sel_rise_after_pa_ps          97.37       93.57      121.5          80.53
p2_prev_sel_margin_ps            180.9       177.7      218.2          157.8
p2e_rise_after_p2_ps             117.2       119.1      142.5          104.9
p2r_width_ps                     854.6       993.3      1103           837.3
p2r_start_after_p2_ps            116.5       114.4      143.1          99.48
p2r_to_p2d_ps                    188.7       173.1      231.9          151.5
clkgen_power_mw                  1.347       1.183      1.084          1.473
===============================  ==========  =========  =============  =============

symbol_step
-----------

=============  ==========  =========  =============  =============
figure         ss_cold_hv  ff_hot_lv  ss_cold_rclow  ff_hot_rchigh
=============  ==========  =========  =============  =============
memory_lsb     0.1022      0.4117     0.07074        0.3125
step_down_lsb  0.1022      0.4117     0.06467        0.3066
step_up_lsb    0.1008      0.4043     0.07074        0.3125
h_span_v       0.9412      0.8811     0.9586         0.8945
=============  ==========  =========  =============  =============

Sign-off rows of this bench, as signoff judged them at these corners:

=======================================================================================================================  ===========  =======  ====  =========  ====================
row                                                                                                                      limit        worst    unit  where      status
=======================================================================================================================  ===========  =======  ====  =========  ====================
Change of a full-scale sample of H after a full-scale symbol step, against the same sample after a run of equal symbols  at most 0.5  0.41167  LSB   ff_hot_lv  met on the schematic
=======================================================================================================================  ===========  =======  ====  =========  ====================

Each bench was run by `signoff sim benches/crossings.toml BENCH --corner ss_cold_hv,ff_hot_lv,ss_cold_rclow,ff_hot_rchigh`, called by `make crossings`
(kenola.crossings), which writes this file. It is not edited by hand.
