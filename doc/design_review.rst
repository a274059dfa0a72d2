Design review
=============

The plan was broken by working concrete cases through it: headroom, range, stability and start-up at the worst corner, the sequences of the clocks and logic, and the CPU time of the longest run. Each fault below was shown by its failing case, and the plan was changed as stated. No limit of the specification was eased. The last column names the test or run that now covers the fault. A run that no row holds is a make target whose results are recorded in doc/.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Comparators clocked by the complement of the sampling phase kept their decision, and so the DAC select, until sampling began again. A select still high when the input gate closes moves about 34 fC onto Csh + Cs, about 15 mV a side, dependent on the previous decision.
     - serious
     - Selects are PA AND decision and fall with PA. Comparators are clocked by the complement of the early sampling phase, delayed by one gate, and decide inside the early lead and non-overlap. The edge order is fixed with margins.
     - ``make clkgen-gaps`` prints every gap at every corner (doc/clkgen_gaps.rst).
   * - R2
     - Each MDAC gives 2 (Vdac - vin), so every stage inverts its residue and the standard 1-bit-overlap sum is about 20 LSB wrong for vin = +0.40 V.
     - serious
     - Every stage output is crossed into the next stage and its sub-ADC (OUTP to INN).
     - tests/test_correction.py traces an input for each sign of each stage's decision; adc_fft.sndr_db.
   * - R3
     - The local loop holds the follower's current but not its Vsd, and M1's current follows X. With gm2 ro2 of 30 and an uncascoded M1 the gain moves by several percent across corners and bends at the residue peaks.
     - serious
     - M1 and M3 cascoded, the follower long enough (or cascoded) for gm2 ro2 of at least 150, M5 wide for gm5 R1 of at least 3. The gain is the best-fit slope over the full residue range.
     - mdac_gain.gain at every corner, with max_dev_pct and the headroom of M1 and M2 at both residue extremes.
   * - R4
     - With VCMI fixed at 0.5 V, X reaches about 1.57 V at ss_cold and leaves M1 in triode at 1.71 V.
     - serious
     - VCMI is made in each MDAC by a replica of the M1 to M3 branch. The replica holds X near VCM + 0.35 (VDD - VCM), about 1.22 V at tt, rather than at a fixed 1.15 V, because the stack did not fit at ss_hot otherwise (doc/failures/core_headroom.rst).
     - mdac_gain headroom figures at ss_cold and ff_hot; amp_loop at every corner.
   * - R5
     - Standard-Vt switches at mid-rail do not conduct at ss_cold and 1.71 V.
     - serious
     - Every switch passing a level between 0.65 and 1.15 V is an lvt transmission gate with its PMOS well on the signal side. The sampler's bottom plate goes to VSS. Csh is chosen from a resistance sweep.
     - ``make sampler-ron`` at tt and ss_cold (doc/sampler_ron.rst); adc_fft.sndr_db at ss_cold.
   * - R6
     - Counting the comparator and decode inside the hold left 3.5 ns and an error of 0.67 % at tau = 0.7 ns.
     - serious
     - The comparator decides before the hold starts. R1 and R2 were scaled down. Settling is counted from PA rising.
     - mdac_settle.error_pct at every corner.
   * - R7
     - Minor points: the raw-bit hold margin, the later-stage noise line (145 uV, not 120 uV), plate A's parasitic carrying the last DAC level into H, and plate B on the capm plate.
     - minor
     - Stated in the plan. Plate B is the capm plate of every Cs unit.
     - noise.input_noise_lsb.
   * - C1
     - Cs enters its sampling phase still charged from the previous symbol, so H settles to a mix of the present and the previous sample. After a run of +0.5 V symbols a -0.5 V PAM-4 symbol is read as about -0.33 V, on the decision threshold. A single-tone FFT sees only a small attenuation.
     - serious
     - At the start of stage 1's sampling phase, Cs is reset (plate A to VCM through the SELZ gate, plate B to VCMI) by P2R, and the input gate closes only on P2D after it. H then settles to a fixed fraction Csh / (Csh + Cs) of the sample, and VREFP and VREFN are scaled about VCM by that fraction.
     - symbol_step.memory_lsb, the project's own row symbol_memory, at every corner. Without the reset the same bench gives 9.7 LSB at tt, with it 0.25 LSB (doc/failures/symbol_memory.rst).
   * - C2
     - Without SR latches the raw bits reset soon after their window closes. If the logic captures them on a clock edge whose hold margin is taken at tt only, the fast corner captures the reset state and the code can be 16 LSB wrong.
     - serious
     - The alignment logic converts inside the whole-converter run under co-simulation, and the run measures each raw bit's setup and hold margin against the window that the logic's SDC states, on the run's own CLK node.
     - The rows code_mismatches (adc_fft.code_mismatches, 0), bit_setup_margin and bit_hold_margin (adc_fft.bit_setup_margin_ns and bit_hold_margin_ns, at least 0), at every corner (doc/adc_cosim.rst).
   * - C3
     - In common mode R1 carries no current, so the local loop's gain-bandwidth is about 2.3 times higher and the pole at X lower than for a differential signal. A loop with 60 degrees differentially has about 30 degrees in common mode, and plate-B switching excites that mode every cycle.
     - serious
     - amp_loop drives X both differentially and in common mode and reports the smaller margin. The compensation at Y is sized for the common-mode case.
     - amp_loop.phase_margin_deg, the smaller of pm_diff_deg and pm_cm_deg. The first bench drove only the differential mode. With a capacitor from Y to ground the common-mode loop got worse, so the compensation is a capacitor from each Y to the centre tap of R1, which Miller-compensates the common-mode loop (doc/failures/core_cm_loop.rst).
   * - C4
     - A final value taken at the next sampling instant is itself unsettled, so a bench can report 0.35 % where the true error is 0.63 %.
     - serious
     - mdac_settle takes the final value from the same input and decision with the amplify phase stretched to 15 ns or more, and compares the residue 4 ns after PA rises with it.
     - mdac_settle.error_pct, which runs copies of the stage with the amplify phase stretched to 22.5 ns to take the final value.

Review of the first cut
-----------------------

The first cut's runs were read against the specification and the revised plan. Each case below was shown by a run of the first cut (schematic, `signoff run signoff/kenola.toml` unless stated).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - mdac_settle at ff_hot: 1.84 %. The residue settles with a time constant near 0.75 ns. With the amplifier input at VCMI +/- 0.125 V the low side of M5 fell to 176 uA of 470 uA (37 %), where gm5 R1 is 1.3 and the local loop slows by the same factor.
     - serious
     - The output sources moved to the outputs (M8), which frees T of its headroom. R1 and R2 were rebalanced (1.1 kohm was tried, 1.0 kohm kept for the output pole) and the return current held near 480 uA, so the low side keeps at least a third at every corner (amp_dc).
     - amp_dc.return_low_ratio (own row return_current, at least a third, kenola_amp schematic); mdac_settle.error_pct at every corner.
   * - F2
     - adc_fft at ss_cold: 23.0 dB. The output common mode fell from 0.853 V at idle to 0.732 V at full-scale residue (ss_cold) and rose from 0.938 V to 1.044 V (ff_hot). The next sub-ADC's threshold moves by about 0.9 mV for each mV of line common mode at ss_cold (``make comparator-cm``), so a 0.1 V sag put the +/-0.125 V thresholds past the redundancy.
     - serious
     - The CMFB senses T, the midpoint of the two R2, which carries no differential swing, so the sense is linear at any residue. The fixed share of the output current follows M1 and the CMFB trims the rest, with the diode cascoded so that its ratio to M8b holds at every corner.
     - mdac_gain.cm_shift_mv (own row cm_shift, at most 25 mV, from a 25 mV share of the sub-ADC threshold budget at 0.9 mV/mV); mdac_gain.cm_out_v; adc_fft at ss_cold.
   * - F3
     - amp_loop at ss_cold: 53.3 deg differential.
     - serious
     - The capacitors at Y were resized with the new return (failure note "Amplifier margin below 60 deg at ss_cold", section Second revision).
     - amp_loop.phase_margin_deg at every corner, both modes; ``make loop-check``.
   * - F4
     - mdac_gain with 10 fF added on each follower gate gave 1.902 at tt against 1.995.
     - serious
     - The plate-B strap is budgeted at 3 fF a side. A drawn cell's schematic cannot carry a wire-load capacitor (LVS refuses ideal elements), so the gain is centred on the extracted core by the copy ratio M6/M5 = 13/12. The drawn strap and switch come to about 5 fF a side (doc/layout.rst), over the budget.
     - stage_gain on the extracted core, signoff/mdac.toml.
   * - F5
     - mdac_gain, 20 fixed-seed samples at tt: sigma 0.96 %, worst 1.951.
     - serious
     - The resistor units are 5.73 by 7.6 um, two by two for each R1 half and two in series for each R2. M5 and M6 at L 0.2 um were tried and slowed the residue, so they stay at L 0.15 um.
     - the own row gain_sigma (sigma/mean of mdac_gain.gain over 20 samples, at most 0.7 %), still missed at 1.29 % and pending; a degenerated copy met it but slowed the residue (doc/failures/gain_sigma.rst).
   * - F6
     - The correction reference rejected a flash pattern that is not a thermometer code.
     - minor
     - The flash is decoded by counting its ones, and adc_fft prints the number of bubbles.
     - a pytest case with a bubble; adc_fft.flash_bubbles.
   * - F7
     - The input full scale and the reference span were not interface values.
     - minor
     - README's signal-level table gives VREFP - VREFN and the hold ratio's spread over the corners.
     - README, Signal levels.
   * - F8
     - The whole-converter run takes about 30 minutes of CPU a corner.
     - minor
     - adc_fft's log carries the CPU time of each corner's run. The deck runs KLU with a 100 ps step ceiling, which took a corner from about 2900 to 1450 s of CPU, and both configurations are signed off at once (doc/failures/adc_fft_timeout.rst).
     - adc_fft run logs, CI's wall time.
   * - F9
     - amp_loop's margin is inferred from a second-order fit.
     - minor
     - A broken-loop run on the schematic checks it.
     - ``make loop-check`` (doc/loop_check.rst).

Review of the plan for the drawn core, the model and the logic
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - A model draw that simulates four whole stages over mdac_gain's staircase costs about 340 s of CPU, so 40 draws take hours.
     - serious
     - Each draw simulates only what mismatch moves, in one ngspice run of two circuits (the four stages' DC sweep, step and noise, then the eleven thresholds by a search inside one transient), with a short front-end deck for the sampler.
     - model.cpu_s, printed by every run of the model bench (doc/model.rst).
   * - N2
     - mdac_gain read @m device probes, which fail on an extracted netlist.
     - serious
     - mdac_gain probes ports only. Device probes moved to amp_dc, which instantiates kenola_amp, kenola_cmfb and kenola_stagebias as schematics.
     - stage_gain on the extracted core.
   * - N3
     - Magic's extraction writes one device a drawn finger; the first cut's stage has 702 fingers.
     - serious
     - The drawn core uses fewer, wider fingers, and the extracted run's CPU time is measured.
     - CPU time in the logs of mdac_gain and adc_fft on the extracted core.
   * - N4
     - A 2.85 by 7.6 um res_high_po unit has about 0.6 % mismatch, half of the gain sigma.
     - serious
     - Larger units, four to each R1 half and two to each R2 (F5). By the kit's head and body terms they now take about 0.25 % of gain sigma. The M5 to M6 copy takes about 1.1 % by the kit's threshold term and the gain's sensitivity to it (doc/failures/gain_sigma.rst).
     - the own row gain_sigma.
   * - N5
     - A fault planted in a drawn cell's schematic changes nothing that is simulated.
     - serious
     - Circuit faults go into the comparator and the flash, which stay schematic; the layout fault patches the drawing script.
     - the [[fault]] entries of signoff/kenola.toml and signoff/mdac.toml (the flash fault is not caught while its row dnl misses, signoff/pending).

Review of the second revision of the stage core
-----------------------------------------------

The plan of the stage core's second revision was given, with the specification and the revised architecture, to a reviewer who had no part in it, before the changed circuit was simulated. It worked device operating points of the kit's models and two-pole estimates, and did not simulate the changed circuit as a whole.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At the plan's budget (60 % of the common-mode current on CMC from a 20 uA diode, a mirror ratio of 14, M8b about 1.85 pF on CMC) the common-mode loop has about 12 deg. A margin of 45 deg needs a ratio of about 2, and cutting the pair's gm instead leaves a loop gain near 13.
     - serious
     - The CMFB share is 18 % (90 of 505 uA) with a ratio of 3, and the fixed share follows M1, so the loop trims a small error. The 60 % share of the plan is not kept, because its cause (sense pairs seeing the swing) is gone. The diode is cascoded at M8c's density, so its ratio holds, and a 290 fF capacitor from T to CMC carries the loop past the poles of the diode. The first schematic of the revision, without that capacitor, had 24 to 39 deg.
     - cmfb_loop.phase_margin_deg at every corner; mdac_gain.cm_out_v.
   * - S2
     - An output cascode at the M1 density adds about 238 fF at each output at ss_hot, so R2 CL reaches 0.79 ns with R2 at 1.2 kohm, and the output pole alone misses 0.4 %.
     - serious
     - M8c is 120 um at L 0.35 with its own gate VBPO, 0.12 V under VBPC, and R2 is 1.0 kohm.
     - mdac_settle.error_pct at ss_hot and ff_hot.
   * - S3
     - A higher R1 raises the local loop's unity gain and lowers the X pole, about 43 deg at ss_cold before recompensation.
     - serious
     - The capacitors at Y were resized and the result is recorded with its runs in the failure note "Amplifier margin below 60 deg at ss_cold", section Second revision.
     - amp_loop at every corner, both modes; ``make loop-check``.
   * - S4
     - With M8 at the outputs, the output resistance against R2 is 0.39 % at ss_cold, over its 0.3 % line, and M8c leaves saturation above about 1.3 V at ss_hot.
     - minor
     - The gain budget's output-resistance line is about -0.6 to -1 % with 0.3 % of spread, absorbed by the copy ratio. The larger overrange is not benched.
     - mdac_gain.gain and max_dev_pct at every corner over +/-0.25 V a side.
   * - S5
     - At R2 of 1.2 kohm the low side keeps 48 % at ff_hot, not half, and 24 % at the edge of the redundancy range.
     - minor
     - The budget is a third, at full scale.
     - amp_dc.return_low_ratio.
   * - S6
     - M8's channel noise reaches the outputs through R2, about 160 uV referred to the input, which the noise table lacks.
     - minor
     - The noise budget carries the line; the total is about 0.35 mV against 3.1 mV.
     - noise.input_noise_lsb.

Review of the drawn core and of the reference amplifier
-------------------------------------------------------

The drawn core was read with its cells, benches, failure notes, sign-off configurations and pending list, a clean-clone CI run and runs outside CI on its extracted netlist (D1 to D7). The revision that answers them replaces the residue amplifier by that of the reference design (Galhardo, Goes, Paulino, "Low-Power 6-bit 1-GS/s Two-Channel Pipeline ADC with Open-Loop Amplification using Amplifiers with Local-Feedback", Section III.A and Fig. 5). Before it was simulated it was worked through by hand, apart from its design, against the specification, the whole plan, the reference paper and the cells (G1 to G5). The failing cases of D1 to D7 are figures of the extracted core, those of G1 to G5 hand estimates. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - M6 copied M5 into a separate R2, so the gain moved by 0.62 % for each mV of threshold mismatch in M5 or M6. The copy alone gave about 1.1 % of gain sigma (1.29 % over 20 draws), and dnl missed in 3 of 40 draws whose stage-1 gain was 3.5 to 3.8 % off. R2 with its load was a pole outside the local loop (about 0.7 ns), and the residue settled to 1.32 % at tt and 4.07 % at ff_hot. A degenerated copy met the spread but halved the loop's speed.
     - serious
     - The reference design's amplifier. M5 drives the output, and the string OUTP Ra XP Rb XC Rb XN Ra OUTN closes the local loop back to X, so the gain is 1 + Ra/Rb and holds no current copy.
     - the rows gain_sigma, residue_settling, amp_stability and dnl.
   * - D2
     - The local loop broken at M5's gate on the schematic gave 51.8 deg at tt and 52.0 deg at ss_cold in common mode, where amp_loop's second-order fit read 69.9 and 69.7 deg. A row read from the fit would pass a loop under 60 deg.
     - serious
     - amp_loop reads both margins from the closed-loop step at X (undershoot over peak), which needs no broken net. Beside the loop broken at M5's gate it agrees within 4 deg in both modes at tt and ss_cold (67.4 against 68.9 and 66.0 against 69.8 deg differentially, 65.7 against 66.7 and 65.2 against 68.8 deg in common mode, make loop-check, schematic), where the ac fit had read 6 to 7 deg high in common mode. The loop_check deck checks the sign of the loop at 10 Hz on the differential loop only, because the common-mode loop broken at M5's gate also holds the CMFB, which sets its phase near 180 deg far below the crossover.
     - ``make loop-check`` beside amp_loop, both modes, tt and ss_cold ("Local loop of the residue amplifier, broken at M5's gate"), and amp_stability at every corner.
   * - D3
     - The reference span (0.239 V) came from the first cut's hold ratio, 0.955, while the drawn core's plate A took the ratio to 0.899 at tt, so a 1.0 Vpp input filled only 92 to 94 % of the code range.
     - minor
     - The span is set once, by kref in benches/reference.inc, from the hold ratio at tt, and the whole-converter decks, symbol_step and the model read it there. kref is 0.937, symbol_step's h_span_v at tt on the reference amplifier's schematic core (signoff sim signoff/kenola.toml symbol_step, schematic), and must be set again from the redrawn core's ratio.
     - adc_fft's code_min and code_max at tt, which must reach 0 and 63.
   * - D4
     - The model took its time constant from a step with plate B driven by a source, and gave about 0.6 % at 4 ns where mdac_settle gave 1.32 % on the same core. At 150 MS/s a transistor run gave 29.5 dB against the model's 35.8 dB on the same record.
     - serious
     - The model takes each stage's settling from its own deck of the whole stage (benches/model_settle.sp), with the DAC switch, plate A, the floating plate B and the next stage's load, as mdac_settle sees it.
     - the model's settle_error_4ns_pct beside mdac_settle's error_pct at tt ("Model of errors and noise", section Check against the transistors).
   * - D5
     - The core was placed from the netlist in two rows facing a channel with one track for each net. Its wiring added 190 fF on X, 87 fF on Y and about 100 fF on each plate A, which took the settling at tt from 0.14 to 1.32 % and the margin at ss_cold from 61.5 to 53.7 deg.
     - serious
     - Not fixed, and the finding stays open. The core is redrawn by hand in the next step, with point-to-point wires and a budget on each critical node. Until then kenola_mdac and kenola_amp carry wiring capacitors at those budgets (plate A 30 fF, plate B 3 fF, X 60 fF, Y 30 fF, OUT 50 fF), and signoff/kenola.toml simulates the schematic.
     - nothing yet. The extracted capacitance of each node against its budget can be read only once the core is redrawn.
   * - D6
     - CI on a clean clone took 4125 s (69 minutes), with four whole-converter corners of 30 to 33 minutes each and a planted fault that reran the model's 40 draws two at a time (28 minutes).
     - minor
     - The planted flash fault is aimed at the own row dnl_nominal, one model invocation. The extraction no longer runs ahead of signoff/kenola.toml.
     - CI's wall time, which stands in the pending list. No clean-clone CI has been timed on this arrangement (failure note "CI's wall time", section Estimate).
   * - D7
     - A slow ramp of the whole converter on transistors at tt gave an INL from -0.27 to +0.28 LSB with an S-shape, the model -0.15 to +0.12 LSB, because the model's hold ratio did not depend on the input level.
     - minor
     - The model's front deck measures the hold ratio at eight input levels, and the model applies it as an odd-order transfer.
     - ``make ramp-inl``, of which only a short run has been made ("Model of errors and noise", section Transistor runs outside CI).
   * - G1
     - M5 is a common-source device, so OUT's only DC path is the string and its pole lies inside the loop, near 300 MHz at tt and 246 MHz at ss_hot with 350 fF. A 350 MHz crossover with a grounded capacitor at Y leaves 31 and 25 deg.
     - serious
     - A Miller capacitor from OUT to Y on each side (cap_mim_m3_1, 6.5 by 6.5 um) in series with a nulling resistor of res_high_po_0p35 at L 1.5 um.
     - amp_loop at every corner, the broken loop (``make loop-check``), residue_settling.
   * - G2
     - A full-scale step moves each X by 0.125 V while CL holds OUT, so the rising side needs up to 250 uA more string current than M1 supplies. An 80 uA follower cuts off, and the loop slews.
     - serious
     - M2 and M3 run near 245 uA.
     - amp_dc's follower_low_ua and follower_low_ratio through a 50 ps full-scale step of plate B, at every corner.
   * - G3
     - With I1 - I2 fixed from IREF and Ra from 0.85 to 1.14 kohm over the corners, the drop from X to OUT runs from 212 to 285 mV while X sits at 1.18 to 1.25 V. A CMFB that only sources into XC leaves OUT 35 mV under VCM at ss_hot, and at ff_hot Ic nears M1's own current.
     - serious
     - The arm replica in kenola_stagebias makes the arm current as (XR - VCM) over three times Ra in string units, and M1b copies it three times into each arm. The CMFB drives Ic into XC, biased at 50 uA so that it corrects in both directions.
     - cm_shift at every corner; amp_dc's ic_idle_ua, ic_pos_ua and ic_neg_ua.
   * - G4
     - The nominal shortfall of about 6 % needs Ra/Rb near 1.13, while one unit of a two-unit Rb moves the gain by 25 %.
     - serious
     - Ra is two units in series with a trim group of three in parallel, so Ra/Rb = 1.167 and every element stays the same unit.
     - stage_gain at every corner.
   * - G5
     - The plan gave the whole-converter run 15 minutes a corner, while the drawn core's run took 1387 to 1450 s alone and up to twice that with every core busy.
     - minor
     - The measured figures replace the estimate (failure note "CI's wall time").
     - CI's wall time.
