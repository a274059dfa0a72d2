Model of errors and noise
=========================

The model (kenola/model.py) converts long records through the equations of the pipeline, with every parameter taken from block simulations that the same invocation runs at its corner and mismatch draw (kenola/model_runs.py). It gives the DNL and INL that the whole-converter transient is too short for, and SNDR at 100 and 150 MS/s. signoff runs it as the command bench model, once at each corner and once for each of the 40 mismatch samples at tt.

Equations
---------

The differential input x is tracked on H through the input gate's first-order bandwidth and held through an odd-order transfer h(x). Stage 1's plate A keeps part of its last DAC level through its reset, and that charge reaches H:

.. code-block:: text

   H[n] = h(x[n]) + c D1[n-1] + n_sh          h(x) = h1 x + h3 x^3 + h5 x^5

Stage k (k = 1 to 4) decides D = +1 at or above its upper threshold, -1 below its lower one and 0 between. Its amplifier output returns to VCM while the stage samples, so every hold starts from zero. The output settles after a dead time td with the time constant tau, and the next stage samples it ts = T/2 - 0.7 ns after the DAC step (4.3 ns at 100 MS/s, 2.63 ns at 150 MS/s):

.. code-block:: text

   e      = x_k + n_ktc - D Vd                 Vd = VREFP - VREFN
   x_k+1  = -A_k(-k_k e) (1 - exp(-(ts - td_k)/tau_k)) + n_amp

A_k is the amplifier's transfer against its plate-B input, fitted from a DC sweep as an offset, a linear term and third- and fifth-order terms. k_k = Cs/(Cs + Cp) is the plate-B divider, so the stage gain is G_k = a1 k_k. The signs follow the crossed connection of each stage into the next. The flash compares x_5 with its three thresholds, and kenola.correction turns the eleven raw bits into the 6-bit code. The references are scaled by kref (0.937, benches/reference.inc) as in the whole-converter bench, so Vd is 0.234 V, and the full scale is the input at which h(x) reaches 2 Vd.

The noise terms are Gaussian from a numpy generator seeded with the sample number: n_sh is the sampler's kT/C (2kT/Csh), n_ktc the stage's own kT/C (2kT/Cs) and n_amp stage 1's amplifier output noise, integrated by .noise from 100 kHz to 20 GHz and used for every stage. ngspice has no periodic noise analysis, so the amplifier term is an estimate.

Figures
-------

=====================  ==================================================================================
Figure                 Definition
=====================  ==================================================================================
dnl_lsb                largest DNL magnitude, end-point, from the code density of a ramp over 110 % of
                       the full scale (2^18 samples); a missing code counts as DNL = -1
inl_lsb                largest INL magnitude of the same record
missing_codes          inner codes that the ramp never reaches
sndr_db                128-sample coherent record, fin = 25/128 fs, 0.25 V a side, as the whole-converter
                       bench takes it (first sample at its sixth p1e edge, 60.37 ns, plus the aperture)
sndr_long_db           8192-sample coherent record, fin = 1601/8192 fs
sndr_150_db            4096 samples at 150 MS/s, fin = 2039/4096 fs (74.7 MHz)
settle_error_4ns_pct   stage 1's settling error 4 ns after PA rises, in % of its step, the instant at
                       which mdac_settle reads error_pct
hold_odd_pct           odd terms of h(x) at the full-scale input, in % of the linear term
cpu_s                  CPU time of the invocation, ngspice included
=====================  ==================================================================================

The ramp puts about 3700 samples in a code, and the noise smears each transition over about 150 of them, so the density noise of the DNL is near 0.003 LSB. The parameters are printed as figures too: hold_ratio (h1), track_tau_ps, aperture_ps, carry_lsb, full_scale_vpp and sampler_noise_uv, and for each stage gainK, dividerK, amp_gainK, amp_offsetK_mv (output-referred), odd_errorK_pct (odd terms at full-scale input, in % of the linear term), tauK_ns, delayK_ns, amp_noiseK_uv and ktc_noiseK_uv, then the eleven threshold errors threshold_NAME_mv against kref times the nominal thresholds, and input_noise_lsb.

Block runs
----------

Each invocation runs three ngspice processes one after another, each on one thread. Nothing is read from another bench and nothing is kept between invocations. The front and settling decks reach kenola_mdac through its ports only, and the draw deck through its ports and its nets BP, BN and VCMI, so they hold for any amplifier inside it. Only the divider's operating-point reads name devices and nets inside the amplifier, and those names are found in the netlist of the run (below).

====================================  =========================================================================================
Deck                                  Parameters
====================================  =========================================================================================
benches/model_front.sp                kenola_sampler, stage 1 and sub-ADC 1 on H: the track bandwidth (.ac), H after an
                                      amplify phase at VREFP and at VREFN for 0.3 V (the carry c is half their difference),
                                      H at +/-0.1, 0.25, 0.4 and 0.5 V differential, each level held for two symbols and read
                                      after stage 1's reset and sampling in the second, and the aperture from a second
                                      sampler on a 60 mV/ns ramp
benches/model_settle.sp               four kenola_mdac stages, each sampling 0.45 V differential from 50 ohm, then
                                      switching plate A to VREFP (stages 1 and 3) or VREFN (2 and 4) with plate B floating.
                                      Stages 1 to 3 drive the next stage sampling on PA and its sub-ADC, as mdac_settle
                                      loads stage 1, and stage 4 drives kenola_flash. The amplify phase is 14 ns long, and
                                      its end gives the final value.
benches/model_draw.sp                 four kenola_mdac stages, each with plate B forced about its own VCMI through BP and
                                      BN: operating point (MIM and device capacitances at plate B), DC sweep of vd from
                                      -0.3 to 0.3 V (transfer A_k and the motion of every net coupled to plate B), and
                                      .noise of stage 1. Each stage loads the one before through its closed input gate, as
                                      while sampling, and stage 4 carries the flash's input capacitors.
benches/model_thresholds.sp           four kenola_subadc and one kenola_flash, as in cells/, each with one input line
                                      (1.1 kohm, 260 fF). A sub-ADC alternates between its two thresholds and the flash
                                      cycles through its three, each searched by a 6-step bisection inside one 185 ns
                                      transient. The draw deck loads this circuit after its own analyses, so the four static
                                      stages are not carried through the long transient.
====================================  =========================================================================================

The divider comes from charge conservation at plate B. Every capacitance on BP (the wiring, the MIM units with the kit's coefficients as ngspice evaluates them, the follower's gate and the plate-B switch's drain from the operating point) is weighted by one less the motion of its other end against plate B: zero for ports and quiet nets, the slope from the DC sweep for nets of the amplifier (the follower's source and drain follow the gate), -1 for the other plate B. Capacitance to plate A is the sampling capacitance, since plate A moves with the DAC. The devices on BP and BN, the follower inside the amplifier among them, are found by parsing the run's netlist, and their probes are written from it, so a new amplifier's follower is found the same way.

The sub-ADC and flash cells are simulated as they stand in cells/, so a slip in either (a reference tap on a wrong node, say) moves the thresholds and reaches the DNL. The search reaches 0.3 V from each nominal threshold, and a threshold outside it voids the run.

Settling
--------

Each stage's settling is taken from a step of the whole stage: its DAC switches move plate A, plate B floats on the follower's gate, and the output charges the next stage's plate A from its reset level together with the next sub-ADC's inputs. This is the step that mdac_settle gives stage 1. The error e(t) = (v_final - v(t))/(v_final - v_start) is read at two instants after PA rises: at 4 ns, where mdac_settle reads it, and at the 150 MS/s sampling instant, 2.63 ns after the DAC step. The dead time td and the time constant tau of e(t) = exp(-(t - td)/tau), counted from the DAC step (100 ps after PA), go through both points, so the model's error at 4 ns equals the stage's exactly, and its error at 150 MS/s is read off the measured step, not extrapolated from 100 MS/s. Where the earlier error is not the larger, as on a ringing step, td is set to zero and tau comes from the 4 ns point alone.

The measured step is not one exponential from the DAC step. On the previous amplifier at tt its error fell from 15 % 2 ns after PA to 0.29 % at 4 ns, a local time constant near 0.5 ns behind a dead time near 1.1 ns, and one time constant through the 4 ns point alone would have given 2.0 % at the 150 MS/s instant, where the step had 4.3 %. The reference amplifier's step overshoots before 2.6 ns (an undershoot of 1 to 2 % at tt), so its earlier error is not the larger and the model takes td = 0 and tau from the 4 ns point, 0.583 ns at tt on the extracted core (make signoff on 433e149).

The settling deck runs in every invocation, mismatch draws included, so no draw borrows a figure of another invocation, which signoff does not allow. Mismatch moves the step: two draws at tt gave settle_error_4ns_pct of 0.278 and 0.399 % against 0.300 % nominal (`signoff sim signoff/kenola.toml model --corner tt --samples 2 -j 2` on ac1980b, model, schematic core). A run of the deck by itself at tt took 16 s of CPU, 6 s of it the transient and most of the rest the reading of the kit's models, and it replaces the step with plate B driven from a source, which the draw deck no longer runs.

Hold transfer
-------------

H is read at eight input levels after stage 1 has reset and sampled it, as in the converter. The levels are fitted with an offset, a linear term and third- and fifth-order terms, and the model uses the linear and odd terms (h1, h3, h5). The offset is below 0.1 mV at tt and is left out. Each level is held for two symbols and read in the second, because H keeps a small part of the previous symbol's input (the memory that the symbol_memory row bounds). When every level was read once, after a different one, +0.1 and -0.1 V gave H of 0.0936 and -0.0945 V, and with the levels held for two symbols 0.0939 and -0.0939 V. A slow ramp sees the static transfer that the repeated levels give.

==========================  ==========  ==========  ==========  ==========
Input (V, differential)     0.1         0.25        0.4         0.5
==========================  ==========  ==========  ==========  ==========
H/x, positive level         0.9221      0.9212      0.9202      0.9188
H/x, negative level         0.9213      0.9210      0.9201      0.9188
==========================  ==========  ==========  ==========  ==========

From make signoff on 433e149 (the model's front deck at tt, extracted core). The fit gives h1 = 0.9216 and odd terms of -0.33 % at the full-scale input (hold_odd_pct). symbol_step gives a hold ratio of 0.9288 at tt in the same run. Its sampler runs on the clock generator's phases, where P1B follows P1 by a gate, and the front deck's on ideal phases that switch together, which is the likely cause of the difference, since the dummies on H take back a share of the input gate's charge that depends on those edges. It was not traced further.

Fault row
---------

The row dnl_nominal of signoff/kenola.toml holds model.dnl_lsb to 0.5 LSB on the nominal draw at tt, and the planted fault tests/faults/flash_tap_wrong_node.patch (the top flash comparator's reference pair on the common-mode tap) is aimed at it, so a fault check reruns one invocation in place of the dnl row's 40. On 59fe6c5, `signoff sim signoff/kenola.toml model --corner tt --samples 0` gave 0.134 LSB on the clean tree (met) and 1.001 LSB on a copy of the tree with the patch applied (missed), with b2 at -215.4 mV, b0 moved by 117 mV and sndr_db at 32.8 dB against 38.1 dB. The dnl row itself stays as it was.

CPU time
--------

On 0641f59 the nominal tt invocation took 75.6 s of CPU (model.cpu_s) with one whole-converter transient of this branch and other work on the machine. ngspice's analysis time was 20.9 s for the front end (190 ns with the repeated levels), 13.6 s for the settling step and 11.6 s for the draw deck with the thresholds, and each of the three processes reads the kit's models in about 8 s. The invocation before the settling deck and the eight levels took 34.1 s on the same netlists at a lighter load, and one with them, still read one symbol a level, took 41.8 s. In the run with two mismatch draws on ac1980b, two invocations side by side, the draws took 57.9 and 64.8 s and the nominal one 83.8 s. The plan's budget is about a minute a draw, and with every core busy a draw takes up to twice its time alone (make signoff gave 83 to 137 s on the earlier model). No invocation was timed alone on an idle machine, and the 40 mismatch draws were not run on this branch.

Check against the transistors
-----------------------------

The present stage core is the drawn core's own extracted netlist (signoff/kenola.toml, make extracted), and the model is fed by the same netlists. The model is not fitted to any whole-converter figure.

=====================================  =================  ==============================  ===============================================
Quantity at tt                         Model              Transistors                     Run
=====================================  =================  ==============================  ===============================================
stage-1 settling error 4 ns after PA   0.125 %            0.123 %                         make signoff on 433e149 (model, mdac_settle)
SNDR at 100 MS/s, fin = 25/128 fs      37.25 dB           38.02 dB                        make signoff on 433e149 (model, adc_fft)
SNDR at 150 MS/s, fin = 61/128 fs,     37.76 dB           37.57 dB                        make adc-150 on 72ee039, 128 records
128-sample record                                                                         (doc/model_adc_150.rst)
=====================================  =================  ==============================  ===============================================

The model's own 4096-sample record at 150 MS/s gives 36.95 dB in the adc-150 run on 72ee039 (schematic core) and 36.85 dB in make signoff on 433e149 (sndr_150_db, extracted core), against 37.76 dB on the transistors' 128-sample record of 72ee039, which moves by a few tenths of a dB with the sampling instant. make adc-150 and make ramp-inl were not run again on the drawn core. The settling deck and mdac_settle differ in the input (0.45 V from 50 ohm against the sampler's H of 0.47 V) and in the references (scaled by kref in the model), and their errors agree within 0.002 % at tt. The 150 MS/s run was made on 72ee039, before the Miller capacitor, M4 and the CMFB took their final sizes.

On the previous core (extracted netlist of the first drawing, make signoff of that design), the model's settling, taken from plate B driven by a source, gave 0.64 % at 4 ns against mdac_settle's 1.32 %, and one whole-converter run at 150 MS/s with fin = 61/128 fs gave 29.5 dB against the model's 35.8 dB on the same record (the design review of the drawn core, section Model settling). The whole-stage step replaces that source-driven step.

Transistor runs outside CI
--------------------------

Two make targets run the whole converter on transistors at tt through `signoff sim benches/converter_runs.toml` (kenola/converter_runs.py, benches/converter_tran.sp, a copy of the whole-converter bench without the alignment logic). Each run also measures the model's parameters on the same netlists, and the report in doc/ sets the model's figures beside the transistors'. Neither is a row, and CI runs neither.

==================  =====================================================================================================
Target              Run
==================  =====================================================================================================
make adc-150        150 MS/s, a 0.5 V peak sine at fin = 61/128 fs, 128 records, codes from the raw bits through the
                    correction reference, SNDR against the model's on the same record and its sndr_150_db
                    (doc/model_adc_150.rst). ADC150_RECORDS and ADC150_BIN give a shorter record.
make ramp-inl       100 MS/s, a slow ramp over 105 % of the full scale in 4096 samples, split into 8 chunks that run
                    DESIGN_JOBS at a time (2 unless set), DNL and INL from the code density of the joined codes against
                    the model's noise-free code density (doc/model_ramp_inl.rst). RAMP_SAMPLES and RAMP_CHUNKS give a
                    shorter ramp.
==================  =====================================================================================================

make adc-150 was run in full on 72ee039: 128 records at 150 MS/s, 1062 s of CPU for the transient with other runs on the machine. make ramp-inl was run as a short ramp of 1024 samples in 8 chunks side by side (``make ramp-inl RAMP_SAMPLES=1024 RAMP_CHUNKS=8 DESIGN_JOBS=8`` on the final cells, 8255 s of CPU in all), because the full 4096-sample ramp would take about 8 CPU-hours. It puts 15 samples in a code, so each code's count is quantized to about 0.07 LSB, and the record is noise-free, since ngspice's devices are silent in transient.

The ramp gives no missing code, DNL from -0.42 to +0.36 LSB and INL from -0.48 to +0.34 LSB on transistors, where the model without mismatch gives DNL from -0.04 to +0.06 LSB and INL from -0.08 to +0.07 LSB with the odd-order hold transfer in it. The model's INL is 0.41 LSB short of the transistors'. The 0.07 LSB quantization of each count explains a part of the DNL, but not the INL's bow. The joins of the eight chunks, each started from its own warm-up, and an error that the hold transfer and the stage fits leave out are the candidates, and neither was traced. The model's linearity is therefore not confirmed by this ramp.

.. include:: model_adc_150.rst

.. include:: model_ramp_inl.rst

Results
-------

From make signoff on 433e149 (model, the drawn core's own extracted netlist), the nominal invocation at tt. Over the 40 mismatch draws at tt of the same run, dnl_lsb runs from 0.020 to 0.152 LSB with no missing code, settle_error_4ns_pct from 0.100 to 0.170 %, and a draw took 41 to 54 s of CPU with every core busy.

====================  =========
Figure                tt
====================  =========
dnl_lsb               0.045
inl_lsb               0.073
missing_codes         0
sndr_db               37.25
sndr_long_db          37.21
sndr_150_db           36.85
settle_error_4ns_pct  0.125
tau1_ns, delay1_ns    0.583, 0
gain1, divider1       2.000, 0.898
hold_ratio            0.9216
hold_odd_pct          -0.33
carry_lsb             -0.040
input_noise_lsb       0.051
cpu_s                 43.6
====================  =========

The earlier results with 40 samples on the extracted core of the first drawing (dnl from 0.045 to 0.601 LSB, 2 of 40 over 0.5 LSB) belong to the previous amplifier, and the failure note "DNL of the model over 40 mismatch draws" records them.
