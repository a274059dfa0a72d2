# Kenola

Kenola is a 6-bit, 100 MS/s single-channel pipeline ADC on SKY130 (sky130A) for the receiver of a PAM-4 optical link, where it digitizes the transimpedance amplifier output at one sample per symbol. It runs from 1.8 V (1.71 to 1.89 V) over -40 to 85 C and holds its stage gain of 2 without calibration: each residue amplifier is open loop with local feedback, so the gain is the ratio of two res_high_po resistors and not the gain of an op-amp.

The input is sampled on a passive bottom-plate sampler, resolved by four equal 1.5-bit stages and a 2-bit flash, and the eleven raw decisions are corrected with 1-bit overlap into a 6-bit offset-binary code.

```
 VINP/VINN --> sampler --H--> MDAC1 --> MDAC2 --> MDAC3 --> MDAC4 --> flash (3)
  (Csh 1 pF)    p1 track       |  ^      |  ^      |  ^      |  ^        |
                               v  |      v  |      v  |      v  |        |
                            sub-ADC1  sub-ADC2  sub-ADC3  sub-ADC4       |
                               |         |         |         |           |
                               +---------+----+----+---------+-----------+
 CLK --> clkgen --> p1 p1e p2 p2e p2r p2d     v  11 raw bits
 IREF --> bias --> 20 uA to each stage     correction --> D[5:0]
```

Every stage output is crossed into the next stage and its sub-ADC, because an MDAC gives 2 (Vdac - vin). Stage 1 resets its sampling capacitors at the start of each sampling phase, so no charge of the previous symbol reaches H (doc/failures/symbol_memory.rst).

The residue amplifier is that of the reference design (Galhardo, Goes, Paulino, Section III.A): a PMOS follower M2 copies plate B onto X, the common-source device M5 drives the output, and the res_high_po string OUTP, Ra, XP, Rb, XC, Rb, XN, Ra, OUTN closes the local loop from the output back to X. The follower puts the input across R1 = 2 Rb and M5 returns the same current through the whole string, so the gain is 1 + Ra/Rb with no current copy in it. Every element of the string is one 500 ohm unit, and Ra is Rb with a trim group of three units in parallel (Ra/Rb = 1.167), which takes up the plate-B divider and the loop's shortfall. The local loop is Miller compensated from OUT to Y. A replica of the arm Ra in the stage bias sets the standing current into X as (X - VCM)/Ra at every corner and resistor spread, and the CMFB trims the output common mode by a current into the string centre XC (doc/stage_core.rst). The stage core is simulated as its schematic with wiring capacitors at the drawn budgets (plate A 30 fF, plate B 3 fF, X 60 fF, Y 30 fF, OUT 50 fF). The drawing in layout/kenola_mdac.py is of the previous amplifier and is being redone for this one, so signoff/mdac.toml has no layout to judge and its checks stand in signoff/pending.

## Results

From one `make signoff` on the present design (both configurations). That run was stopped during its faults check, after every bench had run, to free the cores for CI; CI's sign-off run of the same design printed the same figures and gave the verdicts (SIGNOFF PASS for signoff/mdac.toml, SIGNOFF OPEN for signoff/kenola.toml with every failure pending). Every bench that holds an MDAC stage simulates the own extracted netlist of the drawn core (`make extracted`, doc/layout.rst), and every other block is a schematic with junction areas; the Source column says which. The corners are tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 85 C) and ff_hot (1.89 V, 85 C), with resistors and capacitors high at the slow corners and low at the fast one. doc/datasheet.rst has the same figures as a generated table.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench | Source | Status |
|---|---|---|---|---|---|---|---|---|
| sndr_typical | >= 33 dB | 36.5 | | | | adc_fft | extracted core | met |
| sndr | >= 31 dB | 36.5 | 34.8 | 34.7 | 34.4 | adc_fft | extracted core | met |
| power | <= 22 mW | 19.5 | | | | adc_fft | extracted core | met |
| stage_gain (kenola) | 1.95 to 2.05 | 1.987 | 1.990 | 1.997 | 1.959 | mdac_gain | extracted core | met |
| stage_gain (mdac, drawn cores only) | 1.95 to 2.05 | 1.987 | 1.980 | 1.994 | 1.963 | mdac_gain (benches/mdac_gain_core.sp) | extracted core | met, SIGNOFF PASS |
| residue_settling | <= 0.4 % | 1.32 | 1.61 | 2.91 | 4.07 | mdac_settle | extracted core | pending |
| amp_stability | >= 60 deg | 67.2 | 53.7 | 62.0 | 69.5 | amp_loop | extracted core | pending (ss_cold) |
| cmfb_stability | >= 45 deg | 61.5 | 69.0 | 67.0 | 54.0 | cmfb_loop | extracted core | met |
| startup | <= 5 us | 0.027 | 0.091 | 0.037 | 0.035 | mdac_startup | extracted core | met |
| noise (estimate) | <= 0.2 LSB | 0.041 | | | | noise | extracted core | met |
| dnl | <= 0.5 LSB in each of 40 samples | 0.047 to 0.592 | | | | model, 40 mismatch samples | model | pending (3 of 40 over) |
| model_sndr (stretch) | printed | 36.29 | | | | model | model | printed |
| model_agreement (goal) | <= 1.5 dB | 0.25 | | | | model, adc_fft | model against extracted core | met |
| sndr_150 (stretch) | >= 33 dB | 34.87 | | | | model | model | met |
| logic_bench | 0 failures | 0 of 8194 | | | | logic_sim | RTL, Icarus | met |
| logic_reset | 0 unknown outputs | 0 | | | | logic_sim | RTL, Icarus | met |
| logic_route | 0 violations | 0 | | | | logic_flow | OpenROAD, sky130_fd_sc_hd | met |
| logic_slack_slow | >= 0 ns | 0.313 | | | | logic_flow | OpenROAD, 5 % derate | met |
| logic_slack_fast | >= 0 ns | 0.099 | | | | logic_flow | OpenROAD, 5 % derate | met |
| symbol_memory (own row) | <= 0.5 LSB | 0.36 | 0.33 | 0.40 | 0.40 | symbol_step | extracted core | met |
| return_current (own row) | >= 0.333 | 0.49 | 0.54 | 0.57 | 0.42 | amp_dc | schematic of kenola_amp | met |
| cm_shift (own row) | <= 25 mV | 7.1 | 2.8 | 7.6 | 12.5 | mdac_gain | extracted core | met |
| gain_sigma (own row) | sigma/mean <= 0.7 % | 1.29 % | | | | mdac_gain, 20 mismatch samples | extracted core | pending |
| subadc_offset_hi, subadc_offset_lo (own rows) | 3 sigma within +/-45 mV | -24.4 to 17.2, -17.4 to 20.4 | | | | subadc_offset, 20 mismatch samples | schematic | met |
| flash_offset_b2, flash_offset_b1, flash_offset_b0 (own rows) | 3 sigma within +/-30 mV | -13.0 to 12.1, -9.3 to 10.1, -20.3 to 20.6 | | | | flash_offset, 20 mismatch samples | schematic | met |
| code_mismatches (own row) | 0 | 0 | 0 | 0 | 0 | adc_fft | extracted core, logic in Icarus | met |
| bit_setup_margin (own row) | >= 0 ns | 0.454 | 0.216 | 0.206 | 0.548 | adc_fft | extracted core | met |
| bit_hold_margin (own row) | >= 0 ns | 0.380 | 0.724 | 0.723 | 0.205 | adc_fft | extracted core | met |

The whole converter converts through the alignment logic kenola_align, which ngspice runs by d_cosim in Icarus, and its codes are compared with the Python correction reference on the same raw bits (doc/adc_cosim.rst). Each whole-converter corner took 1650 to 1860 s of CPU (ngspice's analysis time in its log), inside the bench's 45-minute time-out. SFDR is 44.3, 38.5, 40.5 and 38.4 dB at tt, ss_cold, ss_hot and ff_hot, no flash bubble was seen at any corner, and the narrowest raw-bit window is 5.54 ns (ff_hot). At tt the flash's b2 never rises, so its margin is taken at the other corners. Power at the other corners is printed by the same run, but only tt is a row. The noise figure is an estimate from .noise plus kT/C, because ngspice has no periodic noise analysis and its devices are silent in transient.

The model (doc/model.rst) takes its parameters from block runs that it makes itself on the extracted core and the schematic sub-ADC, flash and sampler, at tt and in each of 40 mismatch draws. It agrees with the transistors within 0.25 dB at tt, which is the only corner where agreement is a goal. The dnl row misses in 3 of the 40 draws (0.592, 0.557 and 0.510 LSB) because of the stage-1 gain spread, the same cause as the gain_sigma row (doc/failures/model_dnl.rst). The planted flash fault is aimed at the own row dnl_nominal, the same limit on the model's nominal draw at tt, so its check reruns one invocation. With the stage core as a schematic, `signoff sim signoff/kenola.toml model --corner tt --samples 0` gives 0.134 LSB there on the clean tree and 1.001 LSB on a copy with the fault applied. The model now takes each stage's settling from a step of the whole stage and the sampler's odd-order hold transfer from eight input levels (doc/model.rst).

The logic figures come from the benches logic_sim and logic_flow (doc/logic.rst). In this make signoff the flow stopped under the parent make's job server and gave no figure (doc/failures/logic_flow_jobserver.rst), so the logic_flow figures above are from `signoff sim signoff/kenola.toml logic_flow` on the mended script; CI's sign-off runs it whole. Rows marked pending stand in signoff/pending with their reason, their best figure and the notes in doc/failures/ that record the attempts. The schematic of the same stage settles to 0.08, 0.22, 0.66 and 2.20 % and has 61.5 deg at ss_cold (mdac_settle and amp_loop with `--schematic`, the design runs in doc/failures/core_settling_ff_hot.rst and doc/failures/core_amp_pm_ss_cold.rst); the difference is the drawn core's wiring (doc/failures/core_settling_extracted.rst).

### Power by group

adc_fft splits the converter's power by zero-volt ammeters in kenola_adc, one for each group on each supply, reference and common-mode line. Each group's average current is taken at its bench source's voltage, so the source resistors' loss falls into the groups and the groups add up to power_mw. The sampler's supply feeds only its bottom-plate gate and is counted with the clock drivers, and IREF's power is the bias network's. The figures below come from one run at tt with the stage core as a schematic (`signoff sim signoff/kenola.toml adc_fft --corner tt`, 856 s of CPU), which is not the make signoff of the table above.

| Group | Figure | tt, mW |
|---|---|---|
| four stage cores (kenola_mdac) | power_stages_mw | 17.06 |
| sub-ADCs and flash with their decoders | power_comparators_mw | 0.88 |
| clock generator, its drivers and the sampler's plate gate | power_clock_mw | 1.11 |
| bias network | power_bias_mw | 0.015 |
| whole converter | power_mw | 19.07 |

The same run gave an SNDR of 37.46 dB, no code mismatch, and codes from 0 to 63 (code_min, code_max), because the schematic core's hold ratio is near kref (0.941 at tt in the model's front-end run on the schematic). mdac_gain prints the stage's own supply current averaged over its eleven periods (stage_supply_ma), 2.37 mA at tt and 2.35 mA at ss_cold on the schematic core.

## Signal levels

Every level comes from the bench through a real source impedance and is decoupled on chip.

| Net | Value | Source impedance |
|---|---|---|
| VDD | 1.71 to 1.89 V | 0.5 ohm |
| VCM | 0.90 V | 10 ohm |
| VREFP, VREFN | VCM +/- 0.119 V (VREFP - VREFN = 0.239 V) | 10 ohm |
| IREF | 20 uA into the chip | 1 Mohm shunt |
| CLK | 100 MHz, 0 to VDD, 100 ps edges | 50 ohm |
| VINP, VINN | VCM +/- 0.25 V (1.0 Vpp differential) | 50 ohm each |

The reference span VREFP - VREFN is an interface value of 0.239 V, which is 0.25 V scaled by 0.955, the hold ratio H/vin of the first cut's schematic. The converter's differential full scale is the reference span times two, divided by the hold ratio. On the present design with the extracted core the hold ratio is 0.899 at tt, 0.900 at ss_cold, 0.887 at ss_hot and 0.882 at ff_hot (symbol_step.h_span_v, the span of H for a 1 V differential input, extracted core, make signoff), so the full scale is 1.061 to 1.083 Vpp differential over the corners, and a 1.0 Vpp input reaches 92 to 94 % of the code range. The drawn plate A of stage 1 adds about 100 fF to the charge that H shares (doc/layout.rst), which is why the ratio fell from 0.93 to 0.95 on the schematic. One LSB is 1/64 of the full scale, about 16.7 mV at tt. The scale 0.955 is kref in benches/reference.inc, which the whole-converter bench, symbol_step and the model's decks include and kenola.model reads, so the span is set there alone. The block benches (mdac_gain, mdac_settle, mdac_startup, amp_loop, cmfb_loop, noise, subadc, subadc_offset, flash_offset, clkgen_gaps and loop_check) drive their blocks at the unscaled 0.25 V span and do not read kref.

## Using it

The project needs ngspice, the sky130A kit under `$PDK_ROOT`, Python 3 with numpy, matplotlib and pytest, Icarus Verilog, the OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD and Yosys, and `signoff`, the project's sign-off command, which is installed on the machines that build Kenola. Only a `SIGNOFF PASS` verdict is signed off. `make setup` installs the Python packages and checks for the rest.

```
make layout     # the drawn MDAC core, build/layout/kenola_mdac.gds
make extracted  # its own extracted netlist, which sign-off simulates
make adc        # the whole converter at typical, and doc/adc_spectrum_tt.png
make logic      # the alignment logic's Icarus bench and its OpenROAD flow, outside sign-off
make check      # the tests: pytest, then the layout and signoff run on every configuration in signoff/
make datasheet  # doc/values.rst, doc/error_budget.rst and the plots, from the last make signoff
```

gdstk, Magic and Netgen are needed for the layout; `make setup` installs gdstk.

Design runs that no row holds are make targets whose results are recorded in doc/: `make clkgen-gaps` (doc/clkgen_gaps.rst), `make sampler-ron` (doc/sampler_ron.rst), `make crossings` (each block's shortest bench at the crossings of the supply, temperature and process ranges, doc/crossings.rst) `make loop-check` (the amplifier's local loop broken at M5's gate, beside amp_loop's figures, doc/loop_check.rst) and `make comparator-cm` (the sub-ADC comparator's threshold against the residue line's common mode, doc/comparator_cm.rst, which bounds the cm_shift row). They run at most three ngspice processes at once unless DESIGN_JOBS says otherwise. `make adc-150` (the whole converter at 150 MS/s near Nyquist) and `make ramp-inl` (a slow ramp in chunks, at most two at once unless DESIGN_JOBS says otherwise) set the whole converter on transistors beside the model (doc/model.rst). `make gmid` builds the gm/ID and delay tables from ngspice sweeps of the kit's devices, which the sizing comments in cells/ quote.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file, with the reason for each size beside the device |
| benches/ | plain ngspice decks, one a row, the model's decks and the design-run decks |
| layout/ | the gdstk script that draws the MDAC core, its primitives and channel wiring, the own extracted netlist |
| rtl/ | kenola_align, the alignment and correction logic |
| tb/ | its self-checking Icarus bench, and the wrapper and compile script that put it into the whole-converter run |
| flow/ | the OpenROAD flow's configuration, SDC and hooks for kenola_align |
| kenola/ | spectrum, gain fit, DNL and INL, correction reference, raw-bit capture and margins, the model of errors and noise, the error budget, the logic's bench and flow drivers, gm/ID tables, datasheet table and plots |
| signoff/ | sign-off configurations, copies of the locked limits, the pending list |
| tests/ | pytest, with own inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, stage core, layout, logic and model references, design review, design failure notes, recorded design runs, plots |
