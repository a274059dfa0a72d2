Design run clkgen_gaps
======================

Schematic netlists, `signoff sim benches/design_runs.toml clkgen_gaps --corner CORNER` at tt, ss_cold, ss_hot, ff_hot. This file is written by `make` and is not edited by hand.

===============================  =====  =======  ======  ======
figure                           tt     ss_cold  ss_hot  ff_hot
===============================  =====  =======  ======  ======
p1_ck_after_pse_ps               56.08  74.31    67.8    47.2  
p1_prev_sel_fall_after_ck_ps     244.5  310.5    317.5   215.1 
p1_lead_ps                       166.1  202.6    216.1   152.2 
p1_nonoverlap_ps                 242.7  304.1    303.8   211   
p1_sel_rise_after_pa_ps          94.39  119.5    122.3   80.25 
p1_prev_sel_margin_ps            108.2  121.8    134.6   101   
p1e_rise_after_p1_ps             115.9  142.4    147     103.8 
p2_ck_after_pse_ps               58.04  76.81    70.24   48.52 
flash_ck_after_pse_ps            58.12  76.86    70.25   48.62 
p2_prev_sel_fall_after_ck_ps     253.8  331.4    326.4   218.6 
flash_prev_sel_fall_after_ck_ps  277.3  369      357.2   232.9 
p2_lead_ps                       179.7  228.7    230.5   159.1 
p2_nonoverlap_ps                 311.4  398      390     266   
p2_sel_rise_after_pa_ps          94.69  121.5    122.8   80.53 
p2_prev_sel_margin_ps            179.3  218.5    223.9   158   
p2e_rise_after_p2_ps             116.4  142.4    147.7   104.9 
p2r_width_ps                     572    683.1    723.9   500.1 
p2r_start_after_p2_ps            115.6  142.6    149.5   99.16 
p2r_to_p2d_ps                    181.1  233.5    232.9   154.1 
clkgen_power_mw                  1.243  1.079    1.132   1.466 
===============================  =====  =======  ======  ======
