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

Every stage output is crossed into the next stage and its sub-ADC, because an MDAC gives 2 (Vdac - vin). The sampler's input gates have dummies on H that take back most of the channel charge they leave there, so that stage 1 takes H at the input's common mode (doc/failures/decide_sampler_injection.rst). Stage 1 resets its sampling capacitors at the start of each sampling phase, so no charge of the previous symbol reaches H. The symbol_memory row bounds what remains, measured by symbol_step, whose symbols change 2 ns after CLK rises (doc/failures/symbol_memory.rst).

The residue amplifier is that of the reference design (Galhardo, Goes, Paulino, Section III.A): a PMOS follower M2 copies plate B onto X, the common-source device M5 drives the output, and the res_high_po string OUTP, Ra, XP, Rb, XC, Rb, XN, Ra, OUTN closes the local loop from the output back to X. The follower puts the input across R1 = 2 Rb and M5 returns the same current through the whole string, so the gain is 1 + Ra/Rb with no current copy in it. Every element of the string is one 500 ohm unit, and Ra is Rb with a trim group of two units in parallel (Ra/Rb = 1.25), which with a 1 um MIM from each plate B to VSS takes up the plate-B divider of the drawn wiring and the loop's shortfall. The local loop is Miller compensated from OUT to Y. A replica of the arm Ra in the stage bias sets the standing current into X as (X - VCM)/Ra at every corner and resistor spread, and the CMFB trims the output common mode by a current into the string centre XC (doc/stage_core.rst).

The stage core is drawn by hand (layout/kenola_mdac.py with one script a block, doc/layout.rst): the bus of references and clocks at the bottom, the Cs array with its dummy ring between the switch banks, the amplifier above it, and the stage bias and CMFB at the top, 137.0 by 193.7 um (make layout). Every bench that holds a stage simulates the drawn core's own extracted netlist (make extracted), with the wiring that Magic finds in the drawing; `make wiring` prints each critical node's capacitance against the plan's budget.

## Results

From `make signoff` on 433e149 (both configurations, 1116 s of wall time on 8 cores); `.ci/run` runs the same sign-off on a fresh clone. Every instance of the stage core is the drawn core's own extracted netlist, and every other block is a schematic with junction areas; the Source column says which. signoff/kenola.toml gave SIGNOFF PASS with its four planted faults caught, and signoff/mdac.toml gave SIGNOFF PASS (zero DRC errors in the KLayout deck and in Magic, LVS match, the stage gain on the extracted core at every corner, the planted layout fault caught). The corners are tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 85 C) and ff_hot (1.89 V, 85 C), with resistors and capacitors high at the slow corners and low at the fast one. doc/datasheet.rst has the same figures as a generated table.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench | Source | Status |
|---|---|---|---|---|---|---|---|---|
| sndr_typical | >= 33 dB | 38.02 | | | | adc_fft | extracted core | met |
| sndr | >= 31 dB | 38.02 | 37.31 | 37.51 | 36.41 | adc_fft | extracted core | met |
| power | <= 22 mW | 12.78 | | | | adc_fft | extracted core | met |
| stage_gain | 1.95 to 2.05 | 1.995 | 2.019 | 2.006 | 1.958 | mdac_gain | extracted core | met |
| stage1_gain (own row) | 1.95 to 2.05 | 1.999 | 2.027 | 2.019 | 1.958 | stage1_gain | extracted core | met |
| residue_settling | <= 0.4 % | 0.123 | 0.010 | 0.234 | 0.169 | mdac_settle | extracted core | met |
| amp_stability | >= 60 deg | 66.0 | 68.4 | 66.0 | 61.1 | amp_loop | extracted core | met |
| cmfb_stability | >= 45 deg | 66.2 | 56.9 | 64.8 | 75.8 | cmfb_loop | extracted core | met |
| startup | <= 5 us | 0.023 | 0.031 | 0.035 | 0.051 | mdac_startup | extracted core | met |
| noise (estimate) | <= 0.2 LSB | 0.049 | | | | noise | extracted core | met |
| dnl | <= 0.5 LSB in each of 40 samples | 0.020 to 0.152 | | | | model, 40 mismatch samples | model | met |
| dnl_nominal (own row) | <= 0.5 LSB | 0.045 | | | | model | model | met |
| model_sndr (stretch) | printed | 37.25 | | | | model | model | printed |
| model_agreement (goal) | <= 1.5 dB | 0.77 | | | | model, adc_fft | model against extracted core | met |
| sndr_150 (stretch) | >= 33 dB | 36.85 | | | | model | model | met |
| logic_bench | 0 failures | 0 | | | | logic_sim | RTL, Icarus | met |
| logic_reset | 0 unknown outputs | 0 | | | | logic_sim | RTL, Icarus | met |
| logic_route | 0 violations | 0 | | | | logic_flow | OpenROAD, sky130_fd_sc_hd | met |
| logic_slack_slow | >= 0 ns | 0.313 | | | | logic_flow | OpenROAD, 5 % derate | met |
| logic_slack_fast | >= 0 ns | 0.099 | | | | logic_flow | OpenROAD, 5 % derate | met |
| replica_stability (own row) | >= 45 deg | 71.3 | 60.4 | 70.6 | 68.2 | bias_loop | extracted core | met |
| symbol_memory (own row) | <= 0.5 LSB | 0.21 | 0.10 | 0.08 | 0.40 | symbol_step | extracted core | met |
| return_current (own row) | >= 0.5 | 0.568 | 0.560 | 0.541 | 0.567 | amp_dc | schematic of kenola_amp | met |
| cm_shift (own row) | <= 25 mV | 1.23 | 2.66 | 1.48 | 2.40 | mdac_gain | extracted core | met |
| gain_sigma (own row) | sigma/mean <= 0.7 % | 0.24 % | | | | mdac_gain, 20 mismatch samples | extracted core | met |
| subadc_offset_hi, subadc_offset_lo (own rows) | 3 sigma within +/-45 mV | -24.4 to 17.2, -17.4 to 20.4 | | | | subadc_offset, 20 mismatch samples | schematic | met |
| flash_offset_b2, flash_offset_b1, flash_offset_b0 (own rows) | 3 sigma within +/-30 mV | -13.0 to 12.1, -9.3 to 10.1, -20.3 to 20.6 | | | | flash_offset, 20 mismatch samples | schematic | met |
| code_mismatches (own row) | 0 | 0 | 0 | 0 | 0 | adc_fft | extracted core, logic in Icarus | met |
| bit_setup_margin (own row) | >= 0 ns | 0.414 | 0.137 | 0.249 | 0.566 | adc_fft | extracted core | met |
| bit_hold_margin (own row) | >= 0 ns | 0.351 | 0.693 | 0.702 | 0.192 | adc_fft | extracted core | met |

The four planted faults of signoff/kenola.toml were caught in the same run: comparator_ref_width by subadc_offset_hi, flash_tap_wrong_node by dnl_nominal, miller_to_ground (the Miller capacitors' nulling resistors ended on VSS, in the schematic and in the drawing, extracted again) by amp_stability and fault_logic by logic_bench. The planted layout fault of signoff/mdac.toml (the via stack on each plate-B switch's drain stopped at metal 3) was caught by LVS. The whole converter converts through the alignment logic kenola_align, which ngspice runs by d_cosim in Icarus, and its codes are compared with the Python correction reference on the same raw bits (doc/adc_cosim.rst). Each whole-converter corner took 524 to 591 s of CPU (ngspice's analysis time in its log, with every core busy), inside the bench's 45-minute time-out. SFDR is 48.2, 47.1, 47.6 and 44.3 dB at tt, ss_cold, ss_hot and ff_hot, no flash bubble was seen at any corner, and the narrowest raw-bit window is 5.51 ns (ff_hot). The codes reach 0 and 63 at tt and ss_cold, 0 and 62 at ss_hot and 1 and 62 at ff_hot.

Power at tt is 12.78 mW: 10.46 mW in the four stage cores, 1.00 mW in the comparators with their decoders, 1.31 mW in the clock generator and its drivers, and 0.015 mW in the bias network (adc_fft). A stage core takes 1.50 mA at tt, 1.44 mA at ss_cold, 1.34 mA at ss_hot and 1.58 mA at ff_hot (mdac_gain's stage_supply_ma). The noise figure is an estimate from .noise plus kT/C, because ngspice has no periodic noise analysis and its devices are silent in transient.

The model (doc/model.rst) takes its parameters from block runs that it makes itself on the extracted stage core, the sub-ADC, flash and sampler, at tt and in each of 40 mismatch draws, and agrees with the transistors' SNDR within 0.77 dB at tt. The amplifier's margins are read from closed-loop steps at X, at zero and at full-scale residue, with the CMFB held still; beside the loop broken at M5's gate on the schematic with the extracted wiring of X, Y and OUT added they agree within 0.6 deg at tt and read 4.5 to 4.7 deg high at ss_cold (doc/loop_check.rst, make loop-check on 6701b3f, whose drawing and cells are the present ones).

Four rows stand in signoff/pending, none of them a row of the specification. At the crossings of the specification's ranges (make crossings on 433e149, doc/crossings.rst, extracted core) the residue settles to 0.52 % at ff_hot_rchigh against 0.4 %, and at ff_hot_lv the stage gain is 1.948 and the margin 59.2 deg. The drawn core's wiring misses the plan's budgets on plate B (18.1 fF against 3), X (85.0 fF against 60) and Y (31.6 fF against 30), the core is 26,533 um2 against the plan's 20,000, and signoff's values.csv labels the rows of signoff/kenola.toml "schematic" although they run the extracted core (a tool row; the datasheet's Source column is written from the configuration instead).

## Signal levels

Every level comes from the bench through a real source impedance and is decoupled on chip.

| Net | Value | Source impedance |
|---|---|---|
| VDD | 1.71 to 1.89 V | 0.5 ohm |
| VCM | 0.90 V | 10 ohm |
| VREFP, VREFN | VCM +/- 0.118 V (VREFP - VREFN = 0.2355 V) | 10 ohm |
| IREF | 20 uA into the chip | 1 Mohm shunt |
| CLK | 100 MHz, 0 to VDD, 100 ps edges | 50 ohm |
| VINP, VINN | VCM +/- 0.25 V (1.0 Vpp differential) | 50 ohm each |

The reference span VREFP - VREFN is an interface value of 0.2355 V, which is 0.25 V scaled by 0.942, the largest hold ratio H/vin of the drawn core over the sign-off corners (ss_cold's). The converter's differential full scale is four times the reference span divided by the hold ratio. The hold ratio is 0.929 at tt, 0.942 at ss_cold, 0.905 at ss_hot and 0.911 at ff_hot (symbol_step.h_span_v, the span of H for a 1 V differential input, extracted core, make signoff on 433e149), so the full scale is 1.000 Vpp differential at ss_cold and 1.014, 1.041 and 1.034 Vpp at tt, ss_hot and ff_hot, and a 1.0 Vpp input clips at no corner. One LSB is 1/64 of the full scale, 15.8 mV at tt. The scale 0.942 is kref in benches/reference.inc, which the whole-converter bench, symbol_step and the model's decks include and kenola.model reads, so the span is set there alone. The block benches (mdac_gain, mdac_settle, mdac_startup, amp_loop, cmfb_loop, noise, subadc, subadc_offset, flash_offset, clkgen_gaps and loop_check) drive their blocks at the unscaled 0.25 V span and do not read kref.

## Using it

The project needs ngspice, the sky130A kit under `$PDK_ROOT`, Python 3 with numpy, matplotlib and pytest, Icarus Verilog, the OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD and Yosys, and `signoff`, the project's sign-off command, which is installed on the machines that build Kenola. Only a `SIGNOFF PASS` verdict is signed off. `make setup` installs the Python packages and checks for the rest.

```
make layout     # the drawn MDAC core, build/layout/kenola_mdac.gds
make extracted  # its own extracted netlist, which every bench that holds a stage simulates
make wiring     # each critical node's extracted capacitance against its budget
make adc        # the whole converter at typical, and doc/adc_spectrum_tt.png
make logic      # the alignment logic's Icarus bench and its OpenROAD flow, outside sign-off
make check      # the tests: pytest, the open items of signoff/pending, then signoff run on every configuration in signoff/
make datasheet  # doc/values.rst, doc/error_budget.rst and the plots, from the last make signoff
```

gdstk, Magic and Netgen are needed for the layout; `make setup` installs gdstk.

Design runs that no row holds are make targets whose results are recorded in doc/: `make clkgen-gaps` (doc/clkgen_gaps.rst), `make sampler-ron` (doc/sampler_ron.rst), `make crossings` (each block's shortest bench at the crossings of the supply, temperature and process ranges, doc/crossings.rst) `make loop-check` (the amplifier's local loop broken at M5's gate, beside amp_loop's figures, doc/loop_check.rst) and `make comparator-cm` (the sub-ADC comparator's threshold against the residue line's common mode, doc/comparator_cm.rst, which bounds the cm_shift row). They run at most three ngspice processes at once unless DESIGN_JOBS says otherwise. `make adc-150` (the whole converter at 150 MS/s near Nyquist) and `make ramp-inl` (a slow ramp in chunks, at most two at once unless DESIGN_JOBS says otherwise) set the whole converter on transistors beside the model (doc/model.rst). `make gmid` builds the gm/ID and delay tables from ngspice sweeps of the kit's devices, which the sizing comments in cells/ quote.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file, with the reason for each size beside the device |
| benches/ | plain ngspice decks, one a row, the model's decks and the design-run decks |
| layout/ | the gdstk scripts that draw the MDAC core by hand (one a block), their primitives, the own extracted netlist and the wiring report |
| rtl/ | kenola_align, the alignment and correction logic |
| tb/ | its self-checking Icarus bench, and the wrapper and compile script that put it into the whole-converter run |
| flow/ | the OpenROAD flow's configuration, SDC and hooks for kenola_align |
| kenola/ | spectrum, gain fit, DNL and INL, correction reference, raw-bit capture and margins, the model of errors and noise, the error budget, the logic's bench and flow drivers, gm/ID tables, datasheet table and plots |
| signoff/ | sign-off configurations, copies of the locked limits, the pending list |
| tests/ | pytest, with own inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, stage core, layout, logic and model references, design review, design failure notes, recorded design runs, plots |
