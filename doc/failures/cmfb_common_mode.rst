Stage output common mode sags at ss_cold
========================================

Symptom
  The whole converter gives 23.0 dB at ss_cold against 38.0 dB at tt (adc_fft, schematic). Near the peaks of the sine, stage 2 resolves D = 0 for a stage-1 residue of about +/-0.36 V, far outside its +/-0.125 V thresholds, and the code falls about 5 LSB short. With a DC input of 0.43 V (a short copy of adc_fft) the stage-1 output common mode is 0.86 V with no residue and 0.80 V at the decision instant with a 0.34 V residue.

Cause
  The stage output common mode is set mostly by the balance of the fixed M7a current against the M6 currents, and the CMFB share (M7b, 110 uA) has little authority at ss_cold. As the residue grows, one device of each CMFB sense pair runs short of overdrive and the sensed common mode drops. The sub-ADC that reads the line then has its signal pair at a common mode 0.1 V below that of its reference taps. At ss_cold the lvt pair is near threshold there, so its gm falls well below that of the reference pair and the effective threshold grows past the residue.

Fix
  Not yet met; the row sndr stands in signoff/pending. Attempts (a short copy of adc_fft with a 0.43 V DC input, ss_cold, schematic):

  ==============================================================  ===================  =====================
  Change                                                          common mode, V       stage-2 decision
  ==============================================================  ===================  =====================
  first cut: CMFB tails 40 uA, M7b 45 um (share 110 uA)           0.86 idle, 0.80      wrong at full scale
  CMFB tails 80 uA, M7b unchanged (share about 240 uA)            0.95 idle, 0.945     right
  CMFB tails 80 uA, loads doubled, M7b kept at 1.5 times (120 uA)  0.83 idle, 0.79      wrong at full scale
  ==============================================================  ===================  =====================

  The second line removes the sag but moves the idle common mode 45 mV above VCM, and it has not been run through the other benches and corners, so the first cut is kept until it has. The lasting fix is more loop gain in the CMFB (a larger M7b share with M7a reduced to match), and comparator reference taps that follow the residue line's common mode.
