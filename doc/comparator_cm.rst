Design run comparator_cm
========================

Schematic netlists, `signoff sim benches/design_runs.toml comparator_cm --corner CORNER` at tt, ss_cold, ss_hot, ff_hot. This file is written by `make` and is not edited by hand.

==================  ===  =======  ======  ======
figure              tt   ss_cold  ss_hot  ff_hot
==================  ===  =======  ======  ======
threshold_cm800_mv  228  256      220     210   
threshold_cm850_mv  164  174      162     158   
threshold_cm875_mv  142  146      142     140   
threshold_cm900_mv  126  124      124     124   
threshold_cm925_mv  110  108      112     112   
threshold_cm950_mv  98   96       100     100   
==================  ===  =======  ======  ======
