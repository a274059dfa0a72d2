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
   * - C5
     - The input gates' channel charge holds H 68 to 105 mV above VCM, so stage 1's gain is 1.941 at ff_hot (stage1_gain on 760ee33, extracted core).
     - serious
     - Dummy devices on H take the charge back.
     - Own row stage1_gain, every corner.
   * - C6
     - An input changing as CLK rises reaches H until p2e falls, after CLK; the datasheet allowed it.
     - serious
     - The datasheet requires the input steady until 2 ns after CLK rises.
     - No row; symbol_step's symbols keep to the rule.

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
     - amp_loop reads both margins from the closed-loop step at X (undershoot over peak), which needs no broken net, with the CMFB held still by 1 uF on its node A. Beside the loop broken at M5's gate it agrees within 4.3 deg in both modes at tt, ss_cold and ss_hot, and reads about 11 deg low at ff_hot (make loop-check, schematic), where the ac fit had read 6 to 7 deg high in common mode. The loop_check deck checks the sign of the loop at 10 Hz on the differential loop only, because the common-mode loop broken at M5's gate reads near 180 deg far below the crossover (A5).
     - ``make loop-check`` beside amp_loop, both modes, tt and ss_cold ("Local loop of the residue amplifier, broken at M5's gate"), and amp_stability at every corner.
   * - D3
     - The reference span (0.239 V) came from the first cut's hold ratio, 0.955, while the drawn core's plate A took the ratio to 0.899 at tt, so a 1.0 Vpp input filled only 92 to 94 % of the code range.
     - minor
     - The span is set once, by kref in benches/reference.inc, and the whole-converter decks, symbol_step and the model read it there. kref is 0.942, the largest hold ratio over the corners (symbol_step's h_span_v at ss_cold on the extracted core, make signoff on 433e149), so that a 1.0 Vpp input clips at no corner.
     - adc_fft's code_min and code_max, 0 and 63 at ss_cold and 0 or 1 and 62 or 63 at the other corners.
   * - D4
     - The model took its time constant from a step with plate B driven by a source, and gave about 0.6 % at 4 ns where mdac_settle gave 1.32 % on the same core. At 150 MS/s a transistor run gave 29.5 dB against the model's 35.8 dB on the same record.
     - serious
     - The model takes each stage's settling from its own deck of the whole stage (benches/model_settle.sp), with the DAC switch, plate A, the floating plate B and the next stage's load, as mdac_settle sees it.
     - the model's settle_error_4ns_pct beside mdac_settle's error_pct at tt ("Model of errors and noise", section Check against the transistors).
   * - D5
     - The core was placed from the netlist in two rows facing a channel with one track for each net. Its wiring added 190 fF on X, 87 fF on Y and about 100 fF on each plate A, which took the settling at tt from 0.14 to 1.32 % and the margin at ss_cold from 61.5 to 53.7 deg.
     - serious
     - The core is redrawn by hand in four scripts (the MDAC core layout), with point-to-point wires, and the wiring capacitors have left the cells. The extracted wiring is 25.6 fF on each plate A, 85.0 fF on X, 31.6 fF on Y, 41.3 fF on OUT and 18.1 fF on plate B (make wiring on d77868d, extracted layout); X, Y and plate B stay over their budgets (pending row wiring). The level shift that drives M2c's gate was doubled to 82 uA, because its node K settled late against its 23 fF of wiring (failure note "Residue settling of the drawn reference amplifier"), and the residue settles to 0.13 to 0.25 % over the four corners on the extracted core (mdac_settle in make signoff on 270c34f).
     - ``make wiring`` against the budgets; residue_settling, amp_stability and stage_gain on the extracted core at every corner in signoff/kenola.toml, and stage_gain with DRC, LVS and the planted layout fault in signoff/mdac.toml.
   * - D6
     - CI on a clean clone took 4125 s (69 minutes), with four whole-converter corners of 30 to 33 minutes each and a planted fault that reran the model's 40 draws two at a time (28 minutes).
     - minor
     - The planted flash fault is aimed at the own row dnl_nominal, one model invocation. The extraction no longer runs ahead of signoff/kenola.toml.
     - CI's wall time, which stands in the pending list. No clean-clone CI has been timed on this arrangement (failure note "CI's wall time", section Estimate).
   * - D7
     - A slow ramp of the whole converter on transistors at tt gave an INL from -0.27 to +0.28 LSB with an S-shape, the model -0.15 to +0.12 LSB, because the model's hold ratio did not depend on the input level.
     - minor
     - The model's front deck measures the hold ratio at eight input levels, and the model applies it as an odd-order transfer.
     - ``make ramp-inl``, a short ramp of 1024 samples on the final cells: no missing code, INL from -0.48 to +0.34 LSB on transistors against -0.08 to +0.07 LSB in the model, a difference of 0.41 LSB that was not traced (Model of errors and noise, section Transistor runs outside CI). The finding stays open.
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
     - Ra is two units in series with a trim group in parallel, so every element stays the same unit. On the drawn core the group is two units (Ra/Rb = 1.25), with a 1 um MIM from each plate B to VSS that takes 1.5 % off the gain, because three units left 1.949 at tt and two alone 2.052 at ss_cold (failure note "Stage gain of the drawn core below its limit").
     - stage_gain at every corner.
   * - G5
     - The plan gave the whole-converter run 15 minutes a corner, while the drawn core's run took 1387 to 1450 s alone and up to twice that with every core busy.
     - minor
     - The measured figures replace the estimate (failure note "CI's wall time").
     - CI's wall time.

Review of the reference amplifier as built
------------------------------------------

The reference amplifier as built (kenola_amp, kenola_cmfb, kenola_stagebias and kenola_mdac on the present cells) was worked through by hand, apart from its design, against the specification and the plan (Kenola architecture, section Revision after the drawn core), with the benches amp_loop, amp_dc, cmfb_loop and mdac_startup, the Stage core manual and the failure notes. No circuit was simulated for this review. The recorded figures quoted below are of the schematic with the wiring estimates, from make signoff on 72ee039 (Stage core, sections Operating point and Results) and from make loop-check ("Local loop of the residue amplifier, broken at M5's gate"). Every other number is a hand calculation from the cells and those figures, and where a figure needs a simulation the text says so.

The design departs from the plan in three places. The CMFB senses the output common mode through two 40 kohm resistors and one pair against VCM, the standing arm current comes from an arm replica whose error amplifier drives VBP onto the lvt M1b beside a fixed M1a, and amp_loop reads its margins from a closed-loop current step at X. The findings below concern chiefly the second and third, and the resistive sense holds (see Checked and holds).

.. list-table::
   :header-rows: 1
   :widths: 6 70 10

   * - No.
     - Finding
     - Severity
   * - A1
     - amp_loop prints 76.3 deg, a pass, for a loop that rings without decaying
     - serious
   * - A2
     - the step reading is high at every point compared with the broken loop, and is not compared at ss_hot and ff_hot, where the margin is least
     - serious
   * - A3
     - the local loop's margin is read at zero residue only, not where M5's current is lowest
     - serious
   * - A4
     - cmfb_loop reads the sum of the CMFB and a replica path of unity gain, through a second-order fit never held against a broken loop
     - serious
   * - A5
     - the common-mode loop broken at M5's gate reads near 180 deg far below the crossover, which the signs of the cells do not explain
     - serious
   * - A6
     - the arm replica's error amplifier is a feedback loop with no stability or start-up figure
     - serious
   * - A7
     - Ic sits 7 to 42 uA above its 50 uA, more than the stated cause gives, and no run bounds it under mismatch
     - minor
   * - A8
     - about 2 fF of plate-B wiring over its budget takes the stage gain at ff_hot under 1.95
     - serious
   * - A9
     - the M4 stack has 1 mV at the top of the swing at ss_hot and loses the whole of any supply drop, on the side where M5's current is lowest
     - serious
   * - A10
     - a supply step in the amplify phase moves the output common mode by 0.35 of the step through XR and the arm replica
     - minor
   * - A11
     - no loop or settling bench loads a stage with the flash, the fourth stage's real load
     - minor

A1. A loop that rings without decaying passes amp_loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Failing case
  amp_loop sets each margin to 76.3 deg and replaces it only when the ratio r of undershoot to peak lies strictly between 0 and 1. A loop at 0 deg rings at constant amplitude through the window, so the level taken 8.9 ns after the step is an arbitrary point of the swing. Where that point lies in the upper half of the swing, r is at least 1 and the bench prints 76.3 deg, which passes amp_stability. Where it lies in the lower half, r is below 1 and still gives a margin (r = 0.33 reads 36 deg, r = 0.67 reads 15 deg), not a failure. The bench fails only when a measure fails.

Fix
  Take the final level as the mean over the last nanoseconds of each window and require the response to have settled there, for example a peak-to-peak over the last 2 ns under 1 % of the first peak. A response that has not settled, or an r of 1 or more, prints no figure and fails. The 76.3 deg bound is printed only for a settled response with no undershoot.

Test
  No test covers it yet. A planted fault on a copy of kenola_amp, which stays schematic, that leaves the local loop without its Miller capacitors would show whether amp_stability fails.

A2. The step reading is high and unchecked where the margin is least
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Failing case
  Against the loop broken at M5's gate, the step reads 1.5 and 3.8 deg high differentially and 1.1 and 3.6 deg high in common mode at tt and ss_cold, so high at all four points compared. amp_stability's least readings are 63.8 deg at ss_hot and 64.1 deg at ff_hot, where no broken loop has been run. If the difference at ss_hot is that of ss_cold, 3.8 deg, the loop there has 60.0 deg. In r, the row passes for any r under 0.088 (zeta 0.61), and 63.8 deg is r near 0.056, so an undershoot read short by 3 % of the peak is the whole margin. The common-mode final level is taken 8.9 ns after the step, inside the response of the CMFB, whose loop is near 10 MHz (Stage core, section CMFB), so the level that the undershoot is measured from may still be moving. How far it moves needs a run.

Fix
  Run the broken loop at every corner, not at tt and ss_cold alone. While the core is a schematic, amp_loop also prints the broken loop's margin and the row takes the smaller of the two readings. Once the core is extracted, the differences at each corner are recorded beside its step readings, and the bench's method is changed where they exceed 5 deg, as the plan asks.

Test
  make loop-check covers tt and ss_cold only. No test covers ss_hot and ff_hot yet.

A3. The margin at the residue extremes is not read
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Failing case
  amp_loop and the broken loop hold the stage at the middle DAC level with its input parked at VCM, so M5 runs at its standing current on both sides. At full-scale residue the low side of M5 falls to 0.573 of its standing current at ss_hot (148.6 of 259.4 uA) and 0.597 at tt (amp_dc). Its gm falls by between the square root of that ratio (0.76) and the ratio itself (0.57), depending on its inversion level, and the output pole near gm5/CL falls with it, while the crossover, set ahead of M5 by the Miller capacitor, does not. The margin on that side is therefore lower than the idle reading. By how many degrees needs a run. mdac_settle sees a full-scale residue and passes at 0.225 %, but the stability row is shown only at zero residue.

Fix
  amp_loop and the broken loop run a second operating point with plate B held at +/-0.125 V a side, and the row takes the least margin of both sides and both points.

Test
  No test covers it yet.

A4. cmfb_loop does not measure the CMFB alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Failing case
  cmfb_loop puts its ac signal on the stage's VCM, which also feeds kenola_stagebias. XR is VCM + 0.35 (VDD - VCM), so XR, VCMI and X move by 0.65 of the signal, and the arm current (XR - VCM)/Ra falls by 0.35 of it over Ra, which raises OUT by another 0.35 of it. The replicas therefore carry VCM to the output common mode with a gain of 1 at low frequency, with the CMFB held or absent. The comment in cmfb_loop calls the replica path far weaker. H0 and the level at -90 deg then describe the sum of the replica path and the CMFB loop, and which of them the fit reads depends on the two bandwidths, which needs a run. The fit itself, ``zeta = H0 / (2 |H(w0)|)``, is the second-order reading that overstated the local loop's common-mode margin by 18 deg (D2), and it has never been held against a broken CMFB loop. cmfb_stability reads 58.9 deg at ss_cold against 45 deg.

Fix
  Break the CMFB loop on the schematic at the gate of xmic (node A) by the same double injection as the local loop, in a copy written at run time, at every corner. Until then, feed the CMFB pair's VCM input and the stage bias's VCM from separate sources in cmfb_loop, so that only the CMFB carries the signal.

Test
  No test covers it yet.

A5. The common-mode loop's low-frequency phase is unexplained
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Failing case
  The loop_check deck records the common-mode loop broken at M5's gate with its phase near 180 deg far below the crossover, and skips the sign check in that mode ("Local loop of the residue amplifier, broken at M5's gate"). Worked through the cells, both paths that close through M5's gate in common mode are negative feedback. A rise at M5's gate lowers OUT, which draws more arm current out of X through Ra. Through CMS the same fall raises A and lowers Ic, so less current reaches X from XC. Both take current from M2, so Y falls. Such a loop reads near 0 deg at 10 Hz unless two of its poles lie below 10 Hz, and the slowest node of the cells, A with 1.7 pF, would need about 9 Gohm for one of them. A phase near 180 deg with 49.9 dB of loop gain at 10 kHz would mean either a path of the other sign, which leaves the common-mode loop conditionally stable and exposed when its gain falls (start-up, slewing, the low side at full scale), or a wrong common-mode injection in the deck. Neither has been shown.

Fix
  Find the cause before the common-mode margin is trusted. Run the broken loop in common mode with Ic held by a fixed source on A in the run-time copy, where the local loop alone must read near 0 deg at 10 Hz, then restore the CMFB and check the sign in both modes.

Test
  No test covers it yet. The sign check of the loop_check deck then applies to both modes.

A6. The arm replica's loop has no stability or start-up figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Failing case
  The error amplifier in kenola_stagebias holds Q at XR by driving VBP, and its only compensation is the gate area on VBP, 373 um2 (both M1b and xma), driven by a 20 uA tail. The specification asks for each feedback amplifier's stability to be shown. amp_loop and cmfb_loop do not reach this loop, and no bench injects into it. mdac_startup ramps VDD and IREF together over 1 us and checks that IBIAS, VBN, VBNC, VBPC, VCMI, X and the output common mode have settled. It does not save VBP, Q or A, and it calls the stage alive when the output common mode is within 0.1 V of 0.9 V and VBN is above 0.3 V. An arm current wrong by some amount a side is absorbed by the CMFB as twice that change in Ic, leaving X and OUT in place, so a replica that had not settled, or had settled wrongly, passes mdac_startup while Ic has room. Worked by hand, the error amplifier has the right sign and no second state. From VBP low, Q rises above XR and the mirror pulls VBP up. From VBP high, Q falls to VCM and the XR side pulls VBP down. Its margin and its recovery from a fast supply or a late IREF need a run.

Fix
  Add the replica loop to the loop_check deck (double injection at VBP, every corner), and add VBP, Q and the CMFB's A to the nodes that mdac_startup requires settled. A second start-up case with IREF arriving after VDD covers a bench current enabled late.

Test
  No test covers it yet. mdac_startup's settle_us (13 to 23 ns after the ramp) covers the other bias nodes only.

A7. Ic is off centre and unbounded under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Failing case
  amp_dc gives Ic at idle as 84.5, 91.6, 56.7 and 63.4 uA at tt, ss_cold, ss_hot and ff_hot against the 50 uA aimed at. Half the excess flows in each arm, so at tt and ss_cold it stands for 20 and 24 mV across Ra (17.3 and 20.8 uA on 1.17 kohm), where the Stage core manual attributes it to X sitting a few mV above XR. A cause that the cells show is the cascode density. M1c carries M1a and M1b, 533 uA on 270 um (2.0 uA/um), while the replica's cascode xmac carries 89 uA on 106.7 um (0.83 uA/um). M1b's drain therefore sits higher than xma's by the difference of the two cascodes' Vsg, and M1b runs with less Vsd than its replica while about 0.1 V above its Vdsat (Stage core, section Stage bias). Its share of the excess needs a run. The CMFB still has room in both directions at nominal, but no run gives Ic, or the absolute output common mode, under mismatch of the CMFB pair, the error amplifier and M1b. The cm_shift row compares full scale with idle only.

Fix
  Size xmac at M1c's density (about 45 um), so that the replica copies M1b at its own drain voltage, and recentre Ic. Print Ic and the output common mode over the 20 mismatch samples of mdac_gain, and hold Ic inside the CMFB's range with an own row.

Test
  amp_dc's ic_idle_ua, ic_pos_ua and ic_neg_ua at every corner cover the nominal. No test covers mismatch yet.

A8. Plate-B wiring over its budget takes the gain out at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Failing case
  The stage gain is 2.000, 2.016, 2.007 and 1.968 at tt, ss_cold, ss_hot and ff_hot, so the centre of the corners is 1.992 and ff_hot keeps 0.9 % to the 1.95 limit. The plate-B divider is 0.942 at tt, so Cs + Cp is about 212 fF and each fF on plate B takes 0.47 % of gain. About 1.9 fF of wiring beyond the 3 fF budget therefore brings ff_hot to 1.95, and 2 fF gives 1.9496. The previous drawing's strap and switch already came to about 5 fF a side (F4). With capacitors low at ff_hot, the real sensitivity there is slightly higher. The core has not been redrawn, and plate B's wiring is among the first quantities that the drawing will set.

Fix
  Hold plate B to its 3 fF in the drawing and print the extracted figure against it. Move the centre up by about 0.4 %, so that ff_hot and ss_cold keep equal margins near 1.3 % each (about 2.8 fF of plate-B excess). One combination of whole units that does so is Ra as two units and a group of two in parallel (1.25 kohm) with Rb as two units and a group of eight (1.0625 kohm), Ra/Rb = 1.176 and 0.45 % more gain. The arm replica's string then changes to stay three times Ra, and mdac_settle and amp_loop are rerun because R1 and the loop change.

Test
  stage_gain on the extracted core, which stands in the pending list. Until then, mdac_gain with the plate-B wiring capacitors raised to 5 fF at ff_hot would show the case, and has not been run.

A9. The M4 stack has no room at the top of the swing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Failing case
  amp_dc's least headroom is 1 mV at ss_hot, in M4's stack at the top of the output swing, and 16 mV at ff_hot on a device that the Stage core manual does not name. VBPC is a diode from VDD, so M4's Vsd is the difference of two Vsg and does not depend on the supply, while M4c's Vsd is VDD - OUT less that difference, and OUT is held at VCM. Any drop of the supply below the bench's, and any output above its full-scale top (about 1.17 V), comes entirely out of M4c. That happens with an upward output common-mode offset (A7), with a residue beyond full scale where the hold ratio or the stage gain (2.007 at ss_hot) exceeds its value at tt, and at the crossing ff_hot_lv, where M4c loses the 0.18 V between 1.89 and 1.71 V against ff_hot. The crossings have not been rerun on this amplifier. The high output is also the side where M5's current is lowest, so M4's current lost there comes straight off M5. At ss_hot M5 keeps 148.6 uA against the 129.7 uA that the return_current row needs, so losing a third of M4's 60 uA fails that row. How much M4 loses needs a run.

Fix
  At L 0.15 um, M5's own output resistance rather than M4's sets OUT's resistance beside the string, so M4c buys little loop gain. Remove it, which gives M4 alone the whole 0.54 V between 1.71 V and the top of the swing. Extend amp_dc to a residue 10 % beyond full scale and record headroom_worst_device beside headroom_min_v.

Test
  amp_dc's headroom_min_v at the four corners covers nominal full scale only. make crossings covers the crossing and stands in the pending list, not rerun. No test covers the overrange yet.

A10. A supply step moves the output common mode within the amplify phase
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Failing case
  XR follows 0.35 of the supply through its divider, and the arm replica turns that into an arm current change of 0.35 dVDD/Ra. In the amplify phase plate B floats, so X does not follow XR, and the output common mode moves by 0.35 of the step, against the direction of the supply. A 20 mV step gives 7 mV. The CMFB, near 10 MHz, does not correct it within the 5 ns phase, and the failure note "Residue settling tail of the reference amplifier" shows such a common-mode tail reaching the residue through the unequal currents of the two sides at full scale. The size in the converter depends on the supply's steps and the replica loop's speed, and needs a run.

Fix
  Filter XR with a capacitor, so that the arm current follows the supply over many cycles rather than within one phase.

Test
  No test covers it yet. A supply step at PA rising in mdac_settle would.

A11. The fourth stage's load is in no loop bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Failing case
  amp_loop, the broken loop and mdac_settle load the stage with a next stage and its sub-ADC. The fourth stage drives the flash instead, whose inputs are short res_high_po_0p35 resistors into 8 by 8 um MIM capacitors, with three comparators whose input devices are 24 um at L 0.4 um. That load has a series resistance inside the local loop, which the benches never see. Its effect on the margin and the settling needs a run.

Fix
  Run amp_loop and mdac_settle once with kenola_flash as the load, at ss_hot and ff_hot.

Test
  Only adc_fft's SNDR covers the fourth stage. No bench covers its loop.

Checked and holds
~~~~~~~~~~~~~~~~~

The string gives R1 = 2 kohm and R2 = 4.33 kohm from 500 ohm units, a gain of 2.167 and 125 uA through R1 at 0.125 V a side, as the Stage core manual states. The resistive sense loads no node that matters. Its 40 kohm a side sits beside about 2.2 kohm of string on each output, so it lowers the local loop gain by at most about 5 %, and at 40.8 dB the shortfall 1/T of 0.9 % grows by about 0.05 % of gain, which the centring includes because every recorded figure was taken with it. It draws 6.25 uA at 0.5 V differential, already inside amp_dc's M5 figures. A mismatch d between the two resistors moves CMS by d vod/4, 1.25 mV at full scale for 1 %, against the 25 mV of cm_shift. The single pair sees no differential swing, so the linearity fault of the planned pairs is gone (failure note "CMFB sense pairs not linear at full scale").

The CMFB has the right sign (a rise of CMS lowers A, raises Ic and lowers OUT) and no second state. With the outputs low, the pair's CMS side is off, the mirror pulls A to VDD and Ic to zero, and the local loop raises OUT. With the outputs high, A falls and Ic pulls OUT down. Its range covers the recorded Ic in both directions at nominal. The arm replica's error amplifier has the right sign and recovers from either rail of VBP (A6). With VBP at 0.93 V at ss_cold, Q still follows XR within 3 to 4 mV (failure note "Arm replica starved by standard-threshold PMOS"), so its pair keeps its gain there. The local loop has no second state from OUT at 0 V, the initial condition of mdac_startup, because M2 turns off, Y falls, M5 turns off and M4 with M1 raise OUT and X until M2 conducts.

M2 keeps 31 % of its idle current through a full-scale step of plate B at ss_cold (75.3 uA), so it does not cut off. The largest step of X at the start of amplify is the 0.125 V that amp_dc applies. The gain spread under mismatch is 0.35 % against the own row's 0.7 %, the settling error 0.225 % at most against 0.4 %, the noise estimate 0.051 LSB and the converter 11.93 mW, all on the schematic. The string-centre capacitor's corner, 232 MHz from Rb/2 and 1.37 pF alone, is consistent with the stated 150 MHz once X's impedance is added in series.

Response to the review of the reference amplifier
-------------------------------------------------

The findings were answered on the schematic with the wiring estimates. Each fix was run at the four sign-off corners with the present cells (own runs of the benches named, and ``make loop-check``), and the sign-off run of the final design holds the rows.

.. list-table::
   :header-rows: 1
   :widths: 6 64 30

   * - No.
     - Fix as made
     - Test or run that covers it
   * - A1
     - amp_loop prints 0 deg where the undershoot is as large as the peak or where the last 2 ns of a window still ripple by more than a tenth of the peak, so a loop that rings without decaying fails the row. A planted fault ends the Miller capacitors' nulling resistors on VSS in place of OUT; amp_loop then reads 36.6 deg at tt and 32.9 deg at ss_hot (own runs of benches/amp_loop.sp on the patched cell, schematic), and CI's sign-off run on 5b62920 catches it.
     - amp_stability, and the fault miller_to_ground aimed at it (tests/faults/miller_to_ground.patch).
   * - A2
     - ``make loop-check`` now runs at all four corners, and amp_loop's step is read against the straight line through the levels 5 and 8.9 ns after the step, with a 1 uF capacitor on the CMFB's node A that holds Ic still in both decks. amp_loop and the broken loop agree within 4.3 deg in both modes at tt, ss_cold and ss_hot. At ff_hot amp_loop reads 11 and 10.5 deg below the broken loop, on the safe side.
     - make loop-check ("Local loop of the residue amplifier, broken at M5's gate").
   * - A3
     - amp_loop repeats both steps with plate B held at full scale, 0.125 V a side, and its row figure is the least of the four readings. The full-scale common mode is the least at every corner, 62.1 deg at ff_hot and 64.3 deg at ss_hot. The Miller capacitor went from 6.5 to 7 um, which took the least margin from 61.8 to 64.1 deg at ss_hot and the settling error there from 0.225 to 0.259 % (own runs of amp_loop and mdac_settle, schematic).
     - amp_stability (pm_cm_full_scale_deg and pm_diff_full_scale_deg of amp_loop).
   * - A4
     - The CMFB is broken at the gate of its output device in make loop-check. It gives 81.6 to 89.7 deg over the corners, where cmfb_loop's fit gives 61.9 to 76.6 deg and a current step into the string centre 63.1 to 67.6 deg (bias_loop), so the row's reading is on the safe side. The loop gain was 17.9 dB at ff_hot, under the factor of 10 the plan asks for, so the pair and its load were lengthened and the pair's current halved and the output device doubled: 23.5 to 30.8 dB now.
     - cmfb_stability, and the CMFB table of make loop-check.
   * - A5
     - Not resolved. With the CMFB held, the common-mode loop broken at M5's gate still reads near 180 deg at 10 Hz, so the cause is not the CMFB. Its margin at the crossover agrees with amp_loop's common-mode step, within 2.4 deg at tt, ss_cold and ss_hot.
     - make loop-check; no test explains the low-frequency phase.
   * - A6
     - The new bench bias_loop steps 1 uA into the replica's node Q and reads its margin the same way as amp_loop, 64.8 to 71.4 deg over the corners (CI's sign-off run on 5b62920, schematic). Its start-up is inside mdac_startup, whose output common mode needs VBP to settle.
     - own row replica_stability (at least 45 deg), startup.
   * - A7
     - Matching the replica cascode's density to M1c (45 um) moved Ic to 16 to 70 uA over the corners, 16 uA at ff_hot (own runs of amp_dc, schematic), which leaves the CMFB almost no room to lower it, so the 106.7 um cascode stays, with Ic at 57 to 93 uA. Ic under mismatch is not bounded by a run.
     - amp_dc's ic_idle_ua, ic_pos_ua and ic_neg_ua at nominal; no mismatch run.
   * - A8
     - Plate B carries 18.1 fF of wiring on the drawn core, far over its 3 fF. The trim was set again on the extraction (G4), and the gain is 1.958 to 2.019 over the corners in signoff/kenola.toml's mdac_gain (make signoff on 270c34f, extracted core); ff_hot keeps 0.4 % to its limit, and the gain misses at the crossing ff_hot_lv (pending row crossings).
     - stage_gain on the extracted core in both configurations.
   * - A9
     - M4's cascode was removed, so M4 has 0.5 V at the top of the swing. The least headroom of amp_dc at ss_hot stays at 1 mV, and lies in the M1 stack, not M4's (M1b at idle, M1c at full scale, own run of amp_dc at ss_hot printing the worst device at each point). The M4 stack was not the least at full scale, so the finding's premise did not hold.
     - amp_dc's headroom_min_v. At the crossings (make crossings, schematic) the residue misses at ff_hot_rchigh (0.70 %), which stands in the pending list.
   * - A10
     - Not changed; a supply step within the amplify phase is not simulated.
     - No test.
   * - A11
     - Not changed; adc_fft's SNDR holds stage 4 with its real flash load.
     - sndr at every corner.
