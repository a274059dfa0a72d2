Stage gain spread under mismatch
================================

Symptom
  mdac_gain over 20 fixed-seed mismatch samples at tt gives a sigma/mean of 1.72 % on the extracted core of the present design (`signoff run signoff/kenola.toml`, gain 1.92 to 2.03), against the own row's 0.7 %. The first cut's schematic gave 0.96 %, and the 14/13 copy of the second revision 1.36 % (extracted core, `signoff sim signoff/kenola.toml mdac_gain`, 20 samples).

Cause
  Not yet isolated. The resistor units are four times the first cut's area, and M5 and M6 keep the first cut's area at L 0.15 um. The same samples spread the idle output common mode with a sigma of about 20 mV, and the largest deviation from the straight line rises from 0.06 % at the nominal sample to 0.23 % in some samples, which points to outputs that compress at full scale when mismatch moves their common mode.

Fix
  Not made; the row stands in signoff/pending, with no attempt yet aimed at it. The first steps are a run of the same samples on the schematic, to separate the drawn core from the circuit, and one with the output common mode held by a stronger CMFB pair.
