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
     - The raw bits' valid window is measured in the whole-converter run at every corner (adc_fft.bit_window_min_ns). The comparison with the window in the logic's SDC, and the replay of the timed bits through the alignment logic, come with the logic.
     - adc_fft.bit_window_min_ns at every corner; the comparison with the SDC and the replay through the logic stand in signoff/pending (raw_bit_capture) until the logic is built.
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
