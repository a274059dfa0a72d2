Crossings of the specification's ranges
=======================================

Each block's shortest bench runs once at the crossings that the specification's ranges allow,
outside CI: the slow process at the high supply and cold, the fast process at the low supply and
hot, and the passives against the transistors. The MDAC core is the drawn core's own extracted
netlist (make extracted), as signoff/kenola.toml simulates it, and every other block is a
schematic with junction areas. The amp_loop figures are its closed-loop step
reading, which the broken-loop check (Local loop of the residue amplifier, broken at M5's gate)
compares with a loop broken on the schematic.

=============  =======  ==========  ===============  ========================
corner         process  supply (V)  temperature (C)  resistors and capacitors
=============  =======  ==========  ===============  ========================
ss_cold_hv     ss       1.89        -40              high
ff_hot_lv      ff       1.71        85               low
ss_cold_rclow  ss       1.71        -40              low
ff_hot_rchigh  ff       1.89        85               high
=============  =======  ==========  ===============  ========================

At these crossings:

- mdac_gain: MDAC stage gain, untrimmed, extracted core (at least 1.95, at most 2.05) is 1.9481 at worst, at ff_hot_lv, missed on the schematic. The figure table gives every corner.
- amp_loop: Phase margin of the residue amplifier's local loop (at least 60 deg) is 59.245 deg at worst, at ff_hot_lv, missed on the schematic. The figure table gives every corner.
- mdac_settle: Stage-1 residue error 4 ns into hold, of its final value, extracted core (at most 0.4 %) is 0.5167 % at worst, at ff_hot_rchigh, missed on the schematic. The figure table gives every corner.

mdac_gain
---------

===============  ==========  =========  =============  =============
figure           ss_cold_hv  ff_hot_lv  ss_cold_rclow  ff_hot_rchigh
===============  ==========  =========  =============  =============
gain             2.029       1.948      1.966          2.01
max_dev_pct      0.03406     0.04461    0.04219        0.0418
cm_out_v         0.9013      0.8926     0.9            0.8942
cm_shift_mv      1.86        1.897      1.404          2.709
stage_supply_ma  1.545       1.448      1.643          1.376
===============  ==========  =========  =============  =============

Sign-off rows of this bench, as signoff judged them at these corners:

==========================================  ===========================  ======  ====  =========  =======================
row                                         limit                        worst   unit  where      status
==========================================  ===========================  ======  ====  =========  =======================
MDAC stage gain, untrimmed, extracted core  at least 1.95, at most 2.05  1.9481        ff_hot_lv  missed on the schematic
==========================================  ===========================  ======  ====  =========  =======================

amp_loop
--------

======================  ==========  =========  =============  =============
figure                  ss_cold_hv  ff_hot_lv  ss_cold_rclow  ff_hot_rchigh
======================  ==========  =========  =============  =============
undershoot_cm           0.01416     0.07307    0.04426        0.02875
undershoot_diff         0.01645     0.03745    0.02035        0.03171
pm_diff_deg             69.62       66.33      68.94          67.15
pm_cm_deg               70.05       61.73      65.39          67.6
pm_diff_full_scale_deg  69.15       64.45      68.11          65.9
pm_cm_full_scale_deg    69.41       59.25      63.24          64.5
phase_margin_deg        69.15       59.25      63.24          64.5
======================  ==========  =========  =============  =============

Sign-off rows of this bench, as signoff judged them at these corners:

==================================================  ===========  ======  ====  =========  =======================
row                                                 limit        worst   unit  where      status
==================================================  ===========  ======  ====  =========  =======================
Phase margin of the residue amplifier's local loop  at least 60  59.245  deg   ff_hot_lv  missed on the schematic
==================================================  ===========  ======  ====  =========  =======================

cmfb_loop
---------

================  ==========  =========  =============  =============
figure            ss_cold_hv  ff_hot_lv  ss_cold_rclow  ff_hot_rchigh
================  ==========  =========  =============  =============
out_cm_v          0.9039      0.9012     0.9049         0.9003
cm_f0_mhz         95.38       61.51      94.45          60.17
cm_dc_gain        0.9981      0.9941     0.998          0.9955
cm_zeta           0.5603      0.9894     0.6858         0.8078
phase_margin_deg  56.43       76.08      64.39          70.18
================  ==========  =========  =============  =============

Sign-off rows of this bench, as signoff judged them at these corners:

=============================================  ===========  ======  ====  ==========  ====================
row                                            limit        worst   unit  where       status
=============================================  ===========  ======  ====  ==========  ====================
Phase margin of the common-mode feedback loop  at least 45  56.432  deg   ss_cold_hv  met on the schematic
=============================================  ===========  ======  ====  ==========  ====================

mdac_settle
-----------

=============  ==========  =========  =============  =============
figure         ss_cold_hv  ff_hot_lv  ss_cold_rclow  ff_hot_rchigh
=============  ==========  =========  =============  =============
final_neg_v    -0.4485     -0.3204    -0.4582        -0.3443
final_pos_v    0.4485      0.3204     0.4582         0.3443
error_neg_pct  0.02276     0.04544    0.07291        0.5045
error_pos_pct  0.03046     0.06073    0.0818         0.5167
error_pct      0.03046     0.06073    0.0818         0.5167
=============  ==========  =========  =============  =============

Sign-off rows of this bench, as signoff judged them at these corners:

========================================================================  ===========  ======  ====  =============  =======================
row                                                                       limit        worst   unit  where          status
========================================================================  ===========  ======  ====  =============  =======================
Stage-1 residue error 4 ns into hold, of its final value, extracted core  at most 0.4  0.5167  %     ff_hot_rchigh  missed on the schematic
========================================================================  ===========  ======  ====  =============  =======================

mdac_startup
------------

==============  ==========  =========  =============  =============
figure          ss_cold_hv  ff_hot_lv  ss_cold_rclow  ff_hot_rchigh
==============  ==========  =========  =============  =============
final_out_cm_v  0.9039      0.9012     0.9049         0.9003
settle_us       0.023       0.057      0.011          0.051
==============  ==========  =========  =============  =============

Sign-off rows of this bench, as signoff judged them at these corners:

=================================================================================================  =========  =====  ====  =========  ====================
row                                                                                                limit      worst  unit  where      status
=================================================================================================  =========  =====  ====  =========  ====================
Time for a stage and its bias to reach the operating point after the supply and bias current ramp  at most 5  0.057  us    ff_hot_lv  met on the schematic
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
p1_ck_after_pse_ps               60.77       52.89      74.31          47.2
p1_prev_sel_fall_after_ck_ps     250.5       247.4      310.4          214.9
p1_lead_ps                       167.2       173.2      202.6          152.2
p1_nonoverlap_ps                 249.9       246.1      308.5          214.4
p1_sel_rise_after_pa_ps          97.59       92.2       119.3          80.18
p1_prev_sel_margin_ps            105.8       119        126.4          104.5
p1e_rise_after_p1_ps             116.7       118        142.3          103.6
p2_ck_after_pse_ps               62.55       54.51      76.74          48.49
flash_ck_after_pse_ps            81.35       72.26      98.84          64.99
p2_prev_sel_fall_after_ck_ps     265.6       253.7      331.7          218.9
flash_prev_sel_fall_after_ck_ps  272.9       255.1      347.3          216.7
p2_lead_ps                       186         183.3      228.8          159.2
p2_nonoverlap_ps                 323         302.7      397.9          266
p2_sel_rise_after_pa_ps          97.37       93.54      121.5          80.52
p2_prev_sel_margin_ps            180.9       177.7      218.2          157.8
p2e_rise_after_p2_ps             117.1       119.1      142.5          104.9
p2r_width_ps                     854.6       993.1      1103           837.2
p2r_start_after_p2_ps            116.5       114.6      143.1          99.56
p2r_to_p2d_ps                    188.4       174.2      232.1          151.3
clkgen_power_mw                  1.364       1.198      1.097          1.491
===============================  ==========  =========  =============  =============

symbol_step
-----------

=============  ==========  =========  =============  =============
figure         ss_cold_hv  ff_hot_lv  ss_cold_rclow  ff_hot_rchigh
=============  ==========  =========  =============  =============
memory_lsb     0.1192      0.2623     0.08186        0.2084
step_down_lsb  0.1192      0.2623     0.08186        0.2084
step_up_lsb    0.09468     0.2156     0.06083        0.1794
h_span_v       0.9577      0.8859     0.9684         0.8958
=============  ==========  =========  =============  =============

Sign-off rows of this bench, as signoff judged them at these corners:

=======================================================================================================================  ===========  =======  ====  =========  ====================
row                                                                                                                      limit        worst    unit  where      status
=======================================================================================================================  ===========  =======  ====  =========  ====================
Change of a full-scale sample of H after a full-scale symbol step, against the same sample after a run of equal symbols  at most 0.5  0.26235  LSB   ff_hot_lv  met on the schematic
=======================================================================================================================  ===========  =======  ====  =========  ====================

Each bench was run by `signoff sim benches/crossings.toml BENCH --corner ss_cold_hv,ff_hot_lv,ss_cold_rclow,ff_hot_rchigh`, called by `make crossings`
(kenola.crossings), which writes this file. It is not edited by hand.
