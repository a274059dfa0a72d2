Whole-converter run over its time-out
=====================================

Symptom
  In the first `signoff run signoff/kenola.toml` with the drawn core extracted, adc_fft gave no value at any corner: ngspice had not finished after the bench's 45 minutes, so sndr, sndr_typical and power were not judged.

Cause
  Each corner's transient takes 2980 to 3158 s of CPU on the own extracted netlist (ngspice's analysis time, `signoff sim signoff/kenola.toml adc_fft`), against about 1830 s on the first cut's schematic. The extracted stages carry 272 capacitors each, and the matrix load takes more than half of the time.

Fix
  The bench's time-out is 75 minutes, set from the measured runs; CI's run took 2659 to 2870 s a corner. The plan's budget of 35 minutes of CPU a corner is not met, and CI takes about 52 minutes against its 30-minute aim.
