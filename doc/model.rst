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

The noise terms are Gaussian from a numpy generator seeded with the sample number: n_sh is the sampler's kT/C (2kT/Csh), n_ktc the stage's own kT/C (2kT/Cs) and n_amp the amplifier's output noise integrated by .noise from 100 kHz to 20 GHz. ngspice has no periodic noise analysis, so the amplifier term is an estimate.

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
                                      cycles through its three, each searched by an 8-step bisection inside one 245 ns
                                      transient. The draw deck loads this circuit after its own analyses, so the four static
                                      stages are not carried through the long transient, which would double its cost.
benches/model_front.sp                kenola_sampler, stage 1 and sub-ADC 1 on H: the track bandwidth (.ac), the hold ratio
                                      after stage 1's reset and sampling, H after an amplify phase at VREFP and at VREFN
                                      (the carry c is half their difference), and the aperture from a second sampler on a
                                      60 mV/ns ramp
====================================  =========================================================================================

The divider comes from charge conservation at plate B. Every capacitance on bp (the extracted wiring, the MIM units with the kit's coefficients as ngspice evaluates them, the follower's gate and the plate-B switch's drain from the operating point) is weighted by one less the motion of its other end against plate B: zero for ports and quiet nets, the slope from the DC sweep for nets of the amplifier (the follower's source and drain follow the gate), -1 for the other plate B. Capacitance to plate A is the sampling capacitance, since plate A moves with the DAC.

Settling and noise are measured in every invocation, mismatch samples included, because the step and the .noise cost about 8 s of the stage deck. The step drives plate B directly, so tau leaves out the DAC switch and the lag of the floating follower gate, and comes out shorter than the full stage's settling (see below).

The sub-ADC and flash cells are simulated as they stand in cells/, so a slip in either (a reference tap on a wrong node, say) moves the thresholds and reaches the DNL.

CPU time
--------

One draw was timed first on the present design (extracted core, tt, one thread): with the four stages kept in the threshold transient, 11 search steps and the DC sweep in the same circuit, it took 143 s, of which 120 s were the transient. Without the stages that transient took 45 s. The deck was then split into two circuits in one run, and the search cut to 8 steps. One invocation now takes 65 s on an idle core: 6 s for the front end, 15 s for the stage circuit and 35 s for the thresholds. With three invocations running side by side on this machine each takes 140 to 165 s of CPU.

Check against the transistors
-----------------------------

@CHECK@

Results
-------

@RESULTS@
