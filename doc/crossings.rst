Crossings of the specification's ranges
=======================================

Each block's shortest bench runs once at the crossings that the specification's ranges allow,
outside CI: the slow process at the high supply and cold, the fast process at the low supply and
hot, and the passives against the transistors. Every figure is from the schematic netlists with
junction areas and estimated wire loads. The residue amplifier and the CMFB are the first cut's,
and these benches will be rerun on the revised stage. The amp_loop figures are its second-order fit,
whose common-mode reading the broken-loop check (doc/loop_check.rst) found about 28 deg high at tt
and ss_cold.

=============  =======  ==========  ===============  ========================
corner         process  supply (V)  temperature (C)  resistors and capacitors
=============  =======  ==========  ===============  ========================
ss_cold_hv     ss       1.89        -40              high
ff_hot_lv      ff       1.71        85               low
ss_cold_rclow  ss       1.71        -40              low
ff_hot_rchigh  ff       1.89        85               high
=============  =======  ==========  ===============  ========================

At these crossings:

- amp_loop: Phase margin of the residue amplifier's local loop (at least 60 deg) is 57.513 deg at worst, at ss_cold_hv, missed on the schematic. The figure table gives every corner.
- mdac_settle: Stage-1 residue error 4 ns into hold, of its final value, extracted core (at most 0.4 %) is 1.7721 % at worst, at ff_hot_lv, missed on the schematic. The figure table gives every corner.

mdac_gain
---------

===============  ==========  =========  =============  =============
figure           ss_cold_hv  ff_hot_lv  ss_cold_rclow  ff_hot_rchigh
===============  ==========  =========  =============  =============
gain             1.999       1.972      1.952          2.01
max_dev_pct      0.1306      0.08567    0.1788         0.02081
m1_headroom_min  0.04594     0.04637    0.04038        0.05336
m2_headroom_min  0.1011      0.05603    0.08133        0.06379
===============  ==========  =========  =============  =============

Sign-off rows of this bench, as signoff judged them at these corners:

==========================================  ===========================  ======  ====  =============  ====================
row                                         limit                        worst   unit  where          status
==========================================  ===========================  ======  ====  =============  ====================
MDAC stage gain, untrimmed, extracted core  at least 1.95, at most 2.05  1.9517        ss_cold_rclow  met on the schematic
==========================================  ===========================  ======  ====  =============  ====================

amp_loop
--------

================  ==========  =========  =============  =============
figure            ss_cold_hv  ff_hot_lv  ss_cold_rclow  ff_hot_rchigh
================  ==========  =========  =============  =============
pm_diff_deg       57.51       79.06      68.21          69.77
pm_cm_deg         82.87       69.93      74.77          81.45
phase_margin_deg  57.51       69.93      68.21          69.77
================  ==========  =========  =============  =============

Sign-off rows of this bench, as signoff judged them at these corners:

==================================================  ===========  ======  ====  ==========  =======================
row                                                 limit        worst   unit  where       status
==================================================  ===========  ======  ====  ==========  =======================
Phase margin of the residue amplifier's local loop  at least 60  57.513  deg   ss_cold_hv  missed on the schematic
==================================================  ===========  ======  ====  ==========  =======================

cmfb_loop
---------

================  ==========  =========  =============  =============
figure            ss_cold_hv  ff_hot_lv  ss_cold_rclow  ff_hot_rchigh
================  ==========  =========  =============  =============
out_cm_v          0.8812      0.9152     0.8853         0.9112
cm_f0_mhz         214.7       140        221.7          145.9
cm_dc_gain        0.9871      0.9148     0.9809         0.9379
cm_zeta           0.7228      0.5399     0.6891         0.5885
phase_margin_deg  66.34       54.93      64.57          58.41
================  ==========  =========  =============  =============

Sign-off rows of this bench, as signoff judged them at these corners:

=============================================  ===========  ======  ====  =========  ====================
row                                            limit        worst   unit  where      status
=============================================  ===========  ======  ====  =========  ====================
Phase margin of the common-mode feedback loop  at least 45  54.931  deg   ff_hot_lv  met on the schematic
=============================================  ===========  ======  ====  =========  ====================

mdac_settle
-----------

=============  ==========  =========  =============  =============
figure         ss_cold_hv  ff_hot_lv  ss_cold_rclow  ff_hot_rchigh
=============  ==========  =========  =============  =============
final_neg_v    -0.4315     -0.3256    -0.4671        -0.3398
final_pos_v    0.4315      0.3256     0.4671         0.3398
error_neg_pct  0.105       1.772      0.4544         0.34
error_pos_pct  0.105       1.772      0.4544         0.34
error_pct      0.105       1.772      0.4544         0.34
=============  ==========  =========  =============  =============

Sign-off rows of this bench, as signoff judged them at these corners:

========================================================================  ===========  ======  ====  =========  =======================
row                                                                       limit        worst   unit  where      status
========================================================================  ===========  ======  ====  =========  =======================
Stage-1 residue error 4 ns into hold, of its final value, extracted core  at most 0.4  1.7721  %     ff_hot_lv  missed on the schematic
========================================================================  ===========  ======  ====  =========  =======================

mdac_startup
------------

==============  ==========  =========  =============  =============
figure          ss_cold_hv  ff_hot_lv  ss_cold_rclow  ff_hot_rchigh
==============  ==========  =========  =============  =============
final_out_cm_v  0.8812      0.9152     0.8853         0.9112
settle_us       0.1697      0.061      0.1698         0.079
==============  ==========  =========  =============  =============

Sign-off rows of this bench, as signoff judged them at these corners:

=================================================================================================  =========  =======  ====  =============  ====================
row                                                                                                limit      worst    unit  where          status
=================================================================================================  =========  =======  ====  =============  ====================
Time for a stage and its bias to reach the operating point after the supply and bias current ramp  at most 5  0.16977  us    ss_cold_rclow  met on the schematic
=================================================================================================  =========  =======  ====  =============  ====================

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
th_hi_mv        128.5       116.6      117.2          127.6
th_lo_mv        -128.2      -118.6     -116.6         -126.8
th_b2_mv        246.1       245.9      246            245.9
th_b1_mv        -1.234      -1.226     -1.191         -1.257
th_b0_mv        -245.5      -248.3     -248.4         -245.4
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
p1_sel_rise_after_pa_ps          97.87       92.18      119.5          80.32
p1_prev_sel_margin_ps            102.6       115.2      122            101.1
p1e_rise_after_p1_ps             116.7       118.2      142.4          103.8
p2_ck_after_pse_ps               62.68       54.54      76.81          48.52
flash_ck_after_pse_ps            62.7        54.65      76.86          48.62
p2_prev_sel_fall_after_ck_ps     265.6       253.7      331.6          218.8
flash_prev_sel_fall_after_ck_ps  291.8       272.6      369.2          233
p2_lead_ps                       186.2       183.3      228.8          159.2
p2_nonoverlap_ps                 323         302.6      397.9          265.9
p2_sel_rise_after_pa_ps          97.37       93.57      121.5          80.53
p2_prev_sel_margin_ps            180.9       177.7      218.3          157.8
p2e_rise_after_p2_ps             117.1       119.1      142.5          104.9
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
memory_lsb     0.188       0.1606     0.1427         0.1154
step_down_lsb  0.188       0.1606     0.1427         0.1154
step_up_lsb    0.1742      0.1417     0.1373         0.09135
h_span_v       0.9553      0.9019     0.9771         0.9119
=============  ==========  =========  =============  =============

Sign-off rows of this bench, as signoff judged them at these corners:

=======================================================================================================================  ===========  =======  ====  ==========  ====================
row                                                                                                                      limit        worst    unit  where       status
=======================================================================================================================  ===========  =======  ====  ==========  ====================
Change of a full-scale sample of H after a full-scale symbol step, against the same sample after a run of equal symbols  at most 0.5  0.18799  LSB   ss_cold_hv  met on the schematic
=======================================================================================================================  ===========  =======  ====  ==========  ====================

Each bench was run by `signoff sim benches/crossings.toml BENCH --corner ss_cold_hv,ff_hot_lv,ss_cold_rclow,ff_hot_rchigh`, called by `make crossings`
(kenola.crossings), which writes this file. It is not edited by hand.
