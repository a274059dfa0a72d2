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

Fix
  Not yet met. The next steps are a simulation with the wiring at Y and at X removed in turn, to
  find which node sets the tail, then the compensation resized with the drawn Y wiring counted in
  it, and a shorter M5 to M6 gate wire (the fingers interleaved in one block).
