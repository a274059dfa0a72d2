Outer flash comparators above their offset budget
=================================================

Symptom
  flash_offset over 20 fixed-seed mismatch samples at tt (schematic, `signoff sim signoff/kenola.toml flash_offset --samples 20`) gives a threshold sigma of 10.6 mV at +0.25 V and 11.9 mV at -0.25 V, against 10 mV, so three sigma about the mean reaches -32.9 and +35.9 mV against +/-30 mV. The middle comparator has 6.5 mV, and the sub-ADC comparators 6.3 and 7.0 mV.

Cause
  The outer comparators differ from the middle one only in their reference pair, whose gates sit 0.25 V apart (VREFP and VREFN) where the middle one has both at VCM. At their threshold both pairs work 0.25 V out of balance, so the mismatch of the pairs is referred to the input with more gain, and the pairs' own nonlinearity leaves a systematic offset of about 10 mV outward (mean -9.9 mV at b2 and +10.2 mV at b0 in the present design's run below), which the middle comparator does not have.

Fix
  The flash comparators became a cell of their own (kenola_comparator_flash), so the sub-ADC comparators keep their size. Attempts (flash_offset, 20 fixed-seed samples at tt, schematic, three sigma about the mean in mV):

  ==================================================================  ==============  ==============  ==============
  Change                                                              b2 (+0.25 V)    b1 (0 V)        b0 (-0.25 V)  
  ==================================================================  ==============  ==============  ==============
  shared comparator, pairs 12 um at L 0.2                             -32.9 to 30.6   -20.5 to 18.4   -35.3 to 35.9 
  pairs 24 um at L 0.2, tail 32 um (signoff sim, 20 samples)          -30.4 to 18.4   -16.4 to 14.5   -23.0 to 33.4 
  pairs 24 um at L 0.4, tail 32 um (present design, signoff run)      -27.5 to 6.9    -13.4 to 11.5   -11.4 to 31.5 
  ==================================================================  ==============  ==============  ==============

  Four times the area took the sigma of b0 from 11.9 mV to about 7 mV, but the outer comparators also carry a systematic offset of about 10 mV (mean -9.9 mV at b2, +10.2 mV at b0), which a larger area does not remove. It comes from the pairs working 0.25 V apart. b0 still misses by 1.5 mV and stays in signoff/pending. The next step is to take the systematic part out of the reference taps (the flash's local reference resistors set 10 mV further out), which is a change of the reference network, not of the comparator.
