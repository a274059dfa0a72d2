Stage output common mode sags at ss_cold
========================================

Symptom
  The whole converter gives 23.0 dB at ss_cold against 38.0 dB at tt (adc_fft, schematic). Near the peaks of the sine, stage 2 resolves D = 0 for a stage-1 residue of about +/-0.36 V, far outside its +/-0.125 V thresholds, and the code falls about 5 LSB short. With a DC input of 0.43 V (a short copy of adc_fft) the stage-1 output common mode is 0.86 V with no residue and 0.80 V at the decision instant with a 0.34 V residue.

Cause
  The stage output common mode is set mostly by the balance of the fixed M7a current against the M6 currents, and the CMFB share (M7b, 110 uA) has little authority at ss_cold. As the residue grows, one device of each CMFB sense pair runs short of overdrive and the sensed common mode drops. The sub-ADC that reads the line then has its signal pair at a common mode 0.1 V below that of its reference taps. At ss_cold the lvt pair is near threshold there, so its gm falls well below that of the reference pair and the effective threshold grows past the residue.

Fix
  Not yet met; the row sndr stands in signoff/pending. Attempts (a short copy of adc_fft with a 0.43 V DC input, ss_cold, schematic):

  ===============================================================  ================  ===================
  Change                                                           common mode, V    stage-2 decision
  ===============================================================  ================  ===================
  first cut: CMFB tails 40 uA, M7b 45 um (share 110 uA)            0.86 idle, 0.80   wrong at full scale
  CMFB tails 80 uA, M7b unchanged (share about 240 uA)             0.95 idle, 0.945  right
  CMFB tails 80 uA, loads doubled, M7b kept at 1.5 times (120 uA)  0.83 idle, 0.79   wrong at full scale
  ===============================================================  ================  ===================

  The second line removes the sag at ss_cold but moves the idle common mode up at every corner: cmfb_loop gives an output common mode of 1.04 V and a margin of 47.1 deg at ff_hot with it (0.94 V and 50.4 deg in the first cut), and the whole converter with it gives 35.3 dB at ss_cold but only 34.5 dB at tt (adc_fft, schematic, run on a copy of the project), against 23.0 and 38.0 dB for the first cut. Its ss_hot and ff_hot figures were not run, so the first cut is kept. In the first cut cmfb_loop reads an idle output common mode of 0.897 V at tt, 0.853 V at ss_cold, 0.859 V at ss_hot and 0.938 V at ff_hot, with a closed-loop DC gain of only 0.74 to 0.96, which puts the CMFB loop gain near 20. The lasting fix is more loop gain in the CMFB (a larger M7b share with M7a reduced to match, or a second gain stage), and comparator reference taps that follow the residue line's common mode.

Second revision
  The second revision moves the output sources to the outputs (M8 at OUTP and OUTN), so that R2 carries no standing current and T, the midpoint of the two R2, is the output common mode. The CMFB senses T against VCM with one source-coupled pair, so the sense never sees the differential swing. The fixed share of M8 follows M1, and the CMFB trims the rest through M8b. Runs (amp_dc and cmfb_loop, schematic):

  =================================================  ===========================  ================
  Change                                             idle output common mode, V   cmfb margin, deg
  =================================================  ===========================  ================
  degenerated pair, M8b lvt at 3 uA/um, M8c at VBPC  0.09 to 0.16 (M8 in triode)  not run
  M8c gate VBPO, 0.22 V under VBPC                   0.16 (M8b in triode)         not run
  one 60 uA pair, M8b ratio 3, M8a 415 uA            0.87 to 0.95                 31.5 to 59.0
  M8a 445 uA                                         0.91 to 0.97                 not run
  diode cascoded at M8c's density, M8a 415 uA        0.89 to 0.92                 23.9 to 39.3
  100 fF from T to CMC                               0.89 to 0.92                 35.0 to 55.2
  290 fF from T to CMC                               0.89 to 0.92                 53.3 to 72.3
  =================================================  ===========================  ================

  mdac_gain prints the output common-mode shift between zero and full-scale residue, held by the own row cm_shift at 25 mV.

