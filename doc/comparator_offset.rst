Comparator offset
=================

Every sub-ADC and flash decision is made by kenola_comparator, a StrongARM latch whose signal pair and reference pair share its drains. A comparator decides high when (INP - INN) exceeds (REFP - REFN), so mismatch in either pair, in the latch and in the threshold ladder moves its threshold. The threshold error below is input-referred: the differential input at the rising edge of the comparator clock at which the decision turns, less the nominal threshold.

Budgets
-------

A sub-ADC threshold error must stay well inside the 125 mV of redundancy, so its sigma is budgeted at 15 mV. A flash threshold error adds to the DNL directly, so its sigma is budgeted at 10 mV. The rows hold three sigma about the mean of 20 fixed-seed mismatch samples at tt within +/-45 mV and +/-30 mV.

Testbenches
-----------

subadc_offset places each sub-ADC threshold (+/-0.125 V differential) in its own kenola_subadc, clocked as stage 3 from kenola_clkgen with the phase loads of the converter. flash_offset does the same for the three flash thresholds (+0.25, 0 and -0.25 V) in three kenola_flash instances. Each input is driven through 1.1 kohm with 260 fF, the residue amplifier's output impedance and load, and the references and common mode come through 10 ohm. Every matched device is its own instance, so each gets its own mismatch draw.

The threshold is found by a bisection inside one transient. A search node starts on the nominal threshold and moves one step each clock cycle, down after a decision above the threshold and up after one below. The step starts near 120 mV and shrinks by 0.6 each cycle, so 16 cycles reach any threshold within +/-0.26 V of nominal to far better than 0.1 mV. A run is void if a decision is not complete when its step is taken, or if a threshold lies outside the search range. As a known-answer check, subadc_offset was run once on two samples with the reference taps 10 mV further apart (VREFP and VREFN at VCM +/-0.135 V). Against the same two seeds at the normal references, the figures moved by +9.8 and +10.6 mV at the upper threshold and by -9.6 and -10.2 mV at the lower one.

Results
-------

Schematic netlists with estimated wire loads, 20 fixed-seed mismatch samples at tt, from `signoff sim signoff/kenola.toml subadc_offset --samples 20` (756 s of CPU, about 38 s a sample) and `signoff sim signoff/kenola.toml flash_offset --samples 20` (962 s of CPU, about 48 s a sample).

=================  =========  =========  ==========  ================  ========  ======
Row                Threshold  Mean (mV)  Sigma (mV)  Mean +/- 3 sigma  Limit     Status
=================  =========  =========  ==========  ================  ========  ======
subadc_offset_hi   +0.125 V   -3.6       6.95        -24.4 to 17.2     +/-45 mV  met
subadc_offset_lo   -0.125 V   +1.5       6.29        -17.4 to 20.4     +/-45 mV  met
flash_offset_b2    +0.25 V    -1.1       10.6        -32.9 to 30.6     +/-30 mV  missed
flash_offset_b1    0 V        -1.0       6.48        -20.5 to 18.4     +/-30 mV  met
flash_offset_b0    -0.25 V    +0.3       11.9        -35.3 to 35.9     +/-30 mV  missed
=================  =========  =========  ==========  ================  ========  ======

Both sub-ADC thresholds sit a few mV inside their nominal values on average. The outer flash comparators had 1.6 to 1.8 times the sigma of the middle one and missed the flash budget, so the flash comparators became a cell of their own, kenola_comparator_flash, with pairs of four times the area (24 um at L 0.4). That left a systematic error of about 10 mV toward zero at both outer thresholds, which came from the flash's input network, and the network was changed to remove it. The present design's flash figures, from `signoff sim signoff/kenola.toml flash_offset --samples 20` (schematic, 20 samples at tt):

=================  =========  =========  ==========  ================  ========  ======
Row                Threshold  Mean (mV)  Sigma (mV)  Mean +/- 3 sigma  Limit     Status
=================  =========  =========  ==========  ================  ========  ======
flash_offset_b2    +0.25 V    -0.4       4.19        -13.0 to 12.1     +/-30 mV  met
flash_offset_b1    0 V        +0.4       3.23        -9.3 to 10.1      +/-30 mV  met
flash_offset_b0    -0.25 V    +0.2       6.82        -20.3 to 20.6     +/-30 mV  met
=================  =========  =========  ==========  ================  ========  ======

The failure note "Outer flash comparators above their offset budget" records the cause and the attempts.

Planted fault
-------------

tests/faults/comparator_ref_width.patch draws one device of the reference pair at a quarter of its width. Over two samples at tt it moves the sub-ADC thresholds about 110 mV toward zero and the flash threshold at +0.25 V down by about 170 mV. Its [[fault]] entry aims at subadc_offset_hi. In the planted copy of `signoff run signoff/kenola.toml --only faults` the 20 samples of subadc_offset gave three sigma about the mean from -122.3 to -94.4 mV. The whole `signoff run signoff/kenola.toml` then judged the fault: its faults check passed, so the slip is caught.
