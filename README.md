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

## Results

Schematic netlists with junction areas and estimated wire loads, from `signoff run signoff/kenola.toml`. The figures below predate the drawn MDAC core (doc/layout.rst) and come from schematics that still carried wire-load estimates. The core's schematic has since lost them, because its extraction carries the wiring. signoff/kenola.toml now simulates the core's own extracted netlist (doc/layout.rst), but no figure here comes from an extracted layout yet. The corners are tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 85 C) and ff_hot (1.89 V, 85 C), with resistors and capacitors high at the slow corners and low at the fast one.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|---|
| sndr_typical | >= 33 dB | 38.0 | | | | adc_fft | met |
| sndr | >= 31 dB | 38.0 | 23.0 | 38.1 | 35.5 | adc_fft | pending (ss_cold) |
| power | <= 22 mW | 18.4 | (17.3) | (17.5) | (19.5) | adc_fft | met |
| stage_gain | 1.95 to 2.05 | 1.995 | 1.980 | 1.992 | 1.982 | mdac_gain | met on the schematic; the drawn core is pending |
| residue_settling | <= 0.4 % | 0.14 | 0.14 | 0.06 | 1.84 | mdac_settle | pending (ff_hot) |
| amp_stability | >= 60 deg | 69.2 | 53.3 | 63.5 | 66.8 | amp_loop | pending (ss_cold) |
| cmfb_stability | >= 45 deg | 60.5 | 72.0 | 66.9 | 50.4 | cmfb_loop | met |
| startup | <= 5 us | 0.11 | 0.19 | 0.12 | 0.04 | mdac_startup | met |
| noise (estimate) | <= 0.2 LSB | 0.043 | | | | noise | met |
| symbol_memory (own row) | <= 0.5 LSB | 0.26 | 0.05 | 0.11 | 0.25 | symbol_step | met |
| gain_sigma (own row) | sigma/mean <= 0.7 % | 0.96 % | | | | mdac_gain, 20 mismatch samples | pending |
| subadc_offset_hi, subadc_offset_lo (own rows) | 3 sigma within +/-45 mV | -24.4 to 17.2, -17.4 to 20.4 | | | | subadc_offset, 20 mismatch samples | met |
| flash_offset_b1 (own row) | 3 sigma within +/-30 mV | -20.5 to 18.4 | | | | flash_offset, 20 mismatch samples | met |
| flash_offset_b2, flash_offset_b0 (own rows) | 3 sigma within +/-30 mV | -32.9 to 30.6, -35.3 to 35.9 | | | | flash_offset, 20 mismatch samples | pending |
| dnl, model_sndr, sndr_150, model agreement | | | | | | model | not built yet, pending |
| logic rows | | | | | | logic_sim, logic_flow | not built yet, pending |

The mismatch rows run 20 fixed-seed samples at tt on the schematic (`signoff sim signoff/kenola.toml BENCH --samples 20`), and doc/comparator_offset.rst gives the comparator figures. The spectrum at tt is in doc/adc_spectrum_tt.png (written by `make adc`). Every figure above is from the schematic, run by `signoff run signoff/kenola.toml` (power at the other corners is printed by the same run but only tt is a row). SFDR of the whole converter at tt is 46.0 dB. The CPU time of one whole-converter transient is about 30 minutes (1830 s at tt, printed by `rusage` in its log).

Rows marked pending stand in signoff/pending with their reason. The noise figure is an estimate from .noise plus kT/C, because ngspice has no periodic noise analysis and its devices are silent in transient. The whole-converter codes come from the Python correction reference (kenola/correction.py) applied to the raw bits captured from the transient, because the alignment logic is not built yet.

## Signal levels

Every level comes from the bench through a real source impedance and is decoupled on chip.

| Net | Value | Source impedance |
|---|---|---|
| VDD | 1.71 to 1.89 V | 0.5 ohm |
| VCM | 0.90 V | 10 ohm |
| VREFP, VREFN | VCM +/- 0.125 V x 0.955 | 10 ohm |
| IREF | 20 uA into the chip | 1 Mohm shunt |
| CLK | 100 MHz, 0 to VDD, 100 ps edges | 50 ohm |
| VINP, VINN | VCM +/- 0.25 V (1.0 Vpp differential full scale) | 50 ohm each |

One LSB is 15.6 mV of differential input. The references are scaled by 0.955, the ratio of H to the input after stage 1's charge sharing and the input gate's charge (benches/symbol_step.sp, h_span_v, 0.93 to 0.95 over the four corners, schematic), so that the full-scale input spans the 64 codes.

## Using it

The project needs ngspice, the sky130A kit under `$PDK_ROOT`, Python 3 with numpy, matplotlib and pytest, and `signoff`, the project's sign-off command, which is installed on the machines that build Kenola. Only a `SIGNOFF PASS` verdict is signed off. `make setup` installs the Python packages and checks for the rest.

```
make adc      # the whole converter at typical, and doc/adc_spectrum_tt.png
make check    # the tests: pytest, then signoff run on every configuration in signoff/
```

Design runs that no row holds are make targets whose results are recorded in doc/: `make clkgen-gaps` (doc/clkgen_gaps.rst), `make sampler-ron` (doc/sampler_ron.rst), `make crossings` (each block's shortest bench at the crossings of the supply, temperature and process ranges, doc/crossings.rst) and `make loop-check` (the amplifier's local loop broken at M5's gate, beside amp_loop's figures, doc/loop_check.rst). They run at most three ngspice processes at once unless DESIGN_JOBS says otherwise. `make gmid` builds the gm/ID and delay tables from ngspice sweeps of the kit's devices, which the sizing comments in cells/ quote.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file, with the reason for each size beside the device |
| benches/ | plain ngspice decks, one a row, and the design-run decks |
| kenola/ | spectrum, gain fit, DNL and INL, correction reference, raw-bit capture, gm/ID tables, plots |
| signoff/ | sign-off configurations, copies of the locked limits, the pending list |
| tests/ | pytest, with own inputs in tests/cases/ |
| doc/ | datasheet notes, design review, design failure notes, recorded design runs, plots |
