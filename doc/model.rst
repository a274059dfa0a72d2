Model of errors and noise
=========================

The model (kenola/model.py) converts long records through the equations of the pipeline, with every parameter taken from block simulations that the same invocation runs at its corner and mismatch draw (kenola/model_runs.py). It gives the DNL and INL that the whole-converter transient is too short for, and SNDR at 100 and 150 MS/s. signoff runs it as the command bench model, once at each corner and once for each of the 40 mismatch samples at tt.

Equations
---------

The differential input x is tracked on H through the input gate's first-order bandwidth and held with the hold ratio h. Stage 1's plate A keeps part of its last DAC level through its reset, and that charge reaches H:

.. code-block:: text

   H[n] = h x[n] + c D1[n-1] + n_sh

Stage k (k = 1 to 4) decides D = +1 at or above its upper threshold, -1 below its lower one and 0 between. Its amplifier output returns to VCM while the stage samples, so every hold starts from zero and settles with the time constant tau for ts = T/2 - 0.7 ns (4.3 ns at 100 MS/s) before the next stage samples it:

.. code-block:: text

   e      = x_k + n_ktc - D Vd                 Vd = VREFP - VREFN
   x_k+1  = -A_k(-k_k e) (1 - exp(-ts/tau_k)) + n_amp

A_k is the amplifier's transfer against its plate-B input, fitted from a DC sweep as an offset, a linear term and third- and fifth-order terms. k_k = Cs/(Cs + Cp) is the plate-B divider, so the stage gain is G_k = a1 k_k. The signs follow the crossed connection of each stage into the next. The flash compares x_5 with its three thresholds, and kenola.correction turns the eleven raw bits into the 6-bit code. The references are scaled by 0.955 as in the whole-converter bench, so Vd is 0.239 V and the full scale is 2 Vd / h.

The noise terms are Gaussian from a numpy generator seeded with the sample number: n_sh is the sampler's kT/C (2kT/Csh), n_ktc the stage's own kT/C (2kT/Cs) and n_amp stage 1's amplifier output noise, integrated by .noise from 100 kHz to 20 GHz and used for every stage. ngspice has no periodic noise analysis, so the amplifier term is an estimate.

Figures
-------

===============  ==================================================================================
Figure           Definition
===============  ==================================================================================
dnl_lsb          largest DNL magnitude, end-point, from the code density of a ramp over 110 % of
                 the full scale (2^18 samples); a missing code counts as DNL = -1
inl_lsb          largest INL magnitude of the same record
missing_codes    inner codes that the ramp never reaches
sndr_db          128-sample coherent record, fin = 25/128 fs, 0.25 V a side, as the whole-converter
                 bench takes it (first sample at its sixth p1e edge, 60.37 ns, plus the aperture)
sndr_long_db     8192-sample coherent record, fin = 1601/8192 fs
sndr_150_db      4096 samples at 150 MS/s, fin = 2039/4096 fs (74.7 MHz)
cpu_s            CPU time of the invocation, ngspice included
===============  ==================================================================================

The ramp puts about 3700 samples in a code, and the noise smears each transition over about 150 of them, so the density noise of the DNL is near 0.003 LSB. The parameters are printed as figures too: hold_ratio, track_tau_ps, aperture_ps, carry_lsb, full_scale_vpp and sampler_noise_uv, and for each stage gainK, dividerK, amp_gainK, amp_offsetK_mv (output-referred), odd_errorK_pct (odd terms at full-scale input, in % of the linear term), tauK_ns, amp_noiseK_uv and ktc_noiseK_uv, then the eleven threshold errors threshold_NAME_mv against 0.955 times the nominal thresholds, and input_noise_lsb.

Block runs
----------

Each invocation runs two ngspice processes on one thread. Nothing is read from another bench and nothing is kept between invocations.

====================================  =========================================================================================
Deck                                  Parameters
====================================  =========================================================================================
benches/model_draw.sp                 four kenola_mdac instances (the drawn core's extracted netlist), each with plate B
                                      forced about its own VCMI through bp and bn: operating point (MIM and device
                                      capacitances at plate B), DC sweep of vd from -0.3 to 0.3 V (transfer A_k and the
                                      motion of every net coupled to plate B), .noise of stage 1, and a 0.24 V step on each
                                      stage in turn (tau_k). Each stage loads the one before through its closed input gate,
                                      as while sampling, and stage 4 carries the flash's input capacitors.
benches/model_thresholds.sp           four kenola_subadc and one kenola_flash, as in cells/, each with one input line
                                      (1.1 kohm, 260 fF). A sub-ADC alternates between its two thresholds and the flash
                                      cycles through its three, each searched by a 6-step bisection inside one 185 ns
                                      transient. The draw deck loads this circuit after its own analyses, so the four static
                                      stages are not carried through the long transient, which would double its cost.
benches/model_front.sp                kenola_sampler, stage 1 and sub-ADC 1 on H: the track bandwidth (.ac), the hold ratio
                                      after stage 1's reset and sampling, H after an amplify phase at VREFP and at VREFN
                                      (the carry c is half their difference), and the aperture from a second sampler on a
                                      60 mV/ns ramp
====================================  =========================================================================================

The divider comes from charge conservation at plate B. Every capacitance on bp (the extracted wiring, the MIM units with the kit's coefficients as ngspice evaluates them, the follower's gate and the plate-B switch's drain from the operating point) is weighted by one less the motion of its other end against plate B: zero for ports and quiet nets, the slope from the DC sweep for nets of the amplifier (the follower's source and drain follow the gate), -1 for the other plate B. Capacitance to plate A is the sampling capacitance, since plate A moves with the DAC.

Settling and noise are measured in every invocation, mismatch samples included, because the step and the .noise cost about 8 s of the stage deck. The step drives plate B directly, so tau leaves out the DAC switch and the lag of the floating follower gate, and comes out shorter than the full stage's settling (see below).

The sub-ADC and flash cells are simulated as they stand in cells/, so a slip in either (a reference tap on a wrong node, say) moves the thresholds and reaches the DNL. The search reaches 0.3 V from each nominal threshold, and a threshold outside it voids the run. In a design run of the threshold deck at tt with the flash's upper comparator on the common-mode tap in place of locp and locn, b2 came out at 0.022 V, 217 mV low, and b0 moved by 121 mV.

CPU time
--------

One draw was timed first on the present design (extracted core, tt, one thread): with the four stages kept in the threshold transient, 11 search steps and the DC sweep in the same circuit, it took 143 s, of which 120 s were the transient. Without the stages that transient took 45 s. The deck was then split into two circuits in one run, the search cut to six steps (a last step of 4.7 mV, 0.3 mV at the converter's input for a flash threshold), and the four stage steps were put together into one 12 ns transient. Alone on this machine an invocation then takes about 60 s of CPU: about 8 s to read the kit's models for each of the three circuits, 6 s for the front end, 10 s for the stages and 22 s for the thresholds.

In make signoff, with every core busy, the 41 invocations (tt and the 40 samples) took 83 to 137 s of CPU each, 78 CPU-minutes in all (model.cpu_s of that run), against the plan's budget of about a minute a draw and 40 minutes for the 40. The planted fault on the dnl row reruns the 40 samples, which signoff runs two at a time, so that fault alone adds about half an hour to the wall time of a sign-off run (the faults check took 1658 s in CI's run on 8888f11). The plan's CPU budget for the model and the faults is therefore too small by about a factor of two for the model and much more for a fault aimed at the 40-draw row.

Check against the transistors
-----------------------------

The model's figures below come from `signoff sim signoff/kenola.toml model` (extracted core, schematic sub-ADC, flash, sampler and bias), and the transistor figures from the same design's `make signoff` (README, Results). The model is not fitted to any of them. These runs used an eight-step search and one stage step after another. After the change to six steps and steps together, make signoff gave the same tt figures to the digits shown (stage gain 1.995, SNDR 36.29 dB) and a tt DNL of 0.135 LSB against 0.124 LSB; the ss_cold and ff_hot runs were not repeated.

=====================================  =================  ==============================  ===============================================
Quantity                               Model              Transistors                     Run of the transistor figure
=====================================  =================  ==============================  ===============================================
stage gain at tt                       1.995              1.987                           mdac_gain, extracted core
stage gain at ss_cold, ff_hot          2.004, 1.971       1.990, 1.959                    mdac_gain, extracted core
stage gain sigma/mean                  1.30 % (160        1.29 % (20 samples)             mdac_gain, extracted core
                                       stage draws)
hold ratio at tt, ss_cold, ff_hot      0.898, 0.907,      0.900, 0.900, 0.882             symbol_step.h_span_v, extracted core
                                       0.870
sub-ADC threshold error, mean and      -1.3 and 7.7 mV,   -3.6 and 6.95 mV,               subadc_offset, schematic, 20 samples
sigma (upper, lower)                   +1.4 and 7.9 mV    +1.5 and 6.29 mV
flash threshold error, mean and        +6.0 and 6.2,      -0.4 and 4.2, +0.4 and 3.2,     flash_offset, schematic, 20 samples
sigma (b2, b1, b0)                     -3.8 and 5.0,      +0.2 and 6.8 mV
                                       -2.8 and 5.0 mV
stage-1 residue error 4 ns into hold   0.64 % (tau 0.79   1.32 %                          mdac_settle, extracted core
at tt                                  ns)
input noise at tt                      0.040 LSB          0.041 LSB (estimate)            noise, extracted core
SNDR at tt                             36.29 dB           36.54 dB                        adc_fft, extracted core
SNDR at ss_cold                        37.42 dB           34.6 dB                         adc_fft, extracted core
SNDR at ff_hot                         36.52 dB           34.4 dB                         adc_fft, extracted core
=====================================  =================  ==============================  ===============================================

At tt the model's SNDR is 0.25 dB under the transistors' (36.29 against 36.54 dB in make signoff with the logic acting), inside the 1.5 dB of the specification's agreement. The 128-sample SNDR of a 6-bit code moves by about 0.5 dB for 100 ps of sampling instant, which is why the record starts at the whole-converter bench's own p1e edge plus the sampler's measured aperture. Over the 40 mismatch samples of make signoff it spreads from 35.2 to 37.9 dB.

The stage gain is 0.4 to 0.7 % above mdac_gain's at the three corners, and its spread matches. The sub-ADC thresholds agree with subadc_offset. The flash's upper threshold sits about 6 mV higher than in flash_offset. Two differences in the search account for it: the model's flash is clocked from an ideal 50 ohm pulse in place of kenola_clkgen, which moves its nominal b2 from +2.8 mV (a design run of the same deck with kenola_clkgen at tt, which took 99 s) to +7.0 mV, and its input changes between the three thresholds every cycle, as a flash input does in the converter, where flash_offset holds each flash near one threshold. In the converter's input units 6 mV at the flash is 0.02 LSB.

The model's settling is the main missing term. Its step drives plate B directly, so it leaves out the DAC switch, plate A's wiring and the lag of the floating follower gate, and it gives half of mdac_settle's error at tt and a tenth of it at ff_hot (0.37 % against 4.07 %). A design run that replaced each stage's tau by the one that gives mdac_settle's error at 4 ns (from the model's own logs of the three corner runs, not a part of the model) gave 35.99 dB at tt, 36.90 dB at ss_cold and 33.85 dB at ff_hot, against 36.56, 34.6 and 34.4 dB on transistors. So settling explains ff_hot, and about 2.3 dB at ss_cold remain unexplained. The sampler's static hold ratio is not the cause there: the front-end deck at ss_cold gives H/x of 0.900, 0.907 and 0.900 for 0.1, 0.3 and 0.5 V, a bump of 2 mV. Large-signal (slewing) settling and the input gate's level-dependent tracking are the candidates that remain, and neither is in the model. The fix for settling is a step of one whole stage, DAC switches and sampler included, with its real load (as mdac_settle does) in the front-end deck at every invocation, which would add about 30 s to each.

Results
-------

From `taskset -c 4,5,6 signoff sim signoff/kenola.toml model --corner tt -j 3` (nominal tt and 40 mismatch samples) and `signoff sim signoff/kenola.toml model --corner ss_cold` and `--corner ff_hot` (nominal only), model fed by the extracted core.

====================  =========  ============================  ==========  ==========
Figure                tt         tt, 40 samples: mean (range)  ss_cold     ff_hot
====================  =========  ============================  ==========  ==========
dnl_lsb               0.124      0.223 (0.045 to 0.601)        0.086       0.170
inl_lsb               0.152      0.236 (0.032 to 0.502)        0.160       0.328
missing_codes         0          0 (0 to 0)                    0           0
sndr_db               36.29      36.73 (35.31 to 38.03)        37.42       36.52
sndr_long_db          36.95      36.70 (34.87 to 37.38)        37.20       36.23
sndr_150_db           34.84      34.49 (32.32 to 36.48)        35.32       34.46
input_noise_lsb       0.040      0.040                         0.040       0.040
carry_lsb             -0.163     -0.164                        -0.003      -0.193
tau1_ns               0.79       0.79 (0.72 to 0.83)           0.83        0.72
cpu_s                 112        140 (104 to 170)              103         105
====================  =========  ============================  ==========  ==========

The dnl row misses in 2 of the 40 samples: 0.601 LSB in sample 1 and 0.578 LSB in sample 12 (doc/failures/model_dnl.rst). Both come from a stage-1 gain 3.8 % off nominal (2.071 and 1.920), which the gain spread of the present core allows. The cpu_s figures were taken with three invocations side by side; one alone takes 56 to 65 s. The ss_hot corner, the whole `signoff run` and a planted fault aimed at the model were not run here.
