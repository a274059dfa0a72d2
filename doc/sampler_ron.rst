Design run sampler_ron
======================

Schematic netlists, `signoff sim benches/design_runs.toml sampler_ron --corner CORNER` at tt, ss_cold. This file is written by `make` and is not edited by hand.

==============  =====  =======
figure          tt     ss_cold
==============  =====  =======
ron_065_ohm     35.18  47.35  
ron_090_ohm     42.15  80.36  
ron_115_ohm     44.01  47.43  
ron_max_ohm     47.21  80.36  
ron_spread_ohm  12.04  33.01  
==============  =====  =======
