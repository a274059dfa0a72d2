Residue settling on the extracted core
======================================

Symptom
  mdac_settle gives 1.66 % at tt on the extracted core (own extracted netlist, ``signoff sim
  signoff/kenola.toml mdac_settle --corner tt``), against 0.14 % on the schematic and the
  specification's 0.4 %. With couplings lumped only under 0.1 fF it gave 1.72 %. The other
  corners were not run on the extraction.

Cause
  Not yet isolated by a simulation. Magic's extraction puts about 190 fF of wiring on each X, 87 fF
  on each Y and 70 fF on each output, none of which the schematic holds. Y carries the
  compensation (290 fF for the differential loop), so its wiring alone slows the inner loop by
  about a quarter. About 34 fF of it is to VSS from the gate fingers of M5 and M6, and 10 fF each
  to the R1 centre tap and to D. At X the largest parts are 69 fF to VSS and 33 fF to the M1
  cascode source. The R1 centre tap also couples 22 fF to VCM, where its track runs beside the VCM
  track.

Runs since
  The placement was then changed so that the tracks of X, Y and XC are short (X 67 um, Y 52 um, XC 105 um, doc/layout.rst), which took the wiring of X from 64 to 60 fF and of XC from 70 to 45 fF, and left mdac_settle at 1.71 % at tt and amp_loop at 55.7 deg at ss_cold (extracted, tt and ss_cold only). About 127 fF of X lies inside the device blocks, the n-well on X under M2, M2c and M4 and the drain metal of M1c, which placement cannot reach.

  Two traces of stage 1 in mdac_settle at tt (own copies of the bench with the nets written out) separate the parts. With plate B driven from a source instead of Cs, the extracted amplifier reaches 0.2 % 4 ns after the step, against 0.1 % on the schematic. In the real bench plate B, X and Y have settled 2 ns after PA rises, but the output still creeps with a time constant near 0.7 ns on the extracted core against 0.45 ns on the schematic. The output pole carries the next stage's plate A, whose drawn wiring adds about 100 fF a side (AP 109 fF, AN 114 fF, of which 34 fF to VSS and 35 fF to the reference and VCM tracks), and the output common mode still moves by 30 mV while it settles, through the slower CMFB of the extracted core (f0 near 100 MHz).

  The schematic's nf was also made to follow the drawn fingers, because the wider drawn fingers moved the bias: the output common mode had read 0.95 to 0.99 V on the extraction against 0.89 to 0.93 V on the schematic. With M1 at 742 um the two agree (0.89 to 0.92 V).

  The present design (``signoff run signoff/kenola.toml``, extracted core) gives 1.32 % at tt, 1.61 % at ss_cold, 2.91 % at ss_hot and 4.07 % at ff_hot, against 0.08, 0.22, 0.66 and 2.20 % on the schematic of the same circuit.

Fix
  Not yet met; the row stays in signoff/pending. The next steps are the plate-A wiring (the input and DAC switches drawn at the Cs columns, so that AP and AN are short), the X well split so that only M2's well hangs on X (a trial on the schematic moved the common-mode margin down, so it was not kept), and the local loop's gm made less dependent on temperature (doc/failures/core_settling_ff_hot.rst).
